// ---------------------------------------------------------------------------
// atr_sbox_standin.v -- small SABL netlist in the block's port style
// ---------------------------------------------------------------------------
`timescale 1ns/1ps
`default_nettype none

module atr_sbox (
    CLK,
    d0, d0_n,
    d1, d1_n,
    k0, k0_n,
    k1, k1_n,
    y0, y0_n,
    y1, y1_n,
    capture,
    tie_hi,
    tie_lo
);
    input  wire CLK;
    input  wire d0, d0_n;
    input  wire d1, d1_n;
    input  wire k0, k0_n;
    input  wire k1, k1_n;
    output wire y0, y0_n;
    output wire y1, y1_n;
    output wire capture;
    output wire tie_hi;
    output wire tie_lo;

    wire        x0, x0_n;
    wire        x1, x1_n;
    wire        t0, t0_n;

    // key addition
    atr_sabl_xor2_1 add0    (.A(d0), .A_N(d0_n), .B(k0), .B_N(k0_n), .CLK(CLK), .Y(x0), .Y_N(x0_n));
    atr_sabl_xor2_1 add1    (.A(d1), .A_N(d1_n), .B(k1), .B_N(k1_n), .CLK(CLK), .Y(x1), .Y_N(x1_n));

    // one round of the nonlinear layer
    atr_sabl_and2_1 round0  (.A(x0_n), .A_N(x0), .B(x1_n), .B_N(x1), .CLK(CLK), .Y(t0), .Y_N(t0_n));
    atr_sabl_xor2_1 mix0    (.A(x1), .A_N(x1_n), .B(t0), .B_N(t0_n), .CLK(CLK), .Y(y0), .Y_N(y0_n));
    atr_sabl_xor2_1 mix1    (.A(x0), .A_N(x0_n), .B(t0), .B_N(t0_n), .CLK(CLK), .Y(y1), .Y_N(y1_n));

    atr_inv_1       capture_driver (.A(CLK), .Y(capture));
    atr_conb_1      tie            (.HI(tie_hi), .LO(tie_lo));
endmodule

`default_nettype wire
