v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 -100 -20 -80 {}
L 4 -20 80 -20 100 {}
L 4 20 -100 20 -80 {}
L 4 20 80 20 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VPWR dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=VGND dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=VPB dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=VNB dir=inout}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -95 0 0 0.2 0.2 {}
T {A} -55 -7 0 0 0.2 0.2 {}
T {Y} 55 -7 0 1 0.2 0.2 {}
T {VPWR} -25 -75 0 1 0.15 0.15 {}
T {VGND} -25 63 0 1 0.15 0.15 {}
T {VPB} 25 -75 0 0 0.15 0.15 {}
T {VNB} 25 63 0 0 0.15 0.15 {}
