* the NAND of Delay models and static CMOS gates, section 8: every device 2 um
.subckt nand2 A B Y VPWR VGND VPB VNB
XM1 Y A n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
XM2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
XM3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 m=1
XM4 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 m=1
.ends
