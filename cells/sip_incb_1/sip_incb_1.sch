v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=a_n}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=VGND}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=VPWR}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=a_n}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 150 100 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 70 0 1 {name=l9 lab=CO}
C {lab_pin.sym} 130 100 0 0 {name=l10 lab=CI_N}
C {lab_pin.sym} 170 130 0 1 {name=l11 lab=VGND}
C {lab_pin.sym} 170 100 0 1 {name=l12 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=CO}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=a_n}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=VGND}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 150 -100 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 170 -130 0 1 {name=l17 lab=pu_nor}
C {lab_pin.sym} 130 -100 0 0 {name=l18 lab=CI_N}
C {lab_pin.sym} 170 -70 0 1 {name=l19 lab=CO}
C {lab_pin.sym} 170 -100 0 1 {name=l20 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -100 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l21 lab=VPWR}
C {lab_pin.sym} 280 -100 0 0 {name=l22 lab=a_n}
C {lab_pin.sym} 320 -70 0 1 {name=l23 lab=pu_nor}
C {lab_pin.sym} 320 -100 0 1 {name=l24 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 450 100 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 70 0 1 {name=l25 lab=S}
C {lab_pin.sym} 430 100 0 0 {name=l26 lab=CI_N}
C {lab_pin.sym} 470 130 0 1 {name=l27 lab=pd_aoi}
C {lab_pin.sym} 470 100 0 1 {name=l28 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l29 lab=pd_aoi}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=a_n}
C {lab_pin.sym} 620 130 0 1 {name=l31 lab=VGND}
C {lab_pin.sym} 620 100 0 1 {name=l32 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 750 100 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 70 0 1 {name=l33 lab=S}
C {lab_pin.sym} 730 100 0 0 {name=l34 lab=nor_s}
C {lab_pin.sym} 770 130 0 1 {name=l35 lab=VGND}
C {lab_pin.sym} 770 100 0 1 {name=l36 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 450 -100 0 0 {name=M10 L=0.15 W=0.63 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 470 -130 0 1 {name=l37 lab=pu_aoi}
C {lab_pin.sym} 430 -100 0 0 {name=l38 lab=nor_s}
C {lab_pin.sym} 470 -70 0 1 {name=l39 lab=S}
C {lab_pin.sym} 470 -100 0 1 {name=l40 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -100 0 0 {name=M11 L=0.15 W=0.63 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l41 lab=VPWR}
C {lab_pin.sym} 580 -100 0 0 {name=l42 lab=CI_N}
C {lab_pin.sym} 620 -70 0 1 {name=l43 lab=pu_aoi}
C {lab_pin.sym} 620 -100 0 1 {name=l44 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 750 -100 0 0 {name=M12 L=0.15 W=0.63 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 770 -130 0 1 {name=l45 lab=VPWR}
C {lab_pin.sym} 730 -100 0 0 {name=l46 lab=a_n}
C {lab_pin.sym} 770 -70 0 1 {name=l47 lab=pu_aoi}
C {lab_pin.sym} 770 -100 0 1 {name=l48 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l49 lab=nor_s}
C {lab_pin.sym} 1080 100 0 0 {name=l50 lab=CI_N}
C {lab_pin.sym} 1120 130 0 1 {name=l51 lab=VGND}
C {lab_pin.sym} 1120 100 0 1 {name=l52 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1250 100 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 70 0 1 {name=l53 lab=nor_s}
C {lab_pin.sym} 1230 100 0 0 {name=l54 lab=a_n}
C {lab_pin.sym} 1270 130 0 1 {name=l55 lab=VGND}
C {lab_pin.sym} 1270 100 0 1 {name=l56 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -100 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l57 lab=pu_nor_s}
C {lab_pin.sym} 1080 -100 0 0 {name=l58 lab=CI_N}
C {lab_pin.sym} 1120 -70 0 1 {name=l59 lab=nor_s}
C {lab_pin.sym} 1120 -100 0 1 {name=l60 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1250 -100 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1270 -130 0 1 {name=l61 lab=VPWR}
C {lab_pin.sym} 1230 -100 0 0 {name=l62 lab=a_n}
C {lab_pin.sym} 1270 -70 0 1 {name=l63 lab=pu_nor_s}
C {lab_pin.sym} 1270 -100 0 1 {name=l64 lab=VPB}
C {ipin.sym} -250 -160 0 0 {name=p1 lab=A}
C {ipin.sym} -250 -120 0 0 {name=p2 lab=CI_N}
C {opin.sym} 950 -80 0 0 {name=p3 lab=S}
C {opin.sym} 950 -40 0 0 {name=p4 lab=CO}
C {iopin.sym} 950 0 0 0 {name=p5 lab=VPWR}
C {iopin.sym} 950 40 0 0 {name=p6 lab=VGND}
C {iopin.sym} 950 80 0 0 {name=p7 lab=VPB}
C {iopin.sym} 950 120 0 0 {name=p8 lab=VNB}
