v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -160 -200 0 0 {name=p13 lab=VPWR}
C {devices/lab_pin.sym} -160 -200 0 1 {name=l33 lab=VPWR}
C {devices/iopin.sym} -160 -170 0 0 {name=p14 lab=VGND}
C {devices/lab_pin.sym} -160 -170 0 1 {name=l34 lab=VGND}
C {devices/iopin.sym} -160 -140 0 0 {name=p15 lab=VPB}
C {devices/lab_pin.sym} -160 -140 0 1 {name=l35 lab=VPB}
C {devices/iopin.sym} -160 -110 0 0 {name=p16 lab=VNB}
C {devices/lab_pin.sym} -160 -110 0 1 {name=l36 lab=VNB}
