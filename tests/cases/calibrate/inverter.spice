* an inverter whose output is the drain of the nfet and the source of the pfet
.subckt inverter A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.8 as=0.2 ps=2
+ w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=3 as=0.27 ps=2.5 w=1 l=0.15
C0 Y A 0.1f
C1 Y VGND 0.2f
C2 A VGND 0.3a
C3 VPB VNB 3e-15
.ends
