v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {devices/lab_pin.sym} -200 -200 0 0 {name=l1 lab=A}
C {devices/opin.sym} -160 -170 0 0 {name=p2 lab=X}
C {devices/lab_pin.sym} -160 -170 0 1 {name=l2 lab=X}
C {devices/iopin.sym} -160 -140 0 0 {name=p3 lab=VPWR}
C {devices/lab_pin.sym} -160 -140 0 1 {name=l3 lab=VPWR}
C {devices/iopin.sym} -160 -110 0 0 {name=p4 lab=VGND}
C {devices/lab_pin.sym} -160 -110 0 1 {name=l4 lab=VGND}
C {devices/iopin.sym} -160 -80 0 0 {name=p5 lab=VPB}
C {devices/lab_pin.sym} -160 -80 0 1 {name=l5 lab=VPB}
C {devices/iopin.sym} -160 -50 0 0 {name=p6 lab=VNB}
C {devices/lab_pin.sym} -160 -50 0 1 {name=l6 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 -130 120 -150 {lab=VPWR}
N 120 -70 120 -50 {lab=N}
N 80 -100 60 -100 {lab=A}
N 120 -100 150 -100 {lab=VPB}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l7 lab=VPWR}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l8 lab=N}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l9 lab=A}
C {devices/lab_pin.sym} 150 -100 0 1 {name=l10 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MN1 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 30 120 10 {lab=N}
N 120 90 120 110 {lab=VGND}
N 80 60 60 60 {lab=A}
N 120 60 150 60 {lab=VNB}
C {devices/lab_pin.sym} 120 10 0 1 {name=l11 lab=N}
C {devices/lab_pin.sym} 120 110 0 1 {name=l12 lab=VGND}
C {devices/lab_pin.sym} 60 60 0 0 {name=l13 lab=A}
C {devices/lab_pin.sym} 150 60 0 1 {name=l14 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP2 L=0.15 W=4.2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 320 -130 320 -150 {lab=VPWR}
N 320 -70 320 -50 {lab=X}
N 280 -100 260 -100 {lab=N}
N 320 -100 350 -100 {lab=VPB}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l15 lab=VPWR}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l16 lab=X}
C {devices/lab_pin.sym} 260 -100 0 0 {name=l17 lab=N}
C {devices/lab_pin.sym} 350 -100 0 1 {name=l18 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN2 L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 30 320 10 {lab=X}
N 320 90 320 110 {lab=VGND}
N 280 60 260 60 {lab=N}
N 320 60 350 60 {lab=VNB}
C {devices/lab_pin.sym} 320 10 0 1 {name=l19 lab=X}
C {devices/lab_pin.sym} 320 110 0 1 {name=l20 lab=VGND}
C {devices/lab_pin.sym} 260 60 0 0 {name=l21 lab=N}
C {devices/lab_pin.sym} 350 60 0 1 {name=l22 lab=VNB}
T {X = A through two inverters; the output stage is four times atr_inv_1 (n 0.65, p 1.0)} -400 250 0 0 0.3 0.3 {}
T {MP1/MN1: input stage, atr_inv_1 size (p 1.0, n 0.65), so A loads a driver as atr_inv_1 does} -400 280 0 0 0.3 0.3 {}
T {MN2: output pull-down, four fingers of 0.65 (2.6), four times atr_inv_1} -400 310 0 0 0.3 0.3 {}
T {MP2: output pull-up, four fingers of 1.05 (4.2), p/n 1.62 against 1.54 in atr_inv_1} -400 340 0 0 0.3 0.3 {}
T {The input stage rises slower than it falls, so X falls late; the wider pull-up pays that back.} -400 370 0 0 0.3 0.3 {}
T {Schematic probe at 16 atr_inv_1 loads: rise and fall delays within 1% at tt and at ss} -400 400 0 0 0.3 0.3 {}
T {(p 4.0: X rises 4% later; p 4.4: X falls 3% later)} -400 430 0 0 0.3 0.3 {}
