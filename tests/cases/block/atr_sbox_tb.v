// ---------------------------------------------------------------------------
// atr_sbox_tb.v -- every data and key value through the S-box block
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module atr_sbox_tb;
    localparam real PERIOD = 4.0;
    localparam real EARLY  = 0.01;

    reg        CLK = 1'b0;
    reg  [3:0] d = 4'b0, d_n = 4'b0;
    reg  [3:0] k = 4'b0, k_n = 4'b0;
    wire [3:0] y, y_n;
    wire       capture, tie_hi, tie_lo;
    integer    vector;

    atr_sbox dut (
        .CLK(CLK),
        .d0(d[0]), .d0_n(d_n[0]), .d1(d[1]), .d1_n(d_n[1]),
        .d2(d[2]), .d2_n(d_n[2]), .d3(d[3]), .d3_n(d_n[3]),
        .k0(k[0]), .k0_n(k_n[0]), .k1(k[1]), .k1_n(k_n[1]),
        .k2(k[2]), .k2_n(k_n[2]), .k3(k[3]), .k3_n(k_n[3]),
        .y0(y[0]), .y0_n(y_n[0]), .y1(y[1]), .y1_n(y_n[1]),
        .y2(y[2]), .y2_n(y_n[2]), .y3(y[3]), .y3_n(y_n[3]),
        .capture(capture), .tie_hi(tie_hi), .tie_lo(tie_lo)
    );

    // Each line gives the vector, the true and false output rails (bit 3
    // first) and the static outputs capture, tie_hi and tie_lo.
    task show(input [8*9:1] phase);
        $display("@ %0s %0d %b %b %b%b%b", phase, vector, y, y_n, capture, tie_hi, tie_lo);
    endtask

    initial begin
        for (vector = 0; vector < 256; vector = vector + 1) begin
            // precharge: spacer first, then the input pairs
            #(PERIOD / 4) show("spacer");
            {d, k}     = vector[7:0];
            {d_n, k_n} = ~vector[7:0];
            #(PERIOD / 4 - EARLY) show("precharge");

            // evaluation
            #(EARLY) CLK = 1'b1;
            #(PERIOD / 2 - EARLY) show("evaluate");

            #(EARLY) begin
                CLK = 1'b0;
                {d, d_n, k, k_n} = 16'b0;
            end
        end
        #(PERIOD / 2 - EARLY) show("spacer");
        $display("@ done %0d", vector);
        $finish;
    end
endmodule
