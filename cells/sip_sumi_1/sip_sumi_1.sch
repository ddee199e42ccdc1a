v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.15 W=0.65 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=sn1}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=VGND}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2 L=0.15 W=0.65 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=sn1}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=B}
C {lab_pin.sym} 220 230 0 1 {name=l7 lab=VGND}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l9 lab=sn1}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=CI}
C {lab_pin.sym} 420 230 0 1 {name=l11 lab=VGND}
C {lab_pin.sym} 420 200 0 1 {name=l12 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l13 lab=S_N}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=CO_N}
C {lab_pin.sym} 620 230 0 1 {name=l15 lab=sn1}
C {lab_pin.sym} 620 200 0 1 {name=l16 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l17 lab=S_N}
C {lab_pin.sym} 780 200 0 0 {name=l18 lab=CI}
C {lab_pin.sym} 820 230 0 1 {name=l19 lab=sn2}
C {lab_pin.sym} 820 200 0 1 {name=l20 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M6 L=0.15 W=0.65 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l21 lab=sn2}
C {lab_pin.sym} 980 200 0 0 {name=l22 lab=B}
C {lab_pin.sym} 1020 230 0 1 {name=l23 lab=sn3}
C {lab_pin.sym} 1020 200 0 1 {name=l24 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M7 L=0.15 W=0.65 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l25 lab=sn3}
C {lab_pin.sym} 1180 200 0 0 {name=l26 lab=A}
C {lab_pin.sym} 1220 230 0 1 {name=l27 lab=VGND}
C {lab_pin.sym} 1220 200 0 1 {name=l28 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -200 0 0 {name=M8 L=0.15 W=1.0 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l29 lab=sp1}
C {lab_pin.sym} -20 -200 0 0 {name=l30 lab=A}
C {lab_pin.sym} 20 -230 0 1 {name=l31 lab=VPWR}
C {lab_pin.sym} 20 -200 0 1 {name=l32 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -200 0 0 {name=M9 L=0.15 W=1.0 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l33 lab=sp1}
C {lab_pin.sym} 180 -200 0 0 {name=l34 lab=B}
C {lab_pin.sym} 220 -230 0 1 {name=l35 lab=VPWR}
C {lab_pin.sym} 220 -200 0 1 {name=l36 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l37 lab=sp1}
C {lab_pin.sym} 380 -200 0 0 {name=l38 lab=CI}
C {lab_pin.sym} 420 -230 0 1 {name=l39 lab=VPWR}
C {lab_pin.sym} 420 -200 0 1 {name=l40 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l41 lab=S_N}
C {lab_pin.sym} 580 -200 0 0 {name=l42 lab=CO_N}
C {lab_pin.sym} 620 -230 0 1 {name=l43 lab=sp1}
C {lab_pin.sym} 620 -200 0 1 {name=l44 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=l45 lab=S_N}
C {lab_pin.sym} 780 -200 0 0 {name=l46 lab=CI}
C {lab_pin.sym} 820 -230 0 1 {name=l47 lab=sp2}
C {lab_pin.sym} 820 -200 0 1 {name=l48 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -200 0 0 {name=M13 L=0.15 W=1.0 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l49 lab=sp2}
C {lab_pin.sym} 980 -200 0 0 {name=l50 lab=B}
C {lab_pin.sym} 1020 -230 0 1 {name=l51 lab=sp3}
C {lab_pin.sym} 1020 -200 0 1 {name=l52 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -200 0 0 {name=M14 L=0.15 W=1.0 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 1 {name=l53 lab=sp3}
C {lab_pin.sym} 1180 -200 0 0 {name=l54 lab=A}
C {lab_pin.sym} 1220 -230 0 1 {name=l55 lab=VPWR}
C {lab_pin.sym} 1220 -200 0 1 {name=l56 lab=VPB}
C {ipin.sym} -300 -80 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -40 0 0 {name=p2 lab=B}
C {ipin.sym} -300 0 0 0 {name=p3 lab=CI}
C {ipin.sym} -300 40 0 0 {name=p4 lab=CO_N}
C {opin.sym} 1500 0 0 0 {name=p5 lab=S_N}
C {iopin.sym} 1500 40 0 0 {name=p6 lab=VPWR}
C {iopin.sym} 1500 80 0 0 {name=p7 lab=VGND}
C {iopin.sym} 1500 120 0 0 {name=p8 lab=VPB}
C {iopin.sym} 1500 160 0 0 {name=p9 lab=VNB}
