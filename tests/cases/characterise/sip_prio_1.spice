* sip_prio_1 devices as in cells/sip_prio_1/sip_prio_1.sch, with no wiring capacitance
.subckt sip_prio_1 REQ KILL_IN GRANT KILL_OUT_N VPWR VGND VPB VNB
XM1 req_n REQ VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=1
XM2 req_n REQ VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XM3 pu_grant req_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM4 GRANT KILL_IN pu_grant VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM5 GRANT KILL_IN VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM6 GRANT req_n VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM7 pu_kill REQ VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=1
XM8 KILL_OUT_N KILL_IN pu_kill VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=1
XM9 KILL_OUT_N REQ VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XM10 KILL_OUT_N KILL_IN VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
.ends
