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
rect 105 47 135 131
rect 244 47 274 131
rect 340 47 370 131
rect 436 47 466 131
rect 553 47 583 177
rect 637 47 667 177
rect 721 47 751 177
rect 805 47 835 177
rect 900 47 930 131
rect 972 47 1002 131
<< scpmoshvt >>
rect 105 297 135 497
rect 244 297 274 497
rect 340 371 370 497
rect 436 371 466 497
rect 553 297 583 497
rect 637 297 667 497
rect 721 297 751 497
rect 805 297 835 497
rect 900 371 930 497
rect 972 371 1002 497
<< ndiff >>
rect 27 47 105 131
rect 135 47 244 131
rect 274 47 340 131
rect 370 47 436 131
rect 466 47 553 131
rect 583 47 637 177
rect 667 47 721 177
rect 751 47 805 177
rect 835 47 900 131
rect 930 47 972 131
rect 1002 47 1054 131
rect 503 131 553 177
rect 835 131 885 177
rect 179 131 229 169
<< pdiff >>
rect 27 297 105 497
rect 135 297 244 497
rect 274 371 340 497
rect 370 371 436 497
rect 466 371 553 497
rect 583 297 637 497
rect 667 297 721 497
rect 751 297 805 497
rect 835 371 900 497
rect 930 371 972 497
rect 1002 371 1054 497
rect 274 297 324 371
rect 503 297 553 371
rect 835 297 885 371
<< ndiffc >>
rect 35 59 69 93
rect 187 123 221 157
rect 284 55 318 89
rect 476 55 510 89
rect 593 123 627 157
rect 677 55 711 89
rect 761 123 795 157
rect 845 55 879 89
rect 1012 59 1046 93
<< pdiffc >>
rect 35 315 69 349
rect 35 383 69 417
rect 35 451 69 485
rect 187 387 221 421
rect 284 455 318 489
rect 476 455 510 489
rect 593 387 627 421
rect 677 455 711 489
rect 761 387 795 421
rect 845 455 879 489
rect 1012 451 1046 485
<< poly >>
rect 105 21 135 47
rect 105 131 135 297
rect 105 497 135 523
rect 244 21 274 47
rect 244 131 274 297
rect 244 497 274 523
rect 340 21 370 47
rect 340 131 370 371
rect 340 497 370 523
rect 436 21 466 47
rect 436 131 466 371
rect 436 497 466 523
rect 553 21 583 47
rect 553 177 583 297
rect 553 497 583 523
rect 637 21 667 47
rect 637 177 667 297
rect 637 497 667 523
rect 721 21 751 47
rect 721 177 751 297
rect 721 497 751 523
rect 805 21 835 47
rect 805 177 835 297
rect 805 497 835 523
rect 900 21 930 47
rect 900 131 930 371
rect 900 497 930 523
rect 972 21 1002 47
rect 972 131 1002 371
rect 972 497 1002 523
rect 93 199 147 265
rect 316 199 370 265
rect 709 199 763 265
rect 835 199 889 265
rect 412 274 466 340
rect 972 274 1026 340
rect 135 199 244 265
rect 466 241 553 282
rect 583 199 637 265
rect 751 199 805 265
rect 835 199 900 265
<< polycont >>
rect 103 215 137 249
rect 326 215 360 249
rect 719 215 753 249
rect 845 215 879 249
rect 422 290 456 324
rect 982 290 1016 324
<< locali >>
rect 0 -17 1104 17
rect 0 527 1104 561
rect 460 -17 526 89
rect 460 455 526 561
rect 661 -17 727 89
rect 661 455 727 561
rect 829 -17 895 89
rect 829 455 895 561
rect 103 153 137 391
rect 35 55 69 489
rect 19 59 85 93
rect 19 451 85 485
rect 35 55 334 89
rect 35 455 334 489
rect 996 59 1062 93
rect 996 451 1062 485
rect 1050 59 1084 485
rect 171 123 811 157
rect 171 387 811 421
rect 310 215 879 249
rect 845 153 879 265
rect 406 290 472 333
rect 406 299 1016 333
rect 982 274 1016 391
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
rect 35 255 69 289
rect 1050 255 1084 289
<< metal1 >>
rect 0 -48 1104 48
rect 0 496 1104 592
rect 29 243 1090 301
<< labels >>
flabel locali s 500 215 534 249 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 845 153 879 187 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 982 357 1016 391 0 FreeSans 340 0 0 0 B
port 2 nsew signal input
flabel locali s 103 153 137 187 0 FreeSans 340 0 0 0 CI
port 3 nsew signal input
flabel locali s 103 357 137 391 0 FreeSans 340 0 0 0 CI
port 3 nsew signal input
flabel locali s 1050 153 1084 187 0 FreeSans 340 0 0 0 CO_N
port 4 nsew signal output
flabel locali s 1050 357 1084 391 0 FreeSans 340 0 0 0 CO_N
port 4 nsew signal output
flabel locali s 540 123 574 157 0 FreeSans 340 0 0 0 pd_ci
flabel locali s 540 387 574 421 0 FreeSans 340 0 0 0 pu_ci
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
rlabel comment s 0 0 0 0 4 sip_maj3i_2
rlabel metal1 s 0 -48 1104 48 1 VGND
port 6 nsew ground bidirectional abutment
rlabel metal1 s 0 496 1104 592 1 VPWR
port 5 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1104 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 1104 203
string MASKHINTS_PSDM 0 271 1104 582
string MASKHINTS_HVTP 0 250 1104 544
<< end >>
