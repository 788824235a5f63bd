magic
tech sky130A
magscale 1 2
timestamp 1797425631
<< checkpaint >>
rect -1260 -1308 2088 1784
<< nwell >>
rect 0 228 828 514
<< pwell >>
rect 0 0 828 228
<< scnmos >>
rect 98 47 128 151
rect 184 47 214 151
rect 270 47 300 151
rect 356 47 386 151
rect 442 47 472 151
rect 528 47 558 151
rect 614 47 644 151
rect 700 47 730 151
<< scpmoshvt >>
rect 98 273 128 429
rect 184 273 214 429
rect 270 273 300 429
rect 356 273 386 429
rect 442 273 472 429
rect 528 273 558 429
rect 614 273 644 429
rect 700 273 730 429
<< ndiff >>
rect 45 93 98 151
rect 45 59 53 93
rect 87 59 98 93
rect 45 47 98 59
rect 128 93 184 151
rect 128 59 139 93
rect 173 59 184 93
rect 128 47 184 59
rect 214 93 270 151
rect 214 59 225 93
rect 259 59 270 93
rect 214 47 270 59
rect 300 93 356 151
rect 300 59 311 93
rect 345 59 356 93
rect 300 47 356 59
rect 386 93 442 151
rect 386 59 397 93
rect 431 59 442 93
rect 386 47 442 59
rect 472 93 528 151
rect 472 59 483 93
rect 517 59 528 93
rect 472 47 528 59
rect 558 93 614 151
rect 558 59 569 93
rect 603 59 614 93
rect 558 47 614 59
rect 644 93 700 151
rect 644 59 655 93
rect 689 59 700 93
rect 644 47 700 59
rect 730 93 783 151
rect 730 59 741 93
rect 775 59 783 93
rect 730 47 783 59
<< pdiff >>
rect 45 417 98 429
rect 45 383 53 417
rect 87 383 98 417
rect 45 273 98 383
rect 128 417 184 429
rect 128 383 139 417
rect 173 383 184 417
rect 128 333 184 383
rect 128 299 139 333
rect 173 299 184 333
rect 128 273 184 299
rect 214 417 270 429
rect 214 383 225 417
rect 259 383 270 417
rect 214 273 270 383
rect 300 417 356 429
rect 300 383 311 417
rect 345 383 356 417
rect 300 333 356 383
rect 300 299 311 333
rect 345 299 356 333
rect 300 273 356 299
rect 386 417 442 429
rect 386 383 397 417
rect 431 383 442 417
rect 386 273 442 383
rect 472 417 528 429
rect 472 383 483 417
rect 517 383 528 417
rect 472 333 528 383
rect 472 299 483 333
rect 517 299 528 333
rect 472 273 528 299
rect 558 417 614 429
rect 558 383 569 417
rect 603 383 614 417
rect 558 273 614 383
rect 644 417 700 429
rect 644 383 655 417
rect 689 383 700 417
rect 644 333 700 383
rect 644 299 655 333
rect 689 299 700 333
rect 644 273 700 299
rect 730 417 783 429
rect 730 383 741 417
rect 775 383 783 417
rect 730 273 783 383
<< ndiffc >>
rect 53 59 87 93
rect 139 59 173 93
rect 225 59 259 93
rect 311 59 345 93
rect 397 59 431 93
rect 483 59 517 93
rect 569 59 603 93
rect 655 59 689 93
rect 741 59 775 93
<< pdiffc >>
rect 53 383 87 417
rect 139 383 173 417
rect 139 299 173 333
rect 225 383 259 417
rect 311 383 345 417
rect 311 299 345 333
rect 397 383 431 417
rect 483 383 517 417
rect 483 299 517 333
rect 569 383 603 417
rect 655 383 689 417
rect 655 299 689 333
rect 741 383 775 417
<< poly >>
rect 98 429 128 455
rect 184 429 214 455
rect 270 429 300 455
rect 356 429 386 455
rect 442 429 472 455
rect 528 429 558 455
rect 614 429 644 455
rect 700 429 730 455
rect 98 234 128 273
rect 184 234 214 273
rect 270 234 300 273
rect 356 234 386 273
rect 442 234 472 273
rect 528 234 558 273
rect 614 234 644 273
rect 700 234 730 273
rect 37 224 730 234
rect 37 190 53 224
rect 87 190 730 224
rect 37 180 730 190
rect 98 151 128 180
rect 184 151 214 180
rect 270 151 300 180
rect 356 151 386 180
rect 442 151 472 180
rect 528 151 558 180
rect 614 151 644 180
rect 700 151 730 180
rect 98 21 128 47
rect 184 21 214 47
rect 270 21 300 47
rect 356 21 386 47
rect 442 21 472 47
rect 528 21 558 47
rect 614 21 644 47
rect 700 21 730 47
<< polycont >>
rect 53 190 87 224
<< locali >>
rect 105 174 125 240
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
rect 53 417 87 459
rect 53 367 87 383
rect 123 417 189 425
rect 123 383 139 417
rect 173 383 189 417
rect 123 367 189 383
rect 225 417 259 459
rect 225 367 259 383
rect 295 417 361 425
rect 295 383 311 417
rect 345 383 361 417
rect 295 367 361 383
rect 397 417 431 459
rect 397 367 431 383
rect 467 417 533 425
rect 467 383 483 417
rect 517 383 533 417
rect 467 367 533 383
rect 569 417 603 459
rect 569 367 603 383
rect 639 417 705 425
rect 639 383 655 417
rect 689 383 705 417
rect 639 367 705 383
rect 741 417 775 459
rect 741 367 775 383
rect 139 333 173 367
rect 311 333 345 367
rect 173 299 311 308
rect 483 333 517 367
rect 345 299 483 308
rect 655 333 689 367
rect 517 299 655 308
rect 139 274 689 299
rect 53 224 105 240
rect 87 190 105 224
rect 53 174 105 190
rect 139 109 173 274
rect 311 109 345 274
rect 483 109 517 274
rect 655 109 689 274
rect 53 93 87 109
rect 53 17 87 59
rect 123 93 189 109
rect 123 59 139 93
rect 173 59 189 93
rect 123 51 189 59
rect 225 93 259 109
rect 225 17 259 59
rect 295 93 361 109
rect 295 59 311 93
rect 345 59 361 93
rect 295 51 361 59
rect 397 93 431 109
rect 397 17 431 59
rect 467 93 533 109
rect 467 59 483 93
rect 517 59 533 93
rect 467 51 533 59
rect 569 93 603 109
rect 569 17 603 59
rect 639 93 705 109
rect 639 59 655 93
rect 689 59 705 93
rect 639 51 705 59
rect 741 93 775 109
rect 741 17 775 59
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
rlabel locali 53 174 105 240 0 A
port 5 nsew signal input
rlabel locali 139 51 173 425 0 Y
port 6 nsew signal output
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
