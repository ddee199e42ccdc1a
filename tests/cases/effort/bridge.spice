* an inverter whose pull-down is a bridge: Y to a 1 um, Y to b 0.5 um, a to VGND 0.5 um,
* b to VGND 1 um, and a to b 1 um, so no series-parallel reduction gives its resistance
.subckt bridge A Y VPWR VGND VPB VNB
XM1 Y A a VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XM2 Y A b VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XM3 a A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XM4 b A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XM5 a A b VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XM6 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 m=1
.ends
