magic
tech sky130A
magscale 1 2
timestamp 1797443250
<< checkpaint >>
rect -1260 -1308 1536 1784
<< nwell >>
rect 0 228 276 514
<< pwell >>
rect 0 0 276 228
<< scnmos >>
rect 123 47 153 151
<< scpmos >>
rect 123 272 153 402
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
rect 70 390 123 402
rect 70 356 78 390
rect 112 356 123 390
rect 70 272 123 356
rect 153 390 206 402
rect 153 356 164 390
rect 198 356 206 390
rect 153 322 206 356
rect 153 288 164 322
rect 198 288 206 322
rect 153 272 206 288
<< ndiffc >>
rect 78 59 112 93
<< pdiffc >>
rect 78 356 112 390
rect 164 356 198 390
rect 164 288 198 322
<< poly >>
rect 123 402 153 428
rect 123 234 153 272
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
rect 78 390 112 459
rect 78 340 112 356
rect 148 356 164 390
rect 198 356 214 390
rect 148 322 214 356
rect 70 224 104 306
rect 70 143 104 190
rect 148 288 164 322
rect 198 288 214 322
rect 78 93 112 109
rect 78 17 112 59
rect 148 93 214 288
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
rlabel locali 70 143 104 306 0 A
port 5 nsew signal input
rlabel locali 148 51 214 390 0 Y
port 6 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 0 276 176
string MASKHINTS_PSDM 0 247 276 476
string MASKHINTS_HVTP 0 438 276 514 0 236 76 476 200 236 276 476
string MASKHINTS_STDCELL 0 0 276 476
string FIXED_BBOX 0 0 276 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
