magic
tech sky130A
magscale 1 2
timestamp 1797427551
<< checkpaint >>
rect -1260 -1308 1720 1784
<< nwell >>
rect 0 228 460 514
<< pwell >>
rect 0 0 460 228
<< scnmos >>
rect 82 47 112 151
rect 176 47 206 151
rect 262 47 292 151
rect 348 47 378 151
<< scpmoshvt >>
rect 82 273 112 429
rect 176 273 206 429
rect 262 273 292 429
rect 348 273 378 429
<< ndiff >>
rect 29 93 82 151
rect 29 59 37 93
rect 71 59 82 93
rect 29 47 82 59
rect 112 93 176 151
rect 112 59 127 93
rect 161 59 176 93
rect 112 47 176 59
rect 206 93 262 151
rect 206 59 217 93
rect 251 59 262 93
rect 206 47 262 59
rect 292 93 348 151
rect 292 59 303 93
rect 337 59 348 93
rect 292 47 348 59
rect 378 93 431 151
rect 378 59 389 93
rect 423 59 431 93
rect 378 47 431 59
<< pdiff >>
rect 29 417 82 429
rect 29 383 37 417
rect 71 383 82 417
rect 29 273 82 383
rect 112 417 176 429
rect 112 383 127 417
rect 161 383 176 417
rect 112 273 176 383
rect 206 273 262 429
rect 292 273 348 429
rect 378 417 431 429
rect 378 383 389 417
rect 423 383 431 417
rect 378 273 431 383
<< ndiffc >>
rect 37 59 71 93
rect 127 59 161 93
rect 217 59 251 93
rect 303 59 337 93
rect 389 59 423 93
<< pdiffc >>
rect 37 383 71 417
rect 127 383 161 417
rect 389 383 423 417
<< poly >>
rect 82 429 112 455
rect 176 429 206 455
rect 262 429 292 455
rect 348 429 378 455
rect 82 240 112 273
rect 176 240 206 273
rect 262 240 292 273
rect 348 240 378 273
rect 58 224 112 240
rect 58 190 68 224
rect 102 190 112 224
rect 58 174 112 190
rect 154 224 208 240
rect 154 190 164 224
rect 198 190 208 224
rect 154 174 208 190
rect 250 224 304 240
rect 250 190 260 224
rect 294 190 304 224
rect 250 174 304 190
rect 346 224 400 240
rect 346 190 356 224
rect 390 190 400 224
rect 346 174 400 190
rect 82 151 112 174
rect 176 151 206 174
rect 262 151 292 174
rect 348 151 378 174
rect 82 21 112 47
rect 176 21 206 47
rect 262 21 292 47
rect 348 21 378 47
<< polycont >>
rect 68 190 102 224
rect 164 190 198 224
rect 260 190 294 224
rect 356 190 390 224
<< locali >>
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 460 493
rect 21 417 87 425
rect 21 383 37 417
rect 71 383 87 417
rect 21 376 87 383
rect 21 342 37 376
rect 71 342 87 376
rect 127 417 161 459
rect 127 367 161 383
rect 373 417 439 425
rect 373 383 389 417
rect 423 383 439 417
rect 373 317 439 383
rect 373 308 389 317
rect 68 283 389 308
rect 423 283 439 317
rect 68 274 439 283
rect 68 224 102 274
rect 68 174 102 190
rect 164 224 198 240
rect 164 174 198 190
rect 234 224 294 240
rect 234 190 260 224
rect 234 174 294 190
rect 356 224 390 240
rect 356 174 390 190
rect 21 127 87 128
rect 21 59 37 127
rect 71 59 87 127
rect 201 127 267 128
rect 21 51 87 59
rect 127 93 161 109
rect 127 17 161 59
rect 201 59 217 127
rect 251 59 267 127
rect 373 127 439 128
rect 201 51 267 59
rect 303 93 337 109
rect 303 17 337 59
rect 373 59 389 127
rect 423 59 439 127
rect 373 51 439 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
<< viali >>
rect 29 459 63 493
rect 121 459 155 493
rect 213 459 247 493
rect 305 459 339 493
rect 397 459 431 493
rect 37 342 71 376
rect 389 283 423 317
rect 37 93 71 127
rect 217 93 251 127
rect 389 93 423 127
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< metal1 >>
rect 0 493 460 524
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 460 493
rect 0 428 460 459
rect 25 376 83 382
rect 25 342 37 376
rect 71 342 83 376
rect 25 336 83 342
rect 40 133 68 336
rect 380 326 432 332
rect 380 268 432 274
rect 380 136 432 142
rect 25 127 83 133
rect 25 93 37 127
rect 71 93 83 127
rect 25 87 83 93
rect 205 127 380 133
rect 205 93 217 127
rect 251 93 380 127
rect 205 87 380 93
rect 432 87 435 133
rect 380 78 432 84
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< via1 >>
rect 380 317 432 326
rect 380 283 389 317
rect 389 283 423 317
rect 423 283 432 317
rect 380 274 432 283
rect 380 127 432 136
rect 380 93 389 127
rect 389 93 423 127
rect 423 93 432 127
rect 380 84 432 93
<< metal2 >>
rect 380 326 432 332
rect 380 268 432 274
rect 392 142 420 268
rect 380 136 432 142
rect 380 78 432 84
<< labels >>
rlabel metal1 0 -48 460 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 460 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 460 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 460 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 164 174 198 240 0 A
port 5 nsew signal input
rlabel locali 234 174 294 240 0 B
port 6 nsew signal input
rlabel locali 356 174 390 240 0 C
port 7 nsew signal input
rlabel locali 21 342 37 425 0 X
port 8 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 0 460 176
string MASKHINTS_PSDM 0 247 460 476
string MASKHINTS_HVTP 0 236 460 476
string MASKHINTS_STDCELL 0 0 460 476
string FIXED_BBOX 0 0 460 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
