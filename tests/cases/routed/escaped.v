// Escaped names as the flow writes them after flattening: bus bits that lost
// their bus, a hierarchical net, and a plain name written escaped.
module atr_routed_escaped (clk,
    \data[3] ,
    \data_n[3] ,
    key,
    key_n,
    y,
    y_n);
 input clk;
 input \data[3] ;
 input \data_n[3] ;
 input [3:0] key;
 input [3:0] key_n;
 output y;
 output y_n;

 wire \u_add.x[3] ;
 wire \u_add.x_n[3] ;

 atr_sabl_xor2_1 \u_add.g[3] (.A(\data[3] ),
    .A_N(\data_n[3] ),
    .B(key[3]),
    .B_N(key_n[3]),
    .CLK(clk),
    .Y(\u_add.x[3] ),
    .Y_N(\u_add.x_n[3] ));
 atr_sabl_and2_1 u_sbox (.A(\u_add.x[3] ),
    .A_N(\u_add.x_n[3] ),
    .B(key[0]),
    .B_N(\key_n [0]),
    .CLK(\clk ),
    .Y(y),
    .Y_N(y_n));
 atr_fill_1 FILLER_0_0 ();
 atr_tap_1 TAP_0 ();
endmodule
