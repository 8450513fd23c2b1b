* atr_broken_1 -- an inverter whose devices name a model that no kit has
.subckt atr_broken_1 A Y VPWR VGND VPB VNB
X0 Y A VPWR VPB nokit__pfet_01v8 w=1 l=0.15
X1 Y A VGND VNB nokit__nfet_01v8 w=0.65 l=0.15
.ends atr_broken_1
