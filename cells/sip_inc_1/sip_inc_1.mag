magic
tech sky130A
magscale 1 2
timestamp 1756970231
<< nwell >>
rect -38 261 866 582
<< pwell >>
rect 5 21 823 203
rect 29 -17 63 21
<< scnmos >>
rect 79 47 109 177
rect 163 47 193 177
rect 357 47 387 131
rect 441 47 471 131
rect 525 47 555 131
rect 719 47 749 177
<< scpmoshvt >>
rect 79 413 109 497
rect 174 371 204 497
rect 357 413 387 497
rect 441 413 471 497
rect 525 413 555 497
rect 719 297 749 497
<< ndiff >>
rect 27 47 79 177
rect 109 47 163 177
rect 193 47 245 177
rect 305 47 357 131
rect 387 47 441 131
rect 471 47 525 131
rect 555 47 607 131
rect 667 47 719 177
rect 749 47 801 177
<< pdiff >>
rect 27 413 79 497
rect 109 413 174 497
rect 204 413 357 497
rect 387 413 441 497
rect 471 413 525 497
rect 555 413 719 497
rect 749 413 801 497
rect 124 371 174 413
rect 204 371 254 413
rect 669 297 719 413
rect 749 297 801 413
<< ndiffc >>
rect 35 59 69 93
rect 203 59 237 93
rect 313 59 347 93
rect 397 59 431 93
rect 481 75 515 109
rect 565 75 599 109
rect 675 59 709 93
rect 759 59 793 93
rect 759 127 793 161
<< pdiffc >>
rect 35 451 69 485
rect 119 451 153 485
rect 313 451 347 485
rect 481 451 515 485
rect 675 451 709 485
rect 759 313 793 347
rect 759 381 793 415
rect 759 449 793 483
<< poly >>
rect 79 21 109 47
rect 79 177 109 413
rect 79 497 109 523
rect 163 21 193 47
rect 163 177 193 232
rect 174 232 204 371
rect 174 497 204 523
rect 357 21 387 47
rect 357 131 387 413
rect 357 497 387 523
rect 441 21 471 47
rect 441 131 471 413
rect 441 497 471 523
rect 525 21 555 47
rect 525 131 555 413
rect 525 497 555 523
rect 719 21 749 47
rect 719 177 749 297
rect 719 497 749 523
rect 193 199 357 265
rect 651 199 719 265
rect 55 199 109 265
rect 151 199 205 265
rect 429 199 483 265
rect 513 313 567 379
rect 597 199 651 265
<< polycont >>
rect 65 215 99 249
rect 161 215 195 249
rect 439 215 473 249
rect 523 329 557 363
rect 607 215 641 249
<< locali >>
rect 0 -17 828 17
rect 0 527 828 561
rect 35 -17 69 109
rect 397 -17 431 109
rect 675 -17 709 109
rect 35 435 69 561
rect 313 435 347 561
rect 675 435 709 561
rect 743 59 809 483
rect 65 153 99 391
rect 423 215 489 264
rect 161 153 195 391
rect 187 59 253 93
rect 229 59 263 485
rect 103 451 263 485
rect 229 329 557 363
rect 523 313 557 379
rect 297 59 363 93
rect 313 59 347 177
rect 313 143 515 177
rect 481 59 515 177
rect 565 59 625 125
rect 591 59 625 485
rect 465 451 625 485
rect 591 215 657 249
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
rect 673 -17 707 17
rect 673 527 707 561
rect 765 -17 799 17
rect 765 527 799 561
rect 65 230 99 264
rect 439 230 473 264
<< metal1 >>
rect 0 -48 828 48
rect 0 496 828 592
rect 53 224 485 270
<< labels >>
flabel locali s 65 153 99 187 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 161 153 195 187 0 FreeSans 340 0 0 0 CI
port 2 nsew signal input
flabel locali s 759 153 793 187 0 FreeSans 340 0 0 0 S
port 3 nsew signal output
flabel locali s 229 153 263 187 0 FreeSans 340 0 0 0 CO_N
port 4 nsew signal output
flabel locali s 591 289 625 323 0 FreeSans 200 0 0 0 xnor
flabel locali s 313 143 347 177 0 FreeSans 200 0 0 0 pd_oai
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
rlabel comment s 0 0 0 0 4 sip_inc_1
rlabel metal1 s 0 -48 828 48 1 VGND
port 6 nsew ground bidirectional abutment
rlabel metal1 s 0 496 828 592 1 VPWR
port 5 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 828 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 828 544
string MASKHINTS_NPC 0 195 828 269
string MASKHINTS_NSDM 0 -38 828 203
string MASKHINTS_PSDM 0 271 828 582
<< end >>
