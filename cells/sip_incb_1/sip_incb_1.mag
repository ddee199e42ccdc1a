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
rect 79 47 109 131
rect 200 47 230 131
rect 336 47 366 131
rect 524 47 554 131
rect 624 47 654 131
rect 708 47 738 131
<< scpmoshvt >>
rect 79 413 109 497
rect 200 297 230 497
rect 336 297 366 497
rect 524 371 554 497
rect 624 371 654 497
rect 708 371 738 497
<< ndiff >>
rect 27 47 79 131
rect 109 47 200 131
rect 230 47 336 131
rect 366 47 524 131
rect 554 47 624 131
rect 654 47 708 131
rect 738 47 794 131
<< pdiff >>
rect 27 413 79 497
rect 109 413 150 497
rect 150 297 200 497
rect 230 297 336 497
rect 366 297 418 497
rect 472 371 524 497
rect 554 371 624 497
rect 654 371 708 497
rect 738 371 794 497
<< ndiffc >>
rect 35 59 69 93
rect 150 55 184 89
rect 266 55 300 89
rect 376 55 410 89
rect 480 55 514 89
rect 664 67 698 101
rect 748 55 782 89
<< pdiffc >>
rect 35 451 69 485
rect 150 455 184 489
rect 376 451 410 485
rect 480 387 514 421
rect 564 455 598 489
rect 664 387 698 421
rect 748 421 782 455
<< poly >>
rect 79 21 109 47
rect 79 131 109 413
rect 79 497 109 523
rect 200 21 230 47
rect 200 131 230 297
rect 200 497 230 523
rect 336 21 366 47
rect 336 131 366 297
rect 336 497 366 523
rect 524 21 554 47
rect 524 131 554 371
rect 524 497 554 523
rect 624 21 654 47
rect 624 131 654 371
rect 624 497 654 523
rect 708 21 738 47
rect 708 131 738 371
rect 708 497 738 523
rect 93 153 147 219
rect 189 199 243 265
rect 325 199 379 265
rect 512 191 566 257
rect 612 175 666 241
rect 696 271 750 337
<< polycont >>
rect 103 169 137 203
rect 199 215 233 249
rect 335 215 369 249
rect 522 207 556 241
rect 622 191 656 225
rect 706 287 740 321
<< locali >>
rect 0 -17 828 17
rect 0 527 828 561
rect 150 -17 184 105
rect 360 55 426 89
rect 376 -17 410 55
rect 464 55 530 89
rect 480 -17 514 55
rect 732 55 798 89
rect 748 -17 782 55
rect 150 439 184 561
rect 548 455 614 489
rect 564 489 598 527
rect 19 59 85 93
rect 35 59 69 485
rect 19 451 85 485
rect 35 283 233 317
rect 199 199 233 317
rect 522 191 556 264
rect 103 153 137 225
rect 103 153 165 187
rect 250 55 316 89
rect 267 55 301 485
rect 267 451 437 485
rect 403 298 437 485
rect 403 298 740 332
rect 706 271 740 337
rect 335 123 369 391
rect 335 123 630 157
rect 596 123 630 225
rect 606 191 672 225
rect 480 371 514 437
rect 480 387 698 421
rect 664 371 698 437
rect 664 51 698 157
rect 664 123 808 157
rect 774 123 808 471
rect 748 405 808 471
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
rect 35 230 69 264
rect 522 230 556 264
<< metal1 >>
rect 0 -48 828 48
rect 0 496 828 592
rect 23 224 568 270
<< labels >>
flabel locali s 103 153 137 187 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 335 357 369 391 0 FreeSans 340 0 0 0 CI_N
port 2 nsew signal input
flabel locali s 774 357 808 391 0 FreeSans 340 0 0 0 S
port 3 nsew signal output
flabel locali s 267 357 301 391 0 FreeSans 340 0 0 0 CO
port 4 nsew signal output
flabel locali s 35 153 69 187 0 FreeSans 200 0 0 0 a_n
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
rlabel comment s 0 0 0 0 4 sip_incb_1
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
string MASKHINTS_NSDM 0 -38 828 203
string MASKHINTS_PSDM 0 271 828 582
<< end >>
