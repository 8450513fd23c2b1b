* atr_pairs_hand, a capacitor with a parameter after its value
.subckt atr_pairs_hand A A_N CLK Y Y_N VPWR VGND VPB VNB
X0 t A m VNB sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.10725 ps=0.98 w=0.65 l=0.15
X1 t_n A_N m VNB sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.10725 ps=0.98 w=0.65 l=0.15
Cw0 t t_n 2.0e-16
Cw1 t VGND 5.5e-16
Cw2 T CLK 1.2e-16
Cw3 s t 3.0e-17
Cw4 t_n VGND 4.0e-16 m=2
Cw5 VGND VPWR 9.0e-16
Cw6 A m 1.0e-16
Cw7 A_N m 1.0e-16
Cw8 Y VGND 3.5e-16
Cw9 Y_N VGND 3.5e-16
.ends atr_pairs_hand
