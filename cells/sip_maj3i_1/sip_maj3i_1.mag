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
rect 79 47 109 177
rect 163 47 193 177
rect 258 47 288 131
rect 353 47 383 131
rect 495 47 525 131
<< scpmoshvt >>
rect 79 297 109 497
rect 163 297 193 497
rect 258 297 288 497
rect 353 371 383 497
rect 495 371 525 497
<< ndiff >>
rect 27 47 79 177
rect 109 47 163 177
rect 193 47 258 131
rect 193 131 243 177
rect 288 47 353 131
rect 383 47 495 131
rect 525 47 607 131
<< pdiff >>
rect 27 297 79 497
rect 109 297 163 497
rect 193 297 258 497
rect 288 371 353 497
rect 288 297 338 371
rect 383 371 495 497
rect 525 371 607 497
<< ndiffc >>
rect 35 123 69 157
rect 203 71 237 105
rect 119 55 153 89
rect 298 55 332 89
rect 561 55 595 89
<< pdiffc >>
rect 35 351 69 385
rect 203 351 237 385
rect 119 455 153 489
rect 298 455 332 489
rect 561 455 595 489
<< poly >>
rect 79 21 109 47
rect 79 177 109 297
rect 79 497 109 523
rect 163 21 193 47
rect 163 177 193 297
rect 163 497 193 523
rect 258 21 288 47
rect 258 131 288 297
rect 258 497 288 523
rect 353 21 383 47
rect 353 131 383 371
rect 353 497 383 523
rect 495 21 525 47
rect 495 131 525 371
rect 495 497 525 523
rect 53 199 107 265
rect 155 199 209 265
rect 251 199 305 265
rect 347 199 401 265
rect 551 199 605 265
rect 525 199 561 265
<< polycont >>
rect 63 215 97 249
rect 165 215 199 249
rect 261 215 295 249
rect 357 215 391 249
rect 561 215 595 249
<< locali >>
rect 0 -17 644 17
rect 0 527 644 561
rect 103 55 169 89
rect 119 17 153 55
rect 103 455 169 489
rect 119 489 153 527
rect 561 17 595 105
rect 561 439 595 527
rect 19 123 237 157
rect 203 55 237 123
rect 19 351 253 385
rect 282 55 527 89
rect 282 455 527 489
rect 493 89 527 455
rect 245 215 311 249
rect 277 123 311 215
rect 311 123 459 157
rect 425 157 459 391
rect 357 199 391 391
rect 165 283 357 317
rect 165 199 199 283
rect 63 199 97 265
rect 561 153 595 270
<< viali >>
rect 63 230 97 264
rect 561 230 595 264
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
<< metal1 >>
rect 0 -48 644 48
rect 0 496 644 592
rect 51 224 607 270
<< labels >>
flabel locali s 357 357 391 391 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 561 153 595 187 0 FreeSans 340 0 0 0 B
port 2 nsew signal input
flabel locali s 425 357 459 391 0 FreeSans 340 0 0 0 CI
port 3 nsew signal input
flabel locali s 493 153 527 187 0 FreeSans 340 0 0 0 CO_N
port 4 nsew signal output
flabel locali s 111 123 145 157 0 FreeSans 200 0 0 0 pd_ci
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
rlabel comment s 0 0 0 0 4 sip_maj3i_1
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
