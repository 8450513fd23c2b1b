* atr_tap_1_three_ports.spice -- a tap netlist that has lost its VNB port
.subckt atr_tap_1 VPWR VGND VPB
Cw0 VGND VPWR 3.8902e-16
.ends atr_tap_1
