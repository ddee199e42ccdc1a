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
rect 91 47 121 131
rect 179 47 209 131
rect 285 47 315 177
rect 369 47 399 177
rect 499 47 529 177
rect 595 47 625 177
rect 690 47 720 131
<< scpmoshvt >>
rect 91 413 121 497
rect 179 413 209 497
rect 285 297 315 497
rect 369 297 399 497
rect 499 297 529 497
rect 595 297 625 497
rect 690 413 720 497
<< ndiff >>
rect 27 47 91 131
rect 121 47 179 131
rect 209 47 235 131
rect 235 47 285 177
rect 315 47 369 177
rect 399 47 499 177
rect 529 47 595 177
rect 625 47 675 177
rect 675 47 690 131
rect 720 47 772 131
<< pdiff >>
rect 27 413 91 497
rect 121 413 179 497
rect 209 413 235 497
rect 235 297 285 497
rect 315 297 369 497
rect 399 297 499 497
rect 529 297 595 497
rect 625 297 675 497
rect 675 413 690 497
rect 720 413 772 497
<< ndiffc >>
rect 35 59 69 93
rect 135 55 169 89
rect 241 55 275 89
rect 325 123 359 157
rect 431 55 465 89
rect 730 59 764 93
<< pdiffc >>
rect 35 425 69 459
rect 135 425 169 459
rect 225 455 259 489
rect 325 455 359 489
rect 431 455 465 489
rect 730 435 764 469
<< poly >>
rect 91 21 121 47
rect 91 131 121 413
rect 91 497 121 523
rect 179 21 209 47
rect 179 131 209 413
rect 179 497 209 523
rect 285 21 315 47
rect 285 177 315 297
rect 285 497 315 523
rect 369 21 399 47
rect 369 177 399 297
rect 369 497 399 523
rect 499 21 529 47
rect 499 177 529 297
rect 499 497 529 523
rect 595 21 625 47
rect 595 177 625 297
rect 595 497 625 523
rect 690 21 720 47
rect 690 131 720 413
rect 690 497 720 523
rect 79 199 133 265
rect 175 199 229 265
rect 273 199 327 265
rect 487 199 541 265
rect 583 199 637 265
rect 680 199 734 265
rect 399 205 499 255
<< polycont >>
rect 89 215 123 249
rect 185 215 219 249
rect 283 215 317 249
rect 497 215 531 249
rect 593 215 627 249
rect 690 215 724 249
<< locali >>
rect 0 -17 828 17
rect 0 527 828 561
rect 225 55 291 89
rect 241 -17 275 55
rect 225 439 259 561
rect 415 55 481 89
rect 431 -17 465 55
rect 415 455 481 489
rect 431 489 465 561
rect 19 59 85 93
rect 21 59 55 459
rect 19 425 85 459
rect 714 59 780 93
rect 714 435 780 469
rect 758 59 792 469
rect 119 55 185 89
rect 157 55 191 157
rect 157 123 375 157
rect 119 425 185 459
rect 157 371 191 459
rect 157 371 327 405
rect 293 371 327 489
rect 309 455 375 489
rect 89 153 123 391
rect 185 199 219 337
rect 185 303 395 337
rect 361 303 395 401
rect 361 367 724 401
rect 690 153 724 401
rect 267 215 463 249
rect 429 215 463 333
rect 429 299 627 333
rect 593 153 627 333
rect 497 153 531 265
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
rect 21 249 55 283
rect 758 249 792 283
<< metal1 >>
rect 0 -48 828 48
rect 0 496 828 592
rect 15 237 804 295
<< labels >>
flabel locali s 497 153 531 187 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 593 153 627 187 0 FreeSans 340 0 0 0 B
port 2 nsew signal input
flabel locali s 690 153 724 187 0 FreeSans 340 0 0 0 CI
port 3 nsew signal input
flabel locali s 89 153 123 187 0 FreeSans 340 0 0 0 CO_N
port 4 nsew signal input
flabel locali s 21 153 55 187 0 FreeSans 340 0 0 0 S_N
port 5 nsew signal output
flabel locali s 200 123 234 157 0 FreeSans 200 0 0 0 sn1
flabel locali s 200 371 234 405 0 FreeSans 200 0 0 0 sp1
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 9 nsew ground bidirectional
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
rlabel comment s 0 0 0 0 4 sip_sumi_1
rlabel metal1 s 0 -48 828 48 1 VGND
port 7 nsew ground bidirectional abutment
rlabel metal1 s 0 496 828 592 1 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 828 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 828 203
string MASKHINTS_PSDM 0 271 828 582
string MASKHINTS_HVTP 0 250 828 544
<< end >>
