magic
tech sky130A
magscale 1 2
timestamp 1797399476
<< checkpaint >>
rect -1260 3068 7976 3212
rect -1274 -1164 7976 3068
rect -1260 -1308 7976 -1164
<< viali >>
rect 3571 1777 3605 1811
rect 6075 1777 6109 1811
rect 6211 1777 6245 1811
rect 2369 1687 2403 1721
rect 3013 1707 3047 1741
rect 2559 1673 2593 1707
rect 3211 1681 3245 1715
rect 253 1597 287 1631
rect 4025 1607 4059 1641
rect 4371 1613 4405 1647
rect 4543 1613 4577 1647
rect 4945 1607 4979 1641
rect 5291 1613 5325 1647
rect 5377 1613 5411 1647
rect 5463 1613 5497 1647
rect 1583 1517 1617 1551
rect 2761 1517 2795 1551
rect 6347 1521 6381 1555
rect 1583 1305 1617 1339
rect 2761 1305 2795 1339
rect 6347 1301 6381 1335
rect 253 1225 287 1259
rect 4025 1215 4059 1249
rect 4371 1209 4405 1243
rect 4543 1209 4577 1243
rect 4945 1215 4979 1249
rect 5291 1209 5325 1243
rect 5377 1209 5411 1243
rect 5463 1209 5497 1243
rect 2369 1135 2403 1169
rect 2559 1149 2593 1183
rect 3013 1115 3047 1149
rect 3211 1141 3245 1175
rect 3571 1045 3605 1079
rect 6075 1045 6109 1079
rect 6211 1045 6245 1079
rect 3571 825 3605 859
rect 6075 825 6109 859
rect 6211 825 6245 859
rect 2369 735 2403 769
rect 3013 755 3047 789
rect 2559 721 2593 755
rect 3211 729 3245 763
rect 253 645 287 679
rect 4025 655 4059 689
rect 4371 661 4405 695
rect 4543 661 4577 695
rect 4945 655 4979 689
rect 5291 661 5325 695
rect 5377 661 5411 695
rect 5463 661 5497 695
rect 1583 565 1617 599
rect 2761 565 2795 599
rect 6347 569 6381 603
rect 1583 353 1617 387
rect 2761 353 2795 387
rect 6347 349 6381 383
rect 253 273 287 307
rect 2369 183 2403 217
rect 2559 197 2593 231
rect 3013 163 3047 197
rect 3211 189 3245 223
rect 5221 203 5255 237
rect 5677 169 5711 203
rect 3571 93 3605 127
rect 6075 93 6109 127
rect 6211 93 6245 127
<< metal1 >>
rect 3556 1768 3562 1820
rect 3614 1768 3620 1820
rect 4442 1775 4448 1827
rect 4500 1775 4506 1827
rect 6060 1768 6066 1820
rect 6118 1768 6124 1820
rect 6196 1768 6202 1820
rect 6254 1768 6260 1820
rect 1073 1674 1079 1726
rect 1131 1674 1137 1726
rect 2099 1674 2105 1726
rect 2157 1674 2163 1726
rect 2354 1678 2360 1730
rect 2412 1678 2418 1730
rect 2544 1664 2550 1716
rect 2602 1664 2608 1716
rect 2998 1698 3004 1750
rect 3056 1698 3062 1750
rect 3196 1672 3202 1724
rect 3254 1672 3260 1724
rect 5851 1692 5857 1744
rect 5909 1692 5915 1744
rect 4362 1656 4414 1662
rect 238 1588 244 1640
rect 296 1588 302 1640
rect 4010 1598 4016 1650
rect 4068 1598 4074 1650
rect 4362 1598 4414 1604
rect 4534 1656 4586 1662
rect 5282 1656 5334 1662
rect 4534 1598 4586 1604
rect 4930 1598 4936 1650
rect 4988 1598 4994 1650
rect 5282 1598 5334 1604
rect 5368 1656 5420 1662
rect 5368 1598 5420 1604
rect 5454 1656 5506 1662
rect 5454 1598 5506 1604
rect 6338 1564 6390 1570
rect 1568 1508 1574 1560
rect 1626 1508 1632 1560
rect 2746 1508 2752 1560
rect 2804 1508 2810 1560
rect 6338 1506 6390 1512
rect 1568 1296 1574 1348
rect 1626 1296 1632 1348
rect 2746 1296 2752 1348
rect 2804 1296 2810 1348
rect 6338 1344 6390 1350
rect 6338 1286 6390 1292
rect 238 1216 244 1268
rect 296 1216 302 1268
rect 4010 1206 4016 1258
rect 4068 1206 4074 1258
rect 4362 1252 4414 1258
rect 4362 1194 4414 1200
rect 4534 1252 4586 1258
rect 4930 1206 4936 1258
rect 4988 1206 4994 1258
rect 5282 1252 5334 1258
rect 4534 1194 4586 1200
rect 5282 1194 5334 1200
rect 5368 1252 5420 1258
rect 5368 1194 5420 1200
rect 5454 1252 5506 1258
rect 5454 1194 5506 1200
rect 1073 1130 1079 1182
rect 1131 1130 1137 1182
rect 2099 1130 2105 1182
rect 2157 1130 2163 1182
rect 2354 1126 2360 1178
rect 2412 1126 2418 1178
rect 2544 1140 2550 1192
rect 2602 1140 2608 1192
rect 2998 1106 3004 1158
rect 3056 1106 3062 1158
rect 3196 1132 3202 1184
rect 3254 1132 3260 1184
rect 5851 1112 5857 1164
rect 5909 1112 5915 1164
rect 3556 1036 3562 1088
rect 3614 1036 3620 1088
rect 4442 1029 4448 1081
rect 4500 1029 4506 1081
rect 6060 1036 6066 1088
rect 6118 1036 6124 1088
rect 6196 1036 6202 1088
rect 6254 1036 6260 1088
rect 3556 816 3562 868
rect 3614 816 3620 868
rect 4442 823 4448 875
rect 4500 823 4506 875
rect 6060 816 6066 868
rect 6118 816 6124 868
rect 6196 816 6202 868
rect 6254 816 6260 868
rect 1073 722 1079 774
rect 1131 722 1137 774
rect 2099 722 2105 774
rect 2157 722 2163 774
rect 2354 726 2360 778
rect 2412 726 2418 778
rect 2544 712 2550 764
rect 2602 712 2608 764
rect 2998 746 3004 798
rect 3056 746 3062 798
rect 3196 720 3202 772
rect 3254 720 3260 772
rect 5851 740 5857 792
rect 5909 740 5915 792
rect 4362 704 4414 710
rect 238 636 244 688
rect 296 636 302 688
rect 4010 646 4016 698
rect 4068 646 4074 698
rect 4362 646 4414 652
rect 4534 704 4586 710
rect 5282 704 5334 710
rect 4534 646 4586 652
rect 4930 646 4936 698
rect 4988 646 4994 698
rect 5282 646 5334 652
rect 5368 704 5420 710
rect 5368 646 5420 652
rect 5454 704 5506 710
rect 5454 646 5506 652
rect 6338 612 6390 618
rect 1568 556 1574 608
rect 1626 556 1632 608
rect 2746 556 2752 608
rect 2804 556 2810 608
rect 6338 554 6390 560
rect 1568 344 1574 396
rect 1626 344 1632 396
rect 2746 344 2752 396
rect 2804 344 2810 396
rect 6338 392 6390 398
rect 6338 334 6390 340
rect 238 264 244 316
rect 296 264 302 316
rect 1073 178 1079 230
rect 1131 178 1137 230
rect 2099 178 2105 230
rect 2157 178 2163 230
rect 2354 174 2360 226
rect 2412 174 2418 226
rect 2544 188 2550 240
rect 2602 188 2608 240
rect 2998 154 3004 206
rect 3056 154 3062 206
rect 3196 180 3202 232
rect 3254 180 3260 232
rect 5206 194 5212 246
rect 5264 194 5270 246
rect 5662 160 5668 212
rect 5720 160 5726 212
rect 5851 160 5857 212
rect 5909 160 5915 212
rect 3556 84 3562 136
rect 3614 84 3620 136
rect 6060 84 6066 136
rect 6118 84 6124 136
rect 6196 84 6202 136
rect 6254 84 6260 136
<< via1 >>
rect 6644 1878 6696 1930
rect 3562 1811 3614 1820
rect 3562 1777 3571 1811
rect 3571 1777 3605 1811
rect 3605 1777 3614 1811
rect 3562 1768 3614 1777
rect 4448 1775 4500 1827
rect 6066 1811 6118 1820
rect 6066 1777 6075 1811
rect 6075 1777 6109 1811
rect 6109 1777 6118 1811
rect 6066 1768 6118 1777
rect 6202 1811 6254 1820
rect 6202 1777 6211 1811
rect 6211 1777 6245 1811
rect 6245 1777 6254 1811
rect 6202 1768 6254 1777
rect 1079 1674 1131 1726
rect 2105 1674 2157 1726
rect 2360 1721 2412 1730
rect 2360 1687 2369 1721
rect 2369 1687 2403 1721
rect 2403 1687 2412 1721
rect 2360 1678 2412 1687
rect 2550 1707 2602 1716
rect 2550 1673 2559 1707
rect 2559 1673 2593 1707
rect 2593 1673 2602 1707
rect 2550 1664 2602 1673
rect 3004 1741 3056 1750
rect 3004 1707 3013 1741
rect 3013 1707 3047 1741
rect 3047 1707 3056 1741
rect 3004 1698 3056 1707
rect 3202 1715 3254 1724
rect 3202 1681 3211 1715
rect 3211 1681 3245 1715
rect 3245 1681 3254 1715
rect 3202 1672 3254 1681
rect 5857 1692 5909 1744
rect 244 1631 296 1640
rect 244 1597 253 1631
rect 253 1597 287 1631
rect 287 1597 296 1631
rect 244 1588 296 1597
rect 4016 1641 4068 1650
rect 4016 1607 4025 1641
rect 4025 1607 4059 1641
rect 4059 1607 4068 1641
rect 4016 1598 4068 1607
rect 4362 1647 4414 1656
rect 4362 1613 4371 1647
rect 4371 1613 4405 1647
rect 4405 1613 4414 1647
rect 4362 1604 4414 1613
rect 4534 1647 4586 1656
rect 4534 1613 4543 1647
rect 4543 1613 4577 1647
rect 4577 1613 4586 1647
rect 4534 1604 4586 1613
rect 4936 1641 4988 1650
rect 4936 1607 4945 1641
rect 4945 1607 4979 1641
rect 4979 1607 4988 1641
rect 4936 1598 4988 1607
rect 5282 1647 5334 1656
rect 5282 1613 5291 1647
rect 5291 1613 5325 1647
rect 5325 1613 5334 1647
rect 5282 1604 5334 1613
rect 5368 1647 5420 1656
rect 5368 1613 5377 1647
rect 5377 1613 5411 1647
rect 5411 1613 5420 1647
rect 5368 1604 5420 1613
rect 5454 1647 5506 1656
rect 5454 1613 5463 1647
rect 5463 1613 5497 1647
rect 5497 1613 5506 1647
rect 5454 1604 5506 1613
rect 1574 1551 1626 1560
rect 1574 1517 1583 1551
rect 1583 1517 1617 1551
rect 1617 1517 1626 1551
rect 1574 1508 1626 1517
rect 2752 1551 2804 1560
rect 2752 1517 2761 1551
rect 2761 1517 2795 1551
rect 2795 1517 2804 1551
rect 2752 1508 2804 1517
rect 6338 1555 6390 1564
rect 6338 1521 6347 1555
rect 6347 1521 6381 1555
rect 6381 1521 6390 1555
rect 6338 1512 6390 1521
rect 6550 1402 6602 1454
rect 1574 1339 1626 1348
rect 1574 1305 1583 1339
rect 1583 1305 1617 1339
rect 1617 1305 1626 1339
rect 1574 1296 1626 1305
rect 2752 1339 2804 1348
rect 2752 1305 2761 1339
rect 2761 1305 2795 1339
rect 2795 1305 2804 1339
rect 2752 1296 2804 1305
rect 6338 1335 6390 1344
rect 6338 1301 6347 1335
rect 6347 1301 6381 1335
rect 6381 1301 6390 1335
rect 6338 1292 6390 1301
rect 244 1259 296 1268
rect 244 1225 253 1259
rect 253 1225 287 1259
rect 287 1225 296 1259
rect 244 1216 296 1225
rect 4016 1249 4068 1258
rect 4016 1215 4025 1249
rect 4025 1215 4059 1249
rect 4059 1215 4068 1249
rect 4016 1206 4068 1215
rect 4362 1243 4414 1252
rect 4362 1209 4371 1243
rect 4371 1209 4405 1243
rect 4405 1209 4414 1243
rect 4362 1200 4414 1209
rect 4534 1243 4586 1252
rect 4534 1209 4543 1243
rect 4543 1209 4577 1243
rect 4577 1209 4586 1243
rect 4534 1200 4586 1209
rect 4936 1249 4988 1258
rect 4936 1215 4945 1249
rect 4945 1215 4979 1249
rect 4979 1215 4988 1249
rect 4936 1206 4988 1215
rect 5282 1243 5334 1252
rect 5282 1209 5291 1243
rect 5291 1209 5325 1243
rect 5325 1209 5334 1243
rect 5282 1200 5334 1209
rect 5368 1243 5420 1252
rect 5368 1209 5377 1243
rect 5377 1209 5411 1243
rect 5411 1209 5420 1243
rect 5368 1200 5420 1209
rect 5454 1243 5506 1252
rect 5454 1209 5463 1243
rect 5463 1209 5497 1243
rect 5497 1209 5506 1243
rect 5454 1200 5506 1209
rect 1079 1130 1131 1182
rect 2105 1130 2157 1182
rect 2360 1169 2412 1178
rect 2360 1135 2369 1169
rect 2369 1135 2403 1169
rect 2403 1135 2412 1169
rect 2360 1126 2412 1135
rect 2550 1183 2602 1192
rect 2550 1149 2559 1183
rect 2559 1149 2593 1183
rect 2593 1149 2602 1183
rect 2550 1140 2602 1149
rect 3004 1149 3056 1158
rect 3004 1115 3013 1149
rect 3013 1115 3047 1149
rect 3047 1115 3056 1149
rect 3004 1106 3056 1115
rect 3202 1175 3254 1184
rect 3202 1141 3211 1175
rect 3211 1141 3245 1175
rect 3245 1141 3254 1175
rect 3202 1132 3254 1141
rect 5857 1112 5909 1164
rect 3562 1079 3614 1088
rect 3562 1045 3571 1079
rect 3571 1045 3605 1079
rect 3605 1045 3614 1079
rect 3562 1036 3614 1045
rect 4448 1029 4500 1081
rect 6066 1079 6118 1088
rect 6066 1045 6075 1079
rect 6075 1045 6109 1079
rect 6109 1045 6118 1079
rect 6066 1036 6118 1045
rect 6202 1079 6254 1088
rect 6202 1045 6211 1079
rect 6211 1045 6245 1079
rect 6245 1045 6254 1079
rect 6202 1036 6254 1045
rect 6644 926 6696 978
rect 3562 859 3614 868
rect 3562 825 3571 859
rect 3571 825 3605 859
rect 3605 825 3614 859
rect 3562 816 3614 825
rect 4448 823 4500 875
rect 6066 859 6118 868
rect 6066 825 6075 859
rect 6075 825 6109 859
rect 6109 825 6118 859
rect 6066 816 6118 825
rect 6202 859 6254 868
rect 6202 825 6211 859
rect 6211 825 6245 859
rect 6245 825 6254 859
rect 6202 816 6254 825
rect 1079 722 1131 774
rect 2105 722 2157 774
rect 2360 769 2412 778
rect 2360 735 2369 769
rect 2369 735 2403 769
rect 2403 735 2412 769
rect 2360 726 2412 735
rect 2550 755 2602 764
rect 2550 721 2559 755
rect 2559 721 2593 755
rect 2593 721 2602 755
rect 2550 712 2602 721
rect 3004 789 3056 798
rect 3004 755 3013 789
rect 3013 755 3047 789
rect 3047 755 3056 789
rect 3004 746 3056 755
rect 3202 763 3254 772
rect 3202 729 3211 763
rect 3211 729 3245 763
rect 3245 729 3254 763
rect 3202 720 3254 729
rect 5857 740 5909 792
rect 244 679 296 688
rect 244 645 253 679
rect 253 645 287 679
rect 287 645 296 679
rect 244 636 296 645
rect 4016 689 4068 698
rect 4016 655 4025 689
rect 4025 655 4059 689
rect 4059 655 4068 689
rect 4016 646 4068 655
rect 4362 695 4414 704
rect 4362 661 4371 695
rect 4371 661 4405 695
rect 4405 661 4414 695
rect 4362 652 4414 661
rect 4534 695 4586 704
rect 4534 661 4543 695
rect 4543 661 4577 695
rect 4577 661 4586 695
rect 4534 652 4586 661
rect 4936 689 4988 698
rect 4936 655 4945 689
rect 4945 655 4979 689
rect 4979 655 4988 689
rect 4936 646 4988 655
rect 5282 695 5334 704
rect 5282 661 5291 695
rect 5291 661 5325 695
rect 5325 661 5334 695
rect 5282 652 5334 661
rect 5368 695 5420 704
rect 5368 661 5377 695
rect 5377 661 5411 695
rect 5411 661 5420 695
rect 5368 652 5420 661
rect 5454 695 5506 704
rect 5454 661 5463 695
rect 5463 661 5497 695
rect 5497 661 5506 695
rect 5454 652 5506 661
rect 1574 599 1626 608
rect 1574 565 1583 599
rect 1583 565 1617 599
rect 1617 565 1626 599
rect 1574 556 1626 565
rect 2752 599 2804 608
rect 2752 565 2761 599
rect 2761 565 2795 599
rect 2795 565 2804 599
rect 2752 556 2804 565
rect 6338 603 6390 612
rect 6338 569 6347 603
rect 6347 569 6381 603
rect 6381 569 6390 603
rect 6338 560 6390 569
rect 6550 450 6602 502
rect 1574 387 1626 396
rect 1574 353 1583 387
rect 1583 353 1617 387
rect 1617 353 1626 387
rect 1574 344 1626 353
rect 2752 387 2804 396
rect 2752 353 2761 387
rect 2761 353 2795 387
rect 2795 353 2804 387
rect 2752 344 2804 353
rect 6338 383 6390 392
rect 6338 349 6347 383
rect 6347 349 6381 383
rect 6381 349 6390 383
rect 6338 340 6390 349
rect 244 307 296 316
rect 244 273 253 307
rect 253 273 287 307
rect 287 273 296 307
rect 244 264 296 273
rect 1079 178 1131 230
rect 2105 178 2157 230
rect 2360 217 2412 226
rect 2360 183 2369 217
rect 2369 183 2403 217
rect 2403 183 2412 217
rect 2360 174 2412 183
rect 2550 231 2602 240
rect 2550 197 2559 231
rect 2559 197 2593 231
rect 2593 197 2602 231
rect 2550 188 2602 197
rect 3004 197 3056 206
rect 3004 163 3013 197
rect 3013 163 3047 197
rect 3047 163 3056 197
rect 3004 154 3056 163
rect 3202 223 3254 232
rect 3202 189 3211 223
rect 3211 189 3245 223
rect 3245 189 3254 223
rect 3202 180 3254 189
rect 5212 237 5264 246
rect 5212 203 5221 237
rect 5221 203 5255 237
rect 5255 203 5264 237
rect 5212 194 5264 203
rect 5668 203 5720 212
rect 5668 169 5677 203
rect 5677 169 5711 203
rect 5711 169 5720 203
rect 5668 160 5720 169
rect 5857 160 5909 212
rect 3562 127 3614 136
rect 3562 93 3571 127
rect 3571 93 3605 127
rect 3605 93 3614 127
rect 3562 84 3614 93
rect 6066 127 6118 136
rect 6066 93 6075 127
rect 6075 93 6109 127
rect 6109 93 6118 127
rect 6066 84 6118 93
rect 6202 127 6254 136
rect 6202 93 6211 127
rect 6211 93 6245 127
rect 6245 93 6254 127
rect 6202 84 6254 93
rect 6644 -26 6696 26
<< metal2 >>
rect -14 1780 3044 1808
rect 1091 1726 1119 1780
rect 2372 1730 2400 1780
rect 3016 1750 3044 1780
rect 3556 1768 3562 1820
rect 3614 1768 3620 1820
rect 4442 1775 4448 1827
rect 4500 1815 4506 1827
rect 6060 1815 6066 1820
rect 4500 1787 6066 1815
rect 4500 1775 4506 1787
rect 6060 1768 6066 1787
rect 6118 1768 6124 1820
rect 1073 1674 1079 1726
rect 1131 1674 1137 1726
rect 2094 1672 2103 1728
rect 2159 1672 2168 1728
rect 2354 1678 2360 1730
rect 2412 1678 2418 1730
rect 2544 1664 2550 1716
rect 2602 1664 2608 1716
rect 2998 1698 3004 1750
rect 3056 1698 3062 1750
rect 3574 1728 3602 1768
rect 6191 1766 6200 1822
rect 6256 1766 6265 1822
rect 3196 1672 3202 1724
rect 3254 1672 3260 1724
rect 3574 1700 5494 1728
rect 238 1628 244 1640
rect -14 1600 244 1628
rect 238 1588 244 1600
rect 296 1628 302 1640
rect 2562 1628 2590 1664
rect 3214 1628 3242 1672
rect 4546 1662 4574 1700
rect 5466 1662 5494 1700
rect 5846 1690 5855 1746
rect 5911 1690 5920 1746
rect 4362 1656 4414 1662
rect 296 1600 3242 1628
rect 296 1588 302 1600
rect 4005 1596 4014 1652
rect 4070 1596 4079 1652
rect 4362 1598 4414 1604
rect 4534 1656 4586 1662
rect 5282 1656 5334 1662
rect 4534 1598 4586 1604
rect 1568 1548 1574 1560
rect -14 1520 1574 1548
rect 1568 1508 1574 1520
rect 1626 1508 1632 1560
rect 2746 1508 2752 1560
rect 2804 1548 2810 1560
rect 4374 1548 4402 1598
rect 4925 1596 4934 1652
rect 4990 1596 4999 1652
rect 5282 1598 5334 1604
rect 5368 1656 5420 1662
rect 5368 1598 5420 1604
rect 5454 1656 5506 1662
rect 5454 1598 5506 1604
rect 5294 1548 5322 1598
rect 2804 1520 5322 1548
rect 5380 1548 5408 1598
rect 6338 1564 6390 1570
rect 5380 1520 6338 1548
rect 2804 1508 2810 1520
rect 6338 1506 6390 1512
rect 6550 1454 6602 1936
rect 1568 1336 1574 1348
rect -14 1308 1574 1336
rect 1568 1296 1574 1308
rect 1626 1296 1632 1348
rect 2746 1296 2752 1348
rect 2804 1336 2810 1348
rect 2804 1308 5322 1336
rect 2804 1296 2810 1308
rect 238 1256 244 1268
rect -14 1228 244 1256
rect 238 1216 244 1228
rect 296 1256 302 1268
rect 296 1228 3242 1256
rect 296 1216 302 1228
rect 2562 1192 2590 1228
rect 1073 1130 1079 1182
rect 1131 1130 1137 1182
rect 1091 1076 1119 1130
rect 2094 1128 2103 1184
rect 2159 1128 2168 1184
rect 2354 1126 2360 1178
rect 2412 1126 2418 1178
rect 2544 1140 2550 1192
rect 2602 1140 2608 1192
rect 3214 1184 3242 1228
rect 4005 1204 4014 1260
rect 4070 1204 4079 1260
rect 4374 1258 4402 1308
rect 4362 1252 4414 1258
rect 4362 1194 4414 1200
rect 4534 1252 4586 1258
rect 4925 1204 4934 1260
rect 4990 1204 4999 1260
rect 5294 1258 5322 1308
rect 5357 1294 5366 1350
rect 5422 1336 5431 1350
rect 6338 1344 6390 1350
rect 5422 1308 6338 1336
rect 5422 1294 5431 1308
rect 5380 1258 5408 1294
rect 6338 1286 6390 1292
rect 5282 1252 5334 1258
rect 4534 1194 4586 1200
rect 5282 1194 5334 1200
rect 5368 1252 5420 1258
rect 5368 1194 5420 1200
rect 5454 1252 5506 1258
rect 5454 1194 5506 1200
rect 2372 1076 2400 1126
rect 2998 1106 3004 1158
rect 3056 1106 3062 1158
rect 3196 1132 3202 1184
rect 3254 1132 3260 1184
rect 4546 1156 4574 1194
rect 5466 1156 5494 1194
rect 3574 1128 5494 1156
rect 3016 1076 3044 1106
rect 3574 1088 3602 1128
rect 5846 1110 5855 1166
rect 5911 1110 5920 1166
rect -14 1048 3044 1076
rect 3556 1036 3562 1088
rect 3614 1036 3620 1088
rect 4437 1027 4446 1083
rect 4502 1069 4511 1083
rect 6060 1069 6066 1088
rect 4502 1041 6066 1069
rect 4502 1027 4511 1041
rect 6060 1036 6066 1041
rect 6118 1036 6124 1088
rect 6191 1034 6200 1090
rect 6256 1034 6265 1090
rect -14 828 3044 856
rect 1091 774 1119 828
rect 2372 778 2400 828
rect 3016 798 3044 828
rect 3556 816 3562 868
rect 3614 816 3620 868
rect 4437 821 4446 877
rect 4502 863 4511 877
rect 6060 863 6066 868
rect 4502 835 6066 863
rect 4502 821 4511 835
rect 6060 816 6066 835
rect 6118 816 6124 868
rect 1073 722 1079 774
rect 1131 722 1137 774
rect 2094 720 2103 776
rect 2159 720 2168 776
rect 2354 726 2360 778
rect 2412 726 2418 778
rect 2544 712 2550 764
rect 2602 712 2608 764
rect 2998 746 3004 798
rect 3056 746 3062 798
rect 3574 776 3602 816
rect 6191 814 6200 870
rect 6256 814 6265 870
rect 3196 720 3202 772
rect 3254 720 3260 772
rect 3574 748 5494 776
rect 238 676 244 688
rect -14 648 244 676
rect 238 636 244 648
rect 296 676 302 688
rect 2562 676 2590 712
rect 3214 676 3242 720
rect 4546 710 4574 748
rect 5466 710 5494 748
rect 5846 738 5855 794
rect 5911 738 5920 794
rect 4362 704 4414 710
rect 296 648 3242 676
rect 296 636 302 648
rect 4005 644 4014 700
rect 4070 644 4079 700
rect 4362 646 4414 652
rect 4534 704 4586 710
rect 5282 704 5334 710
rect 4534 646 4586 652
rect 1568 596 1574 608
rect -14 568 1574 596
rect 1568 556 1574 568
rect 1626 556 1632 608
rect 2746 556 2752 608
rect 2804 596 2810 608
rect 4374 596 4402 646
rect 4925 644 4934 700
rect 4990 644 4999 700
rect 5282 646 5334 652
rect 5368 704 5420 710
rect 5368 646 5420 652
rect 5454 704 5506 710
rect 5454 646 5506 652
rect 5294 596 5322 646
rect 5380 610 5408 646
rect 6338 612 6390 618
rect 2804 568 5322 596
rect 2804 556 2810 568
rect 5357 554 5366 610
rect 5422 596 5431 610
rect 5422 568 6338 596
rect 5422 554 5431 568
rect 6338 554 6390 560
rect 6550 502 6602 1402
rect 1568 384 1574 396
rect -14 356 1574 384
rect 1568 344 1574 356
rect 1626 344 1632 396
rect 2746 344 2752 396
rect 2804 384 2810 396
rect 4005 384 4014 398
rect 2804 356 4014 384
rect 2804 344 2810 356
rect 4005 342 4014 356
rect 4070 384 4079 398
rect 4925 384 4934 398
rect 4070 356 4514 384
rect 4070 342 4079 356
rect 238 304 244 316
rect -14 276 244 304
rect 238 264 244 276
rect 296 304 302 316
rect 296 276 3242 304
rect 296 264 302 276
rect 2562 240 2590 276
rect 1073 178 1079 230
rect 1131 178 1137 230
rect 1091 124 1119 178
rect 2094 176 2103 232
rect 2159 176 2168 232
rect 2354 174 2360 226
rect 2412 174 2418 226
rect 2544 188 2550 240
rect 2602 188 2608 240
rect 3214 232 3242 276
rect 2372 124 2400 174
rect 2998 154 3004 206
rect 3056 154 3062 206
rect 3196 180 3202 232
rect 3254 180 3260 232
rect 4263 212 4272 268
rect 4328 212 4337 268
rect 3016 124 3044 154
rect -14 96 3044 124
rect 3556 84 3562 136
rect 3614 124 3620 136
rect 4286 124 4314 212
rect 3614 96 4314 124
rect 4486 124 4514 356
rect 4686 356 4934 384
rect 4686 268 4714 356
rect 4925 342 4934 356
rect 4990 384 4999 398
rect 6338 392 6390 398
rect 4990 356 6338 384
rect 4990 342 4999 356
rect 6338 334 6390 340
rect 4663 212 4672 268
rect 4728 212 4737 268
rect 5201 192 5210 248
rect 5266 192 5275 248
rect 5662 160 5668 212
rect 5720 200 5726 212
rect 5846 200 5855 214
rect 5720 172 5855 200
rect 5720 160 5726 172
rect 5846 158 5855 172
rect 5911 158 5920 214
rect 6060 124 6066 136
rect 4486 96 6066 124
rect 3614 84 3620 96
rect 6060 84 6066 96
rect 6118 84 6124 136
rect 6191 82 6200 138
rect 6256 82 6265 138
rect 6550 -32 6602 450
rect 6644 1930 6696 1936
rect 6644 978 6696 1878
rect 6644 26 6696 926
rect 6644 -32 6696 -26
<< via2 >>
rect 2103 1726 2159 1728
rect 2103 1674 2105 1726
rect 2105 1674 2157 1726
rect 2157 1674 2159 1726
rect 2103 1672 2159 1674
rect 6200 1820 6256 1822
rect 6200 1768 6202 1820
rect 6202 1768 6254 1820
rect 6254 1768 6256 1820
rect 6200 1766 6256 1768
rect 5855 1744 5911 1746
rect 5855 1692 5857 1744
rect 5857 1692 5909 1744
rect 5909 1692 5911 1744
rect 5855 1690 5911 1692
rect 4014 1650 4070 1652
rect 4014 1598 4016 1650
rect 4016 1598 4068 1650
rect 4068 1598 4070 1650
rect 4014 1596 4070 1598
rect 4934 1650 4990 1652
rect 4934 1598 4936 1650
rect 4936 1598 4988 1650
rect 4988 1598 4990 1650
rect 4934 1596 4990 1598
rect 2103 1182 2159 1184
rect 2103 1130 2105 1182
rect 2105 1130 2157 1182
rect 2157 1130 2159 1182
rect 2103 1128 2159 1130
rect 4014 1258 4070 1260
rect 4014 1206 4016 1258
rect 4016 1206 4068 1258
rect 4068 1206 4070 1258
rect 4014 1204 4070 1206
rect 4934 1258 4990 1260
rect 4934 1206 4936 1258
rect 4936 1206 4988 1258
rect 4988 1206 4990 1258
rect 4934 1204 4990 1206
rect 5366 1294 5422 1350
rect 5855 1164 5911 1166
rect 5855 1112 5857 1164
rect 5857 1112 5909 1164
rect 5909 1112 5911 1164
rect 5855 1110 5911 1112
rect 4446 1081 4502 1083
rect 4446 1029 4448 1081
rect 4448 1029 4500 1081
rect 4500 1029 4502 1081
rect 4446 1027 4502 1029
rect 6200 1088 6256 1090
rect 6200 1036 6202 1088
rect 6202 1036 6254 1088
rect 6254 1036 6256 1088
rect 6200 1034 6256 1036
rect 4446 875 4502 877
rect 4446 823 4448 875
rect 4448 823 4500 875
rect 4500 823 4502 875
rect 4446 821 4502 823
rect 2103 774 2159 776
rect 2103 722 2105 774
rect 2105 722 2157 774
rect 2157 722 2159 774
rect 2103 720 2159 722
rect 6200 868 6256 870
rect 6200 816 6202 868
rect 6202 816 6254 868
rect 6254 816 6256 868
rect 6200 814 6256 816
rect 5855 792 5911 794
rect 5855 740 5857 792
rect 5857 740 5909 792
rect 5909 740 5911 792
rect 5855 738 5911 740
rect 4014 698 4070 700
rect 4014 646 4016 698
rect 4016 646 4068 698
rect 4068 646 4070 698
rect 4014 644 4070 646
rect 4934 698 4990 700
rect 4934 646 4936 698
rect 4936 646 4988 698
rect 4988 646 4990 698
rect 4934 644 4990 646
rect 5366 554 5422 610
rect 4014 342 4070 398
rect 2103 230 2159 232
rect 2103 178 2105 230
rect 2105 178 2157 230
rect 2157 178 2159 230
rect 2103 176 2159 178
rect 4272 212 4328 268
rect 4934 342 4990 398
rect 4672 212 4728 268
rect 5210 246 5266 248
rect 5210 194 5212 246
rect 5212 194 5264 246
rect 5264 194 5266 246
rect 5210 192 5266 194
rect 5855 212 5911 214
rect 5855 160 5857 212
rect 5857 160 5909 212
rect 5909 160 5911 212
rect 5855 158 5911 160
rect 6200 136 6256 138
rect 6200 84 6202 136
rect 6202 84 6254 136
rect 6254 84 6256 136
rect 6200 82 6256 84
<< metal3 >>
rect 2071 1896 2191 1904
rect 2071 1832 2099 1896
rect 2163 1832 2191 1896
rect 2071 1824 2191 1832
rect 6188 1896 6268 1904
rect 6188 1832 6196 1896
rect 6260 1832 6268 1896
rect 6188 1822 6268 1832
rect 6188 1766 6200 1822
rect 6256 1766 6268 1822
rect 5843 1746 5923 1758
rect 6188 1754 6268 1766
rect 2091 1728 2171 1740
rect 2091 1672 2103 1728
rect 2159 1672 2171 1728
rect 2091 1364 2171 1672
rect 5843 1690 5855 1746
rect 5911 1690 5923 1746
rect 4002 1652 4082 1664
rect 4002 1596 4014 1652
rect 4070 1596 4082 1652
rect 4002 1500 4082 1596
rect 4922 1652 5002 1664
rect 4922 1596 4934 1652
rect 4990 1596 5002 1652
rect 4922 1500 5002 1596
rect 4002 1420 4514 1500
rect 4922 1420 5434 1500
rect 2091 1300 2099 1364
rect 2163 1300 2171 1364
rect 2091 1292 2171 1300
rect 4002 1260 4082 1272
rect 4002 1204 4014 1260
rect 4070 1204 4082 1260
rect 2091 1184 2171 1196
rect 2091 1128 2103 1184
rect 2159 1128 2171 1184
rect 2091 944 2171 1128
rect 2091 880 2099 944
rect 2163 880 2171 944
rect 2091 872 2171 880
rect 4002 920 4082 1204
rect 4434 1083 4514 1420
rect 5354 1350 5434 1420
rect 5354 1294 5366 1350
rect 5422 1294 5434 1350
rect 5354 1282 5434 1294
rect 4434 1027 4446 1083
rect 4502 1027 4514 1083
rect 4434 1015 4514 1027
rect 4922 1260 5002 1272
rect 4922 1204 4934 1260
rect 4990 1204 5002 1260
rect 4922 920 5002 1204
rect 5843 1166 5923 1690
rect 5843 1110 5855 1166
rect 5911 1110 5923 1166
rect 4002 877 4514 920
rect 4002 840 4446 877
rect 4434 821 4446 840
rect 4502 821 4514 877
rect 4922 840 5434 920
rect 4434 809 4514 821
rect 2091 776 2171 788
rect 2091 720 2103 776
rect 2159 720 2171 776
rect 2091 412 2171 720
rect 2091 348 2099 412
rect 2163 348 2171 412
rect 2091 340 2171 348
rect 4002 700 4082 712
rect 4002 644 4014 700
rect 4070 644 4082 700
rect 4002 398 4082 644
rect 4002 342 4014 398
rect 4070 342 4082 398
rect 4002 330 4082 342
rect 4922 700 5002 712
rect 4922 644 4934 700
rect 4990 644 5002 700
rect 4922 398 5002 644
rect 5354 610 5434 840
rect 5354 554 5366 610
rect 5422 554 5434 610
rect 5354 542 5434 554
rect 5843 794 5923 922
rect 5843 982 5923 1110
rect 6188 1364 6268 1372
rect 6188 1300 6196 1364
rect 6260 1300 6268 1364
rect 6188 1090 6268 1300
rect 6188 1034 6200 1090
rect 6256 1034 6268 1090
rect 6188 1022 6268 1034
rect 6188 944 6268 952
rect 6188 880 6196 944
rect 6260 880 6268 944
rect 6188 870 6268 880
rect 6188 814 6200 870
rect 6256 814 6268 870
rect 6188 802 6268 814
rect 5843 738 5855 794
rect 5911 738 5923 794
rect 4922 342 4934 398
rect 4990 342 5002 398
rect 4922 330 5002 342
rect 4260 268 4740 280
rect 2091 252 2171 260
rect 2091 188 2099 252
rect 2163 188 2171 252
rect 4260 212 4272 268
rect 4328 212 4672 268
rect 4728 212 4740 268
rect 4260 200 4740 212
rect 5188 252 5288 270
rect 2091 176 2103 188
rect 2159 176 2171 188
rect 2091 0 2171 176
rect 5188 188 5206 252
rect 5270 188 5288 252
rect 5188 170 5288 188
rect 5843 214 5923 738
rect 5843 158 5855 214
rect 5911 158 5923 214
rect 5843 146 5923 158
rect 6188 412 6268 420
rect 6188 348 6196 412
rect 6260 348 6268 412
rect 6188 138 6268 348
rect 6188 82 6200 138
rect 6256 82 6268 138
rect 6188 70 6268 82
<< via3 >>
rect 2099 1832 2163 1896
rect 6196 1832 6260 1896
rect 2099 1300 2163 1364
rect 2099 880 2163 944
rect 2099 348 2163 412
rect 6196 1300 6260 1364
rect 6196 880 6260 944
rect 2099 232 2163 252
rect 2099 188 2103 232
rect 2103 188 2159 232
rect 2159 188 2163 232
rect 5206 248 5270 252
rect 5206 192 5210 248
rect 5210 192 5266 248
rect 5266 192 5270 248
rect 5206 188 5270 192
rect 6196 348 6260 412
<< metal4 >>
rect 2091 1896 6268 1904
rect 2091 1832 2099 1896
rect 2163 1832 6196 1896
rect 6260 1832 6268 1896
rect 2091 1824 6268 1832
rect 2091 1364 6268 1372
rect 2091 1300 2099 1364
rect 2163 1300 6196 1364
rect 6260 1300 6268 1364
rect 2091 1292 6268 1300
rect 2091 944 6268 952
rect 2091 880 2099 944
rect 2163 880 6196 944
rect 6260 880 6268 944
rect 2091 872 6268 880
rect 2091 412 6268 420
rect 2091 348 2099 412
rect 2163 348 6196 412
rect 6260 348 6268 412
rect 2091 340 6268 348
rect 2091 252 5278 260
rect 2091 188 2099 252
rect 2163 188 5206 252
rect 5270 188 5278 252
rect 2091 180 5278 188
use hu_buf_2  XBUF
timestamp 1797397843
transform 1 0 5152 0 1 0
box 0 -48 644 524
use hu_mux2_tg_1  XCCS0
timestamp 1797397846
transform 1 0 5796 0 1 0
box 0 -48 736 524
use hu_mux2_tg_1  XCCS1
timestamp 1797397846
transform 1 0 5796 0 -1 952
box 0 -48 736 524
use hu_mux2_tg_1  XCCS2
timestamp 1797397846
transform 1 0 5796 0 1 952
box 0 -48 736 524
use hu_mux2_tg_1  XCCS3
timestamp 1797397846
transform 1 0 5796 0 -1 1904
box 0 -48 736 524
use hu_mux2_tg_2  XCLA01
timestamp 1797399475
transform 1 0 3956 0 -1 952
box 0 -48 920 524
use hu_mux2_tg_2  XCLA02
timestamp 1797399475
transform 1 0 3956 0 1 952
box 0 -48 920 524
use hu_mux2_tg_2  XCLA03
timestamp 1797399475
transform 1 0 3956 0 -1 1904
box 0 -48 920 524
use hu_mux2_tg_2  XCLA11
timestamp 1797399475
transform 1 0 4876 0 -1 952
box 0 -48 920 524
use hu_mux2_tg_2  XCLA12
timestamp 1797399475
transform 1 0 4876 0 1 952
box 0 -48 920 524
use hu_mux2_tg_2  XCLA13
timestamp 1797399475
transform 1 0 4876 0 -1 1904
box 0 -48 920 524
use hu_fill_8  XFILL0_0
timestamp 1797397842
transform 1 0 3956 0 1 0
box 0 -48 736 524
use hu_fill_4  XFILL0_1
timestamp 1797397841
transform 1 0 4692 0 1 0
box 0 -48 368 524
use hu_fill_1  XFILL0_2
timestamp 1797397840
transform 1 0 5060 0 1 0
box 0 -48 92 524
use hu_and2_1  XG0
timestamp 1797398019
transform 1 0 2300 0 1 0
box 0 -48 644 524
use hu_and2_1  XG1
timestamp 1797398019
transform 1 0 2300 0 -1 952
box 0 -48 644 524
use hu_and2_1  XG2
timestamp 1797398019
transform 1 0 2300 0 1 952
box 0 -48 644 524
use hu_and2_1  XG3
timestamp 1797398019
transform 1 0 2300 0 -1 1904
box 0 -48 644 524
use hu_or2_1  XP0
timestamp 1797397845
transform 1 0 2944 0 1 0
box 0 -48 828 524
use hu_or2_1  XP1
timestamp 1797397845
transform 1 0 2944 0 -1 952
box 0 -48 828 524
use hu_or2_1  XP2
timestamp 1797397845
transform 1 0 2944 0 1 952
box 0 -48 828 524
use hu_or2_1  XP3
timestamp 1797397845
transform 1 0 2944 0 -1 1904
box 0 -48 828 524
use hu_xor3_tg_1  XSUM0
timestamp 1797397847
transform 1 0 184 0 1 0
box 0 -48 2116 524
use hu_xor3_tg_1  XSUM1
timestamp 1797397847
transform 1 0 184 0 -1 952
box 0 -48 2116 524
use hu_xor3_tg_1  XSUM2
timestamp 1797397847
transform 1 0 184 0 1 952
box 0 -48 2116 524
use hu_xor3_tg_1  XSUM3
timestamp 1797397847
transform 1 0 184 0 -1 1904
box 0 -48 2116 524
use hu_tap_1  XTAP0_0
timestamp 1797397839
transform 1 0 0 0 1 0
box 0 -48 184 524
use hu_tap_1  XTAP0_1
timestamp 1797397839
transform 1 0 3772 0 1 0
box 0 -48 184 524
use hu_tap_1  XTAP0_2
timestamp 1797397839
transform 1 0 6532 0 1 0
box 0 -48 184 524
use hu_tap_1  XTAP1_0
timestamp 1797397839
transform 1 0 0 0 -1 952
box 0 -48 184 524
use hu_tap_1  XTAP1_1
timestamp 1797397839
transform 1 0 3772 0 -1 952
box 0 -48 184 524
use hu_tap_1  XTAP1_2
timestamp 1797397839
transform 1 0 6532 0 -1 952
box 0 -48 184 524
use hu_tap_1  XTAP2_0
timestamp 1797397839
transform 1 0 0 0 1 952
box 0 -48 184 524
use hu_tap_1  XTAP2_1
timestamp 1797397839
transform 1 0 3772 0 1 952
box 0 -48 184 524
use hu_tap_1  XTAP2_2
timestamp 1797397839
transform 1 0 6532 0 1 952
box 0 -48 184 524
use hu_tap_1  XTAP3_0
timestamp 1797397839
transform 1 0 0 0 -1 1904
box 0 -48 184 524
use hu_tap_1  XTAP3_1
timestamp 1797397839
transform 1 0 3772 0 -1 1904
box 0 -48 184 524
use hu_tap_1  XTAP3_2
timestamp 1797397839
transform 1 0 6532 0 -1 1904
box 0 -48 184 524
<< labels >>
rlabel metal2 0 96 28 124 0 A0
port 1 nsew signal input
rlabel metal2 0 276 28 304 0 B0
port 2 nsew signal input
rlabel metal2 0 356 28 384 0 S0
port 3 nsew signal output
rlabel metal2 0 828 28 856 0 A1
port 4 nsew signal input
rlabel metal2 0 648 28 676 0 B1
port 5 nsew signal input
rlabel metal2 0 568 28 596 0 S1
port 6 nsew signal output
rlabel metal2 0 1048 28 1076 0 A2
port 7 nsew signal input
rlabel metal2 0 1228 28 1256 0 B2
port 8 nsew signal input
rlabel metal2 0 1308 28 1336 0 S2
port 9 nsew signal output
rlabel metal2 0 1780 28 1808 0 A3
port 10 nsew signal input
rlabel metal2 0 1600 28 1628 0 B3
port 11 nsew signal input
rlabel metal2 0 1520 28 1548 0 S3
port 12 nsew signal output
rlabel metal3 2091 1864 2171 1904 0 COUT
port 13 nsew signal output
rlabel metal3 2091 0 2171 40 0 CIN
port 14 nsew signal input
rlabel metal2 6550 0 6602 1904 0 VPWR
port 15 nsew power bidirectional
rlabel metal2 6644 0 6696 1904 0 VGND
port 16 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 6716 1904
string LEFclass BLOCK
<< end >>
