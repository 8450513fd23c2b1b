* SABL gates whose outputs never leave VGND, so that every cascade run fails
.subckt atr_sabl_xor2_1 A A_N B B_N CLK Y Y_N VPWR VGND VPB VNB
ry Y VGND 1k
ryn Y_N VGND 1k
cclk CLK VGND 5f
.ends atr_sabl_xor2_1

.subckt atr_sabl_and2_1 A A_N B B_N CLK Y Y_N VPWR VGND VPB VNB
ry Y VGND 1k
ryn Y_N VGND 1k
cclk CLK VGND 5f
.ends atr_sabl_and2_1
