// One case of each pair rule, each on instances of its own.  The pairs are
// checked one at a time, so the nets left out of them are not listed.
module atr_routed_limits (clk,
    p,
    p_n,
    q,
    q_n,
    m,
    e,
    e_n,
    f,
    f_n,
    c,
    c_n,
    v,
    v_n,
    g,
    g_n,
    s,
    s_n,
    o,
    o_n,
    t,
    io,
    io_n);
 input clk;
 input p;
 input p_n;
 input q;
 input q_n;
 input m;
 input e;
 input e_n;
 input f;
 input f_n;
 input c;
 input c_n;
 input v;
 input v_n;
 input g;
 input g_n;
 input s;
 input s_n;
 output o;
 output o_n;
 output t;
 inout io;
 inout io_n;

 wire y;
 wire y_n;
 wire nd;
 wire nd_n;
 wire dd;
 wire dd_n;
 wire i0;
 wire i0_n;
 wire j0;
 wire j0_n;
 wire w;
 wire w_n;
 wire h;
 wire h_n;
 wire m_n;
 wire t_n;
 wire spare;

 // one driver each: input ports, then one output pair
 atr_sabl_and2_1 u_pass (.A(p),
    .A_N(p_n),
    .B(p),
    .B_N(p_n),
    .CLK(clk),
    .Y(y),
    .Y_N(y_n));
 atr_sabl_xor2_1 u_pass_load (.A(y),
    .A_N(y_n),
    .CLK(clk));

 // no driver on nd; two drivers on dd
 atr_sabl_and2_1 u_none (.A(nd),
    .A_N(nd_n),
    .CLK(clk),
    .Y_N(nd_n));
 atr_sabl_and2_1 u_first (.CLK(clk),
    .Y(dd),
    .Y_N(dd_n));
 atr_sabl_and2_1 u_second (.CLK(clk),
    .Y(dd));
 atr_sabl_and2_1 u_both (.A(dd),
    .A_N(dd_n),
    .CLK(clk));

 // input port q also driven by a gate
 atr_sabl_and2_1 u_port (.CLK(clk),
    .Y(q));

 // m from a port, m_n from a gate
 atr_sabl_and2_1 u_mixed (.CLK(clk),
    .Y_N(m_n));

 // i0 and j0 from two instances of one type and of two types
 atr_sabl_and2_1 u_one (.CLK(clk),
    .Y(i0),
    .Y_N(j0_n));
 atr_sabl_and2_1 u_other (.CLK(clk),
    .Y_N(i0_n));
 atr_sabl_xor2_1 u_xor (.CLK(clk),
    .Y(j0));

 // w on the false output pin; h and h_n on the tie's two outputs
 atr_sabl_and2_1 u_reversed (.CLK(clk),
    .Y(w_n),
    .Y_N(w));
 atr_conb_1 u_tie (.HI(h),
    .LO(h_n));

 // one more load on e than on e_n, and on f_n than on f
 atr_sabl_and2_1 u_even (.A(e),
    .A_N(e_n),
    .B(f),
    .B_N(f_n),
    .CLK(clk));
 atr_sabl_and2_1 u_extra_true (.A(e),
    .A_N(),
    .CLK(clk));
 atr_sabl_and2_1 u_extra_false (.A(),
    .A_N(f_n),
    .CLK(clk));

 // c and c_n into one inverter each, equal loads on pins with no partner
 atr_inv_1 u_inv_true (.A(c),
    .Y(spare));
 atr_inv_1 u_inv_false (.A(c_n));

 // v swapped at the input; g into two pins that are not one pair
 atr_sabl_and2_1 u_swap (.A(v_n),
    .A_N(v),
    .CLK(clk));
 atr_sabl_and2_1 u_apart (.A(g),
    .B_N(g_n),
    .CLK(clk));

 // s_n on a supply pin
 atr_sabl_and2_1 u_rails (.A(s),
    .A_N(s_n),
    .CLK(clk));
 atr_tap_1 u_tap (.VPB(s_n));

 // o and o_n both output ports; t an output port and t_n not
 atr_sabl_and2_1 u_out (.CLK(clk),
    .Y(o),
    .Y_N(o_n));
 atr_sabl_and2_1 u_half (.CLK(clk),
    .Y(t),
    .Y_N(t_n));
endmodule
