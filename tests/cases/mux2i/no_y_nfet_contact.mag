magic
tech sky130A
magscale 1 2
timestamp 1797425981
<< checkpaint >>
rect -1260 -1308 1904 1784
<< nwell >>
rect 0 228 644 514
<< pwell >>
rect 0 0 644 228
<< scnmos >>
rect 88 47 118 151
rect 197 47 227 151
rect 293 47 323 151
rect 430 47 460 151
rect 525 47 555 151
<< scpmoshvt >>
rect 88 273 118 429
rect 197 273 227 429
rect 293 273 323 429
rect 430 273 460 429
rect 525 273 555 429
<< ndiff >>
rect 371 67 405 101
rect 35 101 88 151
rect 35 67 43 101
rect 77 67 88 101
rect 35 47 88 67
rect 118 93 197 151
rect 118 59 140 93
rect 174 59 197 93
rect 118 47 197 59
rect 227 47 293 151
rect 323 101 430 151
rect 323 67 371 101
rect 405 67 430 101
rect 323 47 430 67
rect 460 47 525 151
rect 555 93 607 151
rect 555 59 565 93
rect 599 59 607 93
rect 555 47 607 59
<< pdiff >>
rect 35 417 88 429
rect 35 383 43 417
rect 77 383 88 417
rect 35 273 88 383
rect 118 273 197 429
rect 227 417 293 429
rect 227 383 243 417
rect 277 383 293 417
rect 227 273 293 383
rect 323 273 430 429
rect 460 417 525 429
rect 460 383 471 417
rect 505 383 525 417
rect 460 273 525 383
rect 555 417 607 429
rect 555 383 565 417
rect 599 383 607 417
rect 555 273 607 383
<< ndiffc >>
rect 43 67 77 101
rect 140 59 174 93
rect 565 59 599 93
<< pdiffc >>
rect 43 383 77 417
rect 243 383 277 417
rect 471 383 505 417
rect 565 383 599 417
<< poly >>
rect 88 429 118 455
rect 197 429 227 455
rect 293 429 323 455
rect 430 429 460 455
rect 525 429 555 455
rect 88 239 118 273
rect 197 239 227 273
rect 293 239 323 273
rect 430 239 460 273
rect 525 239 555 273
rect 88 223 155 239
rect 88 189 111 223
rect 145 189 155 223
rect 88 173 155 189
rect 197 223 251 239
rect 197 189 207 223
rect 241 189 251 223
rect 197 173 251 189
rect 293 223 347 239
rect 293 189 303 223
rect 337 189 347 223
rect 293 173 347 189
rect 429 223 483 239
rect 429 189 439 223
rect 473 189 483 223
rect 429 173 483 189
rect 525 223 589 239
rect 525 189 545 223
rect 579 189 589 223
rect 525 173 589 189
rect 88 151 118 173
rect 197 151 227 173
rect 293 151 323 173
rect 430 151 460 173
rect 525 151 555 173
rect 88 21 118 47
rect 197 21 227 47
rect 293 21 323 47
rect 430 21 460 47
rect 525 21 555 47
<< polycont >>
rect 111 189 145 223
rect 207 189 241 223
rect 303 189 337 223
rect 439 189 473 223
rect 545 189 579 223
<< locali >>
rect 371 67 405 101
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 581 493
rect 615 459 644 493
rect 43 417 77 459
rect 43 367 77 383
rect 227 417 293 425
rect 227 383 243 417
rect 277 383 293 417
rect 227 375 293 383
rect 471 417 505 459
rect 243 341 405 375
rect 471 367 505 383
rect 549 417 615 425
rect 549 383 565 417
rect 599 383 615 417
rect 549 375 615 383
rect 565 367 599 375
rect 43 273 337 307
rect 43 101 77 273
rect 111 223 145 239
rect 111 173 145 189
rect 207 223 241 239
rect 207 173 241 189
rect 303 223 337 273
rect 303 173 337 189
rect 43 51 77 67
rect 140 93 174 109
rect 140 17 174 59
rect 371 101 405 341
rect 439 223 473 307
rect 439 173 473 189
rect 545 223 579 280
rect 545 173 579 189
rect 371 51 405 67
rect 565 93 599 109
rect 565 17 599 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
<< viali >>
rect 29 459 63 493
rect 121 459 155 493
rect 213 459 247 493
rect 305 459 339 493
rect 397 459 431 493
rect 489 459 523 493
rect 581 459 615 493
rect 111 189 145 223
rect 303 189 337 223
rect 565 333 599 367
rect 545 189 579 223
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< metal1 >>
rect 0 493 644 524
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 581 493
rect 615 459 644 493
rect 0 428 644 459
rect 553 367 611 373
rect 553 364 565 367
rect 306 336 565 364
rect 306 229 334 336
rect 553 333 565 336
rect 599 333 611 367
rect 553 327 611 333
rect 99 223 157 229
rect 99 189 111 223
rect 145 189 157 223
rect 99 183 157 189
rect 291 223 349 229
rect 291 189 303 223
rect 337 189 349 223
rect 291 183 349 189
rect 533 223 591 229
rect 533 189 545 223
rect 579 189 591 223
rect 533 183 591 189
rect 114 134 142 183
rect 548 134 576 183
rect 114 106 576 134
rect 0 17 644 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -48 644 -17
<< labels >>
rlabel metal1 0 -48 644 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 644 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 644 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 644 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 207 223 241 239 0 A0
port 5 nsew signal input
rlabel locali 439 223 473 307 0 A1
port 6 nsew signal input
rlabel locali 545 223 579 280 0 S
port 7 nsew signal input
rlabel locali 371 120 405 172 0 Y
port 8 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 0 644 176
string MASKHINTS_PSDM 0 247 644 476
string MASKHINTS_HVTP 0 236 644 476
string MASKHINTS_STDCELL 0 0 644 476
string FIXED_BBOX 0 0 644 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
