* atr_pairs_limits, pairs just inside and just past each limit
.subckt atr_pairs_limits VGND
* below the crossover at 5 fF the 0.1 fF floor holds
Cw0 abs_in VGND 2.000e-15
Cw1 abs_in_n VGND 2.099e-15
Cw2 abs_out VGND 2.000e-15
Cw3 abs_out_n VGND 2.101e-15
* well above it 2% of the larger net holds
Cw4 rel_in VGND 10.000e-15
Cw5 rel_in_n VGND 9.801e-15
Cw6 rel_out VGND 10.000e-15
Cw7 rel_out_n VGND 9.799e-15
* just below the crossover, where 2% would be 0.098 fF
Cw8 low_in VGND 4.900e-15
Cw9 low_in_n VGND 4.801e-15
Cw10 low_out VGND 4.900e-15
Cw11 low_out_n VGND 4.799e-15
* just above it, where 2% is 0.102 fF
Cw12 high_in VGND 5.100e-15
Cw13 high_in_n VGND 4.999e-15
Cw14 high_out VGND 5.100e-15
Cw15 high_out_n VGND 4.997e-15
.ends atr_pairs_limits
