* atr_fill_1.spice -- the ports of the extracted filler
.subckt atr_fill_1 VPWR VGND VPB VNB
Cw0 VGND VPWR 1.067e-17
.ends atr_fill_1
