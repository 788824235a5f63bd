magic
tech sky130A
magscale 1 2
timestamp 1797430664
<< checkpaint >>
rect -1260 -1308 2548 1784
<< nwell >>
rect 0 228 1288 514
<< pwell >>
rect 0 0 1288 228
<< scnmos >>
rect 123 47 253 131
rect 813 47 843 131
rect 899 47 929 131
rect 1109 47 1139 131
<< scpmoshvt >>
rect 123 345 253 429
rect 813 345 843 429
rect 899 345 929 429
rect 1109 273 1139 429
<< ndiff >>
rect 70 93 123 131
rect 70 59 78 93
rect 112 59 123 93
rect 70 47 123 59
rect 253 93 306 131
rect 253 59 264 93
rect 298 59 306 93
rect 253 47 306 59
rect 760 93 813 131
rect 760 59 768 93
rect 802 59 813 93
rect 760 47 813 59
rect 843 47 899 131
rect 929 93 982 131
rect 929 59 940 93
rect 974 59 982 93
rect 929 47 982 59
rect 1056 93 1109 131
rect 1056 59 1064 93
rect 1098 59 1109 93
rect 1056 47 1109 59
rect 1139 93 1192 131
rect 1139 59 1150 93
rect 1184 59 1192 93
rect 1139 47 1192 59
<< pdiff >>
rect 70 417 123 429
rect 70 383 78 417
rect 112 383 123 417
rect 70 345 123 383
rect 253 417 306 429
rect 253 383 264 417
rect 298 383 306 417
rect 253 345 306 383
rect 760 417 813 429
rect 760 383 768 417
rect 802 383 813 417
rect 760 345 813 383
rect 843 417 899 429
rect 843 383 854 417
rect 888 383 899 417
rect 843 345 899 383
rect 929 417 982 429
rect 929 383 940 417
rect 974 383 982 417
rect 929 345 982 383
rect 1056 417 1109 429
rect 1056 383 1064 417
rect 1098 383 1109 417
rect 1056 273 1109 383
rect 1139 417 1192 429
rect 1139 383 1150 417
rect 1184 383 1192 417
rect 1139 273 1192 383
<< ndiffc >>
rect 78 59 112 93
rect 264 59 298 93
rect 768 59 802 93
rect 940 59 974 93
rect 1064 59 1098 93
rect 1150 59 1184 93
<< pdiffc >>
rect 78 383 112 417
rect 264 383 298 417
rect 768 383 802 417
rect 854 383 888 417
rect 940 383 974 417
rect 1064 383 1098 417
rect 1150 383 1184 417
<< poly >>
rect 123 429 253 455
rect 813 429 843 455
rect 899 429 929 455
rect 1109 429 1139 455
rect 123 234 253 345
rect 813 234 843 345
rect 54 224 253 234
rect 54 190 70 224
rect 104 190 253 224
rect 54 180 253 190
rect 744 224 843 234
rect 744 190 760 224
rect 794 190 843 224
rect 744 180 843 190
rect 123 131 253 180
rect 813 131 843 180
rect 899 308 929 345
rect 899 298 998 308
rect 899 264 948 298
rect 982 264 998 298
rect 899 254 998 264
rect 899 131 929 254
rect 1109 213 1139 273
rect 1040 203 1139 213
rect 1040 169 1056 203
rect 1090 169 1139 203
rect 1040 159 1139 169
rect 1109 131 1139 159
rect 123 21 253 47
rect 813 21 843 47
rect 899 21 929 47
rect 1109 21 1139 47
<< polycont >>
rect 70 190 104 224
rect 760 190 794 224
rect 948 264 982 298
rect 1056 169 1090 203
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
rect 1259 459 1288 493
rect 78 417 112 459
rect 78 367 112 383
rect 248 417 314 425
rect 248 383 264 417
rect 298 383 314 417
rect 248 375 314 383
rect 768 417 802 459
rect 70 298 104 333
rect 70 224 104 264
rect 70 143 104 190
rect 264 224 298 375
rect 768 367 802 383
rect 838 417 904 425
rect 838 383 854 417
rect 888 383 904 417
rect 838 375 904 383
rect 940 417 974 459
rect 760 224 794 240
rect 264 190 760 224
rect 78 93 112 109
rect 264 101 298 190
rect 760 174 794 190
rect 854 187 888 375
rect 940 367 974 383
rect 1064 417 1098 459
rect 1064 367 1098 383
rect 1134 417 1200 425
rect 1134 383 1150 417
rect 1184 383 1200 417
rect 1134 375 1200 383
rect 1150 323 1184 375
rect 948 298 982 314
rect 1105 289 1184 323
rect 948 248 982 264
rect 1056 203 1090 219
rect 940 187 1056 203
rect 854 169 1056 187
rect 854 153 974 169
rect 1056 153 1090 169
rect 78 17 112 59
rect 248 93 314 101
rect 248 59 264 93
rect 298 59 314 93
rect 248 51 314 59
rect 768 93 802 109
rect 940 101 974 153
rect 768 17 802 59
rect 924 93 990 101
rect 924 59 940 93
rect 974 59 990 93
rect 924 51 990 59
rect 1064 93 1098 109
rect 1150 101 1184 289
rect 1064 17 1098 59
rect 1134 93 1200 101
rect 1134 59 1150 93
rect 1184 59 1200 93
rect 1134 51 1200 59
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
rect 1259 -17 1288 17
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
rect 70 264 104 298
rect 948 264 982 298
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
<< metal1 >>
rect 0 493 1288 524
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
rect 1259 459 1288 493
rect 0 428 1288 459
rect 58 298 116 304
rect 58 264 70 298
rect 104 295 116 298
rect 936 298 994 304
rect 936 295 948 298
rect 104 267 948 295
rect 104 264 116 267
rect 58 258 116 264
rect 936 264 948 267
rect 982 264 994 298
rect 936 258 994 264
rect 0 17 1288 48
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
rect 1259 -17 1288 17
rect 0 -48 1288 -17
<< labels >>
rlabel metal1 0 -48 1288 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 1288 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 1288 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 1288 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 70 240 104 333 0 CLK
port 5 nsew signal input
rlabel locali 1105 289 1184 323 0 P
port 6 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 0 1288 176
string MASKHINTS_PSDM 0 247 1288 476
string MASKHINTS_HVTP 0 236 1288 476
string MASKHINTS_STDCELL 0 0 1288 476
string FIXED_BBOX 0 0 1288 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
