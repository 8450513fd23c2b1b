// ---------------------------------------------------------------------------
// atr_small.v -- inverter chain and tie for OpenSTA reports
// ---------------------------------------------------------------------------
module atr_small (
    input  in,
    output out,
    output high
);
    wire first, second, low;

    atr_inv_1  u_first  (.A(in),     .Y(first));
    atr_inv_1  u_second (.A(first),  .Y(second));
    atr_inv_1  u_third  (.A(second), .Y(out));
    atr_conb_1 u_tie    (.HI(high),  .LO(low));
    atr_tap_1  u_tap    ();
endmodule
