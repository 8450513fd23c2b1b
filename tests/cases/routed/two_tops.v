// Two modules, neither instantiated by the other; the second drives y from
// Y_N, so that the two give different results.
module atr_routed_first (a,
    a_n,
    y,
    y_n,
    clk);
 input a;
 input a_n;
 output y;
 output y_n;
 input clk;

 atr_sabl_and2_1 u_gate (.A(a),
    .A_N(a_n),
    .B(a),
    .B_N(a_n),
    .CLK(clk),
    .Y(y),
    .Y_N(y_n));
endmodule

module atr_routed_second (a,
    a_n,
    y,
    y_n,
    clk);
 input a;
 input a_n;
 output y;
 output y_n;
 input clk;

 atr_sabl_and2_1 u_gate (.A(a),
    .A_N(a_n),
    .B(a),
    .B_N(a_n),
    .CLK(clk),
    .Y(y_n),
    .Y_N(y));
endmodule
