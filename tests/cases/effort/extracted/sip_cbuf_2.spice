* the inverter of schematic/sip_cbuf_2.spice as Magic writes it, with round junctions and wiring
.subckt sip_cbuf_2 A Y VPWR VGND VPB VNB
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.6 as=0.5 ps=3
+ w=1 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=1 pd=5 as=0.8 ps=4.8 w=2 l=0.15
Cw0 A Y 1e-16
Cw1 Y VGND 2e-16
Cw2 A VGND 3e-16
Cw3 VPWR VGND 4e-16
.ends sip_cbuf_2
