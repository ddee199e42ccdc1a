* the NOR of Delay models and static CMOS gates, section 8: nfets 1 um, pfets 4 um
.subckt nor2 A B Y VPWR VGND VPB VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XM2 Y B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XM3 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=4 nf=1 m=1
XM4 Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=4 nf=1 m=1
.ends
