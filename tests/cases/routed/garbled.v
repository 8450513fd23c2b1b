// The clean block with the semicolon after the key addition left out.
module atr_routed_garbled (clk,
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

 wire x;
 wire x_n;

 atr_sabl_xor2_1 u_add (.A(d),
    .A_N(d_n),
    .B(k),
    .B_N(k_n),
    .CLK(clk),
    .Y(x),
    .Y_N(x_n))
 atr_sabl_and2_1 u_sbox (.A(x),
    .A_N(x_n),
    .B(k),
    .B_N(k_n),
    .CLK(clk),
    .Y(y),
    .Y_N(y_n));
 atr_fill_1 FILLER_0_0 ();
 atr_fill_1 FILLER_0_23 ();
 atr_tap_1 TAP_0 ();
 atr_tap_1 TAP_1 ();
endmodule
