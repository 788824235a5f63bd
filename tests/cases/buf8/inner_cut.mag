magic
tech sky130A
magscale 1 2
timestamp 1797426666
<< checkpaint >>
rect -1260 -1308 2272 1784
<< nwell >>
rect 0 228 1012 514
<< pwell >>
rect 0 0 1012 228
<< scnmos >>
rect 92 47 122 151
rect 178 47 208 151
rect 298 47 328 151
rect 384 47 414 151
rect 470 47 500 151
rect 556 47 586 151
rect 642 47 672 151
rect 728 47 758 151
rect 814 47 844 151
rect 900 47 930 151
<< scpmoshvt >>
rect 92 273 122 429
rect 178 273 208 429
rect 298 273 328 429
rect 384 273 414 429
rect 470 273 500 429
rect 556 273 586 429
rect 642 273 672 429
rect 728 273 758 429
rect 814 273 844 429
rect 900 273 930 429
<< ndiff >>
rect 39 93 92 151
rect 39 59 47 93
rect 81 59 92 93
rect 39 47 92 59
rect 122 93 178 151
rect 122 59 133 93
rect 167 59 178 93
rect 122 47 178 59
rect 208 93 298 151
rect 208 59 219 93
rect 253 59 298 93
rect 208 47 298 59
rect 328 93 384 151
rect 328 59 339 93
rect 373 59 384 93
rect 328 47 384 59
rect 414 93 470 151
rect 414 59 425 93
rect 459 59 470 93
rect 414 47 470 59
rect 500 93 556 151
rect 500 59 511 93
rect 545 59 556 93
rect 500 47 556 59
rect 586 93 642 151
rect 586 59 597 93
rect 631 59 642 93
rect 586 47 642 59
rect 672 93 728 151
rect 672 59 683 93
rect 717 59 728 93
rect 672 47 728 59
rect 758 93 814 151
rect 758 59 769 93
rect 803 59 814 93
rect 758 47 814 59
rect 844 93 900 151
rect 844 59 855 93
rect 889 59 900 93
rect 844 47 900 59
rect 930 93 983 151
rect 930 59 941 93
rect 975 59 983 93
rect 930 47 983 59
<< pdiff >>
rect 39 417 92 429
rect 39 383 47 417
rect 81 383 92 417
rect 39 273 92 383
rect 122 417 178 429
rect 122 383 133 417
rect 167 383 178 417
rect 122 333 178 383
rect 122 299 133 333
rect 167 299 178 333
rect 122 273 178 299
rect 208 417 298 429
rect 208 383 219 417
rect 253 383 298 417
rect 208 273 298 383
rect 328 417 384 429
rect 328 383 339 417
rect 373 383 384 417
rect 328 333 384 383
rect 328 299 339 333
rect 373 299 384 333
rect 328 273 384 299
rect 414 417 470 429
rect 414 383 425 417
rect 459 383 470 417
rect 414 273 470 383
rect 500 417 556 429
rect 500 383 511 417
rect 545 383 556 417
rect 500 333 556 383
rect 500 299 511 333
rect 545 299 556 333
rect 500 273 556 299
rect 586 417 642 429
rect 586 383 597 417
rect 631 383 642 417
rect 586 273 642 383
rect 672 417 728 429
rect 672 383 683 417
rect 717 383 728 417
rect 672 333 728 383
rect 672 299 683 333
rect 717 299 728 333
rect 672 273 728 299
rect 758 417 814 429
rect 758 383 769 417
rect 803 383 814 417
rect 758 273 814 383
rect 844 417 900 429
rect 844 383 855 417
rect 889 383 900 417
rect 844 333 900 383
rect 844 299 855 333
rect 889 299 900 333
rect 844 273 900 299
rect 930 417 983 429
rect 930 383 941 417
rect 975 383 983 417
rect 930 273 983 383
<< ndiffc >>
rect 47 59 81 93
rect 133 59 167 93
rect 219 59 253 93
rect 339 59 373 93
rect 425 59 459 93
rect 511 59 545 93
rect 597 59 631 93
rect 683 59 717 93
rect 769 59 803 93
rect 855 59 889 93
rect 941 59 975 93
<< pdiffc >>
rect 47 383 81 417
rect 133 383 167 417
rect 133 299 167 333
rect 219 383 253 417
rect 339 383 373 417
rect 339 299 373 333
rect 425 383 459 417
rect 511 383 545 417
rect 511 299 545 333
rect 597 383 631 417
rect 683 383 717 417
rect 683 299 717 333
rect 769 383 803 417
rect 855 383 889 417
rect 855 299 889 333
rect 941 383 975 417
<< poly >>
rect 92 429 122 455
rect 178 429 208 455
rect 298 429 328 455
rect 384 429 414 455
rect 470 429 500 455
rect 556 429 586 455
rect 642 429 672 455
rect 728 429 758 455
rect 814 429 844 455
rect 900 429 930 455
rect 92 234 122 273
rect 178 234 208 273
rect 298 234 328 273
rect 384 234 414 273
rect 470 234 500 273
rect 556 234 586 273
rect 642 234 672 273
rect 728 234 758 273
rect 814 234 844 273
rect 900 234 930 273
rect 31 224 208 234
rect 31 190 47 224
rect 81 190 208 224
rect 31 180 208 190
rect 250 224 930 234
rect 250 190 266 224
rect 300 190 930 224
rect 250 180 930 190
rect 92 151 122 180
rect 178 151 208 180
rect 298 151 328 180
rect 384 151 414 180
rect 470 151 500 180
rect 556 151 586 180
rect 642 151 672 180
rect 728 151 758 180
rect 814 151 844 180
rect 900 151 930 180
rect 92 21 122 47
rect 178 21 208 47
rect 298 21 328 47
rect 384 21 414 47
rect 470 21 500 47
rect 556 21 586 47
rect 642 21 672 47
rect 728 21 758 47
rect 814 21 844 47
rect 900 21 930 47
<< polycont >>
rect 47 190 81 224
rect 266 190 300 224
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
rect 799 459 857 493
rect 891 459 949 493
rect 983 459 1012 493
rect 47 417 81 459
rect 47 367 81 383
rect 117 417 183 425
rect 117 383 133 417
rect 167 383 183 417
rect 117 367 183 383
rect 219 417 253 459
rect 219 367 253 383
rect 323 417 389 425
rect 323 383 339 417
rect 373 383 389 417
rect 323 367 389 383
rect 425 417 459 459
rect 425 367 459 383
rect 495 417 561 425
rect 495 383 511 417
rect 545 383 561 417
rect 495 367 561 383
rect 597 417 631 459
rect 597 367 631 383
rect 667 417 733 425
rect 667 383 683 417
rect 717 383 733 417
rect 667 367 733 383
rect 769 417 803 459
rect 769 367 803 383
rect 839 417 905 425
rect 839 383 855 417
rect 889 383 905 417
rect 839 367 905 383
rect 941 417 975 459
rect 941 367 975 383
rect 133 333 167 367
rect 33 224 81 240
rect 33 190 47 224
rect 33 174 81 190
rect 133 224 167 299
rect 339 333 373 367
rect 511 333 545 367
rect 373 299 511 308
rect 683 333 717 367
rect 545 299 683 308
rect 855 333 889 367
rect 717 299 855 308
rect 339 274 889 299
rect 266 224 300 240
rect 133 190 200 224
rect 236 190 266 224
rect 133 109 167 190
rect 266 174 300 190
rect 339 109 373 274
rect 511 109 545 274
rect 683 109 717 274
rect 855 109 889 274
rect 47 93 81 109
rect 47 17 81 59
rect 117 93 183 109
rect 117 59 133 93
rect 167 59 183 93
rect 117 51 183 59
rect 219 93 253 109
rect 219 17 253 59
rect 323 93 389 109
rect 323 59 339 93
rect 373 59 389 93
rect 323 51 389 59
rect 425 93 459 109
rect 425 17 459 59
rect 495 93 561 109
rect 495 59 511 93
rect 545 59 561 93
rect 495 51 561 59
rect 597 93 631 109
rect 597 17 631 59
rect 667 93 733 109
rect 667 59 683 93
rect 717 59 733 93
rect 667 51 733 59
rect 769 93 803 109
rect 769 17 803 59
rect 839 93 905 109
rect 839 59 855 93
rect 889 59 905 93
rect 839 51 905 59
rect 941 93 975 109
rect 941 17 975 59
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
rlabel locali 33 174 81 240 0 A
port 5 nsew signal input
rlabel locali 683 51 717 425 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1012 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 236 1012 476
string MASKHINTS_NSDM 0 0 1012 176
string MASKHINTS_PSDM 0 247 1012 476
string MASKHINTS_STDCELL 0 0 1012 476
<< end >>
