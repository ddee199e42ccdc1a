* REQ rising into sip_prio_1 with KILL_IN low, GRANT loaded with 5 fF, at tt
.include "sip_prio_1.spice"
.temp 25
xdut req kill_in grant kill_out_n vpwr 0 vpwr 0 sip_prio_1
vdd vpwr 0 1.8
vkill kill_in 0 0
* 50 ps from 20 to 80%, so 83.33 ps from 0 to 100%, starting at 100 ps
vreq req 0 pwl(0 0 100p 0 183.33p 1.8 20n 1.8)
cgrant grant 0 5f
ckill kill_out_n 0 0.5f
.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18 gmin=1e-15
.control
tran 0.2p 3n 0 0.2p
meas tran delay trig v(req) val=0.9 rise=1 targ v(grant) val=0.9 rise=1
meas tran slew trig v(grant) val=0.36 rise=1 targ v(grant) val=1.44 rise=1
* energy from the supply while grant rises, less the load's c v^2
meas tran charge integ i(vdd) from=0 to=3n
let energy = -1.8 * charge - 5f * 1.8 * 1.8
print energy
destroy all
* leakage with req high and kill_in low, from every source
alter vkill dc 0
alter @vreq[pwl] = [ 0 1.8 1 1.8 ]
op
let leakage = -1.8 * i(vdd) - 1.8 * i(vreq)
print leakage
.endc
.end
