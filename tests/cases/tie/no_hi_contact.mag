magic
tech sky130A
magscale 1 2
timestamp 1797440343
<< checkpaint >>
rect -1260 -1308 1536 1784
<< nwell >>
rect 0 228 276 514
<< pwell >>
rect 0 0 276 228
<< scnmos >>
rect 80 47 110 131
<< scpmoshvt >>
rect 166 345 196 429
<< ndiff >>
rect 27 93 80 131
rect 27 59 35 93
rect 69 59 80 93
rect 27 47 80 59
rect 110 93 163 131
rect 110 59 121 93
rect 155 59 163 93
rect 110 47 163 59
<< pdiff >>
rect 121 383 155 417
rect 113 417 166 429
rect 113 383 121 417
rect 155 383 166 417
rect 113 345 166 383
rect 196 417 249 429
rect 196 383 207 417
rect 241 383 249 417
rect 196 345 249 383
<< ndiffc >>
rect 35 59 69 93
rect 121 59 155 93
<< pdiffc >>
rect 207 383 241 417
<< poly >>
rect 166 429 196 455
rect 166 240 196 345
rect 37 224 110 240
rect 37 190 47 224
rect 81 190 110 224
rect 37 174 110 190
rect 166 224 239 240
rect 166 190 195 224
rect 229 190 239 224
rect 166 174 239 190
rect 80 131 110 174
rect 80 21 110 47
<< polycont >>
rect 47 190 81 224
rect 195 190 229 224
<< locali >>
rect 121 383 155 417
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 276 493
rect 105 417 171 425
rect 105 383 121 417
rect 155 383 171 417
rect 105 367 171 383
rect 207 417 241 459
rect 207 367 241 383
rect 121 333 155 367
rect 47 274 155 333
rect 47 224 81 274
rect 47 174 81 190
rect 195 224 229 240
rect 195 126 229 190
rect 35 93 69 109
rect 35 17 69 59
rect 105 93 229 126
rect 105 59 121 93
rect 155 59 229 93
rect 105 51 229 59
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
rlabel locali 105 51 229 126 0 LO
port 5 nsew signal output
rlabel locali 47 274 155 333 0 HI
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
