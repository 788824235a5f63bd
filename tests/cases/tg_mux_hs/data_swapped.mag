magic
tech sky130A
magscale 1 2
timestamp 1797443113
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
<< scpmos >>
rect 123 318 153 402
rect 349 318 379 402
rect 485 318 515 402
<< ndiff >>
rect 70 93 123 131
rect 70 59 78 93
rect 112 59 123 93
rect 70 47 123 59
rect 153 93 206 131
rect 153 59 164 93
rect 198 59 206 93
rect 153 47 206 59
rect 271 101 349 131
rect 271 67 279 101
rect 313 67 349 101
rect 271 47 349 67
rect 379 101 485 131
rect 379 67 415 101
rect 449 67 485 101
rect 379 47 485 67
rect 515 101 593 131
rect 515 67 551 101
rect 585 67 593 101
rect 515 47 593 67
<< pdiff >>
rect 70 390 123 402
rect 70 356 78 390
rect 112 356 123 390
rect 70 318 123 356
rect 153 390 206 402
rect 153 356 164 390
rect 198 356 206 390
rect 153 318 206 356
rect 271 390 349 402
rect 271 356 279 390
rect 313 356 349 390
rect 271 318 349 356
rect 379 390 485 402
rect 379 356 415 390
rect 449 356 485 390
rect 379 318 485 356
rect 515 390 593 402
rect 515 356 551 390
rect 585 356 593 390
rect 515 318 593 356
<< ndiffc >>
rect 78 59 112 93
rect 164 59 198 93
rect 279 67 313 101
rect 415 67 449 101
rect 551 67 585 101
<< pdiffc >>
rect 78 356 112 390
rect 164 356 198 390
rect 279 356 313 390
rect 415 356 449 390
rect 551 356 585 390
<< poly >>
rect 123 402 153 428
rect 349 402 379 428
rect 485 402 515 428
rect 123 296 153 318
rect 349 296 379 318
rect 123 266 379 296
rect 485 299 515 318
rect 623 301 689 311
rect 623 299 639 301
rect 485 269 639 299
rect 485 266 515 269
rect 623 267 639 269
rect 673 267 689 301
rect 123 213 153 266
rect 623 257 689 267
rect 54 203 153 213
rect 54 169 70 203
rect 104 169 153 203
rect 54 159 153 169
rect 195 203 261 213
rect 195 169 211 203
rect 245 201 261 203
rect 623 203 689 213
rect 623 201 639 203
rect 245 171 379 201
rect 245 169 261 171
rect 195 159 261 169
rect 123 131 153 159
rect 349 131 379 171
rect 485 171 639 201
rect 485 131 515 171
rect 623 169 639 171
rect 673 169 689 203
rect 623 159 689 169
rect 123 21 153 47
rect 349 21 379 47
rect 485 21 515 47
<< polycont >>
rect 639 267 673 301
rect 70 169 104 203
rect 211 169 245 203
rect 639 169 673 203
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
rect 78 390 112 459
rect 78 340 112 356
rect 148 390 214 398
rect 148 348 164 390
rect 198 348 214 390
rect 279 390 313 425
rect 70 203 104 306
rect 70 143 104 169
rect 164 219 198 345
rect 164 203 245 219
rect 164 169 211 203
rect 164 153 245 169
rect 78 93 112 109
rect 164 101 198 153
rect 279 101 313 356
rect 78 17 112 59
rect 148 93 214 101
rect 148 59 164 93
rect 198 59 214 93
rect 148 51 214 59
rect 279 51 313 67
rect 415 390 449 425
rect 415 117 449 356
rect 415 51 449 67
rect 551 390 585 425
rect 551 101 585 356
rect 639 301 673 317
rect 639 251 673 267
rect 623 169 639 203
rect 673 169 689 203
rect 551 51 585 67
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
rect 164 356 198 379
rect 164 345 198 356
rect 70 169 104 203
rect 415 101 449 117
rect 415 83 449 101
rect 639 267 673 301
rect 639 169 673 203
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
rect 198 348 670 376
rect 198 345 210 348
rect 152 339 210 345
rect 642 307 670 348
rect 627 301 685 307
rect 627 267 639 301
rect 673 267 685 301
rect 627 261 685 267
rect 58 203 116 209
rect 58 169 70 203
rect 104 200 116 203
rect 627 203 685 209
rect 627 200 639 203
rect 104 172 639 200
rect 104 169 116 172
rect 58 163 116 169
rect 627 169 639 172
rect 673 169 685 203
rect 627 163 685 169
rect 403 117 461 135
rect 403 83 415 117
rect 449 83 461 117
rect 403 77 461 83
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
rlabel locali 70 203 104 306 0 S
port 5 nsew signal input
rlabel locali 279 143 313 333 0 A1
port 6 nsew signal input
rlabel locali 415 143 449 333 0 X
port 7 nsew signal output
rlabel locali 551 143 585 333 0 A0
port 8 nsew signal input
<< properties >>
string MASKHINTS_NSDM 0 0 736 176
string MASKHINTS_PSDM 0 247 736 476
string MASKHINTS_HVTP 0 438 736 514 0 236 76 476 660 236 736 476
string MASKHINTS_STDCELL 0 0 736 476
string FIXED_BBOX 0 0 736 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
