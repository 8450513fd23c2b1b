// The clean block with one more load on the false rail of x only, a
// test-point inverter to an output port.
module atr_routed_extra_load (clk,
    d,
    d_n,
    k,
    k_n,
    probe,
    y,
    y_n);
 input clk;
 input d;
 input d_n;
 input k;
 input k_n;
 output probe;
 output y;
 output y_n;

 wire x;
 wire x_n;

 atr_sabl_xor2_1 u_add (.A(d),
    .A_N(d_n),
    .B(k),
    .B_N(k_n),
    .CLK(clk),
    .Y(x),
    .Y_N(x_n));
 atr_sabl_and2_1 u_sbox (.A(x),
    .A_N(x_n),
    .B(k),
    .B_N(k_n),
    .CLK(clk),
    .Y(y),
    .Y_N(y_n));
 atr_inv_1 u_probe (.A(x_n),
    .Y(probe));
endmodule
