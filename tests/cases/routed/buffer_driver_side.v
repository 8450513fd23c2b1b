// The clean block with a buffer (two inverters) put on the true rail of x
// between the key addition and the S-box; x keeps its name on the load side.
module atr_routed_buffer_driver_side (clk,
    d,
    d_n,
    k,
    k_n,
    y,
    y_n);
 input clk;
 input d;
 input d_n;
 input k;
 input k_n;
 output y;
 output y_n;

 wire net1;
 wire net2;
 wire x;
 wire x_n;

 atr_sabl_xor2_1 u_add (.A(d),
    .A_N(d_n),
    .B(k),
    .B_N(k_n),
    .CLK(clk),
    .Y(net1),
    .Y_N(x_n));
 atr_inv_1 rebuffer1 (.A(net1),
    .Y(net2));
 atr_inv_1 rebuffer2 (.A(net2),
    .Y(x));
 atr_sabl_and2_1 u_sbox (.A(x),
    .A_N(x_n),
    .B(k),
    .B_N(k_n),
    .CLK(clk),
    .Y(y),
    .Y_N(y_n));
 atr_tap_1 TAP_0 ();
endmodule
