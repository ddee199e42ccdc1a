v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VPWR}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=REQ}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=req_n}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=req_n}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=REQ}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VGND}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -100 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=VPWR}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=req_n}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=KILL_OUT}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 450 -100 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 470 -130 0 1 {name=l13 lab=VPWR}
C {lab_pin.sym} 430 -100 0 0 {name=l14 lab=KILL_IN_N}
C {lab_pin.sym} 470 -70 0 1 {name=l15 lab=KILL_OUT}
C {lab_pin.sym} 470 -100 0 1 {name=l16 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M5 L=0.15 W=0.65 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l17 lab=KILL_OUT}
C {lab_pin.sym} 280 100 0 0 {name=l18 lab=KILL_IN_N}
C {lab_pin.sym} 320 130 0 1 {name=l19 lab=pd_kill}
C {lab_pin.sym} 320 100 0 1 {name=l20 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=M6 L=0.15 W=0.65 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l21 lab=pd_kill}
C {lab_pin.sym} 280 220 0 0 {name=l22 lab=req_n}
C {lab_pin.sym} 320 250 0 1 {name=l23 lab=VGND}
C {lab_pin.sym} 320 220 0 1 {name=l24 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -100 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l25 lab=VPWR}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=REQ}
C {lab_pin.sym} 620 -70 0 1 {name=l27 lab=grant_n}
C {lab_pin.sym} 620 -100 0 1 {name=l28 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 750 -100 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 770 -130 0 1 {name=l29 lab=VPWR}
C {lab_pin.sym} 730 -100 0 0 {name=l30 lab=KILL_IN_N}
C {lab_pin.sym} 770 -70 0 1 {name=l31 lab=grant_n}
C {lab_pin.sym} 770 -100 0 1 {name=l32 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l33 lab=grant_n}
C {lab_pin.sym} 580 100 0 0 {name=l34 lab=KILL_IN_N}
C {lab_pin.sym} 620 130 0 1 {name=l35 lab=pd_grant}
C {lab_pin.sym} 620 100 0 1 {name=l36 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l37 lab=pd_grant}
C {lab_pin.sym} 580 220 0 0 {name=l38 lab=REQ}
C {lab_pin.sym} 620 250 0 1 {name=l39 lab=VGND}
C {lab_pin.sym} 620 220 0 1 {name=l40 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -100 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l41 lab=VPWR}
C {lab_pin.sym} 880 -100 0 0 {name=l42 lab=grant_n}
C {lab_pin.sym} 920 -70 0 1 {name=l43 lab=GRANT}
C {lab_pin.sym} 920 -100 0 1 {name=l44 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M12 L=0.15 W=0.65 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l45 lab=GRANT}
C {lab_pin.sym} 880 100 0 0 {name=l46 lab=grant_n}
C {lab_pin.sym} 920 130 0 1 {name=l47 lab=VGND}
C {lab_pin.sym} 920 100 0 1 {name=l48 lab=VNB}
C {ipin.sym} -250 -160 0 0 {name=p1 lab=REQ}
C {ipin.sym} -250 -120 0 0 {name=p2 lab=KILL_IN_N}
C {opin.sym} 1150 -80 0 0 {name=p3 lab=GRANT}
C {opin.sym} 1150 -40 0 0 {name=p4 lab=KILL_OUT}
C {iopin.sym} 1150 0 0 0 {name=p5 lab=VPWR}
C {iopin.sym} 1150 40 0 0 {name=p6 lab=VGND}
C {iopin.sym} 1150 80 0 0 {name=p7 lab=VPB}
C {iopin.sym} 1150 120 0 0 {name=p8 lab=VNB}
