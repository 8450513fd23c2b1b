v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -120 40 -120 {}
L 4 -40 120 40 120 {}
L 4 -40 -120 -40 120 {}
L 4 40 -120 40 120 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=A dir=in}
B 5 -62.5 -82.5 -57.5 -77.5 {name=A_N dir=in}
B 5 -62.5 -62.5 -57.5 -57.5 {name=B dir=in}
B 5 -62.5 -42.5 -57.5 -37.5 {name=B_N dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=CLK dir=in}
B 5 57.5 -102.5 62.5 -97.5 {name=Y dir=out}
B 5 57.5 -82.5 62.5 -77.5 {name=Y_N dir=out}
B 5 -62.5 37.5 -57.5 42.5 {name=VPWR dir=inout}
B 5 -62.5 57.5 -57.5 62.5 {name=VGND dir=inout}
B 5 -62.5 77.5 -57.5 82.5 {name=VPB dir=inout}
B 5 -62.5 97.5 -57.5 102.5 {name=VNB dir=inout}
L 4 -60 -100 -40 -100 {}
T {A} -35 -106 0 0 0.2 0.2 {}
L 4 -60 -80 -40 -80 {}
T {A_N} -35 -86 0 0 0.2 0.2 {}
L 4 -60 -60 -40 -60 {}
T {B} -35 -66 0 0 0.2 0.2 {}
L 4 -60 -40 -40 -40 {}
T {B_N} -35 -46 0 0 0.2 0.2 {}
L 4 -60 -20 -40 -20 {}
T {CLK} -35 -26 0 0 0.2 0.2 {}
L 4 60 -100 40 -100 {}
T {Y} 35 -106 0 1 0.2 0.2 {}
L 4 60 -80 40 -80 {}
T {Y_N} 35 -86 0 1 0.2 0.2 {}
L 4 -60 40 -40 40 {}
T {VPWR} -35 34 0 0 0.2 0.2 {}
L 4 -60 60 -40 60 {}
T {VGND} -35 54 0 0 0.2 0.2 {}
L 4 -60 80 -40 80 {}
T {VPB} -35 74 0 0 0.2 0.2 {}
L 4 -60 100 -40 100 {}
T {VNB} -35 94 0 0 0.2 0.2 {}
T {@symname} 0 125 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -140 0 0 0.2 0.2 {hcenter=true}
