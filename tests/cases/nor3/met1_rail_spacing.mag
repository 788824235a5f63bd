magic
tech sky130A
magscale 1 2
timestamp 1797425089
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
rect 30 93 83 151
rect 30 59 38 93
rect 72 59 83 93
rect 30 47 83 59
rect 113 93 169 151
rect 113 59 124 93
rect 158 59 169 93
rect 113 47 169 59
rect 199 93 255 151
rect 199 59 210 93
rect 244 59 255 93
rect 199 47 255 59
rect 285 93 338 151
rect 285 59 296 93
rect 330 59 338 93
rect 285 47 338 59
<< pdiff >>
rect 30 417 83 429
rect 30 383 38 417
rect 72 383 83 417
rect 30 273 83 383
rect 113 273 169 429
rect 199 273 255 429
rect 285 417 338 429
rect 285 383 296 417
rect 330 383 338 417
rect 285 273 338 383
<< ndiffc >>
rect 38 59 72 93
rect 124 59 158 93
rect 210 59 244 93
rect 296 59 330 93
<< pdiffc >>
rect 38 383 72 417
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
rect 253 224 307 240
rect 253 190 263 224
rect 297 190 307 224
rect 253 174 307 190
rect 83 151 113 174
rect 169 151 199 174
rect 255 151 285 174
rect 83 21 113 47
rect 169 21 199 47
rect 255 21 285 47
<< polycont >>
rect 71 190 105 224
rect 167 190 201 224
rect 263 190 297 224
<< locali >>
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 368 493
rect 38 417 72 459
rect 38 367 72 383
rect 280 417 346 425
rect 280 383 296 417
rect 330 383 346 417
rect 280 317 346 383
rect 280 283 296 317
rect 330 283 346 317
rect 280 274 346 283
rect 71 224 105 240
rect 71 174 105 190
rect 167 224 201 240
rect 167 174 201 190
rect 235 224 297 240
rect 235 190 263 224
rect 235 174 297 190
rect 108 127 174 128
rect 38 93 72 109
rect 38 17 72 59
rect 108 59 124 127
rect 158 59 174 127
rect 280 127 346 128
rect 108 51 174 59
rect 210 93 244 109
rect 210 17 244 59
rect 280 59 296 127
rect 330 59 346 127
rect 280 51 346 59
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
rect 296 283 330 317
rect 124 93 158 127
rect 296 93 330 127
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
rect 287 326 339 332
rect 287 268 339 274
rect 287 136 339 142
rect 112 127 287 133
rect 112 93 124 127
rect 158 93 287 127
rect 112 87 287 93
rect 339 87 342 133
rect 287 78 339 84
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
rect 112 60 342 87
<< via1 >>
rect 287 317 339 326
rect 287 283 296 317
rect 296 283 330 317
rect 330 283 339 317
rect 287 274 339 283
rect 287 127 339 136
rect 287 93 296 127
rect 296 93 330 127
rect 330 93 339 127
rect 287 84 339 93
<< metal2 >>
rect 287 326 339 332
rect 287 268 339 274
rect 299 142 327 268
rect 287 136 339 142
rect 287 78 339 84
<< labels >>
rlabel metal1 0 -48 368 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 368 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 368 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 368 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 71 174 105 240 0 C
port 5 nsew signal input
rlabel locali 167 174 201 240 0 B
port 6 nsew signal input
rlabel locali 235 174 297 240 0 A
port 7 nsew signal input
rlabel locali 280 340 346 374 0 Y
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
