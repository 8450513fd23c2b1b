v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -160 -200 0 0 {name=p1 lab=VPWR}
C {devices/lab_pin.sym} -160 -200 0 1 {name=l1 lab=VPWR}
C {devices/iopin.sym} -160 -170 0 0 {name=p2 lab=VGND}
C {devices/lab_pin.sym} -160 -170 0 1 {name=l2 lab=VGND}
C {devices/iopin.sym} -160 -140 0 0 {name=p3 lab=VPB}
C {devices/lab_pin.sym} -160 -140 0 1 {name=l3 lab=VPB}
C {devices/iopin.sym} -160 -110 0 0 {name=p4 lab=VNB}
C {devices/lab_pin.sym} -160 -110 0 1 {name=l4 lab=VNB}
T {Rails and wells only: no device, and no net joins two supply ports} -400 0 0 0 0.3 0.3 {}
