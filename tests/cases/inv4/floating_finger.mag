magic
tech sky130A
magscale 1 2
timestamp 1797441877
<< checkpaint >>
rect -1260 1774 1720 1784
rect -1263 -1032 1723 1774
rect -1260 -1308 1720 -1032
<< nwell >>
rect -3 228 463 514
<< pwell >>
rect 0 0 460 228
<< scnmos >>
rect 86 47 116 151
rect 172 47 202 151
rect 258 47 288 151
rect 344 47 374 151
<< scpmoshvt >>
rect 86 273 116 429
rect 172 273 202 429
rect 258 273 288 429
rect 344 273 374 429
<< ndiff >>
rect 33 93 86 151
rect 33 59 41 93
rect 75 59 86 93
rect 33 47 86 59
rect 116 93 172 151
rect 116 59 127 93
rect 161 59 172 93
rect 116 47 172 59
rect 202 93 258 151
rect 202 59 213 93
rect 247 59 258 93
rect 202 47 258 59
rect 288 93 344 151
rect 288 59 299 93
rect 333 59 344 93
rect 288 47 344 59
rect 374 93 427 151
rect 374 59 385 93
rect 419 59 427 93
rect 374 47 427 59
<< pdiff >>
rect 33 417 86 429
rect 33 383 41 417
rect 75 383 86 417
rect 33 273 86 383
rect 116 417 172 429
rect 116 383 127 417
rect 161 383 172 417
rect 116 333 172 383
rect 116 299 127 333
rect 161 299 172 333
rect 116 273 172 299
rect 202 417 258 429
rect 202 383 213 417
rect 247 383 258 417
rect 202 273 258 383
rect 288 417 344 429
rect 288 383 299 417
rect 333 383 344 417
rect 288 333 344 383
rect 288 299 299 333
rect 333 299 344 333
rect 288 273 344 299
rect 374 417 427 429
rect 374 383 385 417
rect 419 383 427 417
rect 374 273 427 383
<< ndiffc >>
rect 41 59 75 93
rect 127 59 161 93
rect 213 59 247 93
rect 299 59 333 93
rect 385 59 419 93
<< pdiffc >>
rect 41 383 75 417
rect 127 383 161 417
rect 127 299 161 333
rect 213 383 247 417
rect 299 383 333 417
rect 299 299 333 333
rect 385 383 419 417
<< poly >>
rect 86 429 116 455
rect 172 429 202 455
rect 258 429 288 455
rect 344 429 374 455
rect 86 240 116 273
rect 172 240 202 273
rect 258 240 288 273
rect 43 224 288 240
rect 43 190 53 224
rect 87 190 288 224
rect 43 174 288 190
rect 86 151 116 174
rect 172 151 202 174
rect 258 151 288 174
rect 344 151 374 273
rect 86 21 116 47
rect 172 21 202 47
rect 258 21 288 47
rect 344 21 374 47
<< polycont >>
rect 53 190 87 224
<< locali >>
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 460 493
rect 41 417 75 459
rect 41 367 75 383
rect 111 417 177 425
rect 111 383 127 417
rect 161 383 177 417
rect 111 367 177 383
rect 213 417 247 459
rect 213 367 247 383
rect 283 417 349 425
rect 283 383 299 417
rect 333 383 349 417
rect 283 367 349 383
rect 385 417 419 459
rect 385 367 419 383
rect 127 333 161 367
rect 299 333 333 367
rect 33 224 87 333
rect 33 190 53 224
rect 33 143 87 190
rect 161 308 193 333
rect 161 299 299 308
rect 127 274 333 299
rect 127 143 193 274
rect 127 109 161 143
rect 299 109 333 274
rect 41 93 75 109
rect 41 17 75 59
rect 111 93 177 109
rect 111 59 127 93
rect 161 59 177 93
rect 111 51 177 59
rect 213 93 247 109
rect 213 17 247 59
rect 283 93 349 109
rect 283 59 299 93
rect 333 59 349 93
rect 283 51 349 59
rect 385 93 419 109
rect 385 17 419 59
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
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
rlabel metal1 0 -48 460 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 460 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 460 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 460 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 33 143 87 333 0 A
port 5 nsew signal input
rlabel locali 127 143 193 333 0 Y
port 6 nsew signal output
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
