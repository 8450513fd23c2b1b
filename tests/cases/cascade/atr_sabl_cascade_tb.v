// ---------------------------------------------------------------------------
// atr_sabl_cascade_tb.v -- SABL XOR2 into AND2 on one clock
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module atr_sabl_cascade_tb;
    localparam real PERIOD = 4.0;
    localparam real LATE   = 0.05;
    localparam real EARLY  = 0.01;

    reg  CLK = 1'b0;
    reg  A   = 1'b0, A_N = 1'b0;
    reg  B   = 1'b0, B_N = 1'b0;
    reg  C   = 1'b0, C_N = 1'b0;
    wire X, X_N, Y, Y_N;
    integer  vector = -1;
    realtime edge_time = 0.0;

    atr_sabl_xor2_1 first  (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .CLK(CLK), .Y(X), .Y_N(X_N));
    atr_sabl_and2_1 second (.A(X), .A_N(X_N), .B(C), .B_N(C_N), .CLK(CLK), .Y(Y), .Y_N(Y_N));

    always #(PERIOD / 2) CLK = ~CLK;

    // rail arrivals after the rising edge
    always @(posedge CLK) edge_time = $realtime;
    always @(posedge X)   $display("@ arrive %0d X %.3f",   vector, $realtime - edge_time);
    always @(posedge X_N) $display("@ arrive %0d X_N %.3f", vector, $realtime - edge_time);
    always @(posedge Y)   $display("@ arrive %0d Y %.3f",   vector, $realtime - edge_time);
    always @(posedge Y_N) $display("@ arrive %0d Y_N %.3f", vector, $realtime - edge_time);

    // Stop a hung run, so that a missing edge fails the case.
    initial begin
        #(PERIOD * 12);
        $display("@ timeout");
        $finish;
    end

    initial begin
        #(PERIOD / 2 - EARLY) $display("@ precharge %0d %b %b %b %b", vector, X, X_N, Y, Y_N);

        for (vector = 0; vector < 8; vector = vector + 1) begin
            // evaluation: ports rise after the clock, as from an upstream gate
            @(posedge CLK);
            #(LATE) begin
                {A, B, C}       = vector[2:0];
                {A_N, B_N, C_N} = ~vector[2:0];
            end
            #(PERIOD / 2 - LATE - EARLY)
                $display("@ evaluate %0d %b %b %b %b %b %b %b", vector, A, B, C, X, X_N, Y, Y_N);

            // precharge: ports return to the spacer with the clock
            @(negedge CLK);
            {A, A_N, B, B_N, C, C_N} = 6'b0;
            #(PERIOD / 2 - EARLY) $display("@ precharge %0d %b %b %b %b", vector, X, X_N, Y, Y_N);
        end
        $finish;
    end
endmodule
