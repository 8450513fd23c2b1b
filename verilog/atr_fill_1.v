// ---------------------------------------------------------------------------
// atr_fill_1.v -- generated from the Liberty by make verilog (atrail.verilog)
// ---------------------------------------------------------------------------
// Liberty build/lib/atr__tt_025C_1v80.lib, library atr__tt_025C_1v80

`timescale 1ns/1ps

`celldefine
module atr_fill_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`endif
endmodule
`endcelldefine
