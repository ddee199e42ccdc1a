magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 10 20 358 200
<< pdiff >>
rect 270 357 320 391
<< poly >>
rect 100 230 130 300
<< pdiffc >>
rect 280 357 310 391
<< locali >>
rect 0 -17 368 17
rect 0 527 368 561
rect 60 153 160 187
rect 140 170 174 374
rect 60 357 160 391
rect 250 100 280 440
rect 280 100 310 357
rect 280 391 310 440
rect 190 230 230 315
<< viali >>
rect 29 -17 63 17
rect 305 -17 339 17
rect 29 527 63 561
rect 305 527 339 561
<< metal1 >>
rect 0 -48 368 48
rect 0 496 368 592
<< labels >>
flabel locali s 145 230 169 270 0 FreeSans 200 0 0 0 CI
port 1 nsew signal input
rlabel locali s 255 250 275 280 1 CO_N
port 2 nsew signal output
flabel locali s 195 230 225 315 0 FreeSans 200 0 0 0 A
port 5 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 368 544
string LEFclass CORE
string LEFsite unithd
<< end >>
