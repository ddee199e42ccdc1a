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
rect 79 47 109 177
rect 151 47 181 177
rect 341 47 371 131
rect 451 47 481 131
rect 639 47 669 131
rect 723 47 753 131
rect 807 47 837 131
rect 995 47 1025 177
<< scpmoshvt >>
rect 79 413 109 497
rect 174 371 204 497
rect 341 413 371 497
rect 451 413 481 497
rect 639 413 669 497
rect 723 413 753 497
rect 807 413 837 497
rect 995 297 1025 497
<< ndiff >>
rect 27 47 79 177
rect 109 47 151 177
rect 181 47 233 177
rect 289 47 341 131
rect 371 47 451 131
rect 481 47 533 131
rect 587 47 639 131
rect 669 47 723 131
rect 753 47 807 131
rect 837 47 889 131
rect 943 47 995 177
rect 1025 47 1077 177
<< pdiff >>
rect 27 413 79 497
rect 109 413 174 497
rect 204 413 341 497
rect 371 413 451 497
rect 481 413 639 497
rect 669 413 723 497
rect 753 413 807 497
rect 837 413 995 497
rect 1025 413 1077 497
rect 124 371 174 413
rect 204 371 254 413
rect 945 297 995 413
rect 1025 297 1077 413
<< ndiffc >>
rect 35 59 69 93
rect 191 59 225 93
rect 297 75 331 109
rect 491 59 525 93
rect 595 59 629 93
rect 679 59 713 93
rect 763 75 797 109
rect 847 75 881 109
rect 951 59 985 93
rect 1035 59 1069 93
rect 1035 127 1069 161
<< pdiffc >>
rect 35 451 69 485
rect 119 451 153 485
rect 297 451 331 485
rect 381 451 415 485
rect 595 451 629 485
rect 763 451 797 485
rect 951 451 985 485
rect 1035 313 1069 347
rect 1035 381 1069 415
rect 1035 449 1069 483
<< poly >>
rect 79 21 109 47
rect 79 177 109 413
rect 79 497 109 523
rect 151 21 181 47
rect 151 177 181 232
rect 174 232 204 371
rect 174 497 204 523
rect 341 21 371 47
rect 341 131 371 413
rect 341 497 371 523
rect 451 21 481 47
rect 451 131 481 413
rect 451 497 481 523
rect 639 21 669 47
rect 639 131 669 413
rect 639 497 669 523
rect 723 21 753 47
rect 723 131 753 413
rect 723 497 753 523
rect 807 21 837 47
rect 807 131 837 413
rect 807 497 837 523
rect 995 21 1025 47
rect 995 177 1025 297
rect 995 497 1025 523
rect 193 199 341 265
rect 933 199 995 265
rect 55 199 109 265
rect 151 199 205 265
rect 355 267 409 333
rect 439 153 493 219
rect 607 267 661 333
rect 711 199 765 265
rect 795 313 849 379
rect 879 199 933 265
<< polycont >>
rect 65 215 99 249
rect 161 215 195 249
rect 365 283 399 317
rect 449 169 483 203
rect 617 283 651 317
rect 721 215 755 249
rect 805 329 839 363
rect 889 215 923 249
<< locali >>
rect 0 -17 1104 17
rect 0 527 1104 561
rect 35 -17 69 109
rect 491 -17 525 109
rect 679 -17 713 109
rect 951 -17 985 109
rect 35 435 69 561
rect 297 435 331 561
rect 595 435 629 561
rect 951 435 985 561
rect 1019 59 1085 483
rect 65 153 99 391
rect 433 169 499 264
rect 705 215 771 264
rect 161 153 195 391
rect 365 267 399 333
rect 365 298 667 332
rect 601 283 667 317
rect 175 59 263 93
rect 229 59 263 485
rect 103 451 263 485
rect 297 59 331 401
rect 297 367 839 401
rect 381 367 415 451
rect 365 451 431 485
rect 805 313 839 401
rect 579 59 645 93
rect 595 59 629 177
rect 595 143 797 177
rect 763 59 797 177
rect 847 59 907 125
rect 873 59 907 485
rect 747 451 907 485
rect 873 215 939 249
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
rect 65 230 99 264
rect 449 230 483 264
rect 721 230 755 264
<< metal1 >>
rect 0 -48 1104 48
rect 0 496 1104 592
rect 53 224 767 270
<< labels >>
flabel locali s 65 153 99 187 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 161 153 195 187 0 FreeSans 340 0 0 0 CI
port 2 nsew signal input
flabel locali s 1035 153 1069 187 0 FreeSans 340 0 0 0 S
port 3 nsew signal output
flabel locali s 229 153 263 187 0 FreeSans 340 0 0 0 CO_N
port 4 nsew signal output
flabel locali s 297 153 331 187 0 FreeSans 200 0 0 0 nand_s
flabel locali s 873 289 907 323 0 FreeSans 200 0 0 0 xnor
flabel locali s 595 143 629 177 0 FreeSans 200 0 0 0 pd_oai
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
rlabel comment s 0 0 0 0 4 sip_inc_1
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
string MASKHINTS_NPC 0 195 1104 269
string MASKHINTS_NSDM 0 -38 1104 203
string MASKHINTS_PSDM 0 271 1104 582
<< end >>
