magic
tech sky130A
magscale 1 2
timestamp 1797387534
<< checkpaint >>
rect -1260 -1308 1628 1784
<< nwell >>
rect 0 228 368 514
<< pwell >>
rect 0 0 368 228
<< scnmos >>
rect 123 47 153 151
rect 209 47 239 151
<< scpmoshvt >>
rect 123 273 153 429
rect 209 273 239 429
<< ndiff >>
rect 70 93 123 151
rect 70 59 78 93
rect 112 59 123 93
rect 70 47 123 59
rect 153 47 209 151
rect 239 93 292 151
rect 239 59 250 93
rect 284 59 292 93
rect 239 47 292 59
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
rect 239 417 292 429
rect 239 383 250 417
rect 284 383 292 417
rect 239 273 292 383
<< ndiffc >>
rect 78 59 112 93
rect 250 59 284 93
<< pdiffc >>
rect 78 383 112 417
rect 164 383 198 417
rect 164 299 198 333
rect 250 383 284 417
<< poly >>
rect 123 429 153 455
rect 209 429 239 455
rect 123 234 153 273
rect 54 224 153 234
rect 54 190 70 224
rect 104 190 153 224
rect 54 180 153 190
rect 123 151 153 180
rect 209 234 239 273
rect 209 224 308 234
rect 209 190 258 224
rect 292 190 308 224
rect 209 180 308 190
rect 209 151 239 180
rect 123 21 153 47
rect 209 21 239 47
<< polycont >>
rect 70 190 104 224
rect 258 190 292 224
<< locali >>
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 368 493
rect 78 417 112 459
rect 78 367 112 383
rect 148 417 214 425
rect 148 383 164 417
rect 198 383 214 417
rect 148 333 214 383
rect 250 417 284 459
rect 250 367 284 383
rect 70 224 104 333
rect 148 299 164 333
rect 198 299 214 333
rect 70 143 104 190
rect 78 93 112 109
rect 164 93 198 299
rect 258 224 310 333
rect 292 190 310 224
rect 258 143 310 190
rect 164 59 250 93
rect 284 59 300 93
rect 78 17 112 59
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
rlabel locali 70 143 104 333 0 A
port 5 nsew signal input
rlabel locali 258 143 310 333 0 B
port 6 nsew signal input
rlabel locali 164 59 198 417 0 Y
port 7 nsew signal output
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
