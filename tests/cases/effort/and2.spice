* two stages: the NAND of nand2.spice into an inverter of 6 um pfet and 3 um nfet
.subckt and2 A B Y VPWR VGND VPB VNB
XM1 y_n A n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
XM2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
XM3 y_n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 m=1
XM4 y_n B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 m=1
XM5 Y y_n VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 m=1
XM6 Y y_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=6 nf=1 m=1
.ends
