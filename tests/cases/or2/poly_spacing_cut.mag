magic
tech sky130A
magscale 1 2
timestamp 1797391605
<< checkpaint >>
rect -1260 -1308 2088 1784
<< nwell >>
rect 0 228 828 514
<< pwell >>
rect 0 0 828 228
<< scnmos >>
rect 123 47 153 151
rect 209 47 239 151
rect 571 47 601 151
rect 657 47 687 151
<< scpmoshvt >>
rect 123 273 153 429
rect 209 273 239 429
rect 295 273 325 429
rect 381 273 411 429
rect 571 273 601 429
rect 657 273 687 429
<< ndiff >>
rect 70 93 123 151
rect 70 59 78 93
rect 112 59 123 93
rect 70 47 123 59
rect 153 93 209 151
rect 153 59 164 93
rect 198 59 209 93
rect 153 47 209 59
rect 239 93 292 151
rect 239 59 250 93
rect 284 59 292 93
rect 239 47 292 59
rect 518 93 571 151
rect 518 59 526 93
rect 560 59 571 93
rect 518 47 571 59
rect 601 93 657 151
rect 601 59 612 93
rect 646 59 657 93
rect 601 47 657 59
rect 687 93 740 151
rect 687 59 698 93
rect 732 59 740 93
rect 687 47 740 59
<< pdiff >>
rect 70 417 123 429
rect 70 383 78 417
rect 112 383 123 417
rect 70 273 123 383
rect 153 273 209 429
rect 239 417 295 429
rect 239 383 250 417
rect 284 383 295 417
rect 239 333 295 383
rect 239 299 250 333
rect 284 299 295 333
rect 239 273 295 299
rect 325 273 381 429
rect 411 417 464 429
rect 411 383 422 417
rect 456 383 464 417
rect 411 273 464 383
rect 518 417 571 429
rect 518 383 526 417
rect 560 383 571 417
rect 518 273 571 383
rect 601 417 657 429
rect 601 383 612 417
rect 646 383 657 417
rect 601 333 657 383
rect 601 299 612 333
rect 646 299 657 333
rect 601 273 657 299
rect 687 417 740 429
rect 687 383 698 417
rect 732 383 740 417
rect 687 273 740 383
<< ndiffc >>
rect 78 59 112 93
rect 164 59 198 93
rect 250 59 284 93
rect 526 59 560 93
rect 612 59 646 93
rect 698 59 732 93
<< pdiffc >>
rect 78 383 112 417
rect 250 383 284 417
rect 250 299 284 333
rect 422 383 456 417
rect 526 383 560 417
rect 612 383 646 417
rect 612 299 646 333
rect 698 383 732 417
<< poly >>
rect 325 180 367 234
rect 123 429 153 455
rect 209 429 239 455
rect 295 429 325 455
rect 381 429 411 455
rect 571 429 601 455
rect 657 429 687 455
rect 123 234 153 273
rect 54 224 153 234
rect 54 190 70 224
rect 104 190 153 224
rect 54 180 153 190
rect 123 151 153 180
rect 209 234 239 273
rect 295 234 325 273
rect 209 224 325 234
rect 209 190 250 224
rect 284 190 325 224
rect 209 180 325 190
rect 381 234 411 273
rect 571 234 601 273
rect 657 234 687 273
rect 381 224 480 234
rect 381 190 430 224
rect 464 190 480 224
rect 381 180 480 190
rect 522 224 687 234
rect 522 190 538 224
rect 572 190 687 224
rect 522 180 687 190
rect 209 151 239 180
rect 571 151 601 180
rect 657 151 687 180
rect 123 21 153 47
rect 209 21 239 47
rect 571 21 601 47
rect 657 21 687 47
<< polycont >>
rect 70 190 104 224
rect 250 190 284 224
rect 430 190 464 224
rect 538 190 572 224
<< locali >>
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 581 493
rect 615 459 673 493
rect 707 459 765 493
rect 799 459 828 493
rect 78 417 112 459
rect 78 367 112 383
rect 234 417 300 425
rect 234 383 250 417
rect 284 383 300 417
rect 234 333 300 383
rect 422 417 456 459
rect 422 367 456 383
rect 526 417 560 459
rect 526 367 560 383
rect 596 417 662 425
rect 596 383 612 417
rect 646 383 662 417
rect 596 333 662 383
rect 698 417 732 459
rect 698 367 732 383
rect 70 307 104 333
rect 234 308 250 333
rect 70 224 104 273
rect 70 143 104 190
rect 148 299 250 308
rect 284 299 300 333
rect 148 274 300 299
rect 430 307 464 333
rect 148 137 214 274
rect 596 299 612 333
rect 646 299 662 333
rect 596 274 662 299
rect 250 224 320 240
rect 284 190 320 224
rect 250 174 320 190
rect 430 224 464 273
rect 430 143 464 190
rect 538 224 572 240
rect 538 174 572 190
rect 612 140 652 274
rect 78 93 112 109
rect 78 17 112 59
rect 148 103 164 137
rect 198 103 214 137
rect 148 93 214 103
rect 148 59 164 93
rect 198 59 214 93
rect 148 51 214 59
rect 250 93 284 109
rect 250 17 284 59
rect 526 93 560 109
rect 526 17 560 59
rect 596 93 662 140
rect 596 59 612 93
rect 646 59 662 93
rect 596 51 662 59
rect 698 93 732 109
rect 698 17 732 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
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
rect 70 273 104 307
rect 430 273 464 307
rect 538 190 572 224
rect 164 103 198 137
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
<< metal1 >>
rect 0 493 828 524
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 581 493
rect 615 459 673 493
rect 707 459 765 493
rect 799 459 828 493
rect 0 428 828 459
rect 58 307 476 313
rect 58 273 70 307
rect 104 273 430 307
rect 464 273 476 307
rect 58 267 476 273
rect 526 224 584 230
rect 526 190 538 224
rect 572 190 584 224
rect 526 143 584 190
rect 152 137 584 143
rect 152 103 164 137
rect 198 103 584 137
rect 152 97 584 103
rect 0 17 828 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
rect 0 -48 828 -17
<< labels >>
rlabel metal1 0 -48 828 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 828 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 828 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 828 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 70 143 104 333 0 A
port 5 nsew signal input
rlabel locali 250 174 320 240 0 B
port 6 nsew signal input
rlabel locali 612 51 652 425 0 X
port 7 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 0 828 176
string MASKHINTS_PSDM 0 247 828 476
string MASKHINTS_HVTP 0 236 828 476
string MASKHINTS_STDCELL 0 0 828 476
string FIXED_BBOX 0 0 828 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
