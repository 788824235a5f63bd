magic
tech sky130A
magscale 1 2
timestamp 1797387968
<< checkpaint >>
rect -1260 -1308 1628 1784
<< nwell >>
rect 0 228 368 514
<< pwell >>
rect 0 0 368 228
<< scnmos >>
rect 123 47 153 131
<< scpmoshvt >>
rect 215 345 245 429
<< ndiff >>
rect 70 93 123 131
rect 70 59 78 93
rect 112 59 123 93
rect 70 47 123 59
rect 153 93 206 131
rect 153 59 164 93
rect 198 59 206 93
rect 153 47 206 59
<< pdiff >>
rect 170 383 204 417
rect 162 417 215 429
rect 162 383 170 417
rect 204 383 215 417
rect 162 345 215 383
rect 245 417 298 429
rect 245 383 256 417
rect 290 383 298 417
rect 245 345 298 383
<< ndiffc >>
rect 78 59 112 93
rect 164 59 198 93
<< pdiffc >>
rect 256 383 290 417
<< poly >>
rect 215 429 245 455
rect 215 234 245 345
rect 54 224 153 234
rect 54 190 70 224
rect 104 190 153 224
rect 54 180 153 190
rect 215 224 284 234
rect 215 190 234 224
rect 268 190 284 224
rect 215 180 284 190
rect 123 131 153 180
rect 123 21 153 47
<< polycont >>
rect 70 190 104 224
rect 234 190 268 224
<< locali >>
rect 170 383 204 417
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 368 493
rect 154 417 220 425
rect 154 383 170 417
rect 204 383 220 417
rect 154 368 220 383
rect 256 417 290 459
rect 170 292 204 368
rect 256 367 290 383
rect 70 258 204 292
rect 70 224 104 258
rect 70 174 104 190
rect 164 190 234 224
rect 268 190 284 224
rect 164 109 198 190
rect 78 93 112 109
rect 78 17 112 59
rect 148 93 214 109
rect 148 59 164 93
rect 198 59 214 93
rect 148 51 214 59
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
rlabel locali 164 51 198 224 0 LO
port 5 nsew signal output
rlabel locali 170 258 204 425 0 HI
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
