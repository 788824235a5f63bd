magic
tech sky130A
magscale 1 2
timestamp 1797448784
<< checkpaint >>
rect -1260 -1308 2640 1784
<< nwell >>
rect 0 228 1380 514
<< pwell >>
rect 0 0 1380 228
<< scnmos >>
rect 87 47 117 131
rect 183 47 213 131
rect 279 47 309 131
rect 505 47 535 131
rect 601 47 631 131
rect 697 47 727 131
rect 793 47 823 131
rect 1008 47 1038 151
rect 1094 47 1124 151
rect 1180 47 1210 151
<< scpmoshvt >>
rect 87 345 117 429
rect 183 345 213 429
rect 279 345 309 429
rect 505 345 535 429
rect 601 345 631 429
rect 697 345 727 429
rect 793 345 823 429
rect 1008 273 1038 429
rect 1094 273 1124 429
rect 1180 273 1210 429
<< ndiff >>
rect 27 93 87 131
rect 27 59 35 93
rect 69 59 87 93
rect 27 47 87 59
rect 117 93 183 131
rect 117 59 133 93
rect 167 59 183 93
rect 117 47 183 59
rect 213 47 279 131
rect 309 93 362 131
rect 309 59 320 93
rect 354 59 362 93
rect 309 47 362 59
rect 452 93 505 131
rect 452 59 460 93
rect 494 59 505 93
rect 452 47 505 59
rect 535 47 601 131
rect 631 93 697 131
rect 631 59 647 93
rect 681 59 697 93
rect 631 47 697 59
rect 727 47 793 131
rect 823 93 877 131
rect 823 59 835 93
rect 869 59 877 93
rect 823 47 877 59
rect 955 93 1008 151
rect 955 59 963 93
rect 997 59 1008 93
rect 955 47 1008 59
rect 1038 93 1094 151
rect 1038 59 1049 93
rect 1083 59 1094 93
rect 1038 47 1094 59
rect 1124 93 1180 151
rect 1124 59 1135 93
rect 1169 59 1180 93
rect 1124 47 1180 59
rect 1210 93 1263 151
rect 1210 59 1221 93
rect 1255 59 1263 93
rect 1210 47 1263 59
<< pdiff >>
rect 27 417 87 429
rect 27 383 35 417
rect 69 383 87 417
rect 27 345 87 383
rect 117 417 183 429
rect 117 383 133 417
rect 167 383 183 417
rect 117 345 183 383
rect 213 417 279 429
rect 213 383 229 417
rect 263 383 279 417
rect 213 345 279 383
rect 309 417 505 429
rect 309 383 320 417
rect 354 383 460 417
rect 494 383 505 417
rect 309 345 505 383
rect 535 417 601 429
rect 535 383 551 417
rect 585 383 601 417
rect 535 345 601 383
rect 631 345 697 429
rect 727 417 793 429
rect 727 383 743 417
rect 777 383 793 417
rect 727 345 793 383
rect 823 417 877 429
rect 823 383 835 417
rect 869 383 877 417
rect 823 345 877 383
rect 955 417 1008 429
rect 955 383 963 417
rect 997 383 1008 417
rect 955 273 1008 383
rect 1038 417 1094 429
rect 1038 383 1049 417
rect 1083 383 1094 417
rect 1038 273 1094 383
rect 1124 417 1180 429
rect 1124 383 1135 417
rect 1169 383 1180 417
rect 1124 273 1180 383
rect 1210 417 1263 429
rect 1210 383 1221 417
rect 1255 383 1263 417
rect 1210 273 1263 383
<< ndiffc >>
rect 35 59 69 93
rect 133 59 167 93
rect 320 59 354 93
rect 460 59 494 93
rect 647 59 681 93
rect 835 59 869 93
rect 963 59 997 93
rect 1049 59 1083 93
rect 1135 59 1169 93
rect 1221 59 1255 93
<< pdiffc >>
rect 35 383 69 417
rect 133 383 167 417
rect 229 383 263 417
rect 320 383 354 417
rect 460 383 494 417
rect 551 383 585 417
rect 743 383 777 417
rect 835 383 869 417
rect 963 383 997 417
rect 1049 383 1083 417
rect 1135 383 1169 417
rect 1221 383 1255 417
<< poly >>
rect 87 429 117 455
rect 183 429 213 455
rect 279 429 309 455
rect 505 429 535 455
rect 601 429 631 455
rect 697 429 727 455
rect 793 429 823 455
rect 1008 429 1038 455
rect 1094 429 1124 455
rect 1180 429 1210 455
rect 87 219 117 345
rect 183 219 213 345
rect 279 330 309 345
rect 505 330 535 345
rect 279 300 535 330
rect 505 219 535 300
rect 601 219 631 345
rect 697 330 727 345
rect 793 330 823 345
rect 697 300 823 330
rect 697 219 727 300
rect 1008 234 1038 273
rect 1094 234 1124 273
rect 1180 234 1210 273
rect 1008 224 1210 234
rect 75 203 129 219
rect 75 169 85 203
rect 119 169 129 203
rect 75 153 129 169
rect 171 203 225 219
rect 171 169 181 203
rect 215 169 225 203
rect 171 153 225 169
rect 267 203 321 219
rect 267 169 277 203
rect 311 169 321 203
rect 267 153 321 169
rect 493 203 547 219
rect 493 169 503 203
rect 537 169 547 203
rect 493 153 547 169
rect 589 203 643 219
rect 589 169 599 203
rect 633 169 643 203
rect 589 153 643 169
rect 685 203 739 219
rect 685 169 695 203
rect 729 169 739 203
rect 685 153 739 169
rect 781 203 835 219
rect 781 169 791 203
rect 825 169 835 203
rect 781 153 835 169
rect 1008 190 1092 224
rect 1126 190 1210 224
rect 1008 180 1210 190
rect 87 131 117 153
rect 183 131 213 153
rect 279 131 309 153
rect 505 131 535 153
rect 601 131 631 153
rect 697 131 727 153
rect 793 131 823 153
rect 1008 151 1038 180
rect 1094 151 1124 180
rect 1180 151 1210 180
rect 87 21 117 47
rect 183 21 213 47
rect 279 21 309 47
rect 505 21 535 47
rect 601 21 631 47
rect 697 21 727 47
rect 793 21 823 47
rect 1008 21 1038 47
rect 1094 21 1124 47
rect 1180 21 1210 47
<< polycont >>
rect 85 169 119 203
rect 181 169 215 203
rect 277 169 311 203
rect 503 169 537 203
rect 599 169 633 203
rect 695 169 729 203
rect 791 169 825 203
rect 1092 190 1126 224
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
rect 983 459 1041 493
rect 1075 459 1133 493
rect 1167 459 1225 493
rect 1259 459 1317 493
rect 1351 459 1380 493
rect 17 417 85 425
rect 17 383 35 417
rect 69 383 85 417
rect 17 375 85 383
rect 133 417 167 459
rect 17 101 51 375
rect 133 367 167 383
rect 213 417 279 425
rect 213 383 229 417
rect 263 383 279 417
rect 213 375 279 383
rect 320 417 354 459
rect 229 287 263 375
rect 320 367 354 383
rect 460 417 494 459
rect 460 367 494 383
rect 535 417 601 425
rect 535 383 551 417
rect 585 383 601 417
rect 535 375 601 383
rect 743 417 777 459
rect 551 287 585 375
rect 743 367 777 383
rect 819 417 893 425
rect 819 383 835 417
rect 869 383 893 417
rect 819 375 893 383
rect 859 373 893 375
rect 229 253 379 287
rect 85 203 119 219
rect 85 153 119 169
rect 181 203 215 219
rect 181 153 215 169
rect 277 203 311 219
rect 277 153 311 169
rect 345 123 379 253
rect 17 93 85 101
rect 17 59 35 93
rect 69 59 85 93
rect 17 51 85 59
rect 133 93 167 109
rect 133 17 167 59
rect 304 93 345 101
rect 304 59 320 93
rect 354 59 379 89
rect 304 51 379 59
rect 435 253 585 287
rect 963 417 997 459
rect 963 367 997 383
rect 1049 417 1083 459
rect 1049 367 1083 383
rect 1135 417 1169 459
rect 1135 367 1169 383
rect 1221 417 1255 459
rect 1221 367 1255 383
rect 435 123 469 253
rect 503 203 537 219
rect 503 153 537 169
rect 577 203 633 219
rect 577 169 599 203
rect 577 153 633 169
rect 695 153 729 169
rect 791 203 825 219
rect 791 153 825 169
rect 469 93 510 101
rect 435 59 460 89
rect 494 59 510 93
rect 435 51 510 59
rect 647 93 681 109
rect 859 101 893 339
rect 1092 224 1126 240
rect 1092 174 1126 190
rect 647 17 681 59
rect 819 93 893 101
rect 819 59 835 93
rect 869 59 893 93
rect 819 51 893 59
rect 963 93 997 109
rect 963 17 997 59
rect 1049 93 1083 109
rect 1049 17 1083 59
rect 1135 93 1169 109
rect 1135 17 1169 59
rect 1221 93 1255 109
rect 1221 17 1255 59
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
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1380 17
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
rect 1041 459 1075 493
rect 1133 459 1167 493
rect 1225 459 1259 493
rect 1317 459 1351 493
rect 85 169 119 203
rect 181 169 215 203
rect 277 169 311 203
rect 345 93 379 123
rect 345 89 354 93
rect 354 89 379 93
rect 859 339 893 373
rect 695 203 729 219
rect 695 185 729 203
rect 791 169 825 203
rect 435 93 469 123
rect 435 89 460 93
rect 460 89 469 93
rect 1092 190 1126 224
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
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
<< metal1 >>
rect 0 493 1380 524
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
rect 983 459 1041 493
rect 1075 459 1133 493
rect 1167 459 1225 493
rect 1259 459 1317 493
rect 1351 459 1380 493
rect 0 428 1380 459
rect 847 373 905 379
rect 847 370 859 373
rect 184 342 859 370
rect 184 209 212 342
rect 847 339 859 342
rect 893 339 905 373
rect 847 333 905 339
rect 280 246 1138 274
rect 280 209 308 246
rect 683 219 741 246
rect 73 203 131 209
rect 73 169 85 203
rect 119 169 131 203
rect 73 163 131 169
rect 169 203 227 209
rect 169 169 181 203
rect 215 169 227 203
rect 169 163 227 169
rect 265 203 323 209
rect 265 169 277 203
rect 311 169 323 203
rect 683 185 695 219
rect 729 185 741 219
rect 1080 224 1138 246
rect 683 179 741 185
rect 779 203 837 209
rect 265 163 323 169
rect 779 169 791 203
rect 825 169 837 203
rect 1080 190 1092 224
rect 1126 190 1138 224
rect 1080 184 1138 190
rect 779 163 837 169
rect 88 120 116 163
rect 333 123 391 129
rect 333 120 345 123
rect 88 92 345 120
rect 333 89 345 92
rect 379 89 391 123
rect 333 83 391 89
rect 423 123 481 129
rect 423 89 435 123
rect 469 120 481 123
rect 794 120 822 163
rect 469 92 822 120
rect 469 89 481 92
rect 423 83 481 89
rect 0 17 1380 48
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
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1380 17
rect 0 -48 1380 -17
<< labels >>
rlabel metal1 0 -48 1380 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 1380 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 1380 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 1380 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 503 153 537 219 0 RESET_B
port 5 nsew signal input
rlabel locali 577 153 633 219 0 D
port 6 nsew signal input
rlabel locali 695 153 729 185 0 CLK
port 7 nsew signal input
rlabel locali 17 51 51 425 0 Q
port 8 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 0 1380 176
string MASKHINTS_PSDM 0 247 1380 476
string MASKHINTS_HVTP 0 236 1380 476
string MASKHINTS_STDCELL 0 0 1380 476
string FIXED_BBOX 0 0 1380 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
