// ---------------------------------------------------------------------------
// chain.v -- a SABL gate behind two clock buffers, and a static pair
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module chain (CLK, a, a_n, b, b_n, y, y_n, s, s_n);
    input  CLK;
    input  a, a_n, b, b_n;
    output y, y_n;
    output s, s_n;
    wire   clock_root, clock_leaf;

    atr_clkbuf_4    root   (.A(CLK), .X(clock_root));
    atr_clkbuf_4    leaf   (.A(clock_root), .X(clock_leaf));
    atr_sabl_and2_1 gate   (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .CLK(clock_leaf), .Y(y), .Y_N(y_n));
    atr_inv_1       first  (.A(CLK), .Y(s));
    atr_inv_1       second (.A(s), .Y(s_n));
endmodule
