magic
tech sky130A
magscale 1 2
timestamp 1756970231
<< nwell >>
rect -38 261 682 582
<< pwell >>
rect 1 21 643 203
rect 29 -17 63 21
<< scnmos >>
rect 79 47 109 131
rect 163 47 193 131
rect 359 47 389 177
rect 443 47 473 177
rect 527 47 557 177
<< scpmoshvt >>
rect 79 297 109 381
rect 151 297 181 381
rect 371 297 401 497
rect 443 297 473 497
rect 527 297 557 497
<< ndiff >>
rect 309 131 359 177
rect 27 93 79 131
rect 27 59 35 93
rect 69 59 79 93
rect 27 47 79 59
rect 109 101 163 131
rect 109 67 119 101
rect 153 67 163 101
rect 109 47 163 67
rect 193 93 359 131
rect 193 59 203 93
rect 237 59 315 93
rect 349 59 359 93
rect 193 47 359 59
rect 389 169 443 177
rect 389 135 399 169
rect 433 135 443 169
rect 389 101 443 135
rect 389 67 399 101
rect 433 67 443 101
rect 389 47 443 67
rect 473 161 527 177
rect 473 127 483 161
rect 517 127 527 161
rect 473 93 527 127
rect 473 59 483 93
rect 517 59 527 93
rect 473 47 527 59
rect 557 169 613 177
rect 557 135 567 169
rect 601 135 613 169
rect 557 101 613 135
rect 557 67 567 101
rect 601 67 613 101
rect 557 47 613 67
<< pdiff >>
rect 315 409 371 497
rect 27 343 79 381
rect 27 309 35 343
rect 69 309 79 343
rect 27 297 79 309
rect 109 297 151 381
rect 181 343 237 381
rect 181 309 191 343
rect 225 309 237 343
rect 181 297 237 309
rect 315 375 327 409
rect 361 375 371 409
rect 315 341 371 375
rect 315 307 327 341
rect 361 307 371 341
rect 315 297 371 307
rect 401 297 443 497
rect 473 485 527 497
rect 473 451 483 485
rect 517 451 527 485
rect 473 417 527 451
rect 473 383 483 417
rect 517 383 527 417
rect 473 297 527 383
rect 557 475 613 497
rect 557 441 567 475
rect 601 441 613 475
rect 557 407 613 441
rect 557 373 567 407
rect 601 373 613 407
rect 557 339 613 373
rect 557 305 567 339
rect 601 305 613 339
rect 557 297 613 305
<< ndiffc >>
rect 35 59 69 93
rect 119 67 153 101
rect 203 59 237 93
rect 315 59 349 93
rect 399 135 433 169
rect 399 67 433 101
rect 483 127 517 161
rect 483 59 517 93
rect 567 135 601 169
rect 567 67 601 101
<< pdiffc >>
rect 35 309 69 343
rect 191 309 225 343
rect 327 375 361 409
rect 327 307 361 341
rect 483 451 517 485
rect 483 383 517 417
rect 567 441 601 475
rect 567 373 601 407
rect 567 305 601 339
<< poly >>
rect 79 493 169 503
rect 371 497 401 523
rect 443 497 473 523
rect 527 497 557 523
rect 79 459 119 493
rect 153 459 169 493
rect 79 449 169 459
rect 79 381 109 449
rect 151 381 181 407
rect 79 131 109 297
rect 151 265 181 297
rect 371 265 401 297
rect 151 249 401 265
rect 151 215 259 249
rect 293 215 401 249
rect 151 199 401 215
rect 443 265 473 297
rect 527 265 557 297
rect 443 249 557 265
rect 443 215 483 249
rect 517 215 557 249
rect 443 199 557 215
rect 163 131 193 199
rect 359 177 389 199
rect 443 177 473 199
rect 527 177 557 199
rect 79 21 109 47
rect 163 21 193 47
rect 359 21 389 47
rect 443 21 473 47
rect 527 21 557 47
<< polycont >>
rect 119 459 153 493
rect 259 215 293 249
rect 483 215 517 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 35 343 69 527
rect 103 459 119 493
rect 153 459 433 493
rect 327 409 361 425
rect 35 293 69 309
rect 191 343 225 359
rect 191 255 225 309
rect 119 221 225 255
rect 259 249 293 391
rect 35 93 69 109
rect 35 17 69 59
rect 119 101 153 221
rect 259 187 293 215
rect 221 153 293 187
rect 327 341 361 375
rect 327 187 361 307
rect 395 333 433 459
rect 483 485 517 527
rect 483 417 517 451
rect 483 367 517 383
rect 567 475 601 491
rect 567 407 601 441
rect 567 339 601 373
rect 395 305 567 333
rect 395 299 601 305
rect 467 249 533 255
rect 467 215 483 249
rect 517 215 533 249
rect 327 169 433 187
rect 327 153 399 169
rect 119 51 153 67
rect 203 93 237 109
rect 203 17 237 59
rect 315 93 349 109
rect 315 17 349 59
rect 399 101 433 135
rect 399 51 433 67
rect 483 161 517 177
rect 483 93 517 127
rect 483 17 517 59
rect 567 169 601 299
rect 567 101 601 135
rect 567 51 601 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< metal1 >>
rect 0 561 644 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 0 496 644 527
rect 0 17 644 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -48 644 -17
<< labels >>
flabel locali s 493 221 527 255 0 FreeSans 340 0 0 0 REQ
port 1 nsew signal input
flabel locali s 221 153 255 187 0 FreeSans 340 0 0 0 KILL_IN
port 2 nsew signal input
flabel locali s 153 221 187 255 0 FreeSans 340 0 0 0 GRANT
port 3 nsew signal output
flabel locali s 357 153 391 187 0 FreeSans 340 0 0 0 KILL_OUT_N
port 4 nsew signal output
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
rlabel comment s 0 0 0 0 4 sip_prio_1
rlabel metal1 s 0 -48 644 48 1 VGND
port 6 nsew ground bidirectional abutment
rlabel metal1 s 0 496 644 592 1 VPWR
port 5 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 644 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 644 544
string MASKHINTS_NSDM 0 -38 644 203
string MASKHINTS_PSDM 0 271 644 582
<< end >>
