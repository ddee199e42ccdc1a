* sip_incb_1, extracted by Magic
.subckt sip_incb_1 A CI_N S CO VPWR VGND VPB VNB
X0 VGND CI_N pd_nand VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X1 VPWR CI_N pu_nor VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1659 pd=1.21 as=0.0651 ps=0.73 w=0.42 l=0.15
X2 VGND CI_N pd_oai VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X3 pu_nor S CO VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0651 pd=0.73 as=0.1092 ps=1.36 w=0.42 l=0.15
X4 VPWR CI_N nand VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X5 VPWR A pu_oai VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1659 pd=1.21 as=0.0567 ps=0.69 w=0.42 l=0.15
X6 pu_oai CI_N S VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X7 pd_oai nand S VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X8 pd_oai A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X9 S nand VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1659 ps=1.21 w=0.42 l=0.15
X10 VGND CI_N CO VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0651 ps=0.73 w=0.42 l=0.15
X11 nand A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1659 ps=1.21 w=0.42 l=0.15
X12 CO S VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.1092 ps=1.36 w=0.42 l=0.15
X13 pd_nand A nand VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
Cw0 A CI_N 2.6502e-16
Cw1 A S 4.06e-18
Cw2 A VGND 3.099e-17
Cw3 A VNB 1.8711e-16
Cw4 A VPB 1.8695e-16
Cw5 A VPWR 5.894e-17
Cw6 A nand 5.294e-17
Cw7 A pd_oai 1.359e-17
Cw8 CI_N CO 9.07e-18
Cw9 CI_N S 2.4562e-16
Cw10 CI_N VGND 7.226e-17
Cw11 CI_N VNB 3.9657e-16
Cw12 CI_N VPB 3.336e-16
Cw13 CI_N VPWR 1.0447e-16
Cw14 CI_N nand 5.5334e-16
Cw15 CI_N pd_oai 1.289e-17
Cw16 CI_N pu_oai 2.02e-18
Cw17 CO S 1.4447e-16
Cw18 CO VGND 7.773e-17
Cw19 CO VNB 8.151e-17
Cw20 CO VPB 2.314e-17
Cw21 CO VPWR 3.858e-17
Cw22 CO pu_nor 2.58e-18
Cw23 S VGND 1.003e-16
Cw24 S VNB 1.4745e-16
Cw25 S VPB 1.0914e-16
Cw26 S VPWR 1.3632e-16
Cw27 S nand 4.896e-17
Cw28 S pd_oai 3.099e-17
Cw29 S pu_nor 2.94e-18
Cw30 S pu_oai 2.29e-18
Cw31 VGND VNB 6.2939e-16
Cw32 VGND VPB 2.004e-17
Cw33 VGND VPWR 1.0155e-16
Cw34 VGND nand 1.1001e-16
Cw35 VGND pd_nand 7.71e-18
Cw36 VGND pd_oai 1.1025e-16
Cw37 VNB VPB 1.04774e-15
Cw38 VNB VPWR 4.846e-16
Cw39 VNB nand 1.3499e-16
Cw40 VNB pd_oai 1.038e-17
Cw41 VPB VPWR 1.5851e-16
Cw42 VPB nand 9.034e-17
Cw43 VPWR nand 8.406e-17
Cw44 VPWR pd_oai 1.97e-18
Cw45 VPWR pu_nor 7.69e-18
Cw46 VPWR pu_oai 7.06e-18
Cw47 nand pd_nand 5.5e-18
Cw48 nand pd_oai 1.1353e-16
.ends sip_incb_1
