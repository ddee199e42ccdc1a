magic
tech sky130A
magscale 1 2
timestamp 1756970231
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 5 21 731 203
rect 29 -17 63 21
<< scnmos >>
rect 79 47 109 131
rect 163 47 193 131
rect 247 47 277 131
rect 435 47 465 177
rect 519 47 549 177
rect 611 47 641 177
<< scpmoshvt >>
rect 79 413 109 497
rect 163 413 193 497
rect 247 413 277 497
rect 435 297 465 497
rect 519 297 549 497
rect 611 297 641 497
<< ndiff >>
rect 27 47 79 131
rect 109 47 163 131
rect 193 47 247 131
rect 277 47 329 131
rect 383 47 435 177
rect 465 47 519 177
rect 549 47 611 177
rect 641 47 693 177
<< pdiff >>
rect 27 413 79 497
rect 109 413 163 497
rect 193 413 247 497
rect 277 413 385 497
rect 385 297 435 497
rect 465 297 519 497
rect 549 297 611 497
rect 641 297 693 497
<< ndiffc >>
rect 35 59 69 93
rect 119 55 153 89
rect 287 59 321 93
rect 391 127 425 161
rect 559 55 593 89
rect 651 59 685 93
<< pdiffc >>
rect 35 451 69 485
rect 119 455 153 489
rect 203 421 237 455
rect 297 455 331 489
rect 475 357 509 391
rect 559 455 593 489
rect 651 451 685 485
<< poly >>
rect 79 21 109 47
rect 79 131 109 413
rect 79 497 109 523
rect 163 21 193 47
rect 163 131 193 413
rect 163 497 193 523
rect 247 21 277 47
rect 247 131 277 413
rect 247 497 277 523
rect 435 21 465 47
rect 435 177 465 297
rect 435 497 465 523
rect 519 21 549 47
rect 519 177 549 297
rect 519 497 549 523
rect 611 21 641 47
rect 611 177 641 297
rect 611 497 641 523
rect 79 199 193 265
rect 247 199 465 265
rect 109 199 163 265
rect 279 199 333 265
rect 507 199 561 265
rect 603 199 657 265
<< polycont >>
rect 119 215 153 249
rect 289 215 323 249
rect 517 215 551 249
rect 613 215 647 249
<< locali >>
rect 0 -17 736 17
rect 0 527 736 561
rect 119 -17 153 105
rect 559 -17 593 105
rect 119 439 153 561
rect 297 439 331 561
rect 559 439 593 561
rect 19 59 85 93
rect 35 59 69 485
rect 19 451 85 485
rect 501 215 567 249
rect 517 215 551 264
rect 119 153 153 391
rect 203 59 237 471
rect 203 59 509 93
rect 475 59 509 173
rect 475 139 647 173
rect 613 139 647 265
rect 289 153 323 391
rect 357 127 441 187
rect 391 127 425 391
rect 391 357 525 391
rect 635 59 715 93
rect 681 59 715 485
rect 635 451 715 485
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
rect 35 230 69 264
rect 517 230 551 264
<< metal1 >>
rect 0 -48 736 48
rect 0 496 736 592
rect 23 224 563 270
<< labels >>
flabel locali s 119 357 153 391 0 FreeSans 340 0 0 0 REQ
port 1 nsew signal input
flabel locali s 289 153 323 187 0 FreeSans 340 0 0 0 KILL_IN_N
port 2 nsew signal input
flabel locali s 681 153 715 187 0 FreeSans 340 0 0 0 GRANT
port 3 nsew signal output
flabel locali s 391 357 425 391 0 FreeSans 340 0 0 0 KILL_OUT
port 4 nsew signal output
flabel locali s 35 153 69 187 0 FreeSans 200 0 0 0 req_n
flabel locali s 203 153 237 187 0 FreeSans 200 0 0 0 grant_n
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
rlabel comment s 0 0 0 0 4 sip_priob_1
rlabel metal1 s 0 -48 736 48 1 VGND
port 6 nsew ground bidirectional abutment
rlabel metal1 s 0 496 736 592 1 VPWR
port 5 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 736 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 736 544
string MASKHINTS_NPC 0 195 736 269
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 271 736 582
<< end >>
