magic
tech sky130A
magscale 1 2
timestamp 1797388740
<< checkpaint >>
rect -1260 -1308 3560 1784
<< nwell >>
rect 0 228 2300 514
<< pwell >>
rect 0 0 2300 228
<< scnmos >>
rect 130 47 160 131
rect 327 47 357 131
rect 427 47 457 131
rect 792 47 822 131
rect 1057 47 1087 131
rect 1157 47 1187 131
rect 1482 47 1512 131
rect 1737 47 1767 131
rect 1837 47 1867 131
rect 2162 47 2192 131
<< scpmoshvt >>
rect 130 273 160 429
rect 327 273 357 429
rect 427 273 457 429
rect 792 273 822 429
rect 1057 273 1087 429
rect 1157 273 1187 429
rect 1482 273 1512 429
rect 1737 273 1767 429
rect 1837 273 1867 429
rect 2162 273 2192 429
<< ndiff >>
rect 77 93 130 131
rect 77 59 85 93
rect 119 59 130 93
rect 77 47 130 59
rect 160 93 213 131
rect 160 59 171 93
rect 205 59 213 93
rect 160 47 213 59
rect 267 93 327 131
rect 267 59 275 93
rect 309 59 327 93
rect 267 47 327 59
rect 357 93 427 131
rect 357 59 375 93
rect 409 59 427 93
rect 357 47 427 59
rect 457 93 517 131
rect 457 59 475 93
rect 509 59 517 93
rect 457 47 517 59
rect 739 93 792 131
rect 739 59 747 93
rect 781 59 792 93
rect 739 47 792 59
rect 822 93 875 131
rect 822 59 833 93
rect 867 59 875 93
rect 822 47 875 59
rect 997 93 1057 131
rect 997 59 1005 93
rect 1039 59 1057 93
rect 997 47 1057 59
rect 1087 93 1157 131
rect 1087 59 1105 93
rect 1139 59 1157 93
rect 1087 47 1157 59
rect 1187 93 1247 131
rect 1187 59 1205 93
rect 1239 59 1247 93
rect 1187 47 1247 59
rect 1429 93 1482 131
rect 1429 59 1437 93
rect 1471 59 1482 93
rect 1429 47 1482 59
rect 1512 93 1565 131
rect 1512 59 1523 93
rect 1557 59 1565 93
rect 1512 47 1565 59
rect 1677 93 1737 131
rect 1677 59 1685 93
rect 1719 59 1737 93
rect 1677 47 1737 59
rect 1767 93 1837 131
rect 1767 59 1785 93
rect 1819 59 1837 93
rect 1767 47 1837 59
rect 1867 93 1927 131
rect 1867 59 1885 93
rect 1919 59 1927 93
rect 1867 47 1927 59
rect 2109 93 2162 131
rect 2109 59 2117 93
rect 2151 59 2162 93
rect 2109 47 2162 59
rect 2192 93 2245 131
rect 2192 59 2203 93
rect 2237 59 2245 93
rect 2192 47 2245 59
<< pdiff >>
rect 77 417 130 429
rect 77 383 85 417
rect 119 383 130 417
rect 77 273 130 383
rect 160 417 213 429
rect 160 383 171 417
rect 205 383 213 417
rect 160 273 213 383
rect 267 417 327 429
rect 267 383 275 417
rect 309 383 327 417
rect 267 273 327 383
rect 357 417 427 429
rect 357 383 375 417
rect 409 383 427 417
rect 357 273 427 383
rect 457 417 517 429
rect 457 383 475 417
rect 509 383 517 417
rect 457 273 517 383
rect 739 417 792 429
rect 739 383 747 417
rect 781 383 792 417
rect 739 273 792 383
rect 822 417 875 429
rect 822 383 833 417
rect 867 383 875 417
rect 822 273 875 383
rect 997 417 1057 429
rect 997 383 1005 417
rect 1039 383 1057 417
rect 997 273 1057 383
rect 1087 417 1157 429
rect 1087 383 1105 417
rect 1139 383 1157 417
rect 1087 273 1157 383
rect 1187 417 1247 429
rect 1187 383 1205 417
rect 1239 383 1247 417
rect 1187 273 1247 383
rect 1429 417 1482 429
rect 1429 383 1437 417
rect 1471 383 1482 417
rect 1429 273 1482 383
rect 1512 417 1565 429
rect 1512 383 1523 417
rect 1557 383 1565 417
rect 1512 273 1565 383
rect 1677 417 1737 429
rect 1677 383 1685 417
rect 1719 383 1737 417
rect 1677 273 1737 383
rect 1767 417 1837 429
rect 1767 383 1785 417
rect 1819 383 1837 417
rect 1767 273 1837 383
rect 1867 417 1927 429
rect 1867 383 1885 417
rect 1919 383 1927 417
rect 1867 273 1927 383
rect 2109 417 2162 429
rect 2109 383 2117 417
rect 2151 383 2162 417
rect 2109 273 2162 383
rect 2192 417 2245 429
rect 2192 383 2203 417
rect 2237 383 2245 417
rect 2192 273 2245 383
<< ndiffc >>
rect 85 59 119 93
rect 171 59 205 93
rect 275 59 309 93
rect 375 59 409 93
rect 475 59 509 93
rect 747 59 781 93
rect 833 59 867 93
rect 1005 59 1039 93
rect 1105 59 1139 93
rect 1205 59 1239 93
rect 1437 59 1471 93
rect 1523 59 1557 93
rect 1685 59 1719 93
rect 1785 59 1819 93
rect 1885 59 1919 93
rect 2117 59 2151 93
rect 2203 59 2237 93
<< pdiffc >>
rect 85 383 119 417
rect 171 383 205 417
rect 275 383 309 417
rect 375 383 409 417
rect 475 383 509 417
rect 747 383 781 417
rect 833 383 867 417
rect 1005 383 1039 417
rect 1105 383 1139 417
rect 1205 383 1239 417
rect 1437 383 1471 417
rect 1523 383 1557 417
rect 1685 383 1719 417
rect 1785 383 1819 417
rect 1885 383 1919 417
rect 2117 383 2151 417
rect 2203 383 2237 417
<< poly >>
rect 130 429 160 455
rect 327 429 357 455
rect 427 429 457 455
rect 792 429 822 455
rect 1057 429 1087 455
rect 1157 429 1187 455
rect 1482 429 1512 455
rect 1737 429 1767 455
rect 1837 429 1867 455
rect 2162 429 2192 455
rect 130 234 160 273
rect 327 234 357 273
rect 69 224 160 234
rect 69 190 85 224
rect 119 190 160 224
rect 69 180 160 190
rect 259 224 357 234
rect 259 190 275 224
rect 309 190 357 224
rect 259 180 357 190
rect 130 131 160 180
rect 327 131 357 180
rect 427 222 457 273
rect 792 234 822 273
rect 1057 234 1087 273
rect 611 224 677 234
rect 611 222 627 224
rect 427 192 627 222
rect 427 131 457 192
rect 611 190 627 192
rect 661 190 677 224
rect 611 180 677 190
rect 792 224 883 234
rect 792 190 833 224
rect 867 190 883 224
rect 792 180 883 190
rect 989 224 1087 234
rect 989 190 1005 224
rect 1039 190 1087 224
rect 989 180 1087 190
rect 792 131 822 180
rect 1057 131 1087 180
rect 1157 222 1187 273
rect 1482 234 1512 273
rect 1737 234 1767 273
rect 1341 224 1407 234
rect 1341 222 1357 224
rect 1157 192 1357 222
rect 1157 131 1187 192
rect 1341 190 1357 192
rect 1391 190 1407 224
rect 1341 180 1407 190
rect 1482 224 1573 234
rect 1482 190 1523 224
rect 1557 190 1573 224
rect 1482 180 1573 190
rect 1669 224 1767 234
rect 1669 190 1685 224
rect 1719 190 1767 224
rect 1669 180 1767 190
rect 1482 131 1512 180
rect 1737 131 1767 180
rect 1837 222 1867 273
rect 2162 234 2192 273
rect 2021 224 2087 234
rect 2021 222 2037 224
rect 1837 192 2037 222
rect 1837 131 1867 192
rect 2021 190 2037 192
rect 2071 190 2087 224
rect 2021 180 2087 190
rect 2162 224 2253 234
rect 2162 190 2203 224
rect 2237 190 2253 224
rect 2162 180 2253 190
rect 2162 131 2192 180
rect 130 21 160 47
rect 327 21 357 47
rect 427 21 457 47
rect 792 21 822 47
rect 1057 21 1087 47
rect 1157 21 1187 47
rect 1482 21 1512 47
rect 1737 21 1767 47
rect 1837 21 1867 47
rect 2162 21 2192 47
<< polycont >>
rect 85 190 119 224
rect 275 190 309 224
rect 627 190 661 224
rect 833 190 867 224
rect 1005 190 1039 224
rect 1357 190 1391 224
rect 1523 190 1557 224
rect 1685 190 1719 224
rect 2037 190 2071 224
rect 2203 190 2237 224
<< locali >>
rect 1139 240 1191 274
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
rect 2179 459 2237 493
rect 2271 459 2300 493
rect 85 417 119 459
rect 85 367 119 383
rect 155 417 221 425
rect 155 383 171 417
rect 205 383 221 417
rect 155 375 221 383
rect 259 417 325 425
rect 259 383 275 417
rect 309 383 325 417
rect 259 375 325 383
rect 359 417 425 425
rect 359 375 375 417
rect 85 307 119 333
rect 85 224 119 273
rect 85 143 119 190
rect 85 93 119 109
rect 171 101 205 375
rect 275 307 309 375
rect 409 375 425 417
rect 459 417 525 425
rect 731 417 797 425
rect 459 383 475 417
rect 509 383 593 417
rect 459 375 525 383
rect 259 190 275 224
rect 309 190 325 224
rect 275 101 309 103
rect 375 101 409 355
rect 475 101 509 273
rect 559 137 593 383
rect 731 383 747 417
rect 781 383 797 417
rect 731 375 797 383
rect 833 417 867 459
rect 627 224 661 240
rect 747 224 781 375
rect 833 367 867 383
rect 989 417 1055 425
rect 989 383 1005 417
rect 1039 383 1055 417
rect 989 375 1055 383
rect 1089 417 1155 425
rect 1089 383 1105 417
rect 1139 383 1155 417
rect 1089 375 1155 383
rect 1189 417 1255 425
rect 1421 417 1487 425
rect 1189 383 1205 417
rect 1239 383 1323 417
rect 1189 375 1255 383
rect 661 190 781 224
rect 627 174 661 190
rect 747 101 781 190
rect 833 307 867 333
rect 1005 307 1039 375
rect 833 273 1005 307
rect 833 224 867 273
rect 959 190 1005 224
rect 1039 190 1055 224
rect 833 143 867 190
rect 85 17 119 59
rect 155 93 221 101
rect 259 93 325 101
rect 155 59 171 93
rect 205 59 275 93
rect 309 59 325 93
rect 155 51 221 59
rect 259 51 325 59
rect 359 93 425 101
rect 359 59 375 93
rect 409 59 425 93
rect 359 51 425 59
rect 459 93 525 101
rect 459 59 475 93
rect 509 59 525 93
rect 459 51 525 59
rect 731 93 797 101
rect 731 59 747 93
rect 781 59 797 93
rect 731 51 797 59
rect 833 93 867 109
rect 1005 101 1039 103
rect 1105 101 1139 375
rect 1205 101 1239 273
rect 1289 137 1323 383
rect 1421 383 1437 417
rect 1471 383 1487 417
rect 1421 375 1487 383
rect 1523 417 1557 459
rect 1357 224 1391 240
rect 1437 224 1471 375
rect 1523 367 1557 383
rect 1669 417 1735 425
rect 1669 383 1685 417
rect 1719 383 1735 417
rect 1669 375 1735 383
rect 1769 417 1835 425
rect 1769 383 1785 417
rect 1819 383 1835 417
rect 1769 375 1835 383
rect 1869 417 1935 425
rect 2101 417 2167 425
rect 1869 383 1885 417
rect 1919 383 2003 417
rect 1869 375 1935 383
rect 1391 190 1437 224
rect 1357 174 1391 190
rect 1437 101 1471 190
rect 1523 224 1557 299
rect 1685 307 1719 375
rect 1669 190 1685 224
rect 1719 190 1735 224
rect 1523 143 1557 190
rect 833 17 867 59
rect 989 93 1055 101
rect 989 59 1005 93
rect 1039 59 1055 93
rect 989 51 1055 59
rect 1089 93 1155 101
rect 1089 59 1105 93
rect 1139 59 1155 93
rect 1089 51 1155 59
rect 1189 93 1255 101
rect 1189 59 1205 93
rect 1239 59 1255 93
rect 1189 51 1255 59
rect 1421 93 1487 101
rect 1421 59 1437 93
rect 1471 59 1487 93
rect 1421 51 1487 59
rect 1523 93 1557 109
rect 1685 101 1719 103
rect 1785 101 1819 375
rect 1885 101 1919 273
rect 1969 161 2003 383
rect 2101 383 2117 417
rect 2151 383 2167 417
rect 2101 375 2167 383
rect 2203 417 2237 459
rect 2037 174 2071 190
rect 2117 101 2151 375
rect 2203 367 2237 383
rect 2203 224 2237 333
rect 2203 177 2237 190
rect 1523 17 1557 59
rect 1669 93 1735 101
rect 1669 59 1685 93
rect 1719 59 1735 93
rect 1669 51 1735 59
rect 1769 93 1835 101
rect 1769 59 1785 93
rect 1819 59 1835 93
rect 1769 51 1835 59
rect 1869 93 1935 101
rect 2101 93 2167 101
rect 1869 59 1885 93
rect 1919 59 2117 93
rect 2151 59 2167 93
rect 1869 51 1935 59
rect 2101 51 2167 59
rect 2203 93 2237 109
rect 2203 17 2237 59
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
rect 2179 -17 2237 17
rect 2271 -17 2300 17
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
rect 2237 459 2271 493
rect 375 383 409 389
rect 85 273 119 307
rect 275 273 309 307
rect 375 355 409 383
rect 275 190 309 224
rect 275 103 309 137
rect 475 273 509 307
rect 559 103 593 137
rect 1005 273 1039 307
rect 833 190 867 224
rect 925 190 959 224
rect 1005 103 1039 137
rect 1205 273 1239 307
rect 1437 190 1471 224
rect 1289 103 1323 137
rect 1523 299 1557 333
rect 1685 273 1719 307
rect 1685 190 1719 224
rect 1685 103 1719 137
rect 1885 273 1919 307
rect 2037 224 2071 240
rect 2037 206 2071 224
rect 1969 127 2003 161
rect 2203 143 2237 177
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
rect 2237 -17 2271 17
<< metal1 >>
rect 0 493 2300 524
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
rect 2179 459 2237 493
rect 2271 459 2300 493
rect 0 428 2300 459
rect 363 389 2083 395
rect 363 355 375 389
rect 409 355 2083 389
rect 363 349 2083 355
rect 73 307 521 313
rect 73 273 85 307
rect 119 273 275 307
rect 309 273 475 307
rect 509 273 521 307
rect 73 267 521 273
rect 925 230 959 349
rect 1511 333 1569 349
rect 993 307 1251 313
rect 993 273 1005 307
rect 1039 273 1205 307
rect 1239 273 1251 307
rect 1511 299 1523 333
rect 1557 299 1569 333
rect 1511 293 1569 299
rect 1673 307 1931 313
rect 993 267 1251 273
rect 1673 273 1685 307
rect 1719 273 1885 307
rect 1919 273 1931 307
rect 1673 267 1931 273
rect 2037 246 2071 349
rect 2025 240 2083 246
rect 263 224 879 230
rect 263 190 275 224
rect 309 190 833 224
rect 867 190 879 224
rect 263 184 879 190
rect 913 224 971 230
rect 913 190 925 224
rect 959 190 971 224
rect 913 184 971 190
rect 1425 224 1731 230
rect 1425 190 1437 224
rect 1471 190 1685 224
rect 1719 190 1731 224
rect 2025 206 2037 240
rect 2071 206 2083 240
rect 2025 200 2083 206
rect 1425 184 1731 190
rect 2191 177 2249 183
rect 1957 161 2015 167
rect 1957 143 1969 161
rect 263 137 605 143
rect 263 103 275 137
rect 309 103 559 137
rect 593 103 605 137
rect 263 97 605 103
rect 993 137 1969 143
rect 993 103 1005 137
rect 1039 103 1289 137
rect 1323 103 1685 137
rect 1719 127 1969 137
rect 2003 143 2015 161
rect 2191 143 2203 177
rect 2237 143 2249 177
rect 2003 127 2249 143
rect 1719 103 2249 127
rect 993 97 2249 103
rect 0 17 2300 48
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
rect 2179 -17 2237 17
rect 2271 -17 2300 17
rect 0 -48 2300 -17
<< labels >>
rlabel metal1 0 -48 2300 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 2300 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 2300 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 2300 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 85 143 119 190 0 B
port 5 nsew signal input
rlabel locali 833 224 867 333 0 A
port 6 nsew signal input
rlabel locali 2203 224 2237 333 0 CIN
port 7 nsew signal input
rlabel locali 1105 101 1139 375 0 COUT
port 8 nsew signal output
rlabel locali 1785 101 1819 375 0 SUM
port 9 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 0 2300 176
string MASKHINTS_PSDM 0 247 2300 476
string MASKHINTS_HVTP 0 236 2300 476
string MASKHINTS_STDCELL 0 0 2300 476
string FIXED_BBOX 0 0 2300 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
