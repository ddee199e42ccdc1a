* an ideal diode loop that stalls the transient
v1 a 0 pwl 0 0 1n 5 2n -5
d1 a b dmod
d2 b 0 dmod
l1 b 0 1e-15
.model dmod d is=1e-30 n=0.01 rs=0
.control
tran 1p 2n
.endc
.end
