magic
tech sky130A
magscale 1 2
timestamp 1756970231
<< nwell >>
rect -38 261 682 582
<< pwell >>
rect 5 21 639 203
rect 29 -17 63 21
<< scnmos >>
rect 79 47 109 131
rect 174 47 204 177
rect 258 47 288 177
rect 446 47 476 177
rect 530 47 560 177
<< scpmoshvt >>
rect 79 413 109 497
rect 174 297 204 497
rect 258 297 288 497
rect 446 297 476 497
rect 530 297 560 497
<< ndiff >>
rect 27 47 79 131
rect 109 47 124 131
rect 124 47 174 177
rect 204 47 258 177
rect 288 47 446 177
rect 476 47 530 177
rect 560 47 612 177
<< pdiff >>
rect 27 413 79 497
rect 109 413 124 497
rect 124 297 174 497
rect 204 297 258 497
rect 288 297 340 497
rect 394 297 446 497
rect 476 297 530 497
rect 560 297 612 497
<< ndiffc >>
rect 35 59 69 93
rect 124 55 158 89
rect 214 75 248 109
rect 350 55 384 89
rect 486 75 520 109
rect 570 59 604 93
<< pdiffc >>
rect 35 451 69 485
rect 124 455 158 489
rect 298 433 332 467
rect 402 433 436 467
rect 570 451 604 485
<< poly >>
rect 79 21 109 47
rect 79 131 109 413
rect 79 497 109 523
rect 174 21 204 47
rect 174 177 204 297
rect 174 497 204 523
rect 258 21 288 47
rect 258 177 288 297
rect 258 497 288 523
rect 446 21 476 47
rect 446 177 476 297
rect 446 497 476 523
rect 530 21 560 47
rect 530 177 560 297
rect 530 497 560 523
rect 79 199 204 265
rect 258 199 476 265
rect 110 199 164 265
rect 347 199 401 265
rect 544 199 598 265
<< polycont >>
rect 120 215 154 249
rect 357 215 391 249
rect 554 215 588 249
<< locali >>
rect 0 -17 644 17
rect 0 527 644 561
rect 124 -17 158 105
rect 350 -17 384 105
rect 570 -17 604 109
rect 124 439 158 561
rect 570 435 604 561
rect 19 59 85 93
rect 35 59 69 485
rect 19 451 85 485
rect 554 199 588 265
rect 120 153 154 391
rect 214 59 255 467
rect 214 433 348 467
rect 357 153 391 391
rect 486 59 520 467
rect 386 433 520 467
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 213 -17 247 17
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
rect 397 -17 431 17
rect 397 527 431 561
rect 489 -17 523 17
rect 489 527 523 561
rect 581 -17 615 17
rect 581 527 615 561
rect 35 230 69 264
rect 554 230 588 264
<< metal1 >>
rect 0 -48 644 48
rect 0 496 644 592
rect 23 224 600 270
<< labels >>
flabel locali s 120 153 154 187 0 FreeSans 340 0 0 0 REQ
port 1 nsew signal input
flabel locali s 357 153 391 187 0 FreeSans 340 0 0 0 KILL_IN
port 2 nsew signal input
flabel locali s 486 153 520 187 0 FreeSans 340 0 0 0 GRANT
port 3 nsew signal output
flabel locali s 221 153 255 187 0 FreeSans 340 0 0 0 KILL_OUT_N
port 4 nsew signal output
flabel locali s 35 153 69 187 0 FreeSans 200 0 0 0 req_n
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
rlabel comment s 0 0 0 0 4 sip_prio_1
rlabel metal1 s 0 -48 644 48 1 VGND
port 6 nsew ground bidirectional abutment
rlabel metal1 s 0 496 644 592 1 VPWR
port 5 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 644 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 644 544
string MASKHINTS_NPC 0 195 644 269
string MASKHINTS_NSDM 0 -38 644 203
string MASKHINTS_PSDM 0 271 644 582
<< end >>
