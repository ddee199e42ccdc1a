* the AOI of Delay models and static CMOS gates, sections 5 and 8, Y = !(A&B | C&D),
* sized for the drive of a 2W/W inverter with W = 1 um: nfets 2 um, pfets 4 um
.subckt aoi22 A B C D Y VPWR VGND VPB VNB
XM1 Y A nab VNB sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
XM2 nab B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
XM3 Y C ncd VNB sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
XM4 ncd D VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
XM5 Y A pab VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=4 nf=1 m=1
XM6 Y B pab VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=4 nf=1 m=1
XM7 pab C VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=4 nf=1 m=1
XM8 pab D VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=4 nf=1 m=1
.ends
