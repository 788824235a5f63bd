magic
tech sky130A
magscale 1 2
timestamp 1797423865
<< checkpaint >>
rect -1260 -1308 1904 1784
<< nwell >>
rect 0 228 690 514
<< pwell >>
rect 0 0 690 228
<< scnmos >>
rect 123 47 153 151
rect 209 47 239 151
rect 419 47 449 151
rect 505 47 535 151
<< scpmoshvt >>
rect 123 273 153 429
rect 209 273 239 429
rect 419 273 449 429
rect 505 273 535 429
<< ndiff >>
rect 70 93 123 151
rect 70 59 78 93
rect 112 59 123 93
rect 70 47 123 59
rect 153 47 209 151
rect 239 93 419 151
rect 239 59 312 93
rect 346 59 419 93
rect 239 47 419 59
rect 449 93 505 151
rect 449 59 460 93
rect 494 59 505 93
rect 449 47 505 59
rect 535 93 588 151
rect 535 59 546 93
rect 580 59 588 93
rect 535 47 588 59
<< pdiff >>
rect 70 417 123 429
rect 70 383 78 417
rect 112 383 123 417
rect 70 273 123 383
rect 153 417 209 429
rect 153 383 164 417
rect 198 383 209 417
rect 153 333 209 383
rect 153 299 164 333
rect 198 299 209 333
rect 153 273 209 299
rect 239 417 419 429
rect 239 383 312 417
rect 346 383 419 417
rect 239 273 419 383
rect 449 417 505 429
rect 449 383 460 417
rect 494 383 505 417
rect 449 333 505 383
rect 449 299 460 333
rect 494 299 505 333
rect 449 273 505 299
rect 535 417 588 429
rect 535 383 546 417
rect 580 383 588 417
rect 535 273 588 383
<< ndiffc >>
rect 78 59 112 93
rect 312 59 346 93
rect 460 59 494 93
rect 546 59 580 93
<< pdiffc >>
rect 78 383 112 417
rect 164 383 198 417
rect 164 299 198 333
rect 312 383 346 417
rect 460 383 494 417
rect 460 299 494 333
rect 546 383 580 417
<< poly >>
rect 123 429 153 455
rect 209 429 239 455
rect 419 429 449 455
rect 505 429 535 455
rect 123 234 153 273
rect 54 224 153 234
rect 54 190 70 224
rect 104 190 153 224
rect 54 180 153 190
rect 123 151 153 180
rect 209 234 239 273
rect 419 234 449 273
rect 505 234 535 273
rect 209 224 308 234
rect 209 190 258 224
rect 292 190 308 224
rect 209 180 308 190
rect 350 224 535 234
rect 350 190 366 224
rect 400 190 535 224
rect 350 180 535 190
rect 209 151 239 180
rect 419 151 449 180
rect 505 151 535 180
rect 123 21 153 47
rect 209 21 239 47
rect 419 21 449 47
rect 505 21 535 47
<< polycont >>
rect 70 190 104 224
rect 258 190 292 224
rect 366 190 400 224
<< locali >>
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 581 493
rect 615 459 690 493
rect 78 417 112 459
rect 78 367 112 383
rect 148 417 214 425
rect 148 383 164 417
rect 198 383 214 417
rect 148 333 214 383
rect 312 417 346 459
rect 312 367 346 383
rect 444 417 511 425
rect 444 383 460 417
rect 494 383 511 417
rect 148 299 164 333
rect 198 323 214 333
rect 444 333 511 383
rect 546 417 580 459
rect 546 367 580 383
rect 198 299 400 323
rect 164 275 400 299
rect 70 224 104 242
rect 70 174 104 190
rect 164 93 198 275
rect 242 224 308 240
rect 242 190 258 224
rect 292 190 308 224
rect 366 224 400 275
rect 366 174 400 190
rect 444 299 460 333
rect 494 299 511 333
rect 62 59 78 93
rect 112 59 198 93
rect 312 93 346 109
rect 312 17 346 59
rect 444 93 511 299
rect 444 59 460 93
rect 494 59 511 93
rect 444 51 511 59
rect 546 93 580 109
rect 546 17 580 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 690 17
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
rect 0 493 690 524
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 581 493
rect 615 459 690 493
rect 0 428 690 459
rect 0 17 690 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 690 17
rect 0 -48 690 -17
<< labels >>
rlabel metal1 0 -48 690 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 690 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 690 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 690 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 70 174 104 242 0 A
port 5 nsew signal input
rlabel locali 242 190 308 240 0 B
port 6 nsew signal input
rlabel locali 444 51 511 425 0 X
port 7 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 0 690 176
string MASKHINTS_PSDM 0 247 690 476
string MASKHINTS_HVTP 0 236 690 476
string MASKHINTS_STDCELL 0 0 690 476
string FIXED_BBOX 0 0 690 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
