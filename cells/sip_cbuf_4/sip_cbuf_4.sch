v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.15 W=0.65 nf=1 mult=4 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=Y}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=VGND}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -200 0 0 {name=M2 L=0.15 W=1 nf=1 mult=4 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=Y}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=VPWR}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VPB}
C {ipin.sym} -300 0 0 0 {name=p1 lab=A}
C {opin.sym} 300 0 0 0 {name=p2 lab=Y}
C {iopin.sym} 300 40 0 0 {name=p3 lab=VPWR}
C {iopin.sym} 300 80 0 0 {name=p4 lab=VGND}
C {iopin.sym} 300 120 0 0 {name=p5 lab=VPB}
C {iopin.sym} 300 160 0 0 {name=p6 lab=VNB}
