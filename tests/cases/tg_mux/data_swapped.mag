magic
tech sky130A
magscale 1 2
timestamp 1797388089
<< checkpaint >>
rect -1260 -1308 1996 1784
<< nwell >>
rect 0 228 736 514
<< pwell >>
rect 0 0 736 228
<< scnmos >>
rect 123 47 153 131
rect 349 47 379 131
rect 485 47 515 131
<< scpmoshvt >>
rect 123 345 153 429
rect 349 345 379 429
rect 485 345 515 429
<< ndiff >>
rect 70 93 123 131
rect 70 59 78 93
rect 112 59 123 93
rect 70 47 123 59
rect 153 93 206 131
rect 153 59 164 93
rect 198 59 206 93
rect 153 47 206 59
rect 271 93 349 131
rect 271 59 279 93
rect 313 59 349 93
rect 271 47 349 59
rect 379 93 485 131
rect 379 59 415 93
rect 449 59 485 93
rect 379 47 485 59
rect 515 93 593 131
rect 515 59 551 93
rect 585 59 593 93
rect 515 47 593 59
<< pdiff >>
rect 70 417 123 429
rect 70 383 78 417
rect 112 383 123 417
rect 70 345 123 383
rect 153 417 206 429
rect 153 383 164 417
rect 198 383 206 417
rect 153 345 206 383
rect 271 417 349 429
rect 271 383 279 417
rect 313 383 349 417
rect 271 345 349 383
rect 379 417 485 429
rect 379 383 415 417
rect 449 383 485 417
rect 379 345 485 383
rect 515 417 593 429
rect 515 383 551 417
rect 585 383 593 417
rect 515 345 593 383
<< ndiffc >>
rect 78 59 112 93
rect 164 59 198 93
rect 279 59 313 93
rect 415 59 449 93
rect 551 59 585 93
<< pdiffc >>
rect 78 383 112 417
rect 164 383 198 417
rect 279 383 313 417
rect 415 383 449 417
rect 551 383 585 417
<< poly >>
rect 123 429 153 455
rect 349 429 379 455
rect 485 429 515 455
rect 123 213 153 345
rect 349 308 379 345
rect 485 308 515 345
rect 331 298 397 308
rect 331 264 347 298
rect 381 264 397 298
rect 331 254 397 264
rect 467 298 533 308
rect 467 264 483 298
rect 517 264 533 298
rect 467 254 533 264
rect 54 203 153 213
rect 54 169 70 203
rect 104 169 153 203
rect 54 159 153 169
rect 195 203 261 213
rect 195 169 211 203
rect 245 201 261 203
rect 619 203 685 213
rect 619 201 635 203
rect 245 171 379 201
rect 245 169 261 171
rect 195 159 261 169
rect 123 131 153 159
rect 349 131 379 171
rect 485 171 635 201
rect 485 131 515 171
rect 619 169 635 171
rect 669 169 685 203
rect 619 159 685 169
rect 123 21 153 47
rect 349 21 379 47
rect 485 21 515 47
<< polycont >>
rect 347 264 381 298
rect 483 264 517 298
rect 70 169 104 203
rect 211 169 245 203
rect 635 169 669 203
<< locali >>
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 581 493
rect 615 459 673 493
rect 707 459 736 493
rect 78 417 112 459
rect 78 367 112 383
rect 148 417 214 425
rect 148 383 164 417
rect 198 383 214 417
rect 148 379 214 383
rect 148 375 164 379
rect 198 375 214 379
rect 263 417 329 425
rect 263 383 279 417
rect 313 383 329 417
rect 263 375 329 383
rect 399 417 465 425
rect 399 383 415 417
rect 449 383 465 417
rect 399 375 465 383
rect 535 417 601 425
rect 535 383 551 417
rect 585 383 601 417
rect 535 375 601 383
rect 70 203 104 333
rect 70 143 104 169
rect 164 219 198 345
rect 164 203 245 219
rect 164 169 211 203
rect 164 153 245 169
rect 78 93 112 109
rect 164 101 198 153
rect 279 101 313 375
rect 347 298 381 314
rect 347 248 381 264
rect 415 101 449 375
rect 483 298 517 314
rect 483 248 517 264
rect 551 101 585 375
rect 619 169 635 203
rect 669 169 685 203
rect 78 17 112 59
rect 148 93 214 101
rect 148 59 164 93
rect 198 59 214 93
rect 148 51 214 59
rect 263 93 329 101
rect 263 59 279 93
rect 313 59 329 93
rect 263 51 329 59
rect 399 93 465 101
rect 399 59 415 93
rect 449 59 465 93
rect 399 51 465 59
rect 535 93 601 101
rect 535 59 551 93
rect 585 59 601 93
rect 535 51 601 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
<< viali >>
rect 29 459 63 493
rect 121 459 155 493
rect 213 459 247 493
rect 305 459 339 493
rect 397 459 431 493
rect 489 459 523 493
rect 581 459 615 493
rect 673 459 707 493
rect 164 345 198 379
rect 70 169 104 203
rect 347 264 381 298
rect 483 264 517 298
rect 635 169 669 203
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
<< metal1 >>
rect 0 493 736 524
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 581 493
rect 615 459 673 493
rect 707 459 736 493
rect 0 428 736 459
rect 152 379 210 385
rect 152 345 164 379
rect 198 376 210 379
rect 198 348 514 376
rect 198 345 210 348
rect 152 339 210 345
rect 486 304 514 348
rect 335 298 393 304
rect 335 264 347 298
rect 381 264 393 298
rect 335 258 393 264
rect 471 298 529 304
rect 471 264 483 298
rect 517 264 529 298
rect 471 258 529 264
rect 58 203 116 209
rect 58 169 70 203
rect 104 200 116 203
rect 350 200 378 258
rect 623 203 681 209
rect 623 200 635 203
rect 104 172 635 200
rect 104 169 116 172
rect 58 163 116 169
rect 623 169 635 172
rect 669 169 681 203
rect 623 163 681 169
rect 0 17 736 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 -48 736 -17
<< labels >>
rlabel metal1 0 -48 736 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 736 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 736 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 736 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 70 203 104 333 0 S
port 5 nsew signal input
rlabel locali 279 51 313 425 0 A1
port 6 nsew signal input
rlabel locali 415 51 449 425 0 X
port 7 nsew signal output
rlabel locali 551 51 585 425 0 A0
port 8 nsew signal input
<< properties >>
string MASKHINTS_NSDM 0 0 736 176
string MASKHINTS_PSDM 0 247 736 476
string MASKHINTS_HVTP 0 236 736 476
string MASKHINTS_STDCELL 0 0 736 476
string FIXED_BBOX 0 0 736 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
