magic
tech sky130A
magscale 1 2
timestamp 1797741422
<< nwell >>
rect -38 261 1050 582
<< pwell >>
rect 1 21 1011 203
<< scnmos >>
rect 79 47 109 131
rect 171 47 201 131
rect 359 47 389 131
rect 443 47 473 131
rect 527 47 557 131
rect 715 47 745 131
rect 799 47 829 131
<< scpmoshvt >>
rect 79 413 109 497
rect 171 413 201 497
rect 359 413 389 497
rect 443 413 473 497
rect 527 413 557 497
rect 715 413 745 497
rect 799 413 829 497
<< ndiff >>
rect 27 93 79 131
rect 27 59 35 93
rect 69 59 79 93
rect 27 47 79 59
rect 109 119 171 131
rect 109 85 119 119
rect 153 85 171 119
rect 109 47 171 85
rect 201 93 253 131
rect 201 59 211 93
rect 245 59 253 93
rect 201 47 253 59
rect 307 119 359 131
rect 307 85 315 119
rect 349 85 359 119
rect 307 47 359 85
rect 389 119 443 131
rect 389 85 399 119
rect 433 85 443 119
rect 389 47 443 85
rect 473 93 527 131
rect 473 59 483 93
rect 517 59 527 93
rect 473 47 527 59
rect 557 119 609 131
rect 557 85 567 119
rect 601 85 609 119
rect 557 47 609 85
rect 663 119 715 131
rect 663 85 671 119
rect 705 85 715 119
rect 663 47 715 85
rect 745 47 799 131
rect 829 93 881 131
rect 829 59 839 93
rect 873 59 881 93
rect 829 47 881 59
<< pdiff >>
rect 27 459 79 497
rect 27 425 35 459
rect 69 425 79 459
rect 27 413 79 425
rect 109 413 171 497
rect 201 489 359 497
rect 201 455 211 489
rect 245 455 359 489
rect 201 413 359 455
rect 389 459 443 497
rect 389 425 399 459
rect 433 425 443 459
rect 389 413 443 425
rect 473 413 527 497
rect 557 489 715 497
rect 557 455 567 489
rect 601 455 715 489
rect 557 413 715 455
rect 745 459 799 497
rect 745 425 755 459
rect 789 425 799 459
rect 745 413 799 425
rect 829 485 881 497
rect 829 451 839 485
rect 873 451 881 485
rect 829 413 881 451
<< ndiffc >>
rect 35 59 69 93
rect 119 85 153 119
rect 211 59 245 93
rect 315 85 349 119
rect 399 85 433 119
rect 483 59 517 93
rect 567 85 601 119
rect 671 85 705 119
rect 839 59 873 93
<< pdiffc >>
rect 35 425 69 459
rect 211 455 245 489
rect 399 425 433 459
rect 567 455 601 489
rect 755 425 789 459
rect 839 451 873 485
<< poly >>
rect 79 497 109 523
rect 171 497 201 523
rect 359 497 389 523
rect 443 497 473 523
rect 527 497 557 523
rect 715 497 745 523
rect 799 497 829 523
rect 79 287 109 413
rect 171 337 201 413
rect 250 337 304 353
rect 171 307 260 337
rect 75 271 129 287
rect 75 237 85 271
rect 119 237 129 271
rect 75 221 129 237
rect 79 131 109 221
rect 171 131 201 307
rect 250 303 260 307
rect 294 303 304 337
rect 250 287 304 303
rect 359 245 389 413
rect 443 313 473 413
rect 527 381 557 413
rect 715 398 745 413
rect 683 381 745 398
rect 527 368 745 381
rect 527 365 713 368
rect 527 331 595 365
rect 629 331 713 365
rect 527 315 713 331
rect 431 297 485 313
rect 431 263 441 297
rect 475 263 485 297
rect 431 247 485 263
rect 335 229 389 245
rect 335 195 345 229
rect 379 195 389 229
rect 335 179 389 195
rect 359 131 389 179
rect 443 131 473 247
rect 527 131 557 315
rect 683 177 713 315
rect 799 297 829 413
rect 755 281 829 297
rect 755 247 765 281
rect 799 255 829 281
rect 891 257 945 273
rect 891 255 901 257
rect 799 247 901 255
rect 755 231 901 247
rect 799 225 901 231
rect 683 147 745 177
rect 715 131 745 147
rect 799 131 829 225
rect 891 223 901 225
rect 935 223 945 257
rect 891 207 945 223
rect 79 21 109 47
rect 171 21 201 47
rect 359 21 389 47
rect 443 21 473 47
rect 527 21 557 47
rect 715 21 745 47
rect 799 21 829 47
<< polycont >>
rect 85 237 119 271
rect 260 303 294 337
rect 595 331 629 365
rect 441 263 475 297
rect 345 195 379 229
rect 765 247 799 281
rect 901 223 935 257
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
rect 891 527 949 561
rect 983 527 1012 561
rect 195 489 261 527
rect 17 459 69 475
rect 17 425 35 459
rect 195 455 211 489
rect 245 455 261 489
rect 551 489 617 527
rect 399 459 433 475
rect 17 321 69 425
rect 551 455 567 489
rect 601 455 617 489
rect 839 485 873 527
rect 755 459 789 475
rect 399 421 433 425
rect 192 387 433 421
rect 839 435 873 451
rect 755 391 789 425
rect 17 187 51 321
rect 85 271 119 287
rect 192 271 226 387
rect 119 237 226 271
rect 260 337 294 353
rect 579 331 595 365
rect 629 331 645 365
rect 755 357 867 391
rect 260 297 294 303
rect 260 263 441 297
rect 475 281 799 297
rect 475 263 765 281
rect 85 221 119 237
rect 17 153 153 187
rect 119 119 153 153
rect 192 161 226 237
rect 765 231 799 247
rect 329 195 345 229
rect 379 195 705 229
rect 671 177 705 195
rect 833 177 867 357
rect 192 127 349 161
rect 35 93 69 109
rect 315 119 349 127
rect 119 69 153 85
rect 35 17 69 59
rect 195 59 211 93
rect 245 59 261 93
rect 315 69 349 85
rect 399 127 601 161
rect 399 119 433 127
rect 567 119 601 127
rect 399 69 433 85
rect 195 17 261 59
rect 467 59 483 93
rect 517 59 533 93
rect 567 69 601 85
rect 671 143 867 177
rect 901 257 958 391
rect 935 223 958 257
rect 901 153 958 223
rect 671 119 705 143
rect 671 69 705 85
rect 839 93 873 109
rect 467 17 533 59
rect 839 17 873 59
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
rect 891 -17 949 17
rect 983 -17 1012 17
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
rect 949 527 983 561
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
rect 949 -17 983 17
<< metal1 >>
rect 0 561 1012 592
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
rect 891 527 949 561
rect 983 527 1012 561
rect 0 496 1012 527
rect 0 17 1012 48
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
rect 891 -17 949 17
rect 983 -17 1012 17
rect 0 -48 1012 -17
<< labels >>
flabel locali s 595 331 629 365 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 901 357 935 391 0 FreeSans 340 0 0 0 CI_N
port 2 nsew signal input
flabel locali s 192 387 226 421 0 FreeSans 340 0 0 0 S
port 3 nsew signal output
flabel locali s 17 357 51 391 0 FreeSans 340 0 0 0 CO
port 4 nsew signal output
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
rlabel comment s 0 0 0 0 4 sip_incb_1
rlabel metal1 s 0 -48 1012 48 1 VGND
port 6 nsew ground bidirectional abutment
rlabel metal1 s 0 496 1012 592 1 VPWR
port 5 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1012 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 1012 544
string MASKHINTS_NSDM 0 -38 1012 203
string MASKHINTS_PSDM 0 271 1012 582
<< end >>
