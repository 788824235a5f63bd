magic
tech sky130A
magscale 1 2
timestamp 1797424087
<< checkpaint >>
rect -1260 -1308 2180 1784
<< nwell >>
rect 0 228 920 514
<< pwell >>
rect 0 0 920 228
<< scnmos >>
rect 163 47 193 131
rect 259 47 289 131
rect 355 47 385 131
rect 575 47 605 131
rect 671 47 701 131
rect 767 47 797 131
<< scpmoshvt >>
rect 163 345 193 429
rect 259 345 289 429
rect 355 345 385 429
rect 575 345 605 429
rect 767 345 797 429
<< ndiff >>
rect 70 93 163 131
rect 70 59 78 93
rect 112 59 163 93
rect 70 47 163 59
rect 193 93 259 131
rect 193 59 209 93
rect 243 59 259 93
rect 193 47 259 59
rect 289 47 355 131
rect 385 93 443 131
rect 385 59 401 93
rect 435 59 443 93
rect 385 47 443 59
rect 497 93 575 131
rect 497 59 505 93
rect 539 59 575 93
rect 497 47 575 59
rect 605 47 671 131
rect 701 93 767 131
rect 701 59 717 93
rect 751 59 767 93
rect 701 47 767 59
rect 797 93 875 131
rect 797 59 833 93
rect 867 59 875 93
rect 797 47 875 59
<< pdiff >>
rect 70 417 163 429
rect 70 383 78 417
rect 112 383 163 417
rect 70 345 163 383
rect 193 345 259 429
rect 289 417 355 429
rect 289 383 305 417
rect 339 383 355 417
rect 289 345 355 383
rect 385 417 443 429
rect 385 383 401 417
rect 435 383 443 417
rect 385 345 443 383
rect 497 417 575 429
rect 497 383 505 417
rect 539 383 575 417
rect 497 345 575 383
rect 605 417 767 429
rect 605 383 621 417
rect 655 383 767 417
rect 605 345 767 383
rect 797 417 875 429
rect 797 383 833 417
rect 867 383 875 417
rect 797 345 875 383
<< ndiffc >>
rect 78 59 112 93
rect 209 59 243 93
rect 401 59 435 93
rect 505 59 539 93
rect 717 59 751 93
rect 833 59 867 93
<< pdiffc >>
rect 78 383 112 417
rect 305 383 339 417
rect 401 383 435 417
rect 505 383 539 417
rect 621 383 655 417
rect 833 383 867 417
<< poly >>
rect 163 429 193 455
rect 259 429 289 455
rect 355 429 385 455
rect 575 429 605 455
rect 767 429 797 455
rect 163 219 193 345
rect 259 330 289 345
rect 355 330 385 345
rect 259 300 385 330
rect 259 219 289 300
rect 575 219 605 345
rect 767 219 797 345
rect 151 203 205 219
rect 151 169 161 203
rect 195 169 205 203
rect 151 153 205 169
rect 247 203 301 219
rect 247 169 257 203
rect 291 169 301 203
rect 247 153 301 169
rect 343 203 397 219
rect 343 169 353 203
rect 387 169 397 203
rect 343 153 397 169
rect 563 203 617 219
rect 563 169 573 203
rect 607 169 617 203
rect 563 153 617 169
rect 659 203 713 219
rect 659 169 669 203
rect 703 169 713 203
rect 659 153 713 169
rect 755 203 809 219
rect 755 169 765 203
rect 799 169 809 203
rect 755 153 809 169
rect 163 131 193 153
rect 259 131 289 153
rect 355 131 385 153
rect 575 131 605 153
rect 671 131 701 153
rect 767 131 797 153
rect 163 21 193 47
rect 259 21 289 47
rect 355 21 385 47
rect 575 21 605 47
rect 671 21 701 47
rect 767 21 797 47
<< polycont >>
rect 161 169 195 203
rect 257 169 291 203
rect 353 169 387 203
rect 573 169 607 203
rect 669 169 703 203
rect 765 169 799 203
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
rect 891 459 920 493
rect 62 417 128 425
rect 62 383 78 417
rect 112 383 128 417
rect 62 375 128 383
rect 305 417 339 459
rect 78 123 112 375
rect 305 367 339 383
rect 385 417 455 425
rect 385 383 401 417
rect 435 383 455 417
rect 385 375 455 383
rect 489 417 555 425
rect 489 383 505 417
rect 539 383 555 417
rect 489 375 555 383
rect 621 417 655 459
rect 421 277 455 375
rect 161 203 195 219
rect 161 153 195 169
rect 229 203 291 219
rect 229 169 257 203
rect 229 153 291 169
rect 353 203 387 219
rect 353 153 387 169
rect 62 59 78 101
rect 112 59 128 101
rect 62 51 128 59
rect 209 93 243 109
rect 421 101 455 243
rect 505 123 539 375
rect 621 367 655 383
rect 817 417 883 425
rect 817 383 833 417
rect 867 383 883 417
rect 817 375 883 383
rect 573 203 607 219
rect 573 153 607 169
rect 669 203 703 219
rect 669 153 703 169
rect 765 203 799 219
rect 765 153 799 169
rect 209 17 243 59
rect 385 93 455 101
rect 385 59 401 93
rect 435 59 455 93
rect 385 51 455 59
rect 489 59 505 101
rect 539 59 555 101
rect 489 51 555 59
rect 717 93 751 109
rect 833 101 867 375
rect 717 17 751 59
rect 817 93 883 101
rect 817 59 833 93
rect 867 59 883 93
rect 817 51 883 59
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
rect 891 -17 920 17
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
rect 421 243 455 277
rect 257 169 291 203
rect 353 169 387 203
rect 78 93 112 123
rect 78 89 112 93
rect 573 169 607 203
rect 669 169 703 203
rect 765 169 799 203
rect 505 93 539 123
rect 505 89 539 93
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
<< metal1 >>
rect 0 493 920 524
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
rect 891 459 920 493
rect 0 428 920 459
rect 260 342 700 370
rect 260 209 288 342
rect 409 277 467 283
rect 409 243 421 277
rect 455 274 467 277
rect 455 246 604 274
rect 455 243 467 246
rect 409 237 467 243
rect 576 209 604 246
rect 672 209 700 342
rect 245 203 303 209
rect 245 169 257 203
rect 291 169 303 203
rect 245 163 303 169
rect 341 203 399 209
rect 341 169 353 203
rect 387 169 399 203
rect 341 163 399 169
rect 561 203 619 209
rect 561 169 573 203
rect 607 169 619 203
rect 561 163 619 169
rect 657 203 715 209
rect 657 169 669 203
rect 703 169 715 203
rect 657 163 715 169
rect 753 203 811 209
rect 753 169 765 203
rect 799 169 811 203
rect 753 163 811 169
rect 66 123 124 129
rect 66 89 78 123
rect 112 120 124 123
rect 356 120 384 163
rect 112 92 384 120
rect 493 123 551 129
rect 112 89 124 92
rect 66 83 124 89
rect 493 89 505 123
rect 539 120 551 123
rect 768 120 796 163
rect 539 92 796 120
rect 539 89 551 92
rect 493 83 551 89
rect 0 17 920 48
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
rect 891 -17 920 17
rect 0 -48 920 -17
<< labels >>
rlabel metal1 0 -48 920 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 428 920 524 0 VPWR
port 2 nsew power bidirectional
rlabel nwell 0 228 920 476 0 VPB
port 3 nsew power bidirectional
rlabel pwell 0 0 920 228 0 VNB
port 4 nsew ground bidirectional
rlabel locali 161 153 195 219 0 CLK
port 5 nsew signal input
rlabel locali 229 153 257 219 0 D
port 6 nsew signal input
rlabel locali 833 51 867 425 0 Q
port 7 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 0 920 176
string MASKHINTS_PSDM 0 247 920 476
string MASKHINTS_HVTP 0 236 920 476
string MASKHINTS_STDCELL 0 0 920 476
string FIXED_BBOX 0 0 920 476
string LEFclass CORE
string LEFsite hu_site
string LEFsymmetry X Y
<< end >>
