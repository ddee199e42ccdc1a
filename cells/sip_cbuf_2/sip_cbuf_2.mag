magic
tech sky130A
magscale 1 2
timestamp 1756970231
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 5 21 271 203
rect 29 -17 63 21
<< scnmos >>
rect 81 47 111 177
rect 165 47 195 177
<< scpmoshvt >>
rect 81 297 111 497
rect 165 297 195 497
<< ndiff >>
rect 27 47 81 177
rect 111 47 165 177
rect 195 47 249 177
<< pdiff >>
rect 27 297 81 497
rect 111 297 165 497
rect 195 297 249 497
<< ndiffc >>
rect 35 59 69 93
rect 121 61 155 95
rect 121 129 155 163
rect 205 61 239 95
rect 205 129 239 163
<< pdiffc >>
rect 35 451 69 485
rect 121 312 155 346
rect 121 380 155 414
rect 121 448 155 482
rect 205 312 239 346
rect 205 380 239 414
rect 205 448 239 482
<< poly >>
rect 81 21 111 47
rect 81 177 111 297
rect 81 497 111 523
rect 165 21 195 47
rect 165 177 195 297
rect 165 497 195 523
rect 25 199 195 265
<< polycont >>
rect 35 215 69 249
<< locali >>
rect 0 -17 276 17
rect 0 527 276 561
rect 35 17 69 109
rect 35 435 69 527
rect 205 17 257 179
rect 205 296 257 527
rect 17 153 69 391
rect 105 61 171 482
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 213 -17 247 17
rect 213 527 247 561
<< metal1 >>
rect 0 -48 276 48
rect 0 496 276 592
<< labels >>
flabel locali s 35 153 69 187 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 35 357 69 391 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 121 153 155 187 0 FreeSans 340 0 0 0 Y
port 2 nsew signal output
flabel locali s 121 357 155 391 0 FreeSans 340 0 0 0 Y
port 2 nsew signal output
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 3 nsew power bidirectional abutment
rlabel comment s 0 0 0 0 4 sip_cbuf_2
rlabel metal1 s 0 -48 276 48 1 VGND
port 4 nsew ground bidirectional abutment
rlabel metal1 s 0 496 276 592 1 VPWR
port 3 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
string MASKHINTS_HVTP 0 250 276 544
string MASKHINTS_NPC 0 195 276 269
<< end >>
