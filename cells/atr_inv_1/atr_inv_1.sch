v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {devices/lab_pin.sym} -200 -200 0 0 {name=l1 lab=A}
C {devices/opin.sym} -160 -170 0 0 {name=p2 lab=Y}
C {devices/lab_pin.sym} -160 -170 0 1 {name=l2 lab=Y}
C {devices/iopin.sym} -160 -140 0 0 {name=p3 lab=VPWR}
C {devices/lab_pin.sym} -160 -140 0 1 {name=l3 lab=VPWR}
C {devices/iopin.sym} -160 -110 0 0 {name=p4 lab=VGND}
C {devices/lab_pin.sym} -160 -110 0 1 {name=l4 lab=VGND}
C {devices/iopin.sym} -160 -80 0 0 {name=p5 lab=VPB}
C {devices/lab_pin.sym} -160 -80 0 1 {name=l5 lab=VPB}
C {devices/iopin.sym} -160 -50 0 0 {name=p6 lab=VNB}
C {devices/lab_pin.sym} -160 -50 0 1 {name=l6 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 -130 120 -150 {lab=VPWR}
N 120 -70 120 -50 {lab=Y}
N 80 -100 60 -100 {lab=A}
N 120 -100 150 -100 {lab=VPB}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l7 lab=VPWR}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l8 lab=Y}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l9 lab=A}
C {devices/lab_pin.sym} 150 -100 0 1 {name=l10 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M1 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 30 120 10 {lab=Y}
N 120 90 120 110 {lab=VGND}
N 80 60 60 60 {lab=A}
N 120 60 150 60 {lab=VNB}
C {devices/lab_pin.sym} 120 10 0 1 {name=l11 lab=Y}
C {devices/lab_pin.sym} 120 110 0 1 {name=l12 lab=VGND}
C {devices/lab_pin.sym} 60 60 0 0 {name=l13 lab=A}
C {devices/lab_pin.sym} 150 60 0 1 {name=l14 lab=VNB}
