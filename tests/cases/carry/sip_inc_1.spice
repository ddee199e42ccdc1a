* sip_inc_1, extracted by Magic
.subckt sip_inc_1 A CI S CO_N VPWR VGND VPB VNB
X0 pd_oai CO_N xnor VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X1 pd_oai CI VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X2 VPWR CI pu_oai VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1659 pd=1.21 as=0.0567 ps=0.69 w=0.42 l=0.15
X3 pu_oai A xnor VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X4 xnor CO_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.2413 ps=1.79 w=0.42 l=0.15
X5 VPWR CI CO_N VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X6 CO_N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1659 ps=1.21 w=0.42 l=0.15
X7 pd_nand A CO_N VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X8 VGND CI pd_nand VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X9 VGND A pd_oai VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X10 VPWR xnor S VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2413 pd=1.79 as=0.26 ps=2.52 w=1 l=0.15
X11 VGND xnor S VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A CI 3.4587e-16
Cw1 A CO_N 1.9307e-16
Cw2 A VGND 3.055e-17
Cw3 A VNB 1.5669e-16
Cw4 A VPB 1.7335e-16
Cw5 A VPWR 8.843e-17
Cw6 A pd_oai 1.322e-17
Cw7 A pu_oai 2.77e-18
Cw8 A xnor 2.087e-17
Cw9 CI CO_N 3.0465e-16
Cw10 CI VGND 5.214e-17
Cw11 CI VNB 3.1656e-16
Cw12 CI VPB 2.2022e-16
Cw13 CI VPWR 5.814e-17
Cw14 CI pd_oai 1.364e-17
Cw15 CI xnor 5.96e-18
Cw16 CO_N S 1.62e-18
Cw17 CO_N VGND 1.0982e-16
Cw18 CO_N VNB 1.4192e-16
Cw19 CO_N VPB 1.056e-16
Cw20 CO_N VPWR 8.558e-17
Cw21 CO_N pd_nand 5.5e-18
Cw22 CO_N pd_oai 1.1353e-16
Cw23 CO_N xnor 1.0498e-16
Cw24 S VGND 7.333e-17
Cw25 S VNB 9.321e-17
Cw26 S VPB 1.314e-17
Cw27 S VPWR 1.031e-16
Cw28 S xnor 8.058e-17
Cw29 VGND VNB 5.686e-16
Cw30 VGND VPB 1.901e-17
Cw31 VGND VPWR 9.572e-17
Cw32 VGND pd_nand 7.71e-18
Cw33 VGND pd_oai 1.1021e-16
Cw34 VGND xnor 9.156e-17
Cw35 VNB VPB 9.5915e-16
Cw36 VNB VPWR 4.4503e-16
Cw37 VNB pd_oai 1.074e-17
Cw38 VNB xnor 1.2879e-16
Cw39 VPB VPWR 1.4853e-16
Cw40 VPB xnor 7.961e-17
Cw41 VPWR pd_oai 1.97e-18
Cw42 VPWR pu_oai 7.03e-18
Cw43 VPWR xnor 1.3509e-16
Cw44 pd_oai xnor 2.857e-17
Cw45 pu_oai xnor 2.29e-18
.ends sip_inc_1
