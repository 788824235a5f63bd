magic
tech sky130A
magscale 1 2
timestamp 1797425420
<< checkpaint >>
rect -1260 -1308 1628 1784
<< nwell >>
rect 0 228 368 514
<< pwell >>
rect 0 0 368 228
<< scnmos >>
rect 83 47 113 151
rect 169 47 199 151
rect 255 47 285 151
<< scpmoshvt >>
rect 83 273 113 429
rect 169 273 199 429
rect 255 273 285 429
<< ndiff >>
rect 30 101 83 151
rect 30 67 38 101
rect 72 67 83 101
rect 30 47 83 67
rect 113 93 169 151
rect 113 59 124 93
rect 158 59 169 93
rect 113 47 169 59
rect 199 101 255 151
rect 199 67 210 101
rect 244 67 255 101
rect 199 47 255 67
rect 285 101 338 151
rect 285 67 296 101
rect 330 67 338 101
rect 285 47 338 67
<< pdiff >>
rect 30 417 83 429
rect 30 383 38 417
rect 72 383 83 417
rect 30 273 83 383
rect 113 273 169 429
rect 199 417 255 429
rect 199 383 210 417
rect 244 383 255 417
rect 199 273 255 383
rect 285 417 338 429
rect 285 383 296 417
rect 330 383 338 417
rect 285 273 338 383
<< ndiffc >>
rect 38 67 72 101
rect 124 59 158 93
rect 210 67 244 101
rect 296 67 330 101
<< pdiffc >>
rect 38 383 72 417
rect 210 383 244 417
rect 296 383 330 417
<< poly >>
rect 83 429 113 455
rect 169 429 199 455
rect 255 429 285 455
rect 83 240 113 273
rect 169 240 199 273
rect 255 240 285 273
rect 61 224 115 240
rect 61 190 71 224
rect 105 190 115 224
rect 61 174 115 190
rect 157 224 211 240
rect 157 190 167 224
rect 201 190 211 224
rect 157 174 211 190
rect 255 224 317 240
rect 255 190 273 224
rect 307 190 317 224
rect 255 174 317 190
rect 83 151 113 174
rect 169 151 199 174
rect 255 151 285 174
rect 83 21 113 47
rect 169 21 199 47
rect 255 21 285 47
<< polycont >>
rect 71 190 105 224
rect 167 190 201 224
rect 273 190 307 224
<< locali >>
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 368 493
rect 38 417 72 459
rect 38 367 72 383
rect 194 417 260 425
rect 194 383 210 417
rect 244 383 260 417
rect 194 375 260 383
rect 296 417 330 459
rect 210 367 244 375
rect 296 367 330 383
rect 71 224 105 265
rect 71 174 105 190
rect 167 224 201 265
rect 167 174 201 190
rect 273 224 307 265
rect 273 174 307 190
rect 38 101 72 103
rect 38 51 72 67
rect 124 93 158 109
rect 124 17 158 59
rect 210 101 244 103
rect 210 51 244 67
rect 296 101 330 103
rect 296 51 330 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 296 103 330 137
<< viali >>
rect 29 459 63 493
rect 121 459 155 493
rect 213 459 247 493
rect 305 459 339 493
rect 210 333 244 367
rect 38 103 72 137
rect 210 103 244 137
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
rect 201 376 253 382
rect 201 318 253 324
rect 287 146 339 152
rect 26 137 84 143
rect 26 103 38 137
rect 72 134 84 137
rect 198 137 256 143
rect 198 134 210 137
rect 72 106 210 134
rect 72 103 84 106
rect 26 97 84 103
rect 198 103 210 106
rect 244 103 256 137
rect 198 97 256 103
rect 287 88 339 94
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
rect 296 103 330 137
<< via1 >>
rect 201 367 253 376
rect 201 333 210 367
rect 210 333 244 367
rect 244 333 253 367
rect 201 324 253 333
rect 287 137 339 146
rect 287 103 296 137
rect 296 103 330 137
rect 330 103 339 137
rect 287 94 339 103
<< metal2 >>
rect 201 376 253 382
rect 253 336 327 364
rect 201 318 253 324
rect 299 152 327 336
rect 287 146 339 152
rect 287 88 339 94
<< labels >>
rlabel metal1 0 -48 368 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 368 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 368 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 368 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 71 224 105 265 0 A2
port 5 nsew signal input
rlabel locali 167 224 201 265 0 A1
port 6 nsew signal input
rlabel locali 273 224 307 265 0 B1
port 7 nsew signal input
rlabel locali 296 101 330 137 0 Y
port 8 nsew signal output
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
