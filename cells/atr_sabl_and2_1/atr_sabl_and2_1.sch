v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=A}
C {devices/lab_pin.sym} -400 -600 0 0 {name=l1 lab=A}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=A_N}
C {devices/lab_pin.sym} -400 -570 0 0 {name=l2 lab=A_N}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=B}
C {devices/lab_pin.sym} -400 -540 0 0 {name=l3 lab=B}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=B_N}
C {devices/lab_pin.sym} -400 -510 0 0 {name=l4 lab=B_N}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=CLK}
C {devices/lab_pin.sym} -400 -480 0 0 {name=l5 lab=CLK}
C {devices/opin.sym} -400 -450 0 0 {name=p6 lab=Y}
C {devices/lab_pin.sym} -400 -450 0 1 {name=l6 lab=Y}
C {devices/opin.sym} -400 -420 0 0 {name=p7 lab=Y_N}
C {devices/lab_pin.sym} -400 -420 0 1 {name=l7 lab=Y_N}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=VPWR}
C {devices/lab_pin.sym} -400 -390 0 1 {name=l8 lab=VPWR}
C {devices/iopin.sym} -400 -360 0 0 {name=p9 lab=VGND}
C {devices/lab_pin.sym} -400 -360 0 1 {name=l9 lab=VGND}
C {devices/iopin.sym} -400 -330 0 0 {name=p10 lab=VPB}
C {devices/lab_pin.sym} -400 -330 0 1 {name=l10 lab=VPB}
C {devices/iopin.sym} -400 -300 0 0 {name=p11 lab=VNB}
C {devices/lab_pin.sym} -400 -300 0 1 {name=l11 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} -200 -550 0 0 {name=MPC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -180 -580 -180 -600 {lab=VPWR}
N -180 -520 -180 -500 {lab=S}
N -220 -550 -240 -550 {lab=CLK}
N -180 -550 -150 -550 {lab=VPB}
C {devices/lab_pin.sym} -180 -600 0 1 {name=l12 lab=VPWR}
C {devices/lab_pin.sym} -180 -500 0 1 {name=l13 lab=S}
C {devices/lab_pin.sym} -240 -550 0 0 {name=l14 lab=CLK}
C {devices/lab_pin.sym} -150 -550 0 1 {name=l15 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -550 0 0 {name=MPC_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -580 20 -600 {lab=VPWR}
N 20 -520 20 -500 {lab=S_N}
N -20 -550 -40 -550 {lab=CLK}
N 20 -550 50 -550 {lab=VPB}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l16 lab=VPWR}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l17 lab=S_N}
C {devices/lab_pin.sym} -40 -550 0 0 {name=l18 lab=CLK}
C {devices/lab_pin.sym} 50 -550 0 1 {name=l19 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -550 0 0 {name=MPX L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 -580 220 -600 {lab=VPWR}
N 220 -520 220 -500 {lab=S}
N 180 -550 160 -550 {lab=S_N}
N 220 -550 250 -550 {lab=VPB}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l20 lab=VPWR}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l21 lab=S}
C {devices/lab_pin.sym} 160 -550 0 0 {name=l22 lab=S_N}
C {devices/lab_pin.sym} 250 -550 0 1 {name=l23 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -550 0 0 {name=MPX_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 -580 420 -600 {lab=VPWR}
N 420 -520 420 -500 {lab=S_N}
N 380 -550 360 -550 {lab=S}
N 420 -550 450 -550 {lab=VPB}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l24 lab=VPWR}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l25 lab=S_N}
C {devices/lab_pin.sym} 360 -550 0 0 {name=l26 lab=S}
C {devices/lab_pin.sym} 450 -550 0 1 {name=l27 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 600 -550 0 0 {name=MPY L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 -580 620 -600 {lab=VPWR}
N 620 -520 620 -500 {lab=Y}
N 580 -550 560 -550 {lab=S}
N 620 -550 650 -550 {lab=VPB}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l28 lab=VPWR}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l29 lab=Y}
C {devices/lab_pin.sym} 560 -550 0 0 {name=l30 lab=S}
C {devices/lab_pin.sym} 650 -550 0 1 {name=l31 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 800 -550 0 0 {name=MPY_N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 -580 820 -600 {lab=VPWR}
N 820 -520 820 -500 {lab=Y_N}
N 780 -550 760 -550 {lab=S_N}
N 820 -550 850 -550 {lab=VPB}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l32 lab=VPWR}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l33 lab=Y_N}
C {devices/lab_pin.sym} 760 -550 0 0 {name=l34 lab=S_N}
C {devices/lab_pin.sym} 850 -550 0 1 {name=l35 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} -200 -350 0 0 {name=MNX L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 -380 -180 -400 {lab=S}
N -180 -320 -180 -300 {lab=T}
N -220 -350 -240 -350 {lab=S_N}
N -180 -350 -150 -350 {lab=VNB}
C {devices/lab_pin.sym} -180 -400 0 1 {name=l36 lab=S}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l37 lab=T}
C {devices/lab_pin.sym} -240 -350 0 0 {name=l38 lab=S_N}
C {devices/lab_pin.sym} -150 -350 0 1 {name=l39 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=MNX_N L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -380 20 -400 {lab=S_N}
N 20 -320 20 -300 {lab=T_N}
N -20 -350 -40 -350 {lab=S}
N 20 -350 50 -350 {lab=VNB}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l40 lab=S_N}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l41 lab=T_N}
C {devices/lab_pin.sym} -40 -350 0 0 {name=l42 lab=S}
C {devices/lab_pin.sym} 50 -350 0 1 {name=l43 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -350 0 0 {name=MNY L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 -380 220 -400 {lab=Y}
N 220 -320 220 -300 {lab=VGND}
N 180 -350 160 -350 {lab=S}
N 220 -350 250 -350 {lab=VNB}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l44 lab=Y}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l45 lab=VGND}
C {devices/lab_pin.sym} 160 -350 0 0 {name=l46 lab=S}
C {devices/lab_pin.sym} 250 -350 0 1 {name=l47 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 400 -350 0 0 {name=MNY_N L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 -380 420 -400 {lab=Y_N}
N 420 -320 420 -300 {lab=VGND}
N 380 -350 360 -350 {lab=S_N}
N 420 -350 450 -350 {lab=VNB}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l48 lab=Y_N}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l49 lab=VGND}
C {devices/lab_pin.sym} 360 -350 0 0 {name=l50 lab=S_N}
C {devices/lab_pin.sym} 450 -350 0 1 {name=l51 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 -350 0 0 {name=MBR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -380 620 -400 {lab=T}
N 620 -320 620 -300 {lab=T_N}
N 580 -350 560 -350 {lab=VPWR}
N 620 -350 650 -350 {lab=VNB}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l52 lab=T}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l53 lab=T_N}
C {devices/lab_pin.sym} 560 -350 0 0 {name=l54 lab=VPWR}
C {devices/lab_pin.sym} 650 -350 0 1 {name=l55 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 -350 0 0 {name=MFT L=0.15 W=1.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 -380 820 -400 {lab=F}
N 820 -320 820 -300 {lab=VGND}
N 780 -350 760 -350 {lab=CLK}
N 820 -350 850 -350 {lab=VNB}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l56 lab=F}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l57 lab=VGND}
C {devices/lab_pin.sym} 760 -350 0 0 {name=l58 lab=CLK}
C {devices/lab_pin.sym} 850 -350 0 1 {name=l59 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} -200 -150 0 0 {name=MA L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 -180 -180 -200 {lab=T}
N -180 -120 -180 -100 {lab=M}
N -220 -150 -240 -150 {lab=A}
N -180 -150 -150 -150 {lab=VNB}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l60 lab=T}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l61 lab=M}
C {devices/lab_pin.sym} -240 -150 0 0 {name=l62 lab=A}
C {devices/lab_pin.sym} -150 -150 0 1 {name=l63 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MA_N L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -180 20 -200 {lab=T_N}
N 20 -120 20 -100 {lab=M}
N -20 -150 -40 -150 {lab=A_N}
N 20 -150 50 -150 {lab=VNB}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l64 lab=T_N}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l65 lab=M}
C {devices/lab_pin.sym} -40 -150 0 0 {name=l66 lab=A_N}
C {devices/lab_pin.sym} 50 -150 0 1 {name=l67 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MB L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 -180 220 -200 {lab=M}
N 220 -120 220 -100 {lab=F}
N 180 -150 160 -150 {lab=B}
N 220 -150 250 -150 {lab=VNB}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l68 lab=M}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l69 lab=F}
C {devices/lab_pin.sym} 160 -150 0 0 {name=l70 lab=B}
C {devices/lab_pin.sym} 250 -150 0 1 {name=l71 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MB_N L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 -180 420 -200 {lab=T_N}
N 420 -120 420 -100 {lab=F}
N 380 -150 360 -150 {lab=B_N}
N 420 -150 450 -150 {lab=VNB}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l72 lab=T_N}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l73 lab=F}
C {devices/lab_pin.sym} 360 -150 0 0 {name=l74 lab=B_N}
C {devices/lab_pin.sym} 450 -150 0 1 {name=l75 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MS L=0.15 W=1.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 -180 820 -200 {lab=T}
N 820 -120 820 -100 {lab=P}
N 780 -150 760 -150 {lab=A_N}
N 820 -150 850 -150 {lab=VNB}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l80 lab=T}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l81 lab=P}
C {devices/lab_pin.sym} 760 -150 0 0 {name=l82 lab=A_N}
C {devices/lab_pin.sym} 850 -150 0 1 {name=l83 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} -200 50 0 0 {name=MS_N L=0.15 W=1.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 20 -180 0 {lab=T_N}
N -180 80 -180 100 {lab=P_N}
N -220 50 -240 50 {lab=A}
N -180 50 -150 50 {lab=VNB}
C {devices/lab_pin.sym} -180 0 0 1 {name=l84 lab=T_N}
C {devices/lab_pin.sym} -180 100 0 1 {name=l85 lab=P_N}
C {devices/lab_pin.sym} -240 50 0 0 {name=l86 lab=A}
C {devices/lab_pin.sym} -150 50 0 1 {name=l87 lab=VNB}
T {Sizes by logical effort against atr_inv_1 (p 1.0, n 0.65)} -400 400 0 0 0.3 0.3 {}
T {MPY/MNY, MPY_N/MNY_N: output inverters, atr_inv_1 size, fan-out of four} -400 430 0 0 0.3 0.3 {}
T {MNX/MPX pair: sense amplifier, n 0.65 matches one pull-down device, p 0.42 minimum} -400 460 0 0 0.3 0.3 {}
T {MPC pair: precharge, p 0.42; sense node load 2.72 um of gate} -400 490 0 0 0.3 0.3 {}
T {MBR: always-on bridge between the network tops T and T_N, 0.42} -400 520 0 0 0.3 0.3 {}
T {MFT: clocked foot, two fingers of 0.65 so the foot is no slower than one stack device} -400 550 0 0 0.3 0.3 {}
T {MA, MB, MA_N, MB_N: fully connected AND/NAND network, 0.65 each; MB_N sits on F} -400 580 0 0 0.3 0.3 {}
T {MS, MS_N: A-gated spares (1.3, two fingers), one A-gated device on each top in every vector} -400 610 0 0 0.3 0.3 {}
T {S falls and Y rises when A and B are high; S_N falls and Y_N rises otherwise} -400 640 0 0 0.3 0.3 {}
