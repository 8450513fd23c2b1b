// The clean block with its supply connections written out, as the flow
// writes them when asked to include power and ground.
module atr_routed_supplies (VGND,
    VPWR,
    clk,
    d,
    d_n,
    k,
    k_n,
    y,
    y_n);
 inout VGND;
 inout VPWR;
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
    .Y_N(x_n),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
 atr_sabl_and2_1 u_sbox (.A(x),
    .A_N(x_n),
    .B(k),
    .B_N(k_n),
    .CLK(clk),
    .Y(y),
    .Y_N(y_n),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
 atr_fill_1 FILLER_0_0 (.VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
 atr_fill_1 FILLER_0_23 ();
 atr_tap_1 TAP_0 (.VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
 atr_tap_1 TAP_1 ();
endmodule
