* sip_maj3i_1, extracted by Magic
.subckt sip_maj3i_1 A B CI CO_N VPWR VGND VPB VNB
X0 VPWR B pu_ci VPB sky130_fd_pr__pfet_01v8_hvt ad=0.10395 pd=0.96 as=0.1638 ps=1.78 w=0.63 l=0.15
X1 CO_N CI pd_ci VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0735 ps=0.77 w=0.42 l=0.15
X2 pu_ab A CO_N VPB sky130_fd_pr__pfet_01v8_hvt ad=0.10395 pd=0.96 as=0.08505 ps=0.9 w=0.63 l=0.15
X3 VPWR B pu_ab VPB sky130_fd_pr__pfet_01v8_hvt ad=0.6741 pd=3.4 as=0.10395 ps=0.96 w=0.63 l=0.15
X4 VGND B pd_ab VNB sky130_fd_pr__nfet_01v8 ad=0.4494 pd=2.98 as=0.0693 ps=0.75 w=0.42 l=0.15
X5 CO_N CI pu_ci VPB sky130_fd_pr__pfet_01v8_hvt ad=0.08505 pd=0.9 as=0.11025 ps=0.98 w=0.63 l=0.15
X6 pd_ci A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0735 pd=0.77 as=0.0693 ps=0.75 w=0.42 l=0.15
X7 pd_ab A CO_N VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0567 ps=0.69 w=0.42 l=0.15
X8 pu_ci A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.11025 pd=0.98 as=0.10395 ps=0.96 w=0.63 l=0.15
X9 VGND B pd_ci VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1092 ps=1.36 w=0.42 l=0.15
Cw0 A B 3.2278e-16
Cw1 A CI 2.4834e-16
Cw2 A CO_N 1.639e-17
Cw3 A VGND 2.265e-17
Cw4 A VNB 1.4965e-16
Cw5 A VPB 1.0488e-16
Cw6 A VPWR 2.43e-17
Cw7 A pd_ci 4.949e-17
Cw8 A pu_ci 1.206e-17
Cw9 B CI 1.1288e-16
Cw10 B CO_N 7.924e-17
Cw11 B VGND 2.69e-17
Cw12 B VNB 2.3699e-16
Cw13 B VPB 1.5263e-16
Cw14 B VPWR 4.28e-17
Cw15 B pd_ci 3.463e-17
Cw16 B pu_ab 5.17e-18
Cw17 B pu_ci 7.632e-17
Cw18 CI CO_N 2.1607e-16
Cw19 CI VGND 3.17e-17
Cw20 CI VNB 9.61e-17
Cw21 CI VPB 5.415e-17
Cw22 CI VPWR 2.011e-17
Cw23 CI pd_ci 1.156e-17
Cw24 CI pu_ci 2.65e-18
Cw25 CO_N VGND 2.2674e-16
Cw26 CO_N VNB 7.122e-17
Cw27 CO_N VPB 2.319e-17
Cw28 CO_N VPWR 2.244e-16
Cw29 CO_N pd_ab 7.36e-18
Cw30 CO_N pd_ci 2.137e-17
Cw31 CO_N pu_ab 8.17e-18
Cw32 CO_N pu_ci 9.38e-18
Cw33 VGND VNB 4.6173e-16
Cw34 VGND VPB 1.711e-17
Cw35 VGND VPWR 8.075e-17
Cw36 VGND pd_ci 1.3832e-16
Cw37 VGND pu_ci 2.94e-18
Cw38 VNB VPB 7.8196e-16
Cw39 VNB VPWR 3.7994e-16
Cw40 VNB pd_ci 3.893e-17
Cw41 VNB pu_ci 1.339e-17
Cw42 VPB VPWR 1.037e-16
Cw43 VPB pd_ci 2.11e-18
Cw44 VPB pu_ci 1.401e-17
Cw45 VPWR pd_ci 2.39e-18
Cw46 VPWR pu_ab 2.68e-18
Cw47 VPWR pu_ci 1.0189e-16
Cw48 pd_ci pu_ci 4.65e-18
Cw49 pu_ab pu_ci 1.62e-18
.ends sip_maj3i_1
