** an inverter of 2 um pfet and 1 um nfet under the name of sip_cbuf_2, as xschem writes it
.subckt sip_cbuf_2 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:B VGND:B VPB:B VNB:B
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 m=1
.ends
