// ---------------------------------------------------------------------------
// atr_sabl_and2_1.v -- generated from the Liberty by make verilog (atrail.verilog)
// ---------------------------------------------------------------------------
// Liberty build/lib/atr__tt_025C_1v80.lib, library atr__tt_025C_1v80

`timescale 1ns/1ps

`celldefine
module atr_sabl_and2_1 (
    A, A_N, B, B_N, CLK, Y, Y_N
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  A_N;
    input  B;
    input  B_N;
    input  CLK;
    output Y;
    output Y_N;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`endif

    assign Y   = CLK & (A & B);
    assign Y_N = CLK & (B_N | (A_N & B));

    specify
        // (rise, fall) in ns: the greatest cell_rise over the rising_edge
        // arcs and cell_fall over the clear arcs of each output, at the
        // middle entry of each table, index_1[(n - 1) / 2] (clock transition)
        // and index_2[(n - 1) / 2] (output load), rounded down when n is even
        (CLK => Y)   = (0.237, 0.381);  // 0.1225 ns, 0.005 pF
        (CLK => Y_N) = (0.236, 0.383);  // 0.1225 ns, 0.005 pF
        // no paths from the data rails: the Liberty has no data-to-output arc

        // limits in ns: the greatest entry of setup_rising and hold_rising,
        // rise_constraint for a rising rail and fall_constraint for a falling one
        // $setup and $hold take no negative limit, so those are written as 0
        $setup(posedge A, posedge CLK,   0.000);  // -0.0098 ns in the Liberty
        $setup(negedge A, posedge CLK,   0.000);  // -0.0085 ns in the Liberty
        $hold(posedge CLK, posedge A,    0.197);
        $hold(posedge CLK, negedge A,    0.197);
        $setup(posedge A_N, posedge CLK, 0.000);  // -0.0085 ns in the Liberty
        $setup(negedge A_N, posedge CLK, 0.000);  // -0.0098 ns in the Liberty
        $hold(posedge CLK, posedge A_N,  0.197);
        $hold(posedge CLK, negedge A_N,  0.197);
        $setup(posedge B, posedge CLK,   0.006);
        $setup(negedge B, posedge CLK,   0.009);
        $hold(posedge CLK, posedge B,    0.166);
        $hold(posedge CLK, negedge B,    0.199);
        $setup(posedge B_N, posedge CLK, 0.009);
        $setup(negedge B_N, posedge CLK, 0.006);
        $hold(posedge CLK, posedge B_N,  0.199);
        $hold(posedge CLK, negedge B_N,  0.166);

        // min_pulse_width_high and min_pulse_width_low in ns
        $width(posedge CLK, 0.193);
        $width(negedge CLK, 0.531);
    endspecify
endmodule
`endcelldefine
