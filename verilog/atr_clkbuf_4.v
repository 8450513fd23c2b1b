// ---------------------------------------------------------------------------
// atr_clkbuf_4.v -- generated from the Liberty by make verilog (atrail.verilog)
// ---------------------------------------------------------------------------
// Liberty build/lib/atr__tt_025C_1v80.lib, library atr__tt_025C_1v80

`timescale 1ns/1ps

`celldefine
module atr_clkbuf_4 (
    A, X
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`endif

    assign X = A;

    specify
        // (rise, fall) in ns: the greatest cell_rise and cell_fall over
        // the arcs of each path, at the middle entry of each table,
        // index_1[(n - 1) / 2] (input transition) and index_2[(n - 1) / 2]
        // (output load), rounded down when n is even
        (A => X) = (0.116, 0.145);  // 0.1225 ns, 0.005 pF
    endspecify
endmodule
`endcelldefine
