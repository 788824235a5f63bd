magic
tech sky130A
magscale 1 2
timestamp 1797386770
<< checkpaint >>
rect -1260 -1308 1536 1784
<< nwell >>
rect 0 228 276 514
<< pwell >>
rect 0 0 276 228
<< scnmos >>
rect 123 47 153 151
<< scpmoshvt >>
rect 123 273 153 429
<< ndiff >>
rect 164 59 198 93
rect 70 93 123 151
rect 70 59 78 93
rect 112 59 123 93
rect 70 47 123 59
rect 153 93 206 151
rect 153 59 164 93
rect 198 59 206 93
rect 153 47 206 59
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
<< ndiffc >>
rect 78 59 112 93
<< pdiffc >>
rect 78 383 112 417
rect 164 383 198 417
rect 164 299 198 333
<< poly >>
rect 123 429 153 455
rect 123 234 153 273
rect 54 224 153 234
rect 54 190 70 224
rect 104 190 153 224
rect 54 180 153 190
rect 123 151 153 180
rect 123 21 153 47
<< polycont >>
rect 70 190 104 224
<< locali >>
rect 164 59 198 93
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 276 493
rect 78 417 112 459
rect 78 367 112 383
rect 148 417 214 425
rect 148 383 164 417
rect 198 383 214 417
rect 148 333 214 383
rect 70 224 104 333
rect 70 143 104 190
rect 148 299 164 333
rect 198 299 214 333
rect 78 93 112 109
rect 78 17 112 59
rect 148 93 214 299
rect 148 59 164 93
rect 198 59 214 93
rect 148 51 214 59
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
rlabel locali 70 143 104 333 0 A
port 5 nsew signal input
rlabel locali 148 51 214 425 0 Y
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
