// ---------------------------------------------------------------------------
// atr_conb_1_tb.v -- constant outputs of the generated tie cell
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module atr_conb_1_tb;
    wire HI;
    wire LO;

    atr_conb_1 dut (.HI(HI), .LO(LO));

    initial begin
        #1 $display("@ tie %b %b", HI, LO);
        $finish;
    end
endmodule
