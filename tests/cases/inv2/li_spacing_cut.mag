magic
tech sky130A
magscale 1 2
timestamp 1797441877
<< checkpaint >>
rect -1260 1774 1536 1784
rect -1269 -1032 1545 1774
rect -1260 -1308 1536 -1032
<< nwell >>
rect -9 228 285 514
<< pwell >>
rect 0 0 276 228
<< scnmos >>
rect 80 47 110 151
rect 166 47 196 151
<< scpmoshvt >>
rect 80 273 110 429
rect 166 273 196 429
<< ndiff >>
rect 27 93 80 151
rect 27 59 35 93
rect 69 59 80 93
rect 27 47 80 59
rect 110 93 166 151
rect 110 59 121 93
rect 155 59 166 93
rect 110 47 166 59
rect 196 93 249 151
rect 196 59 207 93
rect 241 59 249 93
rect 196 47 249 59
<< pdiff >>
rect 27 417 80 429
rect 27 383 35 417
rect 69 383 80 417
rect 27 273 80 383
rect 110 417 166 429
rect 110 383 121 417
rect 155 383 166 417
rect 110 333 166 383
rect 110 299 121 333
rect 155 299 166 333
rect 110 273 166 299
rect 196 417 249 429
rect 196 383 207 417
rect 241 383 249 417
rect 196 273 249 383
<< ndiffc >>
rect 35 59 69 93
rect 121 59 155 93
rect 207 59 241 93
<< pdiffc >>
rect 35 383 69 417
rect 121 383 155 417
rect 121 299 155 333
rect 207 383 241 417
<< poly >>
rect 80 429 110 455
rect 166 429 196 455
rect 80 240 110 273
rect 166 240 196 273
rect 39 224 196 240
rect 39 190 49 224
rect 83 190 196 224
rect 39 174 196 190
rect 80 151 110 174
rect 166 151 196 174
rect 80 21 110 47
rect 166 21 196 47
<< polycont >>
rect 49 190 83 224
<< locali >>
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 276 493
rect 35 417 69 459
rect 35 367 69 383
rect 105 417 171 425
rect 105 383 121 417
rect 155 383 171 417
rect 105 367 171 383
rect 207 417 241 459
rect 207 367 241 383
rect 121 333 155 367
rect 33 224 83 333
rect 33 190 49 224
rect 33 143 83 190
rect 97 299 121 333
rect 155 299 187 333
rect 97 143 187 299
rect 121 109 155 143
rect 35 93 69 109
rect 35 17 69 59
rect 105 93 171 109
rect 105 59 121 93
rect 155 59 171 93
rect 105 51 171 59
rect 207 93 241 109
rect 207 17 241 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 459 63 493
rect 121 459 155 493
rect 213 459 247 493
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 493 276 524
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 276 493
rect 0 428 276 459
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
rlabel metal1 0 -48 276 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 276 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 276 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 276 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 33 143 83 333 0 A
port 5 nsew signal input
rlabel locali 121 143 187 333 0 Y
port 6 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 0 276 176
string MASKHINTS_PSDM 0 247 276 476
string MASKHINTS_HVTP 0 236 276 476
string MASKHINTS_STDCELL 0 0 276 476
string FIXED_BBOX 0 0 276 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
