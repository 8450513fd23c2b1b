v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -160 -200 0 0 {name=p7 lab=HI}
C {devices/lab_pin.sym} -160 -200 0 1 {name=l15 lab=HI}
C {devices/opin.sym} -160 -170 0 0 {name=p8 lab=LO}
C {devices/lab_pin.sym} -160 -170 0 1 {name=l16 lab=LO}
C {devices/iopin.sym} -160 -140 0 0 {name=p9 lab=VPWR}
C {devices/lab_pin.sym} -160 -140 0 1 {name=l17 lab=VPWR}
C {devices/iopin.sym} -160 -110 0 0 {name=p10 lab=VGND}
C {devices/lab_pin.sym} -160 -110 0 1 {name=l18 lab=VGND}
C {devices/iopin.sym} -160 -80 0 0 {name=p11 lab=VPB}
C {devices/lab_pin.sym} -160 -80 0 1 {name=l19 lab=VPB}
C {devices/iopin.sym} -160 -50 0 0 {name=p12 lab=VNB}
C {devices/lab_pin.sym} -160 -50 0 1 {name=l20 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M1 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 -130 120 -150 {lab=VPWR}
N 120 -70 120 -50 {lab=bias}
N 80 -100 60 -100 {lab=bias}
N 120 -100 150 -100 {lab=VPB}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l21 lab=VPWR}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l22 lab=bias}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l23 lab=bias}
C {devices/lab_pin.sym} 150 -100 0 1 {name=l24 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 30 120 10 {lab=LO}
N 120 90 120 110 {lab=VGND}
N 80 60 60 60 {lab=bias}
N 120 60 150 60 {lab=VNB}
C {devices/lab_pin.sym} 120 10 0 1 {name=l25 lab=LO}
C {devices/lab_pin.sym} 120 110 0 1 {name=l26 lab=VGND}
C {devices/lab_pin.sym} 60 60 0 0 {name=l27 lab=bias}
C {devices/lab_pin.sym} 150 60 0 1 {name=l28 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M3 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 320 -130 320 -150 {lab=VPWR}
N 320 -70 320 -50 {lab=HI}
N 280 -100 260 -100 {lab=LO}
N 320 -100 350 -100 {lab=VPB}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l29 lab=VPWR}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l30 lab=HI}
C {devices/lab_pin.sym} 260 -100 0 0 {name=l31 lab=LO}
C {devices/lab_pin.sym} 350 -100 0 1 {name=l32 lab=VPB}
