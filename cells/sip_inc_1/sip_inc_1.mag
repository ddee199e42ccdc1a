magic
tech sky130A
magscale 1 2
timestamp 1797739023
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 1 21 919 203
<< scnmos >>
rect 79 47 109 177
rect 267 47 297 131
rect 351 47 381 131
rect 435 47 465 131
rect 623 47 653 131
rect 707 47 737 131
<< scpmoshvt >>
rect 79 297 109 497
rect 267 413 297 497
rect 351 413 381 497
rect 435 413 465 497
rect 623 413 653 497
rect 707 413 737 497
<< ndiff >>
rect 27 161 79 177
rect 27 127 35 161
rect 69 127 79 161
rect 27 93 79 127
rect 27 59 35 93
rect 69 59 79 93
rect 27 47 79 59
rect 109 93 161 177
rect 109 59 119 93
rect 153 59 161 93
rect 109 47 161 59
rect 215 119 267 131
rect 215 85 223 119
rect 257 85 267 119
rect 215 47 267 85
rect 297 119 351 131
rect 297 85 307 119
rect 341 85 351 119
rect 297 47 351 85
rect 381 93 435 131
rect 381 59 391 93
rect 425 59 435 93
rect 381 47 435 59
rect 465 119 517 131
rect 465 85 475 119
rect 509 85 517 119
rect 465 47 517 85
rect 571 119 623 131
rect 571 85 579 119
rect 613 85 623 119
rect 571 47 623 85
rect 653 47 707 131
rect 737 93 789 131
rect 737 59 747 93
rect 781 59 789 93
rect 737 47 789 59
<< pdiff >>
rect 27 483 79 497
rect 27 449 35 483
rect 69 449 79 483
rect 27 415 79 449
rect 27 381 35 415
rect 69 381 79 415
rect 27 347 79 381
rect 27 313 35 347
rect 69 313 79 347
rect 27 297 79 313
rect 109 489 267 497
rect 109 455 119 489
rect 153 455 267 489
rect 109 415 267 455
rect 109 381 119 415
rect 153 413 267 415
rect 297 459 351 497
rect 297 425 307 459
rect 341 425 351 459
rect 297 413 351 425
rect 381 413 435 497
rect 465 489 623 497
rect 465 455 475 489
rect 509 455 623 489
rect 465 413 623 455
rect 653 459 707 497
rect 653 425 663 459
rect 697 425 707 459
rect 653 413 707 425
rect 737 485 789 497
rect 737 451 747 485
rect 781 451 789 485
rect 737 413 789 451
rect 153 381 161 413
rect 109 297 161 381
<< ndiffc >>
rect 35 127 69 161
rect 35 59 69 93
rect 119 59 153 93
rect 223 85 257 119
rect 307 85 341 119
rect 391 59 425 93
rect 475 85 509 119
rect 579 85 613 119
rect 747 59 781 93
<< pdiffc >>
rect 35 449 69 483
rect 35 381 69 415
rect 35 313 69 347
rect 119 455 153 489
rect 119 381 153 415
rect 307 425 341 459
rect 475 455 509 489
rect 663 425 697 459
rect 747 451 781 485
<< poly >>
rect 79 497 109 523
rect 267 497 297 523
rect 351 497 381 523
rect 435 497 465 523
rect 623 497 653 523
rect 707 497 737 523
rect 79 259 109 297
rect 267 265 297 413
rect 351 356 381 413
rect 339 340 393 356
rect 339 306 349 340
rect 383 306 393 340
rect 339 290 393 306
rect 435 313 465 413
rect 623 398 653 413
rect 592 381 653 398
rect 561 368 653 381
rect 561 365 622 368
rect 561 331 571 365
rect 605 331 622 365
rect 561 315 622 331
rect 435 297 519 313
rect 79 249 173 259
rect 79 215 123 249
rect 157 215 173 249
rect 79 205 173 215
rect 250 249 304 265
rect 250 215 260 249
rect 294 215 304 249
rect 79 177 109 205
rect 250 199 304 215
rect 267 131 297 199
rect 351 131 381 290
rect 435 263 475 297
rect 509 263 519 297
rect 435 247 519 263
rect 435 131 465 247
rect 592 177 622 315
rect 707 297 737 413
rect 664 281 737 297
rect 664 247 674 281
rect 708 255 737 281
rect 800 257 854 273
rect 800 255 810 257
rect 708 247 810 255
rect 664 231 810 247
rect 707 225 810 231
rect 592 147 653 177
rect 623 131 653 147
rect 707 131 737 225
rect 800 223 810 225
rect 844 223 854 257
rect 800 207 854 223
rect 79 21 109 47
rect 267 21 297 47
rect 351 21 381 47
rect 435 21 465 47
rect 623 21 653 47
rect 707 21 737 47
<< polycont >>
rect 349 306 383 340
rect 571 331 605 365
rect 123 215 157 249
rect 260 215 294 249
rect 475 263 509 297
rect 674 247 708 281
rect 810 223 844 257
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 920 561
rect 18 483 85 493
rect 18 449 35 483
rect 69 449 85 483
rect 18 415 85 449
rect 18 381 35 415
rect 69 381 85 415
rect 18 347 85 381
rect 119 489 153 527
rect 459 489 525 527
rect 119 415 153 455
rect 307 459 341 475
rect 459 455 475 489
rect 509 455 525 489
rect 747 485 781 527
rect 663 459 697 475
rect 307 421 341 425
rect 119 365 153 381
rect 192 387 341 421
rect 747 435 781 451
rect 663 391 697 425
rect 18 313 35 347
rect 69 313 85 347
rect 18 297 85 313
rect 18 177 64 297
rect 192 249 226 387
rect 391 340 571 365
rect 333 306 349 340
rect 383 331 571 340
rect 605 331 621 365
rect 663 357 776 391
rect 383 306 425 331
rect 107 215 123 249
rect 157 215 226 249
rect 18 161 85 177
rect 18 127 35 161
rect 69 127 85 161
rect 18 93 85 127
rect 192 135 226 215
rect 260 249 294 265
rect 459 263 475 297
rect 509 281 708 297
rect 509 263 674 281
rect 674 231 708 247
rect 294 215 613 229
rect 260 195 613 215
rect 579 177 613 195
rect 742 177 776 357
rect 192 119 257 135
rect 18 59 35 93
rect 69 59 85 93
rect 18 51 85 59
rect 119 93 153 109
rect 192 85 223 119
rect 192 69 257 85
rect 307 127 509 161
rect 307 119 341 127
rect 475 119 509 127
rect 307 69 341 85
rect 119 17 153 59
rect 375 59 391 93
rect 425 59 441 93
rect 475 69 509 85
rect 579 143 776 177
rect 810 257 867 391
rect 844 223 867 257
rect 810 153 867 223
rect 579 119 613 143
rect 579 69 613 85
rect 747 93 781 109
rect 375 17 441 59
rect 747 17 781 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 920 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
<< metal1 >>
rect 0 561 920 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 920 561
rect 0 496 920 527
rect 0 17 920 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 920 17
rect 0 -48 920 -17
<< labels >>
flabel locali s 442 331 476 365 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 824 240 858 274 0 FreeSans 340 0 0 0 CI
port 2 nsew signal input
flabel locali s 24 220 58 254 0 FreeSans 340 0 0 0 S
port 3 nsew signal output
flabel locali s 742 240 776 274 0 FreeSans 340 0 0 0 CO_N
port 4 nsew signal output
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
rlabel comment s 0 0 0 0 4 sip_inc_1
rlabel metal1 s 0 -48 920 48 1 VGND
port 6 nsew ground bidirectional abutment
rlabel metal1 s 0 496 920 592 1 VPWR
port 5 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 920 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 920 544
string MASKHINTS_NSDM 0 -38 920 203
string MASKHINTS_PSDM 0 271 920 582
<< end >>
