* 16-bit carry chain of sky130_fd_sc_hd__ha_1 from COUT to B, every A high, driven by sky130_fd_sc_hd__buf_1
* sipitch carry writes the model library, .temp, .param supply and the supply vpwr in front,
* and puts the folder of the extracted netlists in place of {extracted}
.include "{extracted}/sky130_fd_sc_hd__buf_1.spice"
.include "{extracted}/sky130_fd_sc_hd__ha_1.spice"

* a straight ramp of 0.204 ns from rail to rail (0.122 ns from 20 to 80%), rising at 0.5 ns and falling at 15 ns
vin in 0 pwl(0 0 0.5n 0 0.704n {supply} 15n {supply} 15.204n 0)

* buf_1: A VGND VNB VPB VPWR X
xdrive in 0 0 vpwr vpwr c0 sky130_fd_sc_hd__buf_1

* ha_1: A B VGND VNB VPB VPWR COUT SUM
x0 vpwr c0 0 0 vpwr vpwr c1 s0 sky130_fd_sc_hd__ha_1
cs0 s0 0 2f
x1 vpwr c1 0 0 vpwr vpwr c2 s1 sky130_fd_sc_hd__ha_1
cs1 s1 0 2f
x2 vpwr c2 0 0 vpwr vpwr c3 s2 sky130_fd_sc_hd__ha_1
cs2 s2 0 2f
x3 vpwr c3 0 0 vpwr vpwr c4 s3 sky130_fd_sc_hd__ha_1
cs3 s3 0 2f
x4 vpwr c4 0 0 vpwr vpwr c5 s4 sky130_fd_sc_hd__ha_1
cs4 s4 0 2f
x5 vpwr c5 0 0 vpwr vpwr c6 s5 sky130_fd_sc_hd__ha_1
cs5 s5 0 2f
x6 vpwr c6 0 0 vpwr vpwr c7 s6 sky130_fd_sc_hd__ha_1
cs6 s6 0 2f
x7 vpwr c7 0 0 vpwr vpwr c8 s7 sky130_fd_sc_hd__ha_1
cs7 s7 0 2f
x8 vpwr c8 0 0 vpwr vpwr c9 s8 sky130_fd_sc_hd__ha_1
cs8 s8 0 2f
x9 vpwr c9 0 0 vpwr vpwr c10 s9 sky130_fd_sc_hd__ha_1
cs9 s9 0 2f
x10 vpwr c10 0 0 vpwr vpwr c11 s10 sky130_fd_sc_hd__ha_1
cs10 s10 0 2f
x11 vpwr c11 0 0 vpwr vpwr c12 s11 sky130_fd_sc_hd__ha_1
cs11 s11 0 2f
x12 vpwr c12 0 0 vpwr vpwr c13 s12 sky130_fd_sc_hd__ha_1
cs12 s12 0 2f
x13 vpwr c13 0 0 vpwr vpwr c14 s13 sky130_fd_sc_hd__ha_1
cs13 s13 0 2f
x14 vpwr c14 0 0 vpwr vpwr c15 s14 sky130_fd_sc_hd__ha_1
cs14 s14 0 2f
x15 vpwr c15 0 0 vpwr vpwr c16 s15 sky130_fd_sc_hd__ha_1
cs15 s15 0 2f

* the B input of one more ha_1 loads c16 as the next bit of a longer chain would
x16 vpwr c16 0 0 vpwr vpwr c17 s16 sky130_fd_sc_hd__ha_1
cs16 s16 0 2f
cc17 c17 0 2f

* sipitch carry measures from each input edge to the carry's last crossing before the next edge,
* where the carry must have settled; at ss_100C_1v60 the falling carry takes about 4.9 ns, so the
* falling edge at 15 ns and the end at 30 ns leave each edge 10 ns or more to settle, and a 10 ps
* step moves the delays by less than 0.1% against a 5 ps step
.control
set wr_singlescale
tran 10p 30n 0 10p
wrdata carry.txt v(in) v(c16)
.endc
.end
