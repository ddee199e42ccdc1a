v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -20 -80 -20 -60 {}
L 4 -20 60 -20 80 {}
L 4 20 -80 20 -60 {}
L 4 20 60 20 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=REQ dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=KILL_IN_N dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=GRANT dir=out}
B 5 97.5 17.5 102.5 22.5 {name=KILL_OUT dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPWR dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VGND dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VPB dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VNB dir=inout}
T {REQ} -75 -26 0 0 0.2 0.2 {}
T {KILL_IN_N} -75 14 0 0 0.2 0.2 {}
T {GRANT} 75 -26 0 1 0.2 0.2 {}
T {KILL_OUT} 75 14 0 1 0.2 0.2 {}
T {VPWR} -22 -56 0 1 0.2 0.2 {}
T {VPB} 22 -56 0 0 0.2 0.2 {}
T {VGND} -22 44 0 1 0.2 0.2 {}
T {VNB} 22 44 0 0 0.2 0.2 {}
T {@symname} -40 -8 0 0 0.25 0.25 {}
T {@name} 85 -50 0 0 0.2 0.2 {}
