magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 0 7492 28 7520
rect 0 7312 28 7340
rect 0 7232 28 7260
rect 0 7020 28 7048
rect 0 6940 28 6968
rect 0 6760 28 6788
rect 0 6540 28 6568
rect 0 6360 28 6388
rect 0 6280 28 6308
rect 0 6068 28 6096
rect 0 5988 28 6016
rect 0 5808 28 5836
rect 0 5588 28 5616
rect 0 5408 28 5436
rect 0 5328 28 5356
rect 0 5116 28 5144
rect 0 5036 28 5064
rect 0 4856 28 4884
rect 0 4636 28 4664
rect 0 4456 28 4484
rect 0 4376 28 4404
rect 0 4164 28 4192
rect 0 4084 28 4112
rect 0 3904 28 3932
rect 0 3684 28 3712
rect 0 3504 28 3532
rect 0 3424 28 3452
rect 0 3212 28 3240
rect 0 3132 28 3160
rect 0 2952 28 2980
rect 0 2732 28 2760
rect 0 2552 28 2580
rect 0 2472 28 2500
rect 0 2260 28 2288
rect 0 2180 28 2208
rect 0 2000 28 2028
rect 0 1780 28 1808
rect 0 1600 28 1628
rect 0 1520 28 1548
rect 0 1308 28 1336
rect 0 1228 28 1256
rect 0 1048 28 1076
rect 0 828 28 856
rect 0 648 28 676
rect 0 568 28 596
rect 0 356 28 384
rect 0 276 28 304
rect 0 96 28 124
rect 6550 0 6602 7616
rect 6644 0 6696 7616
<< metal3 >>
rect 2091 7576 2171 7616
rect 2091 0 2171 40
rect 2211 3768 2331 3848
use hu_ccs4  XS0
timestamp 1797441754
transform 1 0 0 0 1 0
box -14 -48 6716 1952
use hu_ccs4  XS1
timestamp 1797441754
transform 1 0 0 0 1 1904
box -14 -48 6716 1952
use hu_ccs4  XS2
timestamp 1797441754
transform 1 0 0 0 1 3808
box -14 -48 6716 1952
use hu_ccs4  XS3
timestamp 1797441754
transform 1 0 0 0 1 5712
box -14 -48 6716 1952
<< labels >>
rlabel metal2 0 96 28 124 0 A0
port 1 nsew signal input
rlabel metal2 0 2000 28 2028 0 A4
port 2 nsew signal input
rlabel metal2 0 3904 28 3932 0 A8
port 3 nsew signal input
rlabel metal2 0 5808 28 5836 0 A12
port 4 nsew signal input
rlabel metal2 0 276 28 304 0 B0
port 5 nsew signal input
rlabel metal2 0 2180 28 2208 0 B4
port 6 nsew signal input
rlabel metal2 0 4084 28 4112 0 B8
port 7 nsew signal input
rlabel metal2 0 5988 28 6016 0 B12
port 8 nsew signal input
rlabel metal2 0 356 28 384 0 S0
port 9 nsew signal output
rlabel metal2 0 2260 28 2288 0 S4
port 10 nsew signal output
rlabel metal2 0 4164 28 4192 0 S8
port 11 nsew signal output
rlabel metal2 0 6068 28 6096 0 S12
port 12 nsew signal output
rlabel metal2 0 828 28 856 0 A1
port 13 nsew signal input
rlabel metal2 0 2732 28 2760 0 A5
port 14 nsew signal input
rlabel metal2 0 4636 28 4664 0 A9
port 15 nsew signal input
rlabel metal2 0 6540 28 6568 0 A13
port 16 nsew signal input
rlabel metal2 0 648 28 676 0 B1
port 17 nsew signal input
rlabel metal2 0 2552 28 2580 0 B5
port 18 nsew signal input
rlabel metal2 0 4456 28 4484 0 B9
port 19 nsew signal input
rlabel metal2 0 6360 28 6388 0 B13
port 20 nsew signal input
rlabel metal2 0 568 28 596 0 S1
port 21 nsew signal output
rlabel metal2 0 2472 28 2500 0 S5
port 22 nsew signal output
rlabel metal2 0 4376 28 4404 0 S9
port 23 nsew signal output
rlabel metal2 0 6280 28 6308 0 S13
port 24 nsew signal output
rlabel metal2 0 1048 28 1076 0 A2
port 25 nsew signal input
rlabel metal2 0 2952 28 2980 0 A6
port 26 nsew signal input
rlabel metal2 0 4856 28 4884 0 A10
port 27 nsew signal input
rlabel metal2 0 6760 28 6788 0 A14
port 28 nsew signal input
rlabel metal2 0 1228 28 1256 0 B2
port 29 nsew signal input
rlabel metal2 0 3132 28 3160 0 B6
port 30 nsew signal input
rlabel metal2 0 5036 28 5064 0 B10
port 31 nsew signal input
rlabel metal2 0 6940 28 6968 0 B14
port 32 nsew signal input
rlabel metal2 0 1308 28 1336 0 S2
port 33 nsew signal output
rlabel metal2 0 3212 28 3240 0 S6
port 34 nsew signal output
rlabel metal2 0 5116 28 5144 0 S10
port 35 nsew signal output
rlabel metal2 0 7020 28 7048 0 S14
port 36 nsew signal output
rlabel metal2 0 1780 28 1808 0 A3
port 37 nsew signal input
rlabel metal2 0 3684 28 3712 0 A7
port 38 nsew signal input
rlabel metal2 0 5588 28 5616 0 A11
port 39 nsew signal input
rlabel metal2 0 7492 28 7520 0 A15
port 40 nsew signal input
rlabel metal2 0 1600 28 1628 0 B3
port 41 nsew signal input
rlabel metal2 0 3504 28 3532 0 B7
port 42 nsew signal input
rlabel metal2 0 5408 28 5436 0 B11
port 43 nsew signal input
rlabel metal2 0 7312 28 7340 0 B15
port 44 nsew signal input
rlabel metal2 0 1520 28 1548 0 S3
port 45 nsew signal output
rlabel metal2 0 3424 28 3452 0 S7
port 46 nsew signal output
rlabel metal2 0 5328 28 5356 0 S11
port 47 nsew signal output
rlabel metal2 0 7232 28 7260 0 S15
port 48 nsew signal output
rlabel metal3 2091 7576 2171 7616 0 COUT
port 49 nsew signal output
rlabel metal3 2091 0 2171 40 0 CIN
port 50 nsew signal input
rlabel metal2 6550 0 6602 7616 0 VPWR
port 51 nsew power bidirectional
rlabel metal2 6644 0 6696 7616 0 VGND
port 52 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 6716 7616
string LEFclass BLOCK
<< end >>
