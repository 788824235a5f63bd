magic
tech sky130A
magscale 1 2
timestamp 1797443101
<< checkpaint >>
rect -1260 -1308 2180 1784
<< nwell >>
rect 0 228 920 514
<< pwell >>
rect 0 0 920 228
<< scnmos >>
rect 123 47 153 131
rect 349 47 379 131
rect 460 47 490 131
rect 546 47 576 131
rect 657 47 687 131
<< scpmos >>
rect 123 318 153 402
rect 349 318 379 402
rect 460 318 490 402
rect 546 318 576 402
rect 657 318 687 402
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
rect 379 101 460 131
rect 379 67 415 101
rect 449 67 460 101
rect 379 47 460 67
rect 490 101 546 131
rect 490 67 501 101
rect 535 67 546 101
rect 490 47 546 67
rect 576 101 657 131
rect 576 67 587 101
rect 621 67 657 101
rect 576 47 657 67
rect 687 101 765 131
rect 687 67 723 101
rect 757 67 765 101
rect 687 47 765 67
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
rect 379 390 460 402
rect 379 356 415 390
rect 449 356 460 390
rect 379 318 460 356
rect 490 390 546 402
rect 490 356 501 390
rect 535 356 546 390
rect 490 318 546 356
rect 576 390 657 402
rect 576 356 587 390
rect 621 356 657 390
rect 576 318 657 356
rect 687 390 765 402
rect 687 356 723 390
rect 757 356 765 390
rect 687 318 765 356
<< ndiffc >>
rect 78 59 112 93
rect 164 59 198 93
rect 279 67 313 101
rect 415 67 449 101
rect 501 67 535 101
rect 587 67 621 101
rect 723 67 757 101
<< pdiffc >>
rect 78 356 112 390
rect 164 356 198 390
rect 279 356 313 390
rect 415 356 449 390
rect 501 356 535 390
rect 587 356 621 390
rect 723 356 757 390
<< poly >>
rect 123 402 153 428
rect 349 402 379 428
rect 460 402 490 428
rect 546 402 576 428
rect 657 402 687 428
rect 123 296 153 318
rect 349 296 379 318
rect 460 296 490 318
rect 123 266 490 296
rect 546 299 576 318
rect 657 299 687 318
rect 795 301 861 311
rect 795 299 811 301
rect 546 269 811 299
rect 546 266 576 269
rect 657 266 687 269
rect 795 267 811 269
rect 845 267 861 301
rect 123 213 153 266
rect 795 257 861 267
rect 54 203 153 213
rect 54 169 70 203
rect 104 169 153 203
rect 54 159 153 169
rect 195 203 261 213
rect 195 169 211 203
rect 245 201 261 203
rect 795 203 861 213
rect 795 201 811 203
rect 245 171 490 201
rect 245 169 261 171
rect 195 159 261 169
rect 123 131 153 159
rect 349 131 379 171
rect 460 131 490 171
rect 546 171 811 201
rect 546 131 576 171
rect 657 131 687 171
rect 795 169 811 171
rect 845 169 861 203
rect 795 159 861 169
rect 123 21 153 47
rect 349 21 379 47
rect 460 21 490 47
rect 546 21 576 47
rect 657 21 687 47
<< polycont >>
rect 811 267 845 301
rect 70 169 104 203
rect 211 169 245 203
rect 811 169 845 203
<< locali >>
rect 449 200 487 260
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 581 493
rect 615 459 673 493
rect 707 459 765 493
rect 799 459 857 493
rect 891 459 920 493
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
rect 279 117 313 356
rect 78 17 112 59
rect 148 93 214 101
rect 148 59 164 93
rect 198 59 214 93
rect 148 51 214 59
rect 279 51 313 67
rect 415 390 449 425
rect 415 101 449 356
rect 415 51 449 67
rect 501 390 535 425
rect 501 117 535 356
rect 587 390 621 425
rect 587 333 621 356
rect 577 143 621 333
rect 501 51 535 67
rect 587 101 621 143
rect 587 51 621 67
rect 723 390 757 425
rect 723 117 757 356
rect 811 301 845 317
rect 811 251 845 267
rect 795 169 811 203
rect 845 169 861 203
rect 723 51 757 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 920 17
<< viali >>
rect 29 459 63 493
rect 121 459 155 493
rect 213 459 247 493
rect 305 459 339 493
rect 397 459 431 493
rect 489 459 523 493
rect 581 459 615 493
rect 673 459 707 493
rect 765 459 799 493
rect 857 459 891 493
rect 164 356 198 379
rect 164 345 198 356
rect 70 169 104 203
rect 279 101 313 117
rect 279 83 313 101
rect 501 101 535 117
rect 501 83 535 101
rect 811 267 845 301
rect 811 169 845 203
rect 723 101 757 117
rect 723 83 757 101
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
<< metal1 >>
rect 0 493 920 524
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 581 493
rect 615 459 673 493
rect 707 459 765 493
rect 799 459 857 493
rect 891 459 920 493
rect 0 428 920 459
rect 152 379 210 385
rect 152 345 164 379
rect 198 376 210 379
rect 198 348 842 376
rect 198 345 210 348
rect 152 339 210 345
rect 814 307 842 348
rect 799 301 857 307
rect 799 267 811 301
rect 845 267 857 301
rect 799 261 857 267
rect 58 203 116 209
rect 58 169 70 203
rect 104 200 116 203
rect 799 203 857 209
rect 799 200 811 203
rect 104 172 811 200
rect 104 169 116 172
rect 58 163 116 169
rect 799 169 811 172
rect 845 169 857 203
rect 799 163 857 169
rect 267 117 325 123
rect 267 83 279 117
rect 313 114 325 117
rect 489 117 547 123
rect 489 114 501 117
rect 313 86 501 114
rect 313 83 325 86
rect 267 77 325 83
rect 489 83 501 86
rect 535 114 547 117
rect 711 117 769 123
rect 711 114 723 117
rect 535 86 723 114
rect 535 83 547 86
rect 489 77 547 83
rect 711 83 723 86
rect 757 83 769 117
rect 711 77 769 83
rect 0 17 920 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 920 17
rect 0 -48 920 -17
<< labels >>
rlabel metal1 0 -48 920 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 920 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 920 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 920 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 70 203 104 306 0 S
port 5 nsew signal input
rlabel locali 415 143 449 333 0 A0
port 6 nsew signal input
rlabel locali 501 143 535 333 0 X
port 7 nsew signal output
rlabel locali 577 143 621 333 0 A1
port 8 nsew signal input
<< properties >>
string MASKHINTS_NSDM 0 0 920 176
string MASKHINTS_PSDM 0 247 920 476
string MASKHINTS_HVTP 0 438 920 514 0 236 76 476 844 236 920 476
string MASKHINTS_STDCELL 0 0 920 476
string FIXED_BBOX 0 0 920 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
