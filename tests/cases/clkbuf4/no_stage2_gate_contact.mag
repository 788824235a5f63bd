magic
tech sky130A
magscale 1 2
timestamp 1797425124
<< checkpaint >>
rect -1260 -1308 1812 1784
<< nwell >>
rect 0 228 552 514
<< pwell >>
rect 0 0 552 228
<< scnmos >>
rect 89 47 119 131
rect 175 47 205 131
rect 261 47 291 131
rect 347 47 377 131
rect 433 47 463 131
<< scpmoshvt >>
rect 89 273 119 429
rect 175 273 205 429
rect 261 273 291 429
rect 347 273 377 429
rect 433 273 463 429
<< ndiff >>
rect 36 93 89 131
rect 36 59 44 93
rect 78 59 89 93
rect 36 47 89 59
rect 119 93 175 131
rect 119 59 130 93
rect 164 59 175 93
rect 119 47 175 59
rect 205 93 261 131
rect 205 59 216 93
rect 250 59 261 93
rect 205 47 261 59
rect 291 93 347 131
rect 291 59 302 93
rect 336 59 347 93
rect 291 47 347 59
rect 377 93 433 131
rect 377 59 388 93
rect 422 59 433 93
rect 377 47 433 59
rect 463 93 516 131
rect 463 59 474 93
rect 508 59 516 93
rect 463 47 516 59
<< pdiff >>
rect 36 417 89 429
rect 36 383 44 417
rect 78 383 89 417
rect 36 333 89 383
rect 36 299 44 333
rect 78 299 89 333
rect 36 273 89 299
rect 119 417 175 429
rect 119 383 130 417
rect 164 383 175 417
rect 119 273 175 383
rect 205 417 261 429
rect 205 383 216 417
rect 250 383 261 417
rect 205 273 261 383
rect 291 417 347 429
rect 291 383 302 417
rect 336 383 347 417
rect 291 273 347 383
rect 377 417 433 429
rect 377 383 388 417
rect 422 383 433 417
rect 377 333 433 383
rect 377 299 388 333
rect 422 299 433 333
rect 377 273 433 299
rect 463 417 516 429
rect 463 383 474 417
rect 508 383 516 417
rect 463 273 516 383
<< ndiffc >>
rect 44 59 78 93
rect 130 59 164 93
rect 216 59 250 93
rect 302 59 336 93
rect 388 59 422 93
rect 474 59 508 93
<< pdiffc >>
rect 44 383 78 417
rect 44 299 78 333
rect 130 383 164 417
rect 216 383 250 417
rect 302 383 336 417
rect 388 383 422 417
rect 388 299 422 333
rect 474 383 508 417
<< poly >>
rect 182 190 216 224
rect 89 429 119 455
rect 175 429 205 455
rect 261 429 291 455
rect 347 429 377 455
rect 433 429 463 455
rect 89 240 119 273
rect 175 240 205 273
rect 261 240 291 273
rect 347 240 377 273
rect 433 240 463 273
rect 76 224 130 240
rect 76 190 86 224
rect 120 190 130 224
rect 76 174 130 190
rect 172 224 463 240
rect 172 190 182 224
rect 216 190 463 224
rect 172 174 463 190
rect 89 131 119 174
rect 175 131 205 174
rect 261 131 291 174
rect 347 131 377 174
rect 433 131 463 174
rect 89 21 119 47
rect 175 21 205 47
rect 261 21 291 47
rect 347 21 377 47
rect 433 21 463 47
<< polycont >>
rect 86 190 120 224
<< locali >>
rect 182 190 216 224
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 552 493
rect 18 417 94 425
rect 18 383 44 417
rect 78 383 94 417
rect 18 367 94 383
rect 130 417 164 459
rect 130 367 164 383
rect 200 417 266 425
rect 18 333 78 367
rect 200 360 216 417
rect 250 360 266 417
rect 302 417 336 459
rect 302 367 336 383
rect 372 417 438 425
rect 372 383 388 417
rect 422 383 438 417
rect 372 367 438 383
rect 474 417 508 459
rect 474 367 508 383
rect 200 358 266 360
rect 18 299 44 333
rect 388 333 422 367
rect 78 299 216 308
rect 18 274 216 299
rect 18 109 52 274
rect 86 224 120 240
rect 86 174 120 190
rect 182 224 216 274
rect 182 174 216 190
rect 216 127 250 140
rect 18 93 94 109
rect 18 59 44 93
rect 78 59 94 93
rect 18 51 94 59
rect 130 93 164 109
rect 130 17 164 59
rect 200 59 216 109
rect 388 127 422 299
rect 250 59 266 109
rect 200 51 266 59
rect 302 93 336 109
rect 302 17 336 59
rect 372 59 388 109
rect 422 59 438 109
rect 372 51 438 59
rect 474 93 508 109
rect 474 17 508 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
<< viali >>
rect 29 459 63 493
rect 121 459 155 493
rect 213 459 247 493
rect 305 459 339 493
rect 397 459 431 493
rect 489 459 523 493
rect 216 383 250 394
rect 216 360 250 383
rect 216 93 250 127
rect 388 93 422 127
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
<< metal1 >>
rect 0 493 552 524
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 552 493
rect 0 428 552 459
rect 204 394 262 400
rect 204 360 216 394
rect 250 360 262 394
rect 204 354 262 360
rect 219 133 247 354
rect 204 127 262 133
rect 204 93 216 127
rect 250 124 262 127
rect 376 127 434 133
rect 376 124 388 127
rect 250 96 388 124
rect 250 93 262 96
rect 204 87 262 93
rect 376 93 388 96
rect 422 93 434 127
rect 376 87 434 93
rect 0 17 552 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 -48 552 -17
<< labels >>
rlabel metal1 0 -48 552 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 552 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 552 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 552 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 86 174 120 240 0 A
port 5 nsew signal input
rlabel locali 372 51 438 109 0 X
port 6 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 0 552 176
string MASKHINTS_PSDM 0 247 552 476
string MASKHINTS_HVTP 0 236 552 476
string MASKHINTS_STDCELL 0 0 552 476
string FIXED_BBOX 0 0 552 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
