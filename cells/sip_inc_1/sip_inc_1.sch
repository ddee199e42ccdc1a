v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=0.15 W=0.65 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=CO_N}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=CI}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=pd_nand}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 150 100 0 0 {name=M2 L=0.15 W=0.65 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 70 0 1 {name=l5 lab=pd_nand}
C {lab_pin.sym} 130 100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 170 130 0 1 {name=l7 lab=VGND}
C {lab_pin.sym} 170 100 0 1 {name=l8 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -100 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=CO_N}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=A}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=VPWR}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 450 -100 0 0 {name=M4 L=0.15 W=0.63 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 470 -130 0 1 {name=l13 lab=CO_N}
C {lab_pin.sym} 430 -100 0 0 {name=l14 lab=CI}
C {lab_pin.sym} 470 -70 0 1 {name=l15 lab=VPWR}
C {lab_pin.sym} 470 -100 0 1 {name=l16 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l17 lab=xnor}
C {lab_pin.sym} 580 100 0 0 {name=l18 lab=nand_s}
C {lab_pin.sym} 620 130 0 1 {name=l19 lab=pd_oai}
C {lab_pin.sym} 620 100 0 1 {name=l20 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 750 100 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 70 0 1 {name=l21 lab=pd_oai}
C {lab_pin.sym} 730 100 0 0 {name=l22 lab=A}
C {lab_pin.sym} 770 130 0 1 {name=l23 lab=VGND}
C {lab_pin.sym} 770 100 0 1 {name=l24 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=pd_oai}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=CI}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=VGND}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 150 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 170 170 0 1 {name=l29 lab=xnor}
C {lab_pin.sym} 130 200 0 0 {name=l30 lab=nand_s}
C {lab_pin.sym} 170 230 0 1 {name=l31 lab=VPWR}
C {lab_pin.sym} 170 200 0 1 {name=l32 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l33 lab=xnor}
C {lab_pin.sym} 280 200 0 0 {name=l34 lab=A}
C {lab_pin.sym} 320 230 0 1 {name=l35 lab=pu_oai}
C {lab_pin.sym} 320 200 0 1 {name=l36 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 450 200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 470 170 0 1 {name=l37 lab=pu_oai}
C {lab_pin.sym} 430 200 0 0 {name=l38 lab=CI}
C {lab_pin.sym} 470 230 0 1 {name=l39 lab=VPWR}
C {lab_pin.sym} 470 200 0 1 {name=l40 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M11 L=0.15 W=0.65 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l41 lab=S}
C {lab_pin.sym} 580 400 0 0 {name=l42 lab=xnor}
C {lab_pin.sym} 620 430 0 1 {name=l43 lab=VGND}
C {lab_pin.sym} 620 400 0 1 {name=l44 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 750 200 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l45 lab=S}
C {lab_pin.sym} 730 200 0 0 {name=l46 lab=xnor}
C {lab_pin.sym} 770 230 0 1 {name=l47 lab=VPWR}
C {lab_pin.sym} 770 200 0 1 {name=l48 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l49 lab=nand_s}
C {lab_pin.sym} -20 700 0 0 {name=l50 lab=CI}
C {lab_pin.sym} 20 730 0 1 {name=l51 lab=pd_nand_s}
C {lab_pin.sym} 20 700 0 1 {name=l52 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 150 700 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 670 0 1 {name=l53 lab=pd_nand_s}
C {lab_pin.sym} 130 700 0 0 {name=l54 lab=A}
C {lab_pin.sym} 170 730 0 1 {name=l55 lab=VGND}
C {lab_pin.sym} 170 700 0 1 {name=l56 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 700 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l57 lab=nand_s}
C {lab_pin.sym} 280 700 0 0 {name=l58 lab=A}
C {lab_pin.sym} 320 730 0 1 {name=l59 lab=VPWR}
C {lab_pin.sym} 320 700 0 1 {name=l60 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 450 700 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 470 670 0 1 {name=l61 lab=nand_s}
C {lab_pin.sym} 430 700 0 0 {name=l62 lab=CI}
C {lab_pin.sym} 470 730 0 1 {name=l63 lab=VPWR}
C {lab_pin.sym} 470 700 0 1 {name=l64 lab=VPB}
C {ipin.sym} -250 -160 0 0 {name=p1 lab=A}
C {ipin.sym} -250 -120 0 0 {name=p2 lab=CI}
C {opin.sym} 950 -80 0 0 {name=p3 lab=S}
C {opin.sym} 950 -40 0 0 {name=p4 lab=CO_N}
C {iopin.sym} 950 0 0 0 {name=p5 lab=VPWR}
C {iopin.sym} 950 40 0 0 {name=p6 lab=VGND}
C {iopin.sym} 950 80 0 0 {name=p7 lab=VPB}
C {iopin.sym} 950 120 0 0 {name=p8 lab=VNB}
