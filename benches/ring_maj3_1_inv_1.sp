* 31-stage ring of sky130_fd_sc_hd__maj3_1 with A high and B low, each followed by sky130_fd_sc_hd__inv_1
* sipitch ring writes the model library, .temp and the supply vpwr in front, and puts the
* folder of the extracted netlists in place of {extracted}
.include "{extracted}/sky130_fd_sc_hd__maj3_1.spice"
.include "{extracted}/sky130_fd_sc_hd__inv_1.spice"

* maj3_1: A B C VGND VNB VPB VPWR X; inv_1: A VGND VNB VPB VPWR Y
xm0 vpwr 0 n0 0 0 vpwr vpwr m0 sky130_fd_sc_hd__maj3_1
xi0 m0 0 0 vpwr vpwr n1 sky130_fd_sc_hd__inv_1
xm1 vpwr 0 n1 0 0 vpwr vpwr m1 sky130_fd_sc_hd__maj3_1
xi1 m1 0 0 vpwr vpwr n2 sky130_fd_sc_hd__inv_1
xm2 vpwr 0 n2 0 0 vpwr vpwr m2 sky130_fd_sc_hd__maj3_1
xi2 m2 0 0 vpwr vpwr n3 sky130_fd_sc_hd__inv_1
xm3 vpwr 0 n3 0 0 vpwr vpwr m3 sky130_fd_sc_hd__maj3_1
xi3 m3 0 0 vpwr vpwr n4 sky130_fd_sc_hd__inv_1
xm4 vpwr 0 n4 0 0 vpwr vpwr m4 sky130_fd_sc_hd__maj3_1
xi4 m4 0 0 vpwr vpwr n5 sky130_fd_sc_hd__inv_1
xm5 vpwr 0 n5 0 0 vpwr vpwr m5 sky130_fd_sc_hd__maj3_1
xi5 m5 0 0 vpwr vpwr n6 sky130_fd_sc_hd__inv_1
xm6 vpwr 0 n6 0 0 vpwr vpwr m6 sky130_fd_sc_hd__maj3_1
xi6 m6 0 0 vpwr vpwr n7 sky130_fd_sc_hd__inv_1
xm7 vpwr 0 n7 0 0 vpwr vpwr m7 sky130_fd_sc_hd__maj3_1
xi7 m7 0 0 vpwr vpwr n8 sky130_fd_sc_hd__inv_1
xm8 vpwr 0 n8 0 0 vpwr vpwr m8 sky130_fd_sc_hd__maj3_1
xi8 m8 0 0 vpwr vpwr n9 sky130_fd_sc_hd__inv_1
xm9 vpwr 0 n9 0 0 vpwr vpwr m9 sky130_fd_sc_hd__maj3_1
xi9 m9 0 0 vpwr vpwr n10 sky130_fd_sc_hd__inv_1
xm10 vpwr 0 n10 0 0 vpwr vpwr m10 sky130_fd_sc_hd__maj3_1
xi10 m10 0 0 vpwr vpwr n11 sky130_fd_sc_hd__inv_1
xm11 vpwr 0 n11 0 0 vpwr vpwr m11 sky130_fd_sc_hd__maj3_1
xi11 m11 0 0 vpwr vpwr n12 sky130_fd_sc_hd__inv_1
xm12 vpwr 0 n12 0 0 vpwr vpwr m12 sky130_fd_sc_hd__maj3_1
xi12 m12 0 0 vpwr vpwr n13 sky130_fd_sc_hd__inv_1
xm13 vpwr 0 n13 0 0 vpwr vpwr m13 sky130_fd_sc_hd__maj3_1
xi13 m13 0 0 vpwr vpwr n14 sky130_fd_sc_hd__inv_1
xm14 vpwr 0 n14 0 0 vpwr vpwr m14 sky130_fd_sc_hd__maj3_1
xi14 m14 0 0 vpwr vpwr n15 sky130_fd_sc_hd__inv_1
xm15 vpwr 0 n15 0 0 vpwr vpwr m15 sky130_fd_sc_hd__maj3_1
xi15 m15 0 0 vpwr vpwr n16 sky130_fd_sc_hd__inv_1
xm16 vpwr 0 n16 0 0 vpwr vpwr m16 sky130_fd_sc_hd__maj3_1
xi16 m16 0 0 vpwr vpwr n17 sky130_fd_sc_hd__inv_1
xm17 vpwr 0 n17 0 0 vpwr vpwr m17 sky130_fd_sc_hd__maj3_1
xi17 m17 0 0 vpwr vpwr n18 sky130_fd_sc_hd__inv_1
xm18 vpwr 0 n18 0 0 vpwr vpwr m18 sky130_fd_sc_hd__maj3_1
xi18 m18 0 0 vpwr vpwr n19 sky130_fd_sc_hd__inv_1
xm19 vpwr 0 n19 0 0 vpwr vpwr m19 sky130_fd_sc_hd__maj3_1
xi19 m19 0 0 vpwr vpwr n20 sky130_fd_sc_hd__inv_1
xm20 vpwr 0 n20 0 0 vpwr vpwr m20 sky130_fd_sc_hd__maj3_1
xi20 m20 0 0 vpwr vpwr n21 sky130_fd_sc_hd__inv_1
xm21 vpwr 0 n21 0 0 vpwr vpwr m21 sky130_fd_sc_hd__maj3_1
xi21 m21 0 0 vpwr vpwr n22 sky130_fd_sc_hd__inv_1
xm22 vpwr 0 n22 0 0 vpwr vpwr m22 sky130_fd_sc_hd__maj3_1
xi22 m22 0 0 vpwr vpwr n23 sky130_fd_sc_hd__inv_1
xm23 vpwr 0 n23 0 0 vpwr vpwr m23 sky130_fd_sc_hd__maj3_1
xi23 m23 0 0 vpwr vpwr n24 sky130_fd_sc_hd__inv_1
xm24 vpwr 0 n24 0 0 vpwr vpwr m24 sky130_fd_sc_hd__maj3_1
xi24 m24 0 0 vpwr vpwr n25 sky130_fd_sc_hd__inv_1
xm25 vpwr 0 n25 0 0 vpwr vpwr m25 sky130_fd_sc_hd__maj3_1
xi25 m25 0 0 vpwr vpwr n26 sky130_fd_sc_hd__inv_1
xm26 vpwr 0 n26 0 0 vpwr vpwr m26 sky130_fd_sc_hd__maj3_1
xi26 m26 0 0 vpwr vpwr n27 sky130_fd_sc_hd__inv_1
xm27 vpwr 0 n27 0 0 vpwr vpwr m27 sky130_fd_sc_hd__maj3_1
xi27 m27 0 0 vpwr vpwr n28 sky130_fd_sc_hd__inv_1
xm28 vpwr 0 n28 0 0 vpwr vpwr m28 sky130_fd_sc_hd__maj3_1
xi28 m28 0 0 vpwr vpwr n29 sky130_fd_sc_hd__inv_1
xm29 vpwr 0 n29 0 0 vpwr vpwr m29 sky130_fd_sc_hd__maj3_1
xi29 m29 0 0 vpwr vpwr n30 sky130_fd_sc_hd__inv_1
xm30 vpwr 0 n30 0 0 vpwr vpwr m30 sky130_fd_sc_hd__maj3_1
xi30 m30 0 0 vpwr vpwr n0 sky130_fd_sc_hd__inv_1

* n0 is held low for the operating point and let go at the start
.ic v(n0)=0

* sipitch ring measures four periods after the first lap, which takes six rising edges at n0;
* at ss_100C_1v60 the period is about 29 ns, so 180 ns leaves 25% to spare, and a 10 ps step
* moves the period by less than 0.2% against a 2 ps step
.control
tran 10p 180n 0 10p
wrdata ring.txt v(n0)
.endc
.end
