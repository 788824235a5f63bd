magic
tech sky130A
magscale 1 2
timestamp 1797424308
<< checkpaint >>
rect -1260 -1308 1628 1784
<< nwell >>
rect 0 228 368 514
<< pwell >>
rect 0 0 368 228
<< scnmos >>
rect 126 47 156 151
rect 258 47 288 151
<< scpmoshvt >>
rect 126 273 156 429
rect 258 273 288 429
<< ndiff >>
rect 59 93 126 151
rect 59 59 67 93
rect 101 59 126 93
rect 59 47 126 59
rect 156 93 258 151
rect 156 59 190 93
rect 224 59 258 93
rect 156 47 258 59
rect 288 93 341 151
rect 288 59 299 93
rect 333 59 341 93
rect 288 47 341 59
<< pdiff >>
rect 59 417 126 429
rect 59 383 67 417
rect 101 383 126 417
rect 59 333 126 383
rect 59 299 67 333
rect 101 299 126 333
rect 59 273 126 299
rect 156 417 258 429
rect 156 383 190 417
rect 224 383 258 417
rect 156 273 258 383
rect 288 417 341 429
rect 288 383 299 417
rect 333 383 341 417
rect 288 333 341 383
rect 288 299 299 333
rect 333 299 341 333
rect 288 273 341 299
<< ndiffc >>
rect 67 59 101 93
rect 190 59 224 93
rect 299 59 333 93
<< pdiffc >>
rect 67 383 101 417
rect 67 299 101 333
rect 190 383 224 417
rect 299 383 333 417
rect 299 299 333 333
<< poly >>
rect 135 190 169 224
rect 126 429 156 455
rect 258 429 288 455
rect 126 240 156 273
rect 258 240 288 273
rect 125 224 179 240
rect 125 190 135 224
rect 169 190 179 224
rect 125 174 179 190
rect 221 224 288 240
rect 221 190 231 224
rect 265 190 288 224
rect 221 174 288 190
rect 126 151 156 174
rect 258 151 288 174
rect 126 21 156 47
rect 258 21 288 47
<< polycont >>
rect 231 190 265 224
<< locali >>
rect 135 190 169 224
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 368 493
rect 51 417 117 425
rect 51 383 67 417
rect 101 383 117 417
rect 51 367 117 383
rect 190 417 224 459
rect 190 367 224 383
rect 283 417 349 425
rect 283 383 299 417
rect 333 383 349 417
rect 283 367 349 383
rect 67 333 101 367
rect 299 333 333 367
rect 67 109 101 299
rect 135 299 299 308
rect 135 274 333 299
rect 135 224 169 274
rect 135 174 169 190
rect 231 224 265 240
rect 231 174 265 190
rect 299 109 333 274
rect 51 93 119 109
rect 51 59 67 93
rect 101 59 119 93
rect 51 51 119 59
rect 190 93 224 109
rect 190 17 224 59
rect 283 93 349 109
rect 283 59 299 93
rect 333 59 349 93
rect 283 51 349 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
<< viali >>
rect 29 459 63 493
rect 121 459 155 493
rect 213 459 247 493
rect 305 459 339 493
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
<< metal1 >>
rect 0 493 368 524
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 368 493
rect 0 428 368 459
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
rlabel metal1 0 -48 368 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 368 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 368 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 368 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 231 174 265 240 0 A
port 5 nsew signal input
rlabel locali 51 51 119 109 0 X
port 6 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 0 368 176
string MASKHINTS_PSDM 0 247 368 476
string MASKHINTS_HVTP 0 236 368 476
string MASKHINTS_STDCELL 0 0 368 476
string FIXED_BBOX 0 0 368 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
