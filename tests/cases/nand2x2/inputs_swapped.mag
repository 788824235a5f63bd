magic
tech sky130A
magscale 1 2
timestamp 1797425793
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
rect 116 47 172 151
rect 202 93 258 151
rect 202 59 213 93
rect 247 59 258 93
rect 202 47 258 59
rect 288 47 344 151
rect 374 93 427 151
rect 374 59 385 93
rect 419 59 427 93
rect 374 47 427 59
<< pdiff >>
rect 33 417 86 429
rect 33 383 41 417
rect 75 383 86 417
rect 33 333 86 383
rect 33 299 41 333
rect 75 299 86 333
rect 33 273 86 299
rect 116 417 172 429
rect 116 383 127 417
rect 161 383 172 417
rect 116 273 172 383
rect 202 417 258 429
rect 202 383 213 417
rect 247 383 258 417
rect 202 273 258 383
rect 288 417 344 429
rect 288 383 299 417
rect 333 383 344 417
rect 288 273 344 383
rect 374 417 427 429
rect 374 383 385 417
rect 419 383 427 417
rect 374 333 427 383
rect 374 299 385 333
rect 419 299 427 333
rect 374 273 427 299
<< ndiffc >>
rect 41 59 75 93
rect 213 59 247 93
rect 385 59 419 93
<< pdiffc >>
rect 41 383 75 417
rect 41 299 75 333
rect 127 383 161 417
rect 213 383 247 417
rect 299 383 333 417
rect 385 383 419 417
rect 385 299 419 333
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
rect 25 417 91 425
rect 25 383 41 417
rect 75 383 91 417
rect 25 333 91 383
rect 127 417 161 459
rect 127 367 161 383
rect 197 417 263 425
rect 197 383 213 417
rect 247 383 263 417
rect 25 299 41 333
rect 75 308 91 333
rect 197 308 263 383
rect 299 417 333 459
rect 299 367 333 383
rect 369 417 435 425
rect 369 383 385 417
rect 419 383 435 417
rect 369 333 435 383
rect 369 308 385 333
rect 75 299 283 308
rect 25 274 283 299
rect 317 299 385 308
rect 419 299 435 333
rect 317 274 435 299
rect 72 224 106 240
rect 72 174 106 184
rect 213 224 247 240
rect 213 174 247 190
rect 354 224 388 240
rect 354 174 388 184
rect 197 127 263 128
rect 41 93 75 109
rect 41 17 75 59
rect 197 59 213 127
rect 247 59 263 127
rect 197 51 263 59
rect 385 93 419 109
rect 385 17 419 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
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
rect 213 93 247 127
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
rect 201 127 314 133
rect 201 93 213 127
rect 247 96 314 127
rect 247 93 300 96
rect 201 87 300 93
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
rlabel locali 213 174 247 240 0 B
port 5 nsew signal input
rlabel locali 72 224 106 240 0 A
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
