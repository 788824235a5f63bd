magic
tech sky130A
magscale 1 2
timestamp 1797426222
<< checkpaint >>
rect -1260 -1308 1720 1784
<< nwell >>
rect 0 228 460 514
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
rect 116 273 172 429
rect 202 417 258 429
rect 202 383 213 417
rect 247 383 258 417
rect 202 273 258 383
rect 288 273 344 429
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
rect 213 383 247 417
rect 385 383 419 417
<< poly >>
rect 86 429 116 455
rect 172 429 202 455
rect 258 429 288 455
rect 344 429 374 455
rect 86 240 116 273
rect 62 224 116 240
rect 62 190 72 224
rect 106 190 116 224
rect 62 174 116 190
rect 86 151 116 174
rect 172 240 202 273
rect 258 240 288 273
rect 172 224 288 240
rect 172 190 213 224
rect 247 190 288 224
rect 172 174 288 190
rect 172 151 202 174
rect 258 151 288 174
rect 344 240 374 273
rect 344 224 398 240
rect 344 190 354 224
rect 388 190 398 224
rect 344 174 398 190
rect 344 151 374 174
rect 86 21 116 47
rect 172 21 202 47
rect 258 21 288 47
rect 344 21 374 47
<< polycont >>
rect 72 190 106 224
rect 213 190 247 224
rect 354 190 388 224
<< locali >>
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 460 493
rect 41 417 75 459
rect 41 367 75 383
rect 197 417 263 425
rect 197 383 213 417
rect 247 383 263 417
rect 197 308 263 383
rect 385 417 419 459
rect 385 367 419 383
rect 197 274 283 308
rect 72 224 106 240
rect 72 174 106 184
rect 213 224 247 240
rect 213 174 247 190
rect 354 224 388 240
rect 354 174 388 184
rect 111 127 177 128
rect 41 93 75 109
rect 41 17 75 59
rect 111 59 127 127
rect 161 59 177 127
rect 283 127 349 128
rect 111 51 177 59
rect 213 93 247 109
rect 213 17 247 59
rect 283 59 299 127
rect 333 59 349 127
rect 283 51 349 59
rect 385 93 419 109
rect 385 17 419 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 213 142 247 174
<< viali >>
rect 29 459 63 493
rect 121 459 155 493
rect 213 459 247 493
rect 305 459 339 493
rect 397 459 431 493
rect 283 274 317 308
rect 72 190 106 218
rect 72 184 106 190
rect 354 190 388 218
rect 354 184 388 190
rect 127 93 161 127
rect 299 93 333 127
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
rect 274 308 326 323
rect 274 274 283 308
rect 317 274 326 308
rect 274 259 326 274
rect 63 227 115 233
rect 63 169 115 175
rect 286 133 314 259
rect 345 227 397 233
rect 345 169 397 175
rect 115 127 345 133
rect 115 93 127 127
rect 161 93 299 127
rect 333 93 345 127
rect 115 87 345 93
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< via1 >>
rect 63 218 115 227
rect 63 184 72 218
rect 72 184 106 218
rect 106 184 115 218
rect 63 175 115 184
rect 345 218 397 227
rect 345 184 354 218
rect 354 184 388 218
rect 388 184 397 218
rect 345 175 397 184
<< metal2 >>
rect 63 227 115 233
rect 345 227 397 233
rect 115 187 345 215
rect 63 169 115 175
rect 345 169 397 175
<< labels >>
rlabel metal1 0 -48 460 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 460 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 460 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 460 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 213 174 247 240 0 A
port 5 nsew signal input
rlabel locali 72 224 106 240 0 B
port 6 nsew signal input
rlabel locali 197 340 263 374 0 Y
port 7 nsew signal output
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
