* 31-stage ring of sip_maj3i_1 with A high and B low, so that each stage inverts CI
* sipitch ring writes the model library, .temp and the supply vpwr in front, and puts the
* folder of the extracted netlists in place of {extracted}
.include "{extracted}/sip_maj3i_1.spice"

* A B CI CO_N VPWR VGND VPB VNB
x0 vpwr 0 n0 n1 vpwr 0 vpwr 0 sip_maj3i_1
x1 vpwr 0 n1 n2 vpwr 0 vpwr 0 sip_maj3i_1
x2 vpwr 0 n2 n3 vpwr 0 vpwr 0 sip_maj3i_1
x3 vpwr 0 n3 n4 vpwr 0 vpwr 0 sip_maj3i_1
x4 vpwr 0 n4 n5 vpwr 0 vpwr 0 sip_maj3i_1
x5 vpwr 0 n5 n6 vpwr 0 vpwr 0 sip_maj3i_1
x6 vpwr 0 n6 n7 vpwr 0 vpwr 0 sip_maj3i_1
x7 vpwr 0 n7 n8 vpwr 0 vpwr 0 sip_maj3i_1
x8 vpwr 0 n8 n9 vpwr 0 vpwr 0 sip_maj3i_1
x9 vpwr 0 n9 n10 vpwr 0 vpwr 0 sip_maj3i_1
x10 vpwr 0 n10 n11 vpwr 0 vpwr 0 sip_maj3i_1
x11 vpwr 0 n11 n12 vpwr 0 vpwr 0 sip_maj3i_1
x12 vpwr 0 n12 n13 vpwr 0 vpwr 0 sip_maj3i_1
x13 vpwr 0 n13 n14 vpwr 0 vpwr 0 sip_maj3i_1
x14 vpwr 0 n14 n15 vpwr 0 vpwr 0 sip_maj3i_1
x15 vpwr 0 n15 n16 vpwr 0 vpwr 0 sip_maj3i_1
x16 vpwr 0 n16 n17 vpwr 0 vpwr 0 sip_maj3i_1
x17 vpwr 0 n17 n18 vpwr 0 vpwr 0 sip_maj3i_1
x18 vpwr 0 n18 n19 vpwr 0 vpwr 0 sip_maj3i_1
x19 vpwr 0 n19 n20 vpwr 0 vpwr 0 sip_maj3i_1
x20 vpwr 0 n20 n21 vpwr 0 vpwr 0 sip_maj3i_1
x21 vpwr 0 n21 n22 vpwr 0 vpwr 0 sip_maj3i_1
x22 vpwr 0 n22 n23 vpwr 0 vpwr 0 sip_maj3i_1
x23 vpwr 0 n23 n24 vpwr 0 vpwr 0 sip_maj3i_1
x24 vpwr 0 n24 n25 vpwr 0 vpwr 0 sip_maj3i_1
x25 vpwr 0 n25 n26 vpwr 0 vpwr 0 sip_maj3i_1
x26 vpwr 0 n26 n27 vpwr 0 vpwr 0 sip_maj3i_1
x27 vpwr 0 n27 n28 vpwr 0 vpwr 0 sip_maj3i_1
x28 vpwr 0 n28 n29 vpwr 0 vpwr 0 sip_maj3i_1
x29 vpwr 0 n29 n30 vpwr 0 vpwr 0 sip_maj3i_1
x30 vpwr 0 n30 n0 vpwr 0 vpwr 0 sip_maj3i_1

* n0 is held low for the operating point and let go at the start
.ic v(n0)=0

* sipitch ring measures four periods after the first lap, which takes six rising edges at n0;
* at ss_100C_1v60 the period is about 14 ns, so 100 ns leaves 45% to spare, and a 10 ps step
* moves the period by less than 0.2% against a 2 ps step
.control
tran 10p 100n 0 10p
wrdata ring.txt v(n0)
.endc
.end
