* two bits of benches/carry_inc16.sp: sip_inc_1 and sip_incb_1 with A high, driven by sky130_fd_sc_hd__buf_1
.include "{extracted}/sky130_fd_sc_hd__buf_1.spice"
.include "{extracted}/sip_inc_1.spice"
.include "{extracted}/sip_incb_1.spice"

vin in 0 pwl(0 0 0.5n 0 0.704n {supply} 3n {supply} 3.204n 0)
xdrive in 0 0 vpwr vpwr c0 sky130_fd_sc_hd__buf_1
x0 vpwr c0 s0 c1 vpwr 0 vpwr 0 sip_inc_1
cs0 s0 0 2f
x1 vpwr c1 s1 c2 vpwr 0 vpwr 0 sip_incb_1
cs1 s1 0 2f
x2 vpwr c2 s2 c3 vpwr 0 vpwr 0 sip_inc_1
cs2 s2 0 2f
cc3 c3 0 2f

.control
set wr_singlescale
tran 10p 6n 0 10p
wrdata carry.txt v(in) v(c2)
.endc
.end
