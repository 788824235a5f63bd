magic
tech sky130A
magscale 1 2
timestamp 1797442471
<< checkpaint >>
rect -1260 -1308 1904 1784
<< nwell >>
rect 0 228 644 514
<< pwell >>
rect 0 0 644 228
<< scnmos >>
rect 123 47 153 151
rect 313 47 343 151
rect 399 47 429 151
rect 485 47 515 151
<< scpmoshvt >>
rect 123 272 153 402
rect 313 272 343 402
rect 399 272 429 402
rect 485 272 515 402
<< ndiff >>
rect 70 93 123 151
rect 70 59 78 93
rect 112 59 123 93
rect 70 47 123 59
rect 153 93 206 151
rect 153 59 164 93
rect 198 59 206 93
rect 153 47 206 59
rect 260 93 313 151
rect 260 59 268 93
rect 302 59 313 93
rect 260 47 313 59
rect 343 93 399 151
rect 343 59 354 93
rect 388 59 399 93
rect 343 47 399 59
rect 429 93 485 151
rect 429 59 440 93
rect 474 59 485 93
rect 429 47 485 59
rect 515 93 568 151
rect 515 59 526 93
rect 560 59 568 93
rect 515 47 568 59
<< pdiff >>
rect 70 390 123 402
rect 70 356 78 390
rect 112 356 123 390
rect 70 272 123 356
rect 153 390 206 402
rect 153 356 164 390
rect 198 356 206 390
rect 153 322 206 356
rect 153 288 164 322
rect 198 288 206 322
rect 153 272 206 288
rect 260 390 313 402
rect 260 356 268 390
rect 302 356 313 390
rect 260 272 313 356
rect 343 390 399 402
rect 343 356 354 390
rect 388 356 399 390
rect 343 322 399 356
rect 343 288 354 322
rect 388 288 399 322
rect 343 272 399 288
rect 429 390 485 402
rect 429 356 440 390
rect 474 356 485 390
rect 429 272 485 356
rect 515 390 568 402
rect 515 356 526 390
rect 560 356 568 390
rect 515 322 568 356
rect 515 288 526 322
rect 560 288 568 322
rect 515 272 568 288
<< ndiffc >>
rect 78 59 112 93
rect 164 59 198 93
rect 268 59 302 93
rect 354 59 388 93
rect 440 59 474 93
rect 526 59 560 93
<< pdiffc >>
rect 78 356 112 390
rect 164 356 198 390
rect 164 288 198 322
rect 268 356 302 390
rect 354 356 388 390
rect 354 288 388 322
rect 440 356 474 390
rect 526 356 560 390
rect 526 288 560 322
<< poly >>
rect 123 402 153 428
rect 313 402 343 428
rect 399 402 429 428
rect 485 402 515 428
rect 123 234 153 272
rect 313 234 343 272
rect 399 234 429 272
rect 485 234 515 272
rect 54 224 153 234
rect 54 190 70 224
rect 104 190 153 224
rect 54 180 153 190
rect 244 224 515 234
rect 244 190 260 224
rect 294 190 515 224
rect 244 180 515 190
rect 123 151 153 180
rect 313 151 343 180
rect 399 151 429 180
rect 485 151 515 180
rect 123 21 153 47
rect 313 21 343 47
rect 399 21 429 47
rect 485 21 515 47
<< polycont >>
rect 70 190 104 224
rect 260 190 294 224
<< locali >>
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 581 493
rect 615 459 644 493
rect 78 390 112 459
rect 268 390 302 459
rect 440 390 474 459
rect 78 340 112 356
rect 148 356 164 390
rect 198 356 214 390
rect 148 322 214 356
rect 268 340 302 356
rect 338 356 354 390
rect 388 356 404 390
rect 70 224 104 306
rect 70 143 104 190
rect 148 288 164 322
rect 198 288 214 322
rect 148 240 214 288
rect 338 322 404 356
rect 440 340 474 356
rect 510 356 526 390
rect 560 356 576 390
rect 338 288 354 322
rect 388 294 404 322
rect 510 322 576 356
rect 510 294 526 322
rect 388 288 526 294
rect 560 288 576 322
rect 338 260 576 288
rect 148 224 294 240
rect 148 190 260 224
rect 148 174 294 190
rect 78 93 112 109
rect 78 17 112 59
rect 148 93 214 174
rect 148 59 164 93
rect 198 59 214 93
rect 148 51 214 59
rect 268 93 302 109
rect 268 17 302 59
rect 338 93 404 260
rect 338 59 354 93
rect 388 59 404 93
rect 338 51 404 59
rect 440 93 474 109
rect 440 17 474 59
rect 510 93 576 260
rect 510 59 526 93
rect 560 59 576 93
rect 510 51 576 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
<< viali >>
rect 29 459 63 493
rect 121 459 155 493
rect 213 459 247 493
rect 305 459 339 493
rect 397 459 431 493
rect 489 459 523 493
rect 581 459 615 493
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< metal1 >>
rect 0 493 644 524
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 581 493
rect 615 459 644 493
rect 0 428 644 459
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
rlabel metal1 0 -48 644 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 644 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 644 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 644 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 70 143 104 306 0 A
port 5 nsew signal input
rlabel locali 338 51 404 390 0 X
port 6 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 0 644 176
string MASKHINTS_PSDM 0 247 644 476
string MASKHINTS_HVTP 0 438 644 514 0 236 76 476 568 236 644 476
string MASKHINTS_STDCELL 0 0 644 476
string FIXED_BBOX 0 0 644 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
