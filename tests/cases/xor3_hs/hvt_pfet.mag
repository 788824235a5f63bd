magic
tech sky130A
magscale 1 2
timestamp 1797446240
<< checkpaint >>
rect -1260 -1308 3468 1784
<< nwell >>
rect 0 228 2208 514
<< pwell >>
rect 0 0 2208 228
<< scnmos >>
rect 130 47 160 131
rect 418 47 448 131
rect 706 47 736 131
rect 966 47 996 131
rect 1156 47 1186 131
rect 1444 47 1474 131
rect 1732 47 1762 131
rect 1992 47 2022 131
<< scpmoshvt >>
rect 332 272 362 402
rect 620 272 650 402
rect 706 272 736 402
rect 966 272 996 402
rect 1358 272 1388 402
rect 1646 272 1676 402
rect 1732 272 1762 402
rect 1992 272 2022 402
<< ndiff >>
rect 80 105 130 131
rect 77 93 130 105
rect 77 59 85 93
rect 119 59 130 93
rect 77 47 130 59
rect 160 105 210 131
rect 368 105 418 131
rect 160 93 418 105
rect 160 59 373 93
rect 407 59 418 93
rect 160 47 418 59
rect 448 105 498 131
rect 656 105 706 131
rect 448 93 706 105
rect 448 59 661 93
rect 695 59 706 93
rect 448 47 706 59
rect 736 105 786 131
rect 916 105 966 131
rect 736 93 966 105
rect 736 59 834 93
rect 868 59 966 93
rect 736 47 966 59
rect 996 105 1046 131
rect 1106 105 1156 131
rect 996 93 1049 105
rect 996 59 1007 93
rect 1041 59 1049 93
rect 996 47 1049 59
rect 1103 93 1156 105
rect 1103 59 1111 93
rect 1145 59 1156 93
rect 1103 47 1156 59
rect 1186 105 1236 131
rect 1394 105 1444 131
rect 1186 93 1444 105
rect 1186 59 1399 93
rect 1433 59 1444 93
rect 1186 47 1444 59
rect 1474 105 1524 131
rect 1682 105 1732 131
rect 1474 93 1732 105
rect 1474 59 1687 93
rect 1721 59 1732 93
rect 1474 47 1732 59
rect 1762 105 1812 131
rect 1942 105 1992 131
rect 1762 93 1992 105
rect 1762 59 1860 93
rect 1894 59 1992 93
rect 1762 47 1992 59
rect 2022 105 2072 131
rect 2022 93 2075 105
rect 2022 59 2033 93
rect 2067 59 2075 93
rect 2022 47 2075 59
<< pdiff >>
rect 77 390 332 402
rect 77 356 85 390
rect 119 356 332 390
rect 77 344 332 356
rect 282 272 332 344
rect 362 390 620 402
rect 362 356 373 390
rect 407 356 620 390
rect 362 344 620 356
rect 362 272 412 344
rect 570 272 620 344
rect 650 390 706 402
rect 650 356 661 390
rect 695 356 706 390
rect 650 272 706 356
rect 736 390 966 402
rect 736 356 834 390
rect 868 356 966 390
rect 736 344 966 356
rect 736 272 786 344
rect 916 272 966 344
rect 996 390 1049 402
rect 996 356 1007 390
rect 1041 356 1049 390
rect 996 344 1049 356
rect 1103 390 1358 402
rect 1103 356 1111 390
rect 1145 356 1358 390
rect 1103 344 1358 356
rect 996 272 1046 344
rect 1308 272 1358 344
rect 1388 390 1646 402
rect 1388 356 1399 390
rect 1433 356 1646 390
rect 1388 344 1646 356
rect 1388 272 1438 344
rect 1596 272 1646 344
rect 1676 390 1732 402
rect 1676 356 1687 390
rect 1721 356 1732 390
rect 1676 272 1732 356
rect 1762 390 1992 402
rect 1762 356 1860 390
rect 1894 356 1992 390
rect 1762 344 1992 356
rect 1762 272 1812 344
rect 1942 272 1992 344
rect 2022 390 2075 402
rect 2022 356 2033 390
rect 2067 356 2075 390
rect 2022 344 2075 356
rect 2022 272 2072 344
<< ndiffc >>
rect 85 59 119 93
rect 373 59 407 93
rect 661 59 695 93
rect 834 59 868 93
rect 1007 59 1041 93
rect 1111 59 1145 93
rect 1399 59 1433 93
rect 1687 59 1721 93
rect 1860 59 1894 93
rect 2033 59 2067 93
<< pdiffc >>
rect 85 356 119 390
rect 373 356 407 390
rect 661 356 695 390
rect 834 356 868 390
rect 1007 356 1041 390
rect 1111 356 1145 390
rect 1399 356 1433 390
rect 1687 356 1721 390
rect 1860 356 1894 390
rect 2033 356 2067 390
<< poly >>
rect 332 402 362 428
rect 620 402 650 428
rect 706 402 736 428
rect 966 402 996 428
rect 1358 402 1388 428
rect 1646 402 1676 428
rect 1732 402 1762 428
rect 1992 402 2022 428
rect 332 234 362 272
rect 620 234 650 272
rect 130 224 219 234
rect 130 190 169 224
rect 203 190 219 224
rect 130 180 219 190
rect 273 224 362 234
rect 273 190 289 224
rect 323 190 362 224
rect 273 180 362 190
rect 418 224 507 234
rect 418 190 457 224
rect 491 190 507 224
rect 418 180 507 190
rect 561 224 650 234
rect 561 190 577 224
rect 611 190 650 224
rect 561 180 650 190
rect 706 234 736 272
rect 966 234 996 272
rect 1358 234 1388 272
rect 1646 234 1676 272
rect 706 224 814 234
rect 706 190 764 224
rect 798 190 814 224
rect 706 180 814 190
rect 888 224 996 234
rect 888 190 904 224
rect 938 190 996 224
rect 888 180 996 190
rect 130 131 160 180
rect 418 131 448 180
rect 706 131 736 180
rect 966 131 996 180
rect 1156 224 1245 234
rect 1156 190 1195 224
rect 1229 190 1245 224
rect 1156 180 1245 190
rect 1299 224 1388 234
rect 1299 190 1315 224
rect 1349 190 1388 224
rect 1299 180 1388 190
rect 1444 224 1533 234
rect 1444 190 1483 224
rect 1517 190 1533 224
rect 1444 180 1533 190
rect 1587 224 1676 234
rect 1587 190 1603 224
rect 1637 190 1676 224
rect 1587 180 1676 190
rect 1732 234 1762 272
rect 1992 234 2022 272
rect 1732 224 1840 234
rect 1732 190 1790 224
rect 1824 190 1840 224
rect 1732 180 1840 190
rect 1914 224 2022 234
rect 1914 190 1930 224
rect 1964 190 2022 224
rect 1914 180 2022 190
rect 1156 131 1186 180
rect 1444 131 1474 180
rect 1732 131 1762 180
rect 1992 131 2022 180
rect 130 21 160 47
rect 418 21 448 47
rect 706 21 736 47
rect 966 21 996 47
rect 1156 21 1186 47
rect 1444 21 1474 47
rect 1732 21 1762 47
rect 1992 21 2022 47
<< polycont >>
rect 169 190 203 224
rect 289 190 323 224
rect 457 190 491 224
rect 577 190 611 224
rect 764 190 798 224
rect 904 190 938 224
rect 1195 190 1229 224
rect 1315 190 1349 224
rect 1483 190 1517 224
rect 1603 190 1637 224
rect 1790 190 1824 224
rect 1930 190 1964 224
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
rect 1351 459 1409 493
rect 1443 459 1501 493
rect 1535 459 1593 493
rect 1627 459 1685 493
rect 1719 459 1777 493
rect 1811 459 1869 493
rect 1903 459 1961 493
rect 1995 459 2053 493
rect 2087 459 2145 493
rect 2179 459 2208 493
rect 69 390 135 425
rect 69 356 85 390
rect 119 356 135 390
rect 69 150 135 356
rect 357 390 423 425
rect 357 338 373 390
rect 407 338 423 390
rect 169 224 203 264
rect 169 174 203 190
rect 289 224 323 240
rect 289 174 323 190
rect 69 116 85 150
rect 119 116 135 150
rect 69 93 135 116
rect 69 59 85 93
rect 119 59 135 93
rect 69 51 135 59
rect 357 93 423 338
rect 645 390 711 425
rect 645 356 661 390
rect 695 356 711 390
rect 457 224 491 240
rect 457 174 491 190
rect 577 224 611 264
rect 577 174 611 190
rect 357 59 373 93
rect 407 59 423 93
rect 357 51 423 59
rect 645 93 711 356
rect 834 390 868 459
rect 834 340 868 356
rect 991 390 1057 425
rect 991 356 1007 390
rect 1041 356 1057 390
rect 764 224 798 240
rect 764 150 798 190
rect 904 224 938 333
rect 904 143 938 190
rect 991 298 1057 356
rect 991 264 1007 298
rect 1041 264 1057 298
rect 645 59 661 93
rect 695 59 711 93
rect 645 51 711 59
rect 834 93 868 109
rect 834 17 868 59
rect 991 93 1057 264
rect 991 59 1007 93
rect 1041 59 1057 93
rect 991 51 1057 59
rect 1095 390 1161 425
rect 1095 338 1111 390
rect 1145 338 1161 390
rect 1095 150 1161 338
rect 1383 390 1449 425
rect 1383 356 1399 390
rect 1433 356 1449 390
rect 1195 224 1229 264
rect 1195 174 1229 190
rect 1315 224 1349 240
rect 1315 174 1349 190
rect 1095 116 1111 150
rect 1145 116 1161 150
rect 1095 93 1161 116
rect 1095 59 1111 93
rect 1145 59 1161 93
rect 1095 51 1161 59
rect 1383 93 1449 356
rect 1671 390 1737 425
rect 1671 356 1687 390
rect 1721 356 1737 390
rect 1483 224 1517 240
rect 1483 174 1517 190
rect 1603 224 1637 264
rect 1603 174 1637 190
rect 1383 59 1399 93
rect 1433 59 1449 93
rect 1383 51 1449 59
rect 1671 93 1737 356
rect 1860 390 1894 459
rect 1860 340 1894 356
rect 2017 390 2083 425
rect 2017 356 2033 390
rect 2067 356 2083 390
rect 1790 224 1824 240
rect 1790 150 1824 190
rect 1930 224 1964 333
rect 1930 143 1964 190
rect 2017 298 2083 356
rect 2017 264 2033 298
rect 2067 264 2083 298
rect 1671 59 1687 93
rect 1721 59 1737 93
rect 1671 51 1737 59
rect 1860 93 1894 109
rect 1860 17 1894 59
rect 2017 93 2083 264
rect 2017 59 2033 93
rect 2067 59 2083 93
rect 2017 51 2083 59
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
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2208 17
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
rect 1409 459 1443 493
rect 1501 459 1535 493
rect 1593 459 1627 493
rect 1685 459 1719 493
rect 1777 459 1811 493
rect 1869 459 1903 493
rect 1961 459 1995 493
rect 2053 459 2087 493
rect 2145 459 2179 493
rect 373 356 407 372
rect 373 338 407 356
rect 169 264 203 298
rect 289 190 323 224
rect 85 116 119 150
rect 577 264 611 298
rect 457 190 491 224
rect 764 116 798 150
rect 904 190 938 224
rect 1007 264 1041 298
rect 1111 356 1145 372
rect 1111 338 1145 356
rect 1195 264 1229 298
rect 1315 190 1349 224
rect 1111 116 1145 150
rect 1603 264 1637 298
rect 1483 190 1517 224
rect 1790 116 1824 150
rect 1930 190 1964 224
rect 2033 264 2067 298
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
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 2145 -17 2179 17
<< metal1 >>
rect 0 493 2208 524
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
rect 1351 459 1409 493
rect 1443 459 1501 493
rect 1535 459 1593 493
rect 1627 459 1685 493
rect 1719 459 1777 493
rect 1811 459 1869 493
rect 1903 459 1961 493
rect 1995 459 2053 493
rect 2087 459 2145 493
rect 2179 459 2208 493
rect 0 428 2208 459
rect 361 372 1157 378
rect 361 338 373 372
rect 407 338 1111 372
rect 1145 338 1157 372
rect 361 332 1157 338
rect 157 298 1053 304
rect 157 264 169 298
rect 203 264 577 298
rect 611 264 1007 298
rect 1041 264 1053 298
rect 157 258 1053 264
rect 1183 298 2079 304
rect 1183 264 1195 298
rect 1229 264 1603 298
rect 1637 264 2033 298
rect 2067 264 2079 298
rect 1183 258 2079 264
rect 277 224 950 230
rect 277 190 289 224
rect 323 190 457 224
rect 491 190 904 224
rect 938 190 950 224
rect 277 184 950 190
rect 1303 224 1976 230
rect 1303 190 1315 224
rect 1349 190 1483 224
rect 1517 190 1930 224
rect 1964 190 1976 224
rect 1303 184 1976 190
rect 73 150 810 156
rect 73 116 85 150
rect 119 116 764 150
rect 798 116 810 150
rect 73 110 810 116
rect 1099 150 1836 156
rect 1099 116 1111 150
rect 1145 116 1790 150
rect 1824 116 1836 150
rect 1099 110 1836 116
rect 0 17 2208 48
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
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2208 17
rect 0 -48 2208 -17
<< labels >>
rlabel metal1 0 -48 2208 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 2208 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 2208 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 2208 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 904 143 938 190 0 A
port 5 nsew signal input
rlabel locali 1930 143 1964 190 0 C
port 6 nsew signal input
rlabel locali 69 51 135 425 0 B
port 7 nsew signal input
rlabel locali 1383 51 1449 425 0 X
port 8 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 0 2208 176
string MASKHINTS_PSDM 0 247 2208 476
string MASKHINTS_HVTP 0 438 2208 514 0 236 76 476 2132 236 2208 476
string MASKHINTS_STDCELL 0 0 2208 476
string FIXED_BBOX 0 0 2208 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
