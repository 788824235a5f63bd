magic
tech sky130A
magscale 1 2
timestamp 1797390903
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
rect 123 273 153 429
rect 313 273 343 429
rect 399 273 429 429
rect 485 273 515 429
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
rect 70 417 123 429
rect 70 383 78 417
rect 112 383 123 417
rect 70 273 123 383
rect 153 417 206 429
rect 153 383 164 417
rect 198 383 206 417
rect 153 333 206 383
rect 153 299 164 333
rect 198 299 206 333
rect 153 273 206 299
rect 260 417 313 429
rect 260 383 268 417
rect 302 383 313 417
rect 260 273 313 383
rect 343 417 399 429
rect 343 383 354 417
rect 388 383 399 417
rect 343 333 399 383
rect 343 299 354 333
rect 388 299 399 333
rect 343 273 399 299
rect 429 417 485 429
rect 429 383 440 417
rect 474 383 485 417
rect 429 273 485 383
rect 515 417 568 429
rect 515 383 526 417
rect 560 383 568 417
rect 515 333 568 383
rect 515 299 526 333
rect 560 299 568 333
rect 515 273 568 299
<< ndiffc >>
rect 78 59 112 93
rect 164 59 198 93
rect 268 59 302 93
rect 354 59 388 93
rect 440 59 474 93
rect 526 59 560 93
<< pdiffc >>
rect 78 383 112 417
rect 164 383 198 417
rect 164 299 198 333
rect 268 383 302 417
rect 354 383 388 417
rect 354 299 388 333
rect 440 383 474 417
rect 526 383 560 417
rect 526 299 560 333
<< poly >>
rect 123 429 153 455
rect 313 429 343 455
rect 399 429 429 455
rect 485 429 515 455
rect 123 234 153 273
rect 313 234 343 273
rect 399 234 429 273
rect 485 234 515 273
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
rect 324 174 338 240
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 581 493
rect 615 459 644 493
rect 78 417 112 459
rect 78 367 112 383
rect 148 417 214 425
rect 148 383 164 417
rect 198 383 214 417
rect 148 333 214 383
rect 268 417 302 459
rect 268 367 302 383
rect 338 417 404 425
rect 338 383 354 417
rect 388 383 404 417
rect 70 224 104 333
rect 70 143 104 190
rect 148 299 164 333
rect 198 299 214 333
rect 148 240 214 299
rect 338 333 404 383
rect 440 417 474 459
rect 440 367 474 383
rect 510 417 576 425
rect 510 383 526 417
rect 560 383 576 417
rect 338 299 354 333
rect 388 308 404 333
rect 510 333 576 383
rect 510 308 526 333
rect 388 299 526 308
rect 560 299 576 333
rect 338 274 576 299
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
rect 338 93 404 274
rect 338 59 354 93
rect 388 59 404 93
rect 338 51 404 59
rect 440 93 474 109
rect 440 17 474 59
rect 510 93 576 274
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
rlabel locali 70 143 104 333 0 A
port 5 nsew signal input
rlabel locali 338 51 404 425 0 X
port 6 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 0 644 176
string MASKHINTS_PSDM 0 247 644 476
string MASKHINTS_HVTP 0 236 644 476
string MASKHINTS_STDCELL 0 0 644 476
string FIXED_BBOX 0 0 644 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
