magic
tech sky130A
magscale 1 2
timestamp 1756970231
<< nwell >>
rect -38 261 1142 582
<< pwell >>
rect 5 21 1099 203
rect 29 -17 63 21
<< scnmos >>
rect 79 47 109 131
rect 200 47 230 131
rect 336 47 366 131
rect 524 47 554 131
rect 608 47 638 131
rect 796 47 826 131
rect 880 47 910 131
rect 976 47 1006 131
<< scpmoshvt >>
rect 79 413 109 497
rect 200 297 230 497
rect 336 297 366 497
rect 524 413 554 497
rect 608 413 638 497
rect 796 371 826 497
rect 880 371 910 497
rect 976 371 1006 497
<< ndiff >>
rect 27 47 79 131
rect 109 47 200 131
rect 230 47 336 131
rect 366 47 524 131
rect 554 47 608 131
rect 638 47 796 131
rect 826 47 880 131
rect 910 47 976 131
rect 1006 47 1062 131
<< pdiff >>
rect 27 413 79 497
rect 109 413 150 497
rect 150 297 200 497
rect 230 297 336 497
rect 366 297 418 497
rect 472 413 524 497
rect 554 413 608 497
rect 638 413 690 497
rect 744 371 796 497
rect 826 371 880 497
rect 910 371 976 497
rect 1006 371 1058 497
<< ndiffc >>
rect 35 59 69 93
rect 150 55 184 89
rect 266 55 300 89
rect 376 55 410 89
rect 564 55 598 89
rect 648 55 682 89
rect 926 67 960 101
rect 1016 55 1050 89
<< pdiffc >>
rect 35 451 69 485
rect 150 455 184 489
rect 376 451 410 485
rect 480 425 514 459
rect 648 451 682 485
rect 752 387 786 421
rect 836 455 870 489
rect 926 387 960 421
rect 1016 421 1050 455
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
rect 524 131 554 413
rect 524 497 554 523
rect 608 21 638 47
rect 608 131 638 413
rect 608 497 638 523
rect 796 21 826 47
rect 796 131 826 371
rect 796 497 826 523
rect 880 21 910 47
rect 880 131 910 371
rect 880 497 910 523
rect 976 21 1006 47
rect 976 131 1006 371
rect 976 497 1006 523
rect 93 153 147 219
rect 189 199 243 265
rect 325 199 379 265
rect 512 243 566 309
rect 690 198 744 264
rect 868 261 922 327
rect 964 193 1018 259
rect 366 215 524 245
rect 638 214 796 244
<< polycont >>
rect 103 169 137 203
rect 199 215 233 249
rect 335 215 369 249
rect 522 259 556 293
rect 700 214 734 248
rect 878 277 912 311
rect 974 209 1008 243
<< locali >>
rect 0 -17 1104 17
rect 0 527 1104 561
rect 150 -17 184 105
rect 376 -17 410 105
rect 648 -17 682 105
rect 1000 55 1066 89
rect 1016 -17 1050 55
rect 150 439 184 561
rect 648 435 682 561
rect 820 455 886 489
rect 836 489 870 527
rect 19 59 85 93
rect 35 59 69 485
rect 19 451 85 485
rect 35 283 233 317
rect 199 199 233 317
rect 684 214 750 264
rect 103 153 137 225
rect 103 153 165 187
rect 250 55 316 89
rect 267 55 301 485
rect 267 451 437 485
rect 335 139 369 391
rect 522 243 556 344
rect 522 310 912 344
rect 862 277 928 311
rect 480 409 514 475
rect 444 381 514 415
rect 444 55 478 415
rect 444 55 614 89
rect 564 55 598 180
rect 564 146 870 180
rect 836 146 870 243
rect 836 209 1008 243
rect 974 193 1008 259
rect 736 387 976 421
rect 926 51 960 157
rect 926 123 1076 157
rect 1042 123 1076 471
rect 1016 405 1076 471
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
rect 857 -17 891 17
rect 857 527 891 561
rect 949 -17 983 17
rect 949 527 983 561
rect 1041 -17 1075 17
rect 1041 527 1075 561
rect 35 230 69 264
rect 700 230 734 264
<< metal1 >>
rect 0 -48 1104 48
rect 0 496 1104 592
rect 23 224 746 270
<< labels >>
flabel locali s 103 153 137 187 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 335 357 369 391 0 FreeSans 340 0 0 0 CI_N
port 2 nsew signal input
flabel locali s 1042 357 1076 391 0 FreeSans 340 0 0 0 S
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
rlabel metal1 s 0 -48 1104 48 1 VGND
port 6 nsew ground bidirectional abutment
rlabel metal1 s 0 496 1104 592 1 VPWR
port 5 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1104 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 1104 544
string MASKHINTS_NSDM 0 -38 1104 203
string MASKHINTS_PSDM 0 271 1104 582
<< end >>
