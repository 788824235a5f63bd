magic
tech sky130A
magscale 1 2
timestamp 1797429087
<< checkpaint >>
rect -1260 -1308 3744 1784
<< nwell >>
rect 0 228 2484 514
<< pwell >>
rect 0 0 2484 228
<< scnmos >>
rect 123 47 153 131
rect 349 47 379 131
rect 485 47 515 131
rect 765 47 795 131
rect 975 47 1005 131
rect 1254 47 1284 131
rect 1390 47 1420 131
rect 1670 47 1700 131
rect 1880 47 1910 131
rect 2071 47 2101 151
rect 2261 47 2291 151
<< scpmoshvt >>
rect 123 345 153 429
rect 349 345 379 429
rect 485 345 515 429
rect 765 345 795 429
rect 975 345 1005 429
rect 1254 345 1284 429
rect 1390 345 1420 429
rect 1670 345 1700 429
rect 1880 345 1910 429
rect 2071 273 2101 429
rect 2261 273 2291 429
<< ndiff >>
rect 70 93 123 131
rect 70 59 78 93
rect 112 59 123 93
rect 70 47 123 59
rect 153 93 206 131
rect 153 59 164 93
rect 198 59 206 93
rect 153 47 206 59
rect 271 93 349 131
rect 271 59 279 93
rect 313 59 349 93
rect 271 47 349 59
rect 379 93 485 131
rect 379 59 415 93
rect 449 59 485 93
rect 379 47 485 59
rect 515 93 593 131
rect 515 59 551 93
rect 585 59 593 93
rect 515 47 593 59
rect 712 93 765 131
rect 712 59 720 93
rect 754 59 765 93
rect 712 47 765 59
rect 795 93 848 131
rect 795 59 806 93
rect 840 59 848 93
rect 795 47 848 59
rect 922 93 975 131
rect 922 59 930 93
rect 964 59 975 93
rect 922 47 975 59
rect 1005 93 1058 131
rect 1005 59 1016 93
rect 1050 59 1058 93
rect 1005 47 1058 59
rect 1176 93 1254 131
rect 1176 59 1184 93
rect 1218 59 1254 93
rect 1176 47 1254 59
rect 1284 93 1390 131
rect 1284 59 1320 93
rect 1354 59 1390 93
rect 1284 47 1390 59
rect 1420 93 1498 131
rect 1420 59 1456 93
rect 1490 59 1498 93
rect 1420 47 1498 59
rect 1617 93 1670 131
rect 1617 59 1625 93
rect 1659 59 1670 93
rect 1617 47 1670 59
rect 1700 93 1753 131
rect 1700 59 1711 93
rect 1745 59 1753 93
rect 1700 47 1753 59
rect 1827 93 1880 131
rect 1827 59 1835 93
rect 1869 59 1880 93
rect 1827 47 1880 59
rect 1910 93 1963 131
rect 1910 59 1921 93
rect 1955 59 1963 93
rect 1910 47 1963 59
rect 2018 93 2071 151
rect 2018 59 2026 93
rect 2060 59 2071 93
rect 2018 47 2071 59
rect 2101 93 2154 151
rect 2101 59 2112 93
rect 2146 59 2154 93
rect 2101 47 2154 59
rect 2208 93 2261 151
rect 2208 59 2216 93
rect 2250 59 2261 93
rect 2208 47 2261 59
rect 2291 93 2344 151
rect 2291 59 2302 93
rect 2336 59 2344 93
rect 2291 47 2344 59
<< pdiff >>
rect 70 417 123 429
rect 70 383 78 417
rect 112 383 123 417
rect 70 345 123 383
rect 153 417 206 429
rect 153 383 164 417
rect 198 383 206 417
rect 153 345 206 383
rect 271 417 349 429
rect 271 383 279 417
rect 313 383 349 417
rect 271 345 349 383
rect 379 417 485 429
rect 379 383 415 417
rect 449 383 485 417
rect 379 345 485 383
rect 515 417 593 429
rect 515 383 551 417
rect 585 383 593 417
rect 515 345 593 383
rect 712 417 765 429
rect 712 383 720 417
rect 754 383 765 417
rect 712 345 765 383
rect 795 417 848 429
rect 795 383 806 417
rect 840 383 848 417
rect 795 345 848 383
rect 922 417 975 429
rect 922 383 930 417
rect 964 383 975 417
rect 922 345 975 383
rect 1005 417 1058 429
rect 1005 383 1016 417
rect 1050 383 1058 417
rect 1005 345 1058 383
rect 1176 417 1254 429
rect 1176 383 1184 417
rect 1218 383 1254 417
rect 1176 345 1254 383
rect 1284 417 1390 429
rect 1284 383 1320 417
rect 1354 383 1390 417
rect 1284 345 1390 383
rect 1420 417 1498 429
rect 1420 383 1456 417
rect 1490 383 1498 417
rect 1420 345 1498 383
rect 1617 417 1670 429
rect 1617 383 1625 417
rect 1659 383 1670 417
rect 1617 345 1670 383
rect 1700 417 1753 429
rect 1700 383 1711 417
rect 1745 383 1753 417
rect 1700 345 1753 383
rect 1827 417 1880 429
rect 1827 383 1835 417
rect 1869 383 1880 417
rect 1827 345 1880 383
rect 1910 417 1963 429
rect 1910 383 1921 417
rect 1955 383 1963 417
rect 1910 345 1963 383
rect 2018 417 2071 429
rect 2018 383 2026 417
rect 2060 383 2071 417
rect 2018 273 2071 383
rect 2101 417 2154 429
rect 2101 383 2112 417
rect 2146 383 2154 417
rect 2101 273 2154 383
rect 2208 417 2261 429
rect 2208 383 2216 417
rect 2250 383 2261 417
rect 2208 273 2261 383
rect 2291 417 2344 429
rect 2291 383 2302 417
rect 2336 383 2344 417
rect 2291 273 2344 383
<< ndiffc >>
rect 78 59 112 93
rect 164 59 198 93
rect 279 59 313 93
rect 415 59 449 93
rect 551 59 585 93
rect 720 59 754 93
rect 806 59 840 93
rect 930 59 964 93
rect 1016 59 1050 93
rect 1184 59 1218 93
rect 1320 59 1354 93
rect 1456 59 1490 93
rect 1625 59 1659 93
rect 1711 59 1745 93
rect 1835 59 1869 93
rect 1921 59 1955 93
rect 2026 59 2060 93
rect 2112 59 2146 93
rect 2216 59 2250 93
rect 2302 59 2336 93
<< pdiffc >>
rect 78 383 112 417
rect 164 383 198 417
rect 279 383 313 417
rect 415 383 449 417
rect 551 383 585 417
rect 720 383 754 417
rect 806 383 840 417
rect 930 383 964 417
rect 1016 383 1050 417
rect 1184 383 1218 417
rect 1320 383 1354 417
rect 1456 383 1490 417
rect 1625 383 1659 417
rect 1711 383 1745 417
rect 1835 383 1869 417
rect 1921 383 1955 417
rect 2026 383 2060 417
rect 2112 383 2146 417
rect 2216 383 2250 417
rect 2302 383 2336 417
<< poly >>
rect 123 429 153 455
rect 349 429 379 455
rect 485 429 515 455
rect 765 429 795 455
rect 975 429 1005 455
rect 1254 429 1284 455
rect 1390 429 1420 455
rect 1670 429 1700 455
rect 1880 429 1910 455
rect 2071 429 2101 455
rect 2261 429 2291 455
rect 123 213 153 345
rect 349 308 379 345
rect 485 308 515 345
rect 765 308 795 345
rect 331 298 397 308
rect 331 264 347 298
rect 381 264 397 298
rect 331 254 397 264
rect 467 298 533 308
rect 467 264 483 298
rect 517 264 533 298
rect 467 254 533 264
rect 765 298 864 308
rect 765 264 814 298
rect 848 264 864 298
rect 765 254 864 264
rect 54 203 153 213
rect 54 169 70 203
rect 104 169 153 203
rect 54 159 153 169
rect 195 203 261 213
rect 195 169 211 203
rect 245 201 261 203
rect 619 203 685 213
rect 619 201 635 203
rect 245 171 379 201
rect 245 169 261 171
rect 195 159 261 169
rect 123 131 153 159
rect 349 131 379 171
rect 485 171 635 201
rect 485 131 515 171
rect 619 169 635 171
rect 669 169 685 203
rect 619 159 685 169
rect 765 131 795 254
rect 975 234 1005 345
rect 1254 308 1284 345
rect 1390 308 1420 345
rect 1670 308 1700 345
rect 1236 298 1302 308
rect 1236 264 1252 298
rect 1286 264 1302 298
rect 1236 254 1302 264
rect 1372 298 1438 308
rect 1372 264 1388 298
rect 1422 264 1438 298
rect 1372 254 1438 264
rect 1670 298 1769 308
rect 1670 264 1719 298
rect 1753 264 1769 298
rect 1670 254 1769 264
rect 906 224 1005 234
rect 906 190 922 224
rect 956 190 1005 224
rect 906 180 1005 190
rect 975 131 1005 180
rect 1100 203 1166 213
rect 1100 169 1116 203
rect 1150 201 1166 203
rect 1524 203 1590 213
rect 1524 201 1540 203
rect 1150 171 1284 201
rect 1150 169 1166 171
rect 1100 159 1166 169
rect 1254 131 1284 171
rect 1390 171 1540 201
rect 1390 131 1420 171
rect 1524 169 1540 171
rect 1574 169 1590 203
rect 1524 159 1590 169
rect 1670 131 1700 254
rect 1880 234 1910 345
rect 2071 234 2101 273
rect 2261 234 2291 273
rect 1811 224 1910 234
rect 1811 190 1827 224
rect 1861 190 1910 224
rect 1811 180 1910 190
rect 2002 224 2101 234
rect 2002 190 2018 224
rect 2052 190 2101 224
rect 2002 180 2101 190
rect 2192 224 2291 234
rect 2192 190 2208 224
rect 2242 190 2291 224
rect 2192 180 2291 190
rect 1880 131 1910 180
rect 2071 151 2101 180
rect 2261 151 2291 180
rect 123 21 153 47
rect 349 21 379 47
rect 485 21 515 47
rect 765 21 795 47
rect 975 21 1005 47
rect 1254 21 1284 47
rect 1390 21 1420 47
rect 1670 21 1700 47
rect 1880 21 1910 47
rect 2071 21 2101 47
rect 2261 21 2291 47
<< polycont >>
rect 347 264 381 298
rect 483 264 517 298
rect 814 264 848 298
rect 70 169 104 203
rect 211 169 245 203
rect 635 169 669 203
rect 1252 264 1286 298
rect 1388 264 1422 298
rect 1719 264 1753 298
rect 922 190 956 224
rect 1116 169 1150 203
rect 1540 169 1574 203
rect 1827 190 1861 224
rect 2018 190 2052 224
rect 2208 190 2242 224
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
rect 2179 459 2237 493
rect 2271 459 2329 493
rect 2363 459 2421 493
rect 2455 459 2484 493
rect 78 417 112 459
rect 78 367 112 383
rect 148 417 214 425
rect 148 383 164 417
rect 198 383 214 417
rect 148 379 214 383
rect 148 375 164 379
rect 198 375 214 379
rect 263 417 329 425
rect 263 383 279 417
rect 313 383 329 417
rect 263 375 329 383
rect 399 417 465 425
rect 399 383 415 417
rect 449 383 465 417
rect 399 375 465 383
rect 535 417 601 425
rect 535 383 551 417
rect 585 383 601 417
rect 535 375 601 383
rect 704 417 770 425
rect 704 383 720 417
rect 754 383 770 417
rect 704 375 770 383
rect 806 417 840 459
rect 70 203 104 333
rect 70 143 104 169
rect 164 219 198 345
rect 164 203 245 219
rect 164 169 211 203
rect 164 153 245 169
rect 78 93 112 109
rect 164 101 198 153
rect 279 101 313 375
rect 347 298 381 314
rect 347 248 381 264
rect 415 117 449 375
rect 483 298 517 314
rect 483 248 517 264
rect 78 17 112 59
rect 148 93 214 101
rect 148 59 164 93
rect 198 59 214 93
rect 148 51 214 59
rect 263 93 329 101
rect 263 59 279 93
rect 313 59 329 93
rect 263 51 329 59
rect 399 59 415 101
rect 551 101 585 375
rect 619 169 635 203
rect 669 169 685 203
rect 720 101 754 375
rect 806 367 840 383
rect 930 417 964 459
rect 930 367 964 383
rect 1000 417 1066 425
rect 1000 383 1016 417
rect 1050 383 1066 417
rect 1000 375 1066 383
rect 1168 417 1234 425
rect 1168 383 1184 417
rect 1218 383 1234 417
rect 1168 375 1234 383
rect 1304 417 1370 425
rect 1304 383 1320 417
rect 1354 383 1370 417
rect 1304 375 1370 383
rect 1440 417 1506 425
rect 1440 383 1456 417
rect 1490 383 1506 417
rect 1440 375 1506 383
rect 1609 417 1675 425
rect 1609 383 1625 417
rect 1659 383 1675 417
rect 1609 375 1675 383
rect 1711 417 1745 459
rect 814 298 848 314
rect 814 248 848 264
rect 1016 298 1050 375
rect 922 224 956 240
rect 922 174 956 190
rect 449 59 465 101
rect 399 51 465 59
rect 535 93 601 101
rect 704 93 770 101
rect 535 59 551 93
rect 585 59 720 93
rect 754 59 770 93
rect 535 51 770 59
rect 806 93 840 109
rect 806 17 840 59
rect 930 93 964 109
rect 1016 101 1050 264
rect 1116 203 1150 219
rect 1116 153 1150 169
rect 1184 101 1218 375
rect 1252 298 1286 314
rect 1252 248 1286 264
rect 1320 117 1354 375
rect 1388 298 1422 314
rect 1388 248 1422 264
rect 930 17 964 59
rect 1000 93 1066 101
rect 1168 93 1234 101
rect 1000 59 1016 93
rect 1050 59 1184 93
rect 1218 59 1234 93
rect 1000 51 1234 59
rect 1304 59 1320 101
rect 1456 101 1490 375
rect 1524 169 1540 203
rect 1574 169 1590 203
rect 1625 101 1659 375
rect 1711 367 1745 383
rect 1835 417 1869 459
rect 1835 367 1869 383
rect 1905 417 1971 425
rect 1905 383 1921 417
rect 1955 383 1971 417
rect 1905 375 1971 383
rect 2026 417 2060 459
rect 1719 298 1753 314
rect 1719 248 1753 264
rect 1921 298 1955 375
rect 2026 367 2060 383
rect 2096 417 2162 425
rect 2096 383 2112 417
rect 2146 383 2162 417
rect 2096 379 2162 383
rect 2096 375 2112 379
rect 1827 224 1861 240
rect 1827 174 1861 190
rect 1354 59 1370 101
rect 1304 51 1370 59
rect 1440 93 1506 101
rect 1609 93 1675 101
rect 1440 59 1456 93
rect 1490 59 1625 93
rect 1659 59 1675 93
rect 1440 51 1675 59
rect 1711 93 1745 109
rect 1711 17 1745 59
rect 1835 93 1869 109
rect 1921 101 1955 264
rect 2146 375 2162 379
rect 2216 417 2250 459
rect 2216 367 2250 383
rect 2286 417 2352 425
rect 2286 383 2302 417
rect 2336 383 2352 417
rect 2286 379 2352 383
rect 2286 375 2302 379
rect 2018 224 2052 240
rect 1835 17 1869 59
rect 1905 93 1971 101
rect 1905 59 1921 93
rect 1955 59 1971 93
rect 1905 51 1971 59
rect 2026 93 2060 109
rect 2112 101 2146 345
rect 2336 375 2352 379
rect 2208 224 2242 240
rect 2026 17 2060 59
rect 2096 93 2162 101
rect 2096 59 2112 93
rect 2146 59 2162 93
rect 2096 51 2162 59
rect 2216 93 2250 109
rect 2302 101 2336 345
rect 2216 17 2250 59
rect 2286 93 2352 101
rect 2286 59 2302 93
rect 2336 59 2352 93
rect 2286 51 2352 59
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
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2484 17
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
rect 2329 459 2363 493
rect 2421 459 2455 493
rect 164 345 198 379
rect 70 169 104 203
rect 347 264 381 298
rect 483 264 517 298
rect 415 93 449 117
rect 635 169 669 203
rect 814 264 848 298
rect 1016 264 1050 298
rect 922 190 956 224
rect 415 83 449 93
rect 1116 169 1150 203
rect 1252 264 1286 298
rect 1388 264 1422 298
rect 1320 93 1354 117
rect 1540 169 1574 203
rect 1719 264 1753 298
rect 1921 264 1955 298
rect 1827 190 1861 224
rect 1320 83 1354 93
rect 2112 345 2146 379
rect 2018 190 2052 203
rect 2018 169 2052 190
rect 2302 345 2336 379
rect 2208 190 2242 203
rect 2208 169 2242 190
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
rect 2329 -17 2363 17
rect 2421 -17 2455 17
<< metal1 >>
rect 0 493 2484 524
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
rect 2271 459 2329 493
rect 2363 459 2421 493
rect 2455 459 2484 493
rect 0 428 2484 459
rect 152 379 210 385
rect 152 345 164 379
rect 198 376 210 379
rect 2100 379 2158 385
rect 2100 376 2112 379
rect 198 348 2112 376
rect 198 345 210 348
rect 152 339 210 345
rect 486 304 514 348
rect 1255 304 1283 348
rect 2100 345 2112 348
rect 2146 376 2158 379
rect 2290 379 2348 385
rect 2290 376 2302 379
rect 2146 348 2302 376
rect 2146 345 2158 348
rect 2100 339 2158 345
rect 2290 345 2302 348
rect 2336 345 2348 379
rect 2290 339 2348 345
rect 1379 307 1431 313
rect 335 298 393 304
rect 335 264 347 298
rect 381 264 393 298
rect 335 258 393 264
rect 471 298 529 304
rect 471 264 483 298
rect 517 264 529 298
rect 471 258 529 264
rect 802 298 860 304
rect 802 264 814 298
rect 848 295 860 298
rect 1004 298 1062 304
rect 1004 295 1016 298
rect 848 267 1016 295
rect 848 264 860 267
rect 802 258 860 264
rect 1004 264 1016 267
rect 1050 264 1062 298
rect 1004 258 1062 264
rect 1240 298 1298 304
rect 1240 264 1252 298
rect 1286 264 1298 298
rect 1240 258 1298 264
rect 1376 258 1379 304
rect 58 203 116 209
rect 58 169 70 203
rect 104 200 116 203
rect 350 200 378 258
rect 910 224 968 230
rect 620 200 626 212
rect 104 172 626 200
rect 104 169 116 172
rect 58 163 116 169
rect 620 160 626 172
rect 678 160 684 212
rect 910 190 922 224
rect 956 190 968 224
rect 910 184 968 190
rect 403 117 461 123
rect 403 83 415 117
rect 449 114 461 117
rect 925 114 953 184
rect 1101 160 1107 212
rect 1159 160 1165 212
rect 1255 200 1283 258
rect 1431 258 1434 304
rect 1707 298 1765 304
rect 1707 264 1719 298
rect 1753 295 1765 298
rect 1909 298 1967 304
rect 1909 295 1921 298
rect 1753 267 1921 295
rect 1753 264 1765 267
rect 1707 258 1765 264
rect 1909 264 1921 267
rect 1955 264 1967 298
rect 1909 258 1967 264
rect 1379 249 1431 255
rect 1815 224 1873 230
rect 1528 203 1586 209
rect 1528 200 1540 203
rect 1255 172 1540 200
rect 1528 169 1540 172
rect 1574 169 1586 203
rect 1815 190 1827 224
rect 1861 190 1873 224
rect 1815 184 1873 190
rect 1528 163 1586 169
rect 449 86 953 114
rect 1308 117 1366 123
rect 449 83 461 86
rect 403 77 461 83
rect 1308 83 1320 117
rect 1354 114 1366 117
rect 1830 114 1858 184
rect 2003 160 2009 212
rect 2061 160 2067 212
rect 2193 160 2199 212
rect 2251 160 2257 212
rect 1354 86 1858 114
rect 1354 83 1366 86
rect 1308 77 1366 83
rect 0 17 2484 48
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
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2484 17
rect 0 -48 2484 -17
<< via1 >>
rect 1379 298 1431 307
rect 1379 264 1388 298
rect 1388 264 1422 298
rect 1422 264 1431 298
rect 626 203 678 212
rect 626 169 635 203
rect 635 169 669 203
rect 669 169 678 203
rect 626 160 678 169
rect 1107 203 1159 212
rect 1107 169 1116 203
rect 1116 169 1150 203
rect 1150 169 1159 203
rect 1107 160 1159 169
rect 1379 255 1431 264
rect 2009 203 2061 212
rect 2009 169 2018 203
rect 2018 169 2052 203
rect 2052 169 2061 203
rect 2009 160 2061 169
rect 2199 203 2251 212
rect 2199 169 2208 203
rect 2208 169 2242 203
rect 2242 169 2251 203
rect 2199 160 2251 169
<< metal2 >>
rect 1379 307 1431 313
rect 1379 249 1431 255
rect 620 160 626 212
rect 678 200 684 212
rect 1101 200 1107 212
rect 678 172 1107 200
rect 678 160 684 172
rect 1101 160 1107 172
rect 1159 200 1165 212
rect 1391 200 1419 249
rect 2003 200 2009 212
rect 1159 172 2009 200
rect 1159 160 1165 172
rect 2003 160 2009 172
rect 2061 200 2067 212
rect 2193 200 2199 212
rect 2061 172 2199 200
rect 2061 160 2067 172
rect 2193 160 2199 172
rect 2251 160 2257 212
<< labels >>
rlabel metal1 0 -48 2484 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 2484 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 2484 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 2484 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 70 203 104 333 0 CLK
port 5 nsew signal input
rlabel locali 279 51 313 425 0 D
port 6 nsew signal input
rlabel locali 1921 51 1955 425 0 Q
port 7 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 0 2484 176
string MASKHINTS_PSDM 0 247 2484 476
string MASKHINTS_HVTP 0 236 2484 476
string MASKHINTS_STDCELL 0 0 2484 476
string FIXED_BBOX 0 0 2484 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
