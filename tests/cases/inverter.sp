* inverter.sp -- CMOS inverter for the model tests
.subckt inverter a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
.ends inverter
