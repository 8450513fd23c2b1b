// ---------------------------------------------------------------------------
// atr_sabl_and2_1_late_tb.v -- AND2 model with its B pair late
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module atr_sabl_and2_1_late_tb;
    // half-swing times of the edges and the two sampling times, in ns;
    // the test passes the same values as the SPICE deck uses
    parameter real CLOCK_RISE = 1.025;
    parameter real A_N_RISE   = 1.225;
    parameter real B_RISE     = 2.225;
    parameter real SPACER_AT  = 2.1;
    parameter real ARRIVED_AT = 3.4;

    reg CLK = 1'b0;
    reg A = 1'b0, A_N = 1'b0, B = 1'b0, B_N = 1'b0;
    wire Y, Y_N;

    atr_sabl_and2_1 dut (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .CLK(CLK), .Y(Y), .Y_N(Y_N));

    // stimulus
    initial #(CLOCK_RISE) CLK = 1'b1;
    initial #(A_N_RISE) A_N = 1'b1;
    initial #(B_RISE) B = 1'b1;

    // samples
    initial #(SPACER_AT) $display("@ spacer %b %b", Y, Y_N);
    initial begin
        #(ARRIVED_AT) $display("@ arrived %b %b", Y, Y_N);
        $finish;
    end
endmodule
