* atr_tap_1.spice -- the ports of the extracted tap
.subckt atr_tap_1 VPWR VGND VPB VNB
Cw0 VGND VPWR 3.8902e-16
.ends atr_tap_1
