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
rect 175 47 205 131
rect 275 47 305 131
rect 359 47 389 131
rect 455 47 485 131
<< scpmoshvt >>
rect 79 371 109 497
rect 175 371 205 497
rect 275 371 305 497
rect 359 371 389 497
rect 455 371 485 497
<< ndiff >>
rect 27 47 79 131
rect 109 47 175 131
rect 205 47 275 131
rect 305 47 359 131
rect 389 47 455 131
rect 485 47 699 131
<< pdiff >>
rect 27 371 79 497
rect 109 371 175 497
rect 205 371 275 497
rect 305 371 359 497
rect 389 371 455 497
rect 485 371 699 497
<< ndiffc >>
rect 35 67 69 101
rect 119 55 153 89
rect 215 73 249 107
rect 315 67 349 101
rect 657 59 691 93
<< pdiffc >>
rect 35 409 69 443
rect 119 455 153 489
rect 215 409 249 443
rect 315 455 349 489
rect 657 451 691 485
<< poly >>
rect 79 21 109 47
rect 79 131 109 371
rect 79 497 109 523
rect 67 243 121 309
rect 175 21 205 47
rect 175 131 205 371
rect 175 497 205 523
rect 163 191 217 257
rect 275 21 305 47
rect 275 131 305 371
rect 275 497 305 523
rect 263 153 317 219
rect 359 21 389 47
rect 359 131 389 371
rect 359 497 389 523
rect 347 261 401 327
rect 455 21 485 47
rect 455 131 485 371
rect 455 497 485 523
rect 443 243 497 309
<< polycont >>
rect 77 259 111 293
rect 173 207 207 241
rect 273 169 307 203
rect 357 277 391 311
rect 453 259 487 293
<< locali >>
rect 0 -17 736 17
rect 0 527 736 561
rect 35 51 69 173
rect 35 139 221 173
rect 187 57 221 173
rect 215 57 249 123
rect 119 17 153 105
rect 315 51 623 119
rect 657 17 691 109
rect 35 393 69 459
rect 35 387 249 421
rect 215 393 249 459
rect 103 455 169 527
rect 299 455 623 489
rect 657 435 691 527
rect 589 51 623 489
rect 257 169 323 203
rect 283 153 555 187
rect 521 153 555 391
rect 153 207 223 241
rect 153 237 391 271
rect 357 237 391 327
rect 77 243 119 339
rect 77 305 317 339
rect 283 305 317 395
rect 283 361 487 395
rect 453 243 487 395
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
<< metal1 >>
rect 0 496 736 592
rect 0 -48 736 48
<< labels >>
flabel locali s 153 221 187 255 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 85 289 119 323 0 FreeSans 340 0 0 0 B
port 2 nsew signal input
flabel locali s 289 153 323 187 0 FreeSans 340 0 0 0 CI
port 3 nsew signal input
flabel locali s 521 357 555 391 0 FreeSans 340 0 0 0 CI
port 3 nsew signal input
flabel locali s 425 85 459 119 0 FreeSans 340 0 0 0 CO_N
port 4 nsew signal output
flabel locali s 589 357 623 391 0 FreeSans 340 0 0 0 CO_N
port 4 nsew signal output
flabel locali s 111 139 145 173 0 FreeSans 200 0 0 0 pd_ci
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
rlabel comment s 0 0 0 0 4 sip_maj3i_1
rlabel metal1 s 0 -48 736 48 1 VGND
port 6 nsew ground bidirectional abutment
rlabel metal1 s 0 496 736 592 1 VPWR
port 5 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 736 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 271 736 582
string MASKHINTS_HVTP 0 250 736 544
<< end >>
