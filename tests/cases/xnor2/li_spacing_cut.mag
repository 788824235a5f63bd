magic
tech sky130A
magscale 1 2
timestamp 1797424533
<< checkpaint >>
rect -1260 -1308 1904 1784
<< nwell >>
rect 0 228 644 514
<< pwell >>
rect 0 0 644 228
<< scnmos >>
rect 86 47 116 151
rect 194 47 224 151
rect 302 47 332 151
rect 410 47 440 151
rect 518 47 548 151
<< scpmoshvt >>
rect 86 273 116 429
rect 194 273 224 429
rect 302 273 332 429
rect 410 273 440 429
rect 518 273 548 429
<< ndiff >>
rect 33 101 86 151
rect 33 67 41 101
rect 75 67 86 101
rect 33 47 86 67
rect 116 101 194 151
rect 116 67 138 101
rect 172 67 194 101
rect 116 47 194 67
rect 224 101 302 151
rect 224 67 246 101
rect 280 67 302 101
rect 224 47 302 67
rect 332 93 410 151
rect 332 59 354 93
rect 388 59 410 93
rect 332 47 410 59
rect 440 47 518 151
rect 548 101 601 151
rect 548 67 559 101
rect 593 67 601 101
rect 548 47 601 67
<< pdiff >>
rect 33 417 86 429
rect 33 383 41 417
rect 75 383 86 417
rect 33 273 86 383
rect 116 273 194 429
rect 224 417 302 429
rect 224 383 246 417
rect 280 383 302 417
rect 224 273 302 383
rect 332 417 410 429
rect 332 383 354 417
rect 388 383 410 417
rect 332 273 410 383
rect 440 417 518 429
rect 440 383 462 417
rect 496 383 518 417
rect 440 273 518 383
rect 548 417 601 429
rect 548 383 559 417
rect 593 383 601 417
rect 548 273 601 383
<< ndiffc >>
rect 41 67 75 101
rect 138 67 172 101
rect 246 67 280 101
rect 354 59 388 93
rect 559 67 593 101
<< pdiffc >>
rect 41 383 75 417
rect 246 383 280 417
rect 354 383 388 417
rect 462 383 496 417
rect 559 383 593 417
<< poly >>
rect 86 429 116 455
rect 194 429 224 455
rect 302 429 332 455
rect 410 429 440 455
rect 518 429 548 455
rect 86 234 116 273
rect 194 234 224 273
rect 302 234 332 273
rect 410 234 440 273
rect 518 234 548 273
rect 54 224 120 234
rect 54 190 70 224
rect 104 190 120 224
rect 54 180 120 190
rect 190 224 256 234
rect 190 190 206 224
rect 240 190 256 224
rect 190 180 256 190
rect 298 224 364 234
rect 298 190 314 224
rect 348 190 364 224
rect 298 180 364 190
rect 406 224 472 234
rect 406 190 422 224
rect 456 190 472 224
rect 406 180 472 190
rect 514 224 580 234
rect 514 190 530 224
rect 564 190 580 224
rect 514 180 580 190
rect 86 151 116 180
rect 194 151 224 180
rect 302 151 332 180
rect 410 151 440 180
rect 518 151 548 180
rect 86 21 116 47
rect 194 21 224 47
rect 302 21 332 47
rect 410 21 440 47
rect 518 21 548 47
<< polycont >>
rect 70 190 104 224
rect 206 190 240 224
rect 314 190 348 224
rect 422 190 456 224
rect 530 190 564 224
<< locali >>
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 581 493
rect 615 459 644 493
rect 41 417 75 459
rect 41 367 75 383
rect 230 417 296 425
rect 230 383 246 417
rect 280 383 296 417
rect 230 375 296 383
rect 354 417 388 459
rect 246 333 280 375
rect 354 367 388 383
rect 446 417 512 425
rect 446 383 462 417
rect 496 383 512 417
rect 446 375 512 383
rect 559 417 593 459
rect 462 333 496 375
rect 559 367 593 383
rect 138 323 280 333
rect 172 299 280 323
rect 314 299 496 333
rect 70 224 104 265
rect 70 174 104 190
rect 41 101 75 103
rect 41 51 75 67
rect 138 101 172 289
rect 206 224 240 240
rect 206 174 240 190
rect 314 224 348 299
rect 314 174 348 190
rect 422 224 456 265
rect 422 174 456 190
rect 530 224 564 240
rect 530 174 564 190
rect 138 51 172 67
rect 273 103 280 137
rect 239 101 280 103
rect 239 67 246 101
rect 239 51 280 67
rect 354 93 388 109
rect 354 17 388 59
rect 559 101 593 103
rect 559 51 593 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 118 200 138 240
<< viali >>
rect 29 459 63 493
rect 121 459 155 493
rect 213 459 247 493
rect 305 459 339 493
rect 397 459 431 493
rect 489 459 523 493
rect 581 459 615 493
rect 138 289 172 323
rect 70 190 104 224
rect 41 103 75 137
rect 206 190 240 224
rect 314 190 348 224
rect 422 190 456 224
rect 530 190 564 224
rect 239 103 273 137
rect 559 103 593 137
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
rect 73 372 561 400
rect 73 230 101 372
rect 129 323 181 344
rect 129 289 138 323
rect 172 289 181 323
rect 129 258 181 289
rect 209 276 453 304
rect 209 230 237 276
rect 425 230 453 276
rect 533 230 561 372
rect 58 224 116 230
rect 58 190 70 224
rect 104 190 116 224
rect 58 184 116 190
rect 194 224 252 230
rect 194 190 206 224
rect 240 190 252 224
rect 194 184 252 190
rect 302 224 360 230
rect 302 190 314 224
rect 348 190 360 224
rect 302 184 360 190
rect 410 224 468 230
rect 410 190 422 224
rect 456 190 468 224
rect 410 184 468 190
rect 518 224 576 230
rect 518 190 530 224
rect 564 190 576 224
rect 518 184 576 190
rect 29 137 87 143
rect 29 103 41 137
rect 75 134 87 137
rect 227 137 285 143
rect 227 134 239 137
rect 75 106 239 134
rect 75 103 87 106
rect 29 97 87 103
rect 227 103 239 106
rect 273 103 285 137
rect 317 134 345 184
rect 547 137 605 143
rect 547 134 559 137
rect 317 106 559 134
rect 227 97 285 103
rect 547 103 559 106
rect 593 103 605 137
rect 547 97 605 103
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
rlabel locali 70 224 104 265 0 B
port 5 nsew signal input
rlabel locali 422 224 456 265 0 A
port 6 nsew signal input
rlabel locali 138 120 172 174 0 Y
port 7 nsew signal output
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
