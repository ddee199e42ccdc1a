* an rc step with one measure
vin in 0 pwl 0 0 100p 0 110p 1
r1 in out 1k
c1 out 0 1p
.control
tran 1p 3n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.endc
.end
