magic
tech sky130A
magscale 1 2
timestamp 1797390830
<< checkpaint >>
rect -1260 -1308 1812 1784
<< nwell >>
rect 0 228 552 514
<< pwell >>
rect 0 0 552 228
<< scnmos >>
rect 123 47 153 151
rect 209 47 239 151
rect 295 47 325 151
rect 381 47 411 151
<< scpmoshvt >>
rect 123 273 153 429
rect 209 273 239 429
rect 295 273 325 429
rect 381 273 411 429
<< ndiff >>
rect 70 93 123 151
rect 70 59 78 93
rect 112 59 123 93
rect 70 47 123 59
rect 153 93 209 151
rect 153 59 164 93
rect 198 59 209 93
rect 153 47 209 59
rect 239 93 295 151
rect 239 59 250 93
rect 284 59 295 93
rect 239 47 295 59
rect 325 93 381 151
rect 325 59 336 93
rect 370 59 381 93
rect 325 47 381 59
rect 411 93 464 151
rect 411 59 422 93
rect 456 59 464 93
rect 411 47 464 59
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
rect 239 417 295 429
rect 239 383 250 417
rect 284 383 295 417
rect 239 273 295 383
rect 325 417 381 429
rect 325 383 336 417
rect 370 383 381 417
rect 325 333 381 383
rect 325 299 336 333
rect 370 299 381 333
rect 325 273 381 299
rect 411 417 464 429
rect 411 383 422 417
rect 456 383 464 417
rect 411 273 464 383
<< ndiffc >>
rect 78 59 112 93
rect 164 59 198 93
rect 250 59 284 93
rect 336 59 370 93
rect 422 59 456 93
<< pdiffc >>
rect 78 383 112 417
rect 164 383 198 417
rect 164 299 198 333
rect 250 383 284 417
rect 336 383 370 417
rect 336 299 370 333
rect 422 383 456 417
<< poly >>
rect 123 429 153 455
rect 209 429 239 455
rect 295 429 325 455
rect 381 429 411 455
rect 123 234 153 273
rect 209 234 239 273
rect 295 234 325 273
rect 381 234 411 273
rect 54 224 411 234
rect 54 190 70 224
rect 104 190 411 224
rect 54 180 411 190
rect 123 151 153 180
rect 209 151 239 180
rect 295 151 325 180
rect 381 151 411 180
rect 123 21 153 47
rect 209 21 239 47
rect 295 21 325 47
rect 381 21 411 47
<< polycont >>
rect 70 190 104 224
<< locali >>
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 552 493
rect 78 417 112 459
rect 78 367 112 383
rect 148 417 214 425
rect 148 383 164 417
rect 198 383 214 417
rect 148 333 214 383
rect 250 417 284 459
rect 250 367 284 383
rect 320 417 386 425
rect 320 383 336 417
rect 370 383 386 417
rect 70 224 104 333
rect 70 143 104 190
rect 148 299 164 333
rect 198 299 214 333
rect 148 255 214 299
rect 320 333 386 383
rect 422 417 456 459
rect 422 367 456 383
rect 320 299 336 333
rect 370 299 386 333
rect 320 255 386 299
rect 148 221 386 255
rect 78 93 112 109
rect 78 17 112 59
rect 148 93 214 221
rect 148 59 164 93
rect 198 59 214 93
rect 148 51 214 59
rect 250 93 284 109
rect 250 17 284 59
rect 320 93 386 221
rect 320 59 336 93
rect 370 59 386 93
rect 320 51 386 59
rect 422 93 456 109
rect 422 17 456 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
<< viali >>
rect 29 459 63 493
rect 121 459 155 493
rect 213 459 247 493
rect 305 459 339 493
rect 397 459 431 493
rect 489 459 523 493
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
<< metal1 >>
rect 0 493 552 524
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 552 493
rect 0 428 552 459
rect 0 17 552 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 -48 552 -17
<< labels >>
rlabel metal1 0 -48 552 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 552 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 552 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 552 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 70 143 104 333 0 A
port 5 nsew signal input
rlabel locali 148 51 214 425 0 Y
port 6 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 0 552 176
string MASKHINTS_PSDM 0 247 552 476
string MASKHINTS_HVTP 0 236 552 476
string MASKHINTS_STDCELL 0 0 552 476
string FIXED_BBOX 0 0 552 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
