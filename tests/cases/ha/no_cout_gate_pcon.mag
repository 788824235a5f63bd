magic
tech sky130A
magscale 1 2
timestamp 1797426625
<< checkpaint >>
rect -1260 -1308 2272 1784
<< nwell >>
rect 0 228 1012 514
<< pwell >>
rect 0 0 1012 228
<< scnmos >>
rect 80 47 110 151
rect 270 47 300 151
rect 378 47 408 151
rect 486 47 516 151
rect 594 47 624 151
rect 702 47 732 151
rect 892 47 922 151
<< scpmoshvt >>
rect 80 273 110 429
rect 270 273 300 429
rect 378 273 408 429
rect 486 273 516 429
rect 594 273 624 429
rect 702 273 732 429
rect 892 273 922 429
<< ndiff >>
rect 27 101 80 151
rect 27 67 35 101
rect 69 67 80 101
rect 27 47 80 67
rect 110 93 163 151
rect 110 59 121 93
rect 155 59 163 93
rect 110 47 163 59
rect 217 101 270 151
rect 217 67 225 101
rect 259 67 270 101
rect 217 47 270 67
rect 300 101 378 151
rect 300 67 322 101
rect 356 67 378 101
rect 300 47 378 67
rect 408 101 486 151
rect 408 67 430 101
rect 464 67 486 101
rect 408 47 486 67
rect 516 93 594 151
rect 516 59 538 93
rect 572 59 594 93
rect 516 47 594 59
rect 624 47 702 151
rect 732 101 785 151
rect 732 67 743 101
rect 777 67 785 101
rect 732 47 785 67
rect 839 93 892 151
rect 839 59 847 93
rect 881 59 892 93
rect 839 47 892 59
rect 922 101 975 151
rect 922 67 933 101
rect 967 67 975 101
rect 922 47 975 67
<< pdiff >>
rect 27 417 80 429
rect 27 383 35 417
rect 69 383 80 417
rect 27 273 80 383
rect 110 417 270 429
rect 110 383 225 417
rect 259 383 270 417
rect 110 273 270 383
rect 300 273 378 429
rect 408 417 486 429
rect 408 383 430 417
rect 464 383 486 417
rect 408 273 486 383
rect 516 417 594 429
rect 516 383 538 417
rect 572 383 594 417
rect 516 273 594 383
rect 624 417 702 429
rect 624 383 646 417
rect 680 383 702 417
rect 624 273 702 383
rect 732 417 892 429
rect 732 383 743 417
rect 777 383 892 417
rect 732 273 892 383
rect 922 417 975 429
rect 922 383 933 417
rect 967 383 975 417
rect 922 273 975 383
<< ndiffc >>
rect 35 67 69 101
rect 121 59 155 93
rect 225 67 259 101
rect 322 67 356 101
rect 430 67 464 101
rect 538 59 572 93
rect 743 67 777 101
rect 847 59 881 93
rect 933 67 967 101
<< pdiffc >>
rect 35 383 69 417
rect 225 383 259 417
rect 430 383 464 417
rect 538 383 572 417
rect 646 383 680 417
rect 743 383 777 417
rect 933 383 967 417
<< poly >>
rect 865 190 899 224
rect 80 429 110 455
rect 270 429 300 455
rect 378 429 408 455
rect 486 429 516 455
rect 594 429 624 455
rect 702 429 732 455
rect 892 429 922 455
rect 80 240 110 273
rect 80 224 147 240
rect 270 234 300 273
rect 378 234 408 273
rect 486 234 516 273
rect 594 234 624 273
rect 702 234 732 273
rect 892 240 922 273
rect 80 190 103 224
rect 137 190 147 224
rect 80 174 147 190
rect 238 224 304 234
rect 238 190 254 224
rect 288 190 304 224
rect 238 180 304 190
rect 374 224 440 234
rect 374 190 390 224
rect 424 190 440 224
rect 374 180 440 190
rect 482 224 548 234
rect 482 190 498 224
rect 532 190 548 224
rect 482 180 548 190
rect 590 224 656 234
rect 590 190 606 224
rect 640 190 656 224
rect 590 180 656 190
rect 698 224 764 234
rect 698 190 714 224
rect 748 190 764 224
rect 698 180 764 190
rect 855 224 922 240
rect 855 190 865 224
rect 899 190 922 224
rect 80 151 110 174
rect 270 151 300 180
rect 378 151 408 180
rect 486 151 516 180
rect 594 151 624 180
rect 702 151 732 180
rect 855 174 922 190
rect 892 151 922 174
rect 80 21 110 47
rect 270 21 300 47
rect 378 21 408 47
rect 486 21 516 47
rect 594 21 624 47
rect 702 21 732 47
rect 892 21 922 47
<< polycont >>
rect 103 190 137 224
rect 254 190 288 224
rect 390 190 424 224
rect 498 190 532 224
rect 606 190 640 224
rect 714 190 748 224
<< locali >>
rect 865 190 899 224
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
rect 891 459 949 493
rect 983 459 1012 493
rect 19 417 85 425
rect 19 383 35 417
rect 69 383 85 417
rect 19 375 85 383
rect 225 417 259 459
rect 35 139 69 375
rect 225 367 259 383
rect 414 417 480 425
rect 414 383 430 417
rect 464 383 480 417
rect 414 375 480 383
rect 538 417 572 459
rect 430 333 464 375
rect 538 367 572 383
rect 630 417 696 425
rect 630 383 646 417
rect 680 383 696 417
rect 630 375 696 383
rect 743 417 777 459
rect 646 333 680 375
rect 743 367 777 383
rect 917 417 983 425
rect 917 383 933 417
rect 967 383 983 417
rect 917 375 983 383
rect 103 299 464 333
rect 498 299 899 333
rect 103 224 137 299
rect 234 224 288 265
rect 103 173 137 190
rect 254 174 288 190
rect 32 101 69 139
rect 32 100 35 101
rect 35 51 69 67
rect 121 93 155 109
rect 121 17 155 59
rect 225 101 259 103
rect 225 51 259 67
rect 322 101 356 299
rect 390 224 424 240
rect 390 174 424 190
rect 498 224 532 299
rect 498 174 532 190
rect 606 224 650 265
rect 714 224 748 240
rect 606 174 640 190
rect 714 174 748 190
rect 865 224 899 299
rect 865 173 899 190
rect 933 139 967 375
rect 322 51 356 67
rect 457 103 464 137
rect 423 101 464 103
rect 423 67 430 101
rect 423 51 464 67
rect 538 93 572 109
rect 538 17 572 59
rect 743 101 777 103
rect 743 51 777 67
rect 847 93 881 109
rect 917 101 967 139
rect 917 100 933 101
rect 847 17 881 59
rect 933 51 967 67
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
rect 891 -17 949 17
rect 983 -17 1012 17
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
rect 949 459 983 493
rect 254 190 288 224
rect 225 103 259 137
rect 390 190 424 224
rect 498 190 532 224
rect 606 190 640 224
rect 714 190 748 224
rect 423 103 457 137
rect 743 103 777 137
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
rect 949 -17 983 17
<< metal1 >>
rect 0 493 1012 524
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
rect 891 459 949 493
rect 983 459 1012 493
rect 0 428 1012 459
rect 257 356 745 384
rect 257 230 285 356
rect 393 276 637 304
rect 393 230 421 276
rect 609 230 637 276
rect 717 230 745 356
rect 242 224 300 230
rect 242 190 254 224
rect 288 190 300 224
rect 242 184 300 190
rect 378 224 436 230
rect 378 190 390 224
rect 424 190 436 224
rect 378 184 436 190
rect 486 224 544 230
rect 486 190 498 224
rect 532 190 544 224
rect 486 184 544 190
rect 594 224 652 230
rect 594 190 606 224
rect 640 190 652 224
rect 594 184 652 190
rect 702 224 760 230
rect 702 190 714 224
rect 748 190 760 224
rect 702 184 760 190
rect 213 137 271 143
rect 213 103 225 137
rect 259 134 271 137
rect 411 137 469 143
rect 411 134 423 137
rect 259 106 423 134
rect 259 103 271 106
rect 213 97 271 103
rect 411 103 423 106
rect 457 103 469 137
rect 501 134 529 184
rect 731 137 789 143
rect 731 134 743 137
rect 501 106 743 134
rect 411 97 469 103
rect 731 103 743 106
rect 777 103 789 137
rect 731 97 789 103
rect 0 17 1012 48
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
rect 891 -17 949 17
rect 983 -17 1012 17
rect 0 -48 1012 -17
<< labels >>
rlabel metal1 0 -48 1012 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 1012 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 1012 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 1012 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 234 224 288 265 0 B
port 5 nsew signal input
rlabel locali 606 224 650 265 0 A
port 6 nsew signal input
rlabel locali 32 100 69 139 0 SUM
port 7 nsew signal output
rlabel locali 917 100 967 139 0 COUT
port 8 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 0 1012 176
string MASKHINTS_PSDM 0 247 1012 476
string MASKHINTS_HVTP 0 236 1012 476
string MASKHINTS_STDCELL 0 0 1012 476
string FIXED_BBOX 0 0 1012 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
