* atr_stuck_1 -- an inverter whose output is held high and never switches
.subckt atr_stuck_1 A Y VPWR VGND VPB VNB
R0 Y VPWR 100
C0 A VGND 2f
.ends atr_stuck_1
