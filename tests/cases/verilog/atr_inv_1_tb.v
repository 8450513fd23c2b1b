// ---------------------------------------------------------------------------
// atr_inv_1_tb.v -- logic and path delays of the generated inverter
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module atr_inv_1_tb;
    reg A;
    wire Y;
    realtime start;

    atr_inv_1 dut (.A(A), .Y(Y));

    // Stop a hung edge wait, so that a missing output edge fails the run.
    initial begin
        #100;
        $display("@ timeout");
        $finish;
    end

    initial begin
        A = 1'b0;
        #5 $display("@ state %b %b", A, Y);

        // output fall
        A = 1'b1;
        start = $realtime;
        @(Y) $display("@ fall %.4f %b", $realtime - start, Y);
        #5 $display("@ state %b %b", A, Y);

        // output rise
        A = 1'b0;
        start = $realtime;
        @(Y) $display("@ rise %.4f %b", $realtime - start, Y);
        #5 $display("@ state %b %b", A, Y);
        $finish;
    end
endmodule
