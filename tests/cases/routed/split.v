// Two S-box gates of one cell type, each taking one rail of x and one rail
// of z, so that neither pair enters a single instance.
module atr_routed_split (clk,
    d,
    d_n,
    k,
    k_n,
    z,
    z_n,
    y0,
    y0_n,
    y1,
    y1_n);
 input clk;
 input d;
 input d_n;
 input k;
 input k_n;
 input z;
 input z_n;
 output y0;
 output y0_n;
 output y1;
 output y1_n;

 wire x;
 wire x_n;

 atr_sabl_xor2_1 u_add (.A(d),
    .A_N(d_n),
    .B(k),
    .B_N(k_n),
    .CLK(clk),
    .Y(x),
    .Y_N(x_n));
 atr_sabl_and2_1 u_left (.A(x),
    .A_N(z_n),
    .B(k),
    .B_N(k_n),
    .CLK(clk),
    .Y(y0),
    .Y_N(y0_n));
 atr_sabl_and2_1 u_right (.A(z),
    .A_N(x_n),
    .B(k),
    .B_N(k_n),
    .CLK(clk),
    .Y(y1),
    .Y_N(y1_n));
endmodule
