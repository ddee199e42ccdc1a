* written by xschem from cells/sip_inc_1/sip_inc_1.sch of f2c395f, whose OAI21 reads the CO_N pin; devices only, no wiring capacitance
.subckt sip_inc_1 A CI S CO_N VPWR VGND VPB VNB
*.PININFO A:I CI:I S:O CO_N:O VPWR:B VGND:B VPB:B VNB:B
XM1 CO_N CI pd_nand VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XM2 pd_nand A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XM3 VPWR A CO_N VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM4 VPWR CI CO_N VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
XM5 xnor CO_N pd_oai VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM6 pd_oai A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM7 pd_oai CI VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM8 VPWR CO_N xnor VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM9 pu_oai A xnor VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM10 VPWR CI pu_oai VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM11 S xnor VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XM12 VPWR xnor S VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=1
.ends
