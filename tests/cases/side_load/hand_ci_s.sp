* CI falling into sip_inc_1 with A high, S loaded with 5 fF and CO_N with 20 fF, at tt
.include "sip_inc_1.spice"
.temp 25
xdut a ci s co_n vpwr 0 vpwr 0 sip_inc_1
vdd vpwr 0 1.8
va a 0 1.8
* 122.474 ps from 80 to 20%, so 204.12 ps from 100 to 0%, starting at 100 ps
vci ci 0 pwl(0 1.8 100p 1.8 304.12p 0 20n 0)
cs s 0 5f
cco co_n 0 20f
.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18 gmin=1e-15
.control
tran 0.2p 4n 0 0.2p
meas tran delay trig v(ci) val=0.9 fall=1 targ v(s) val=0.9 rise=1
meas tran slew trig v(s) val=0.36 rise=1 targ v(s) val=1.44 rise=1
.endc
.end
