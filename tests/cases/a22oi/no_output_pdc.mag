magic
tech sky130A
magscale 1 2
timestamp 1797427391
<< checkpaint >>
rect -1260 -1308 1812 1784
<< nwell >>
rect 0 228 552 514
<< pwell >>
rect 0 0 552 228
<< scnmos >>
rect 93 47 123 151
rect 205 47 235 151
rect 317 47 347 151
rect 429 47 459 151
<< scpmoshvt >>
rect 93 273 123 429
rect 205 273 235 429
rect 317 273 347 429
rect 429 273 459 429
<< ndiff >>
rect 27 93 93 151
rect 27 59 35 93
rect 69 59 93 93
rect 27 47 93 59
rect 123 47 205 151
rect 235 93 317 151
rect 235 59 259 93
rect 293 59 317 93
rect 235 47 317 59
rect 347 47 429 151
rect 459 93 525 151
rect 459 59 483 93
rect 517 59 525 93
rect 459 47 525 59
<< pdiff >>
rect 371 285 405 319
rect 27 417 93 429
rect 27 383 35 417
rect 69 383 93 417
rect 27 273 93 383
rect 123 417 205 429
rect 123 383 147 417
rect 181 383 205 417
rect 123 273 205 383
rect 235 417 317 429
rect 235 383 259 417
rect 293 383 317 417
rect 235 273 317 383
rect 347 319 429 429
rect 347 285 371 319
rect 405 285 429 319
rect 347 273 429 285
rect 459 417 525 429
rect 459 383 483 417
rect 517 383 525 417
rect 459 273 525 383
<< ndiffc >>
rect 35 59 69 93
rect 259 59 293 93
rect 483 59 517 93
<< pdiffc >>
rect 35 383 69 417
rect 147 383 181 417
rect 259 383 293 417
rect 483 383 517 417
<< poly >>
rect 93 429 123 455
rect 205 429 235 455
rect 317 429 347 455
rect 429 429 459 455
rect 93 240 123 273
rect 205 240 235 273
rect 317 240 347 273
rect 93 224 155 240
rect 93 190 111 224
rect 145 190 155 224
rect 93 174 155 190
rect 197 224 251 240
rect 197 190 207 224
rect 241 190 251 224
rect 197 174 251 190
rect 293 224 347 240
rect 293 190 303 224
rect 337 190 347 224
rect 293 174 347 190
rect 93 151 123 174
rect 205 151 235 174
rect 317 151 347 174
rect 429 240 459 273
rect 429 224 483 240
rect 429 190 439 224
rect 473 190 483 224
rect 429 174 483 190
rect 429 151 459 174
rect 93 21 123 47
rect 205 21 235 47
rect 317 21 347 47
rect 429 21 459 47
<< polycont >>
rect 111 190 145 224
rect 207 190 241 224
rect 303 190 337 224
rect 439 190 473 224
<< locali >>
rect 371 285 405 319
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 552 493
rect 19 417 85 425
rect 19 383 35 417
rect 69 383 85 417
rect 19 367 85 383
rect 147 417 181 459
rect 147 367 181 383
rect 243 417 533 425
rect 243 383 259 417
rect 293 383 483 417
rect 517 383 533 417
rect 243 367 309 383
rect 467 367 533 383
rect 35 324 69 367
rect 259 324 293 367
rect 35 290 293 324
rect 355 285 371 319
rect 405 285 421 319
rect 100 224 145 240
rect 100 190 111 224
rect 100 174 145 190
rect 207 224 241 240
rect 207 174 241 190
rect 303 224 337 240
rect 303 174 337 190
rect 371 140 405 285
rect 439 224 473 240
rect 439 174 473 190
rect 259 109 405 140
rect 35 93 69 109
rect 35 17 69 59
rect 243 106 405 109
rect 243 93 309 106
rect 243 59 259 93
rect 293 59 309 93
rect 243 51 309 59
rect 483 93 517 109
rect 483 17 517 59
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
rlabel locali 100 174 145 240 0 A2
port 5 nsew signal input
rlabel locali 207 174 241 240 0 A1
port 6 nsew signal input
rlabel locali 303 174 337 240 0 B1
port 7 nsew signal input
rlabel locali 439 174 473 240 0 B2
port 8 nsew signal input
rlabel locali 371 106 405 319 0 Y
port 9 nsew signal output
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
