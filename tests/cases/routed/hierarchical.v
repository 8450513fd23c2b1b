// A top module that holds another module of the file.
module atr_routed_leaf (a,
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

module atr_routed_hierarchical (a,
    a_n,
    y,
    y_n,
    clk);
 input a;
 input a_n;
 output y;
 output y_n;
 input clk;

 atr_routed_leaf u_leaf (.a(a),
    .a_n(a_n),
    .clk(clk),
    .y(y),
    .y_n(y_n));
endmodule
