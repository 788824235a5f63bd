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
rect -14 5588 3044 5616
rect 1091 5534 1119 5588
rect 2372 5538 2400 5588
rect 3016 5558 3044 5588
rect 3556 5576 3562 5628
rect 3614 5576 3620 5628
rect 4442 5583 4448 5635
rect 4500 5623 4506 5635
rect 6060 5623 6066 5628
rect 4500 5595 6066 5623
rect 4500 5583 4506 5595
rect 6060 5576 6066 5595
rect 6118 5576 6124 5628
rect 1073 5482 1079 5534
rect 1131 5482 1137 5534
rect 2094 5480 2103 5536
rect 2159 5480 2168 5536
rect 2354 5486 2360 5538
rect 2412 5486 2418 5538
rect 2544 5472 2550 5524
rect 2602 5472 2608 5524
rect 2998 5506 3004 5558
rect 3056 5506 3062 5558
rect 3574 5536 3602 5576
rect 6191 5574 6200 5630
rect 6256 5574 6265 5630
rect 3196 5480 3202 5532
rect 3254 5480 3260 5532
rect 3574 5508 5494 5536
rect 238 5436 244 5448
rect -14 5408 244 5436
rect 238 5396 244 5408
rect 296 5436 302 5448
rect 2562 5436 2590 5472
rect 3214 5436 3242 5480
rect 4546 5470 4574 5508
rect 5466 5470 5494 5508
rect 5846 5498 5855 5554
rect 5911 5498 5920 5554
rect 4362 5464 4414 5470
rect 296 5408 3242 5436
rect 296 5396 302 5408
rect 4005 5404 4014 5460
rect 4070 5404 4079 5460
rect 4362 5406 4414 5412
rect 4534 5464 4586 5470
rect 5282 5464 5334 5470
rect 4534 5406 4586 5412
rect 1568 5356 1574 5368
rect -14 5328 1574 5356
rect 1568 5316 1574 5328
rect 1626 5316 1632 5368
rect 2746 5316 2752 5368
rect 2804 5356 2810 5368
rect 4374 5356 4402 5406
rect 4925 5404 4934 5460
rect 4990 5404 4999 5460
rect 5282 5406 5334 5412
rect 5368 5464 5420 5470
rect 5368 5406 5420 5412
rect 5454 5464 5506 5470
rect 5454 5406 5506 5412
rect 5294 5356 5322 5406
rect 2804 5328 5322 5356
rect 5380 5356 5408 5406
rect 6338 5372 6390 5378
rect 5380 5328 6338 5356
rect 2804 5316 2810 5328
rect 6338 5314 6390 5320
rect 6550 5262 6602 5744
rect 1568 5144 1574 5156
rect -14 5116 1574 5144
rect 1568 5104 1574 5116
rect 1626 5104 1632 5156
rect 2746 5104 2752 5156
rect 2804 5144 2810 5156
rect 2804 5116 5322 5144
rect 2804 5104 2810 5116
rect 238 5064 244 5076
rect -14 5036 244 5064
rect 238 5024 244 5036
rect 296 5064 302 5076
rect 296 5036 3242 5064
rect 296 5024 302 5036
rect 2562 5000 2590 5036
rect 1073 4938 1079 4990
rect 1131 4938 1137 4990
rect 1091 4884 1119 4938
rect 2094 4936 2103 4992
rect 2159 4936 2168 4992
rect 2354 4934 2360 4986
rect 2412 4934 2418 4986
rect 2544 4948 2550 5000
rect 2602 4948 2608 5000
rect 3214 4992 3242 5036
rect 4005 5012 4014 5068
rect 4070 5012 4079 5068
rect 4374 5066 4402 5116
rect 4362 5060 4414 5066
rect 4362 5002 4414 5008
rect 4534 5060 4586 5066
rect 4925 5012 4934 5068
rect 4990 5012 4999 5068
rect 5294 5066 5322 5116
rect 5357 5102 5366 5158
rect 5422 5144 5431 5158
rect 6338 5152 6390 5158
rect 5422 5116 6338 5144
rect 5422 5102 5431 5116
rect 5380 5066 5408 5102
rect 6338 5094 6390 5100
rect 5282 5060 5334 5066
rect 4534 5002 4586 5008
rect 5282 5002 5334 5008
rect 5368 5060 5420 5066
rect 5368 5002 5420 5008
rect 5454 5060 5506 5066
rect 5454 5002 5506 5008
rect 2372 4884 2400 4934
rect 2998 4914 3004 4966
rect 3056 4914 3062 4966
rect 3196 4940 3202 4992
rect 3254 4940 3260 4992
rect 4546 4964 4574 5002
rect 5466 4964 5494 5002
rect 3574 4936 5494 4964
rect 3016 4884 3044 4914
rect 3574 4896 3602 4936
rect 5846 4918 5855 4974
rect 5911 4918 5920 4974
rect -14 4856 3044 4884
rect 3556 4844 3562 4896
rect 3614 4844 3620 4896
rect 4437 4835 4446 4891
rect 4502 4877 4511 4891
rect 6060 4877 6066 4896
rect 4502 4849 6066 4877
rect 4502 4835 4511 4849
rect 6060 4844 6066 4849
rect 6118 4844 6124 4896
rect 6191 4842 6200 4898
rect 6256 4842 6265 4898
rect -14 4636 3044 4664
rect 1091 4582 1119 4636
rect 2372 4586 2400 4636
rect 3016 4606 3044 4636
rect 3556 4624 3562 4676
rect 3614 4624 3620 4676
rect 4437 4629 4446 4685
rect 4502 4671 4511 4685
rect 6060 4671 6066 4676
rect 4502 4643 6066 4671
rect 4502 4629 4511 4643
rect 6060 4624 6066 4643
rect 6118 4624 6124 4676
rect 1073 4530 1079 4582
rect 1131 4530 1137 4582
rect 2094 4528 2103 4584
rect 2159 4528 2168 4584
rect 2354 4534 2360 4586
rect 2412 4534 2418 4586
rect 2544 4520 2550 4572
rect 2602 4520 2608 4572
rect 2998 4554 3004 4606
rect 3056 4554 3062 4606
rect 3574 4584 3602 4624
rect 6191 4622 6200 4678
rect 6256 4622 6265 4678
rect 3196 4528 3202 4580
rect 3254 4528 3260 4580
rect 3574 4556 5494 4584
rect 238 4484 244 4496
rect -14 4456 244 4484
rect 238 4444 244 4456
rect 296 4484 302 4496
rect 2562 4484 2590 4520
rect 3214 4484 3242 4528
rect 4546 4518 4574 4556
rect 5466 4518 5494 4556
rect 5846 4546 5855 4602
rect 5911 4546 5920 4602
rect 4362 4512 4414 4518
rect 296 4456 3242 4484
rect 296 4444 302 4456
rect 4005 4452 4014 4508
rect 4070 4452 4079 4508
rect 4362 4454 4414 4460
rect 4534 4512 4586 4518
rect 5282 4512 5334 4518
rect 4534 4454 4586 4460
rect 1568 4404 1574 4416
rect -14 4376 1574 4404
rect 1568 4364 1574 4376
rect 1626 4364 1632 4416
rect 2746 4364 2752 4416
rect 2804 4404 2810 4416
rect 4374 4404 4402 4454
rect 4925 4452 4934 4508
rect 4990 4452 4999 4508
rect 5282 4454 5334 4460
rect 5368 4512 5420 4518
rect 5368 4454 5420 4460
rect 5454 4512 5506 4518
rect 5454 4454 5506 4460
rect 5294 4404 5322 4454
rect 5380 4418 5408 4454
rect 6338 4420 6390 4426
rect 2804 4376 5322 4404
rect 2804 4364 2810 4376
rect 5357 4362 5366 4418
rect 5422 4404 5431 4418
rect 5422 4376 6338 4404
rect 5422 4362 5431 4376
rect 6338 4362 6390 4368
rect 6550 4310 6602 5210
rect 1568 4192 1574 4204
rect -14 4164 1574 4192
rect 1568 4152 1574 4164
rect 1626 4152 1632 4204
rect 2746 4152 2752 4204
rect 2804 4192 2810 4204
rect 4005 4192 4014 4206
rect 2804 4164 4014 4192
rect 2804 4152 2810 4164
rect 4005 4150 4014 4164
rect 4070 4192 4079 4206
rect 4925 4192 4934 4206
rect 4070 4164 4514 4192
rect 4070 4150 4079 4164
rect 238 4112 244 4124
rect -14 4084 244 4112
rect 238 4072 244 4084
rect 296 4112 302 4124
rect 296 4084 3242 4112
rect 296 4072 302 4084
rect 2562 4048 2590 4084
rect 1073 3986 1079 4038
rect 1131 3986 1137 4038
rect 1091 3932 1119 3986
rect 2094 3984 2103 4040
rect 2159 3984 2168 4040
rect 2354 3982 2360 4034
rect 2412 3982 2418 4034
rect 2544 3996 2550 4048
rect 2602 3996 2608 4048
rect 3214 4040 3242 4084
rect 2372 3932 2400 3982
rect 2998 3962 3004 4014
rect 3056 3962 3062 4014
rect 3196 3988 3202 4040
rect 3254 3988 3260 4040
rect 4263 4020 4272 4076
rect 4328 4020 4337 4076
rect 3016 3932 3044 3962
rect -14 3904 3044 3932
rect 3556 3892 3562 3944
rect 3614 3932 3620 3944
rect 4286 3932 4314 4020
rect 3614 3904 4314 3932
rect 4486 3932 4514 4164
rect 4686 4164 4934 4192
rect 4686 4076 4714 4164
rect 4925 4150 4934 4164
rect 4990 4192 4999 4206
rect 6338 4200 6390 4206
rect 4990 4164 6338 4192
rect 4990 4150 4999 4164
rect 6338 4142 6390 4148
rect 4663 4020 4672 4076
rect 4728 4020 4737 4076
rect 5201 4000 5210 4056
rect 5266 4000 5275 4056
rect 5662 3968 5668 4020
rect 5720 4008 5726 4020
rect 5846 4008 5855 4022
rect 5720 3980 5855 4008
rect 5720 3968 5726 3980
rect 5846 3966 5855 3980
rect 5911 3966 5920 4022
rect 6060 3932 6066 3944
rect 4486 3904 6066 3932
rect 3614 3892 3620 3904
rect 6060 3892 6066 3904
rect 6118 3892 6124 3944
rect 6191 3890 6200 3946
rect 6256 3890 6265 3946
rect 6550 3776 6602 4258
rect 6644 5738 6696 5744
rect 6644 4786 6696 5686
rect 6644 3834 6696 4734
rect 6644 3776 6696 3782
<< metal3 >>
rect 2091 7576 2171 7616
rect 2091 0 2171 40
rect 2071 5704 2191 5712
rect 2071 5640 2099 5704
rect 2163 5640 2191 5704
rect 2071 5632 2191 5640
rect 6188 5704 6268 5712
rect 6188 5640 6196 5704
rect 6260 5640 6268 5704
rect 6188 5630 6268 5640
rect 6188 5574 6200 5630
rect 6256 5574 6268 5630
rect 5843 5554 5923 5566
rect 6188 5562 6268 5574
rect 2091 5536 2171 5548
rect 2091 5480 2103 5536
rect 2159 5480 2171 5536
rect 2091 5172 2171 5480
rect 5843 5498 5855 5554
rect 5911 5498 5923 5554
rect 4002 5460 4082 5472
rect 4002 5404 4014 5460
rect 4070 5404 4082 5460
rect 4002 5308 4082 5404
rect 4922 5460 5002 5472
rect 4922 5404 4934 5460
rect 4990 5404 5002 5460
rect 4922 5308 5002 5404
rect 4002 5228 4514 5308
rect 4922 5228 5434 5308
rect 2091 5108 2099 5172
rect 2163 5108 2171 5172
rect 2091 5100 2171 5108
rect 4002 5068 4082 5080
rect 4002 5012 4014 5068
rect 4070 5012 4082 5068
rect 2091 4992 2171 5004
rect 2091 4936 2103 4992
rect 2159 4936 2171 4992
rect 2091 4752 2171 4936
rect 2091 4688 2099 4752
rect 2163 4688 2171 4752
rect 2091 4680 2171 4688
rect 4002 4728 4082 5012
rect 4434 4891 4514 5228
rect 5354 5158 5434 5228
rect 5354 5102 5366 5158
rect 5422 5102 5434 5158
rect 5354 5090 5434 5102
rect 4434 4835 4446 4891
rect 4502 4835 4514 4891
rect 4434 4823 4514 4835
rect 4922 5068 5002 5080
rect 4922 5012 4934 5068
rect 4990 5012 5002 5068
rect 4922 4728 5002 5012
rect 5843 4974 5923 5498
rect 5843 4918 5855 4974
rect 5911 4918 5923 4974
rect 4002 4685 4514 4728
rect 4002 4648 4446 4685
rect 4434 4629 4446 4648
rect 4502 4629 4514 4685
rect 4922 4648 5434 4728
rect 4434 4617 4514 4629
rect 2091 4584 2171 4596
rect 2091 4528 2103 4584
rect 2159 4528 2171 4584
rect 2091 4220 2171 4528
rect 2091 4156 2099 4220
rect 2163 4156 2171 4220
rect 2091 4148 2171 4156
rect 4002 4508 4082 4520
rect 4002 4452 4014 4508
rect 4070 4452 4082 4508
rect 4002 4206 4082 4452
rect 4002 4150 4014 4206
rect 4070 4150 4082 4206
rect 4002 4138 4082 4150
rect 4922 4508 5002 4520
rect 4922 4452 4934 4508
rect 4990 4452 5002 4508
rect 4922 4206 5002 4452
rect 5354 4418 5434 4648
rect 5354 4362 5366 4418
rect 5422 4362 5434 4418
rect 5354 4350 5434 4362
rect 5843 4602 5923 4918
rect 6188 5172 6268 5180
rect 6188 5108 6196 5172
rect 6260 5108 6268 5172
rect 6188 4898 6268 5108
rect 6188 4842 6200 4898
rect 6256 4842 6268 4898
rect 6188 4830 6268 4842
rect 6188 4752 6268 4760
rect 6188 4688 6196 4752
rect 6260 4688 6268 4752
rect 6188 4678 6268 4688
rect 6188 4622 6200 4678
rect 6256 4622 6268 4678
rect 6188 4610 6268 4622
rect 5843 4546 5855 4602
rect 5911 4546 5923 4602
rect 4922 4150 4934 4206
rect 4990 4150 5002 4206
rect 4922 4138 5002 4150
rect 4260 4076 4740 4088
rect 2091 4060 2171 4068
rect 2091 3996 2099 4060
rect 2163 3996 2171 4060
rect 4260 4020 4272 4076
rect 4328 4020 4672 4076
rect 4728 4020 4740 4076
rect 4260 4008 4740 4020
rect 5188 4060 5288 4078
rect 2091 3984 2103 3996
rect 2159 3984 2171 3996
rect 2091 3808 2171 3868
rect 2091 3928 2171 3984
rect 5188 3996 5206 4060
rect 5270 3996 5288 4060
rect 5188 3978 5288 3996
rect 5843 4022 5923 4546
rect 5843 3966 5855 4022
rect 5911 3966 5923 4022
rect 5843 3954 5923 3966
rect 6188 4220 6268 4228
rect 6188 4156 6196 4220
rect 6260 4156 6268 4220
rect 6188 3946 6268 4156
rect 6188 3890 6200 3946
rect 6256 3890 6268 3946
rect 6188 3878 6268 3890
<< viali >>
rect 3571 5585 3605 5619
rect 6075 5585 6109 5619
rect 6211 5585 6245 5619
rect 2369 5495 2403 5529
rect 3013 5515 3047 5549
rect 2559 5481 2593 5515
rect 3211 5489 3245 5523
rect 253 5405 287 5439
rect 4025 5415 4059 5449
rect 4371 5421 4405 5455
rect 4543 5421 4577 5455
rect 4945 5415 4979 5449
rect 5291 5421 5325 5455
rect 5377 5421 5411 5455
rect 5463 5421 5497 5455
rect 1583 5325 1617 5359
rect 2761 5325 2795 5359
rect 6347 5329 6381 5363
rect 1583 5113 1617 5147
rect 2761 5113 2795 5147
rect 6347 5109 6381 5143
rect 253 5033 287 5067
rect 4025 5023 4059 5057
rect 4371 5017 4405 5051
rect 4543 5017 4577 5051
rect 4945 5023 4979 5057
rect 5291 5017 5325 5051
rect 5377 5017 5411 5051
rect 5463 5017 5497 5051
rect 2369 4943 2403 4977
rect 2559 4957 2593 4991
rect 3013 4923 3047 4957
rect 3211 4949 3245 4983
rect 3571 4853 3605 4887
rect 6075 4853 6109 4887
rect 6211 4853 6245 4887
rect 3571 4633 3605 4667
rect 6075 4633 6109 4667
rect 6211 4633 6245 4667
rect 2369 4543 2403 4577
rect 3013 4563 3047 4597
rect 2559 4529 2593 4563
rect 3211 4537 3245 4571
rect 253 4453 287 4487
rect 4025 4463 4059 4497
rect 4371 4469 4405 4503
rect 4543 4469 4577 4503
rect 4945 4463 4979 4497
rect 5291 4469 5325 4503
rect 5377 4469 5411 4503
rect 5463 4469 5497 4503
rect 1583 4373 1617 4407
rect 2761 4373 2795 4407
rect 6347 4377 6381 4411
rect 1583 4161 1617 4195
rect 2761 4161 2795 4195
rect 6347 4157 6381 4191
rect 253 4081 287 4115
rect 2369 3991 2403 4025
rect 2559 4005 2593 4039
rect 3013 3971 3047 4005
rect 3211 3997 3245 4031
rect 5221 4011 5255 4045
rect 5677 3977 5711 4011
rect 3571 3901 3605 3935
rect 6075 3901 6109 3935
rect 6211 3901 6245 3935
<< metal1 >>
rect 3556 5576 3562 5628
rect 3614 5576 3620 5628
rect 4442 5583 4448 5635
rect 4500 5583 4506 5635
rect 6060 5576 6066 5628
rect 6118 5576 6124 5628
rect 6196 5576 6202 5628
rect 6254 5576 6260 5628
rect 1073 5482 1079 5534
rect 1131 5482 1137 5534
rect 2099 5482 2105 5534
rect 2157 5482 2163 5534
rect 2354 5486 2360 5538
rect 2412 5486 2418 5538
rect 2544 5472 2550 5524
rect 2602 5472 2608 5524
rect 2998 5506 3004 5558
rect 3056 5506 3062 5558
rect 3196 5480 3202 5532
rect 3254 5480 3260 5532
rect 5851 5500 5857 5552
rect 5909 5500 5915 5552
rect 4362 5464 4414 5470
rect 238 5396 244 5448
rect 296 5396 302 5448
rect 4010 5406 4016 5458
rect 4068 5406 4074 5458
rect 4362 5406 4414 5412
rect 4534 5464 4586 5470
rect 5282 5464 5334 5470
rect 4534 5406 4586 5412
rect 4930 5406 4936 5458
rect 4988 5406 4994 5458
rect 5282 5406 5334 5412
rect 5368 5464 5420 5470
rect 5368 5406 5420 5412
rect 5454 5464 5506 5470
rect 5454 5406 5506 5412
rect 6338 5372 6390 5378
rect 1568 5316 1574 5368
rect 1626 5316 1632 5368
rect 2746 5316 2752 5368
rect 2804 5316 2810 5368
rect 6338 5314 6390 5320
rect 1568 5104 1574 5156
rect 1626 5104 1632 5156
rect 2746 5104 2752 5156
rect 2804 5104 2810 5156
rect 6338 5152 6390 5158
rect 6338 5094 6390 5100
rect 238 5024 244 5076
rect 296 5024 302 5076
rect 4010 5014 4016 5066
rect 4068 5014 4074 5066
rect 4362 5060 4414 5066
rect 4362 5002 4414 5008
rect 4534 5060 4586 5066
rect 4930 5014 4936 5066
rect 4988 5014 4994 5066
rect 5282 5060 5334 5066
rect 4534 5002 4586 5008
rect 5282 5002 5334 5008
rect 5368 5060 5420 5066
rect 5368 5002 5420 5008
rect 5454 5060 5506 5066
rect 5454 5002 5506 5008
rect 1073 4938 1079 4990
rect 1131 4938 1137 4990
rect 2099 4938 2105 4990
rect 2157 4938 2163 4990
rect 2354 4934 2360 4986
rect 2412 4934 2418 4986
rect 2544 4948 2550 5000
rect 2602 4948 2608 5000
rect 2998 4914 3004 4966
rect 3056 4914 3062 4966
rect 3196 4940 3202 4992
rect 3254 4940 3260 4992
rect 5851 4920 5857 4972
rect 5909 4920 5915 4972
rect 3556 4844 3562 4896
rect 3614 4844 3620 4896
rect 4442 4837 4448 4889
rect 4500 4837 4506 4889
rect 6060 4844 6066 4896
rect 6118 4844 6124 4896
rect 6196 4844 6202 4896
rect 6254 4844 6260 4896
rect 3556 4624 3562 4676
rect 3614 4624 3620 4676
rect 4442 4631 4448 4683
rect 4500 4631 4506 4683
rect 6060 4624 6066 4676
rect 6118 4624 6124 4676
rect 6196 4624 6202 4676
rect 6254 4624 6260 4676
rect 1073 4530 1079 4582
rect 1131 4530 1137 4582
rect 2099 4530 2105 4582
rect 2157 4530 2163 4582
rect 2354 4534 2360 4586
rect 2412 4534 2418 4586
rect 2544 4520 2550 4572
rect 2602 4520 2608 4572
rect 2998 4554 3004 4606
rect 3056 4554 3062 4606
rect 3196 4528 3202 4580
rect 3254 4528 3260 4580
rect 5851 4548 5857 4600
rect 5909 4548 5915 4600
rect 4362 4512 4414 4518
rect 238 4444 244 4496
rect 296 4444 302 4496
rect 4010 4454 4016 4506
rect 4068 4454 4074 4506
rect 4362 4454 4414 4460
rect 4534 4512 4586 4518
rect 5282 4512 5334 4518
rect 4534 4454 4586 4460
rect 4930 4454 4936 4506
rect 4988 4454 4994 4506
rect 5282 4454 5334 4460
rect 5368 4512 5420 4518
rect 5368 4454 5420 4460
rect 5454 4512 5506 4518
rect 5454 4454 5506 4460
rect 6338 4420 6390 4426
rect 1568 4364 1574 4416
rect 1626 4364 1632 4416
rect 2746 4364 2752 4416
rect 2804 4364 2810 4416
rect 6338 4362 6390 4368
rect 1568 4152 1574 4204
rect 1626 4152 1632 4204
rect 2746 4152 2752 4204
rect 2804 4152 2810 4204
rect 6338 4200 6390 4206
rect 6338 4142 6390 4148
rect 238 4072 244 4124
rect 296 4072 302 4124
rect 1073 3986 1079 4038
rect 1131 3986 1137 4038
rect 2099 3986 2105 4038
rect 2157 3986 2163 4038
rect 2354 3982 2360 4034
rect 2412 3982 2418 4034
rect 2544 3996 2550 4048
rect 2602 3996 2608 4048
rect 2998 3962 3004 4014
rect 3056 3962 3062 4014
rect 3196 3988 3202 4040
rect 3254 3988 3260 4040
rect 5206 4002 5212 4054
rect 5264 4002 5270 4054
rect 5662 3968 5668 4020
rect 5720 3968 5726 4020
rect 5851 3968 5857 4020
rect 5909 3968 5915 4020
rect 3556 3892 3562 3944
rect 3614 3892 3620 3944
rect 6060 3892 6066 3944
rect 6118 3892 6124 3944
rect 6196 3892 6202 3944
rect 6254 3892 6260 3944
<< via1 >>
rect 6644 5686 6696 5738
rect 3562 5619 3614 5628
rect 3562 5585 3571 5619
rect 3571 5585 3605 5619
rect 3605 5585 3614 5619
rect 3562 5576 3614 5585
rect 4448 5583 4500 5635
rect 6066 5619 6118 5628
rect 6066 5585 6075 5619
rect 6075 5585 6109 5619
rect 6109 5585 6118 5619
rect 6066 5576 6118 5585
rect 6202 5619 6254 5628
rect 6202 5585 6211 5619
rect 6211 5585 6245 5619
rect 6245 5585 6254 5619
rect 6202 5576 6254 5585
rect 1079 5482 1131 5534
rect 2105 5482 2157 5534
rect 2360 5529 2412 5538
rect 2360 5495 2369 5529
rect 2369 5495 2403 5529
rect 2403 5495 2412 5529
rect 2360 5486 2412 5495
rect 2550 5515 2602 5524
rect 2550 5481 2559 5515
rect 2559 5481 2593 5515
rect 2593 5481 2602 5515
rect 2550 5472 2602 5481
rect 3004 5549 3056 5558
rect 3004 5515 3013 5549
rect 3013 5515 3047 5549
rect 3047 5515 3056 5549
rect 3004 5506 3056 5515
rect 3202 5523 3254 5532
rect 3202 5489 3211 5523
rect 3211 5489 3245 5523
rect 3245 5489 3254 5523
rect 3202 5480 3254 5489
rect 5857 5500 5909 5552
rect 244 5439 296 5448
rect 244 5405 253 5439
rect 253 5405 287 5439
rect 287 5405 296 5439
rect 244 5396 296 5405
rect 4016 5449 4068 5458
rect 4016 5415 4025 5449
rect 4025 5415 4059 5449
rect 4059 5415 4068 5449
rect 4016 5406 4068 5415
rect 4362 5455 4414 5464
rect 4362 5421 4371 5455
rect 4371 5421 4405 5455
rect 4405 5421 4414 5455
rect 4362 5412 4414 5421
rect 4534 5455 4586 5464
rect 4534 5421 4543 5455
rect 4543 5421 4577 5455
rect 4577 5421 4586 5455
rect 4534 5412 4586 5421
rect 4936 5449 4988 5458
rect 4936 5415 4945 5449
rect 4945 5415 4979 5449
rect 4979 5415 4988 5449
rect 4936 5406 4988 5415
rect 5282 5455 5334 5464
rect 5282 5421 5291 5455
rect 5291 5421 5325 5455
rect 5325 5421 5334 5455
rect 5282 5412 5334 5421
rect 5368 5455 5420 5464
rect 5368 5421 5377 5455
rect 5377 5421 5411 5455
rect 5411 5421 5420 5455
rect 5368 5412 5420 5421
rect 5454 5455 5506 5464
rect 5454 5421 5463 5455
rect 5463 5421 5497 5455
rect 5497 5421 5506 5455
rect 5454 5412 5506 5421
rect 1574 5359 1626 5368
rect 1574 5325 1583 5359
rect 1583 5325 1617 5359
rect 1617 5325 1626 5359
rect 1574 5316 1626 5325
rect 2752 5359 2804 5368
rect 2752 5325 2761 5359
rect 2761 5325 2795 5359
rect 2795 5325 2804 5359
rect 2752 5316 2804 5325
rect 6338 5363 6390 5372
rect 6338 5329 6347 5363
rect 6347 5329 6381 5363
rect 6381 5329 6390 5363
rect 6338 5320 6390 5329
rect 6550 5210 6602 5262
rect 1574 5147 1626 5156
rect 1574 5113 1583 5147
rect 1583 5113 1617 5147
rect 1617 5113 1626 5147
rect 1574 5104 1626 5113
rect 2752 5147 2804 5156
rect 2752 5113 2761 5147
rect 2761 5113 2795 5147
rect 2795 5113 2804 5147
rect 2752 5104 2804 5113
rect 6338 5143 6390 5152
rect 6338 5109 6347 5143
rect 6347 5109 6381 5143
rect 6381 5109 6390 5143
rect 6338 5100 6390 5109
rect 244 5067 296 5076
rect 244 5033 253 5067
rect 253 5033 287 5067
rect 287 5033 296 5067
rect 244 5024 296 5033
rect 4016 5057 4068 5066
rect 4016 5023 4025 5057
rect 4025 5023 4059 5057
rect 4059 5023 4068 5057
rect 4016 5014 4068 5023
rect 4362 5051 4414 5060
rect 4362 5017 4371 5051
rect 4371 5017 4405 5051
rect 4405 5017 4414 5051
rect 4362 5008 4414 5017
rect 4534 5051 4586 5060
rect 4534 5017 4543 5051
rect 4543 5017 4577 5051
rect 4577 5017 4586 5051
rect 4534 5008 4586 5017
rect 4936 5057 4988 5066
rect 4936 5023 4945 5057
rect 4945 5023 4979 5057
rect 4979 5023 4988 5057
rect 4936 5014 4988 5023
rect 5282 5051 5334 5060
rect 5282 5017 5291 5051
rect 5291 5017 5325 5051
rect 5325 5017 5334 5051
rect 5282 5008 5334 5017
rect 5368 5051 5420 5060
rect 5368 5017 5377 5051
rect 5377 5017 5411 5051
rect 5411 5017 5420 5051
rect 5368 5008 5420 5017
rect 5454 5051 5506 5060
rect 5454 5017 5463 5051
rect 5463 5017 5497 5051
rect 5497 5017 5506 5051
rect 5454 5008 5506 5017
rect 1079 4938 1131 4990
rect 2105 4938 2157 4990
rect 2360 4977 2412 4986
rect 2360 4943 2369 4977
rect 2369 4943 2403 4977
rect 2403 4943 2412 4977
rect 2360 4934 2412 4943
rect 2550 4991 2602 5000
rect 2550 4957 2559 4991
rect 2559 4957 2593 4991
rect 2593 4957 2602 4991
rect 2550 4948 2602 4957
rect 3004 4957 3056 4966
rect 3004 4923 3013 4957
rect 3013 4923 3047 4957
rect 3047 4923 3056 4957
rect 3004 4914 3056 4923
rect 3202 4983 3254 4992
rect 3202 4949 3211 4983
rect 3211 4949 3245 4983
rect 3245 4949 3254 4983
rect 3202 4940 3254 4949
rect 5857 4920 5909 4972
rect 3562 4887 3614 4896
rect 3562 4853 3571 4887
rect 3571 4853 3605 4887
rect 3605 4853 3614 4887
rect 3562 4844 3614 4853
rect 4448 4837 4500 4889
rect 6066 4887 6118 4896
rect 6066 4853 6075 4887
rect 6075 4853 6109 4887
rect 6109 4853 6118 4887
rect 6066 4844 6118 4853
rect 6202 4887 6254 4896
rect 6202 4853 6211 4887
rect 6211 4853 6245 4887
rect 6245 4853 6254 4887
rect 6202 4844 6254 4853
rect 6644 4734 6696 4786
rect 3562 4667 3614 4676
rect 3562 4633 3571 4667
rect 3571 4633 3605 4667
rect 3605 4633 3614 4667
rect 3562 4624 3614 4633
rect 4448 4631 4500 4683
rect 6066 4667 6118 4676
rect 6066 4633 6075 4667
rect 6075 4633 6109 4667
rect 6109 4633 6118 4667
rect 6066 4624 6118 4633
rect 6202 4667 6254 4676
rect 6202 4633 6211 4667
rect 6211 4633 6245 4667
rect 6245 4633 6254 4667
rect 6202 4624 6254 4633
rect 1079 4530 1131 4582
rect 2105 4530 2157 4582
rect 2360 4577 2412 4586
rect 2360 4543 2369 4577
rect 2369 4543 2403 4577
rect 2403 4543 2412 4577
rect 2360 4534 2412 4543
rect 2550 4563 2602 4572
rect 2550 4529 2559 4563
rect 2559 4529 2593 4563
rect 2593 4529 2602 4563
rect 2550 4520 2602 4529
rect 3004 4597 3056 4606
rect 3004 4563 3013 4597
rect 3013 4563 3047 4597
rect 3047 4563 3056 4597
rect 3004 4554 3056 4563
rect 3202 4571 3254 4580
rect 3202 4537 3211 4571
rect 3211 4537 3245 4571
rect 3245 4537 3254 4571
rect 3202 4528 3254 4537
rect 5857 4548 5909 4600
rect 244 4487 296 4496
rect 244 4453 253 4487
rect 253 4453 287 4487
rect 287 4453 296 4487
rect 244 4444 296 4453
rect 4016 4497 4068 4506
rect 4016 4463 4025 4497
rect 4025 4463 4059 4497
rect 4059 4463 4068 4497
rect 4016 4454 4068 4463
rect 4362 4503 4414 4512
rect 4362 4469 4371 4503
rect 4371 4469 4405 4503
rect 4405 4469 4414 4503
rect 4362 4460 4414 4469
rect 4534 4503 4586 4512
rect 4534 4469 4543 4503
rect 4543 4469 4577 4503
rect 4577 4469 4586 4503
rect 4534 4460 4586 4469
rect 4936 4497 4988 4506
rect 4936 4463 4945 4497
rect 4945 4463 4979 4497
rect 4979 4463 4988 4497
rect 4936 4454 4988 4463
rect 5282 4503 5334 4512
rect 5282 4469 5291 4503
rect 5291 4469 5325 4503
rect 5325 4469 5334 4503
rect 5282 4460 5334 4469
rect 5368 4503 5420 4512
rect 5368 4469 5377 4503
rect 5377 4469 5411 4503
rect 5411 4469 5420 4503
rect 5368 4460 5420 4469
rect 5454 4503 5506 4512
rect 5454 4469 5463 4503
rect 5463 4469 5497 4503
rect 5497 4469 5506 4503
rect 5454 4460 5506 4469
rect 1574 4407 1626 4416
rect 1574 4373 1583 4407
rect 1583 4373 1617 4407
rect 1617 4373 1626 4407
rect 1574 4364 1626 4373
rect 2752 4407 2804 4416
rect 2752 4373 2761 4407
rect 2761 4373 2795 4407
rect 2795 4373 2804 4407
rect 2752 4364 2804 4373
rect 6338 4411 6390 4420
rect 6338 4377 6347 4411
rect 6347 4377 6381 4411
rect 6381 4377 6390 4411
rect 6338 4368 6390 4377
rect 6550 4258 6602 4310
rect 1574 4195 1626 4204
rect 1574 4161 1583 4195
rect 1583 4161 1617 4195
rect 1617 4161 1626 4195
rect 1574 4152 1626 4161
rect 2752 4195 2804 4204
rect 2752 4161 2761 4195
rect 2761 4161 2795 4195
rect 2795 4161 2804 4195
rect 2752 4152 2804 4161
rect 6338 4191 6390 4200
rect 6338 4157 6347 4191
rect 6347 4157 6381 4191
rect 6381 4157 6390 4191
rect 6338 4148 6390 4157
rect 244 4115 296 4124
rect 244 4081 253 4115
rect 253 4081 287 4115
rect 287 4081 296 4115
rect 244 4072 296 4081
rect 1079 3986 1131 4038
rect 2105 3986 2157 4038
rect 2360 4025 2412 4034
rect 2360 3991 2369 4025
rect 2369 3991 2403 4025
rect 2403 3991 2412 4025
rect 2360 3982 2412 3991
rect 2550 4039 2602 4048
rect 2550 4005 2559 4039
rect 2559 4005 2593 4039
rect 2593 4005 2602 4039
rect 2550 3996 2602 4005
rect 3004 4005 3056 4014
rect 3004 3971 3013 4005
rect 3013 3971 3047 4005
rect 3047 3971 3056 4005
rect 3004 3962 3056 3971
rect 3202 4031 3254 4040
rect 3202 3997 3211 4031
rect 3211 3997 3245 4031
rect 3245 3997 3254 4031
rect 3202 3988 3254 3997
rect 5212 4045 5264 4054
rect 5212 4011 5221 4045
rect 5221 4011 5255 4045
rect 5255 4011 5264 4045
rect 5212 4002 5264 4011
rect 5668 4011 5720 4020
rect 5668 3977 5677 4011
rect 5677 3977 5711 4011
rect 5711 3977 5720 4011
rect 5668 3968 5720 3977
rect 5857 3968 5909 4020
rect 3562 3935 3614 3944
rect 3562 3901 3571 3935
rect 3571 3901 3605 3935
rect 3605 3901 3614 3935
rect 3562 3892 3614 3901
rect 6066 3935 6118 3944
rect 6066 3901 6075 3935
rect 6075 3901 6109 3935
rect 6109 3901 6118 3935
rect 6066 3892 6118 3901
rect 6202 3935 6254 3944
rect 6202 3901 6211 3935
rect 6211 3901 6245 3935
rect 6245 3901 6254 3935
rect 6202 3892 6254 3901
rect 6644 3782 6696 3834
<< via2 >>
rect 2103 5534 2159 5536
rect 2103 5482 2105 5534
rect 2105 5482 2157 5534
rect 2157 5482 2159 5534
rect 2103 5480 2159 5482
rect 6200 5628 6256 5630
rect 6200 5576 6202 5628
rect 6202 5576 6254 5628
rect 6254 5576 6256 5628
rect 6200 5574 6256 5576
rect 5855 5552 5911 5554
rect 5855 5500 5857 5552
rect 5857 5500 5909 5552
rect 5909 5500 5911 5552
rect 5855 5498 5911 5500
rect 4014 5458 4070 5460
rect 4014 5406 4016 5458
rect 4016 5406 4068 5458
rect 4068 5406 4070 5458
rect 4014 5404 4070 5406
rect 4934 5458 4990 5460
rect 4934 5406 4936 5458
rect 4936 5406 4988 5458
rect 4988 5406 4990 5458
rect 4934 5404 4990 5406
rect 2103 4990 2159 4992
rect 2103 4938 2105 4990
rect 2105 4938 2157 4990
rect 2157 4938 2159 4990
rect 2103 4936 2159 4938
rect 4014 5066 4070 5068
rect 4014 5014 4016 5066
rect 4016 5014 4068 5066
rect 4068 5014 4070 5066
rect 4014 5012 4070 5014
rect 4934 5066 4990 5068
rect 4934 5014 4936 5066
rect 4936 5014 4988 5066
rect 4988 5014 4990 5066
rect 4934 5012 4990 5014
rect 5366 5102 5422 5158
rect 5855 4972 5911 4974
rect 5855 4920 5857 4972
rect 5857 4920 5909 4972
rect 5909 4920 5911 4972
rect 5855 4918 5911 4920
rect 4446 4889 4502 4891
rect 4446 4837 4448 4889
rect 4448 4837 4500 4889
rect 4500 4837 4502 4889
rect 4446 4835 4502 4837
rect 6200 4896 6256 4898
rect 6200 4844 6202 4896
rect 6202 4844 6254 4896
rect 6254 4844 6256 4896
rect 6200 4842 6256 4844
rect 4446 4683 4502 4685
rect 4446 4631 4448 4683
rect 4448 4631 4500 4683
rect 4500 4631 4502 4683
rect 4446 4629 4502 4631
rect 2103 4582 2159 4584
rect 2103 4530 2105 4582
rect 2105 4530 2157 4582
rect 2157 4530 2159 4582
rect 2103 4528 2159 4530
rect 6200 4676 6256 4678
rect 6200 4624 6202 4676
rect 6202 4624 6254 4676
rect 6254 4624 6256 4676
rect 6200 4622 6256 4624
rect 5855 4600 5911 4602
rect 5855 4548 5857 4600
rect 5857 4548 5909 4600
rect 5909 4548 5911 4600
rect 5855 4546 5911 4548
rect 4014 4506 4070 4508
rect 4014 4454 4016 4506
rect 4016 4454 4068 4506
rect 4068 4454 4070 4506
rect 4014 4452 4070 4454
rect 4934 4506 4990 4508
rect 4934 4454 4936 4506
rect 4936 4454 4988 4506
rect 4988 4454 4990 4506
rect 4934 4452 4990 4454
rect 5366 4362 5422 4418
rect 4014 4150 4070 4206
rect 2103 4038 2159 4040
rect 2103 3986 2105 4038
rect 2105 3986 2157 4038
rect 2157 3986 2159 4038
rect 2103 3984 2159 3986
rect 4272 4020 4328 4076
rect 4934 4150 4990 4206
rect 4672 4020 4728 4076
rect 5210 4054 5266 4056
rect 5210 4002 5212 4054
rect 5212 4002 5264 4054
rect 5264 4002 5266 4054
rect 5210 4000 5266 4002
rect 5855 4020 5911 4022
rect 5855 3968 5857 4020
rect 5857 3968 5909 4020
rect 5909 3968 5911 4020
rect 5855 3966 5911 3968
rect 6200 3944 6256 3946
rect 6200 3892 6202 3944
rect 6202 3892 6254 3944
rect 6254 3892 6256 3944
rect 6200 3890 6256 3892
<< via3 >>
rect 2099 5640 2163 5704
rect 6196 5640 6260 5704
rect 2099 5108 2163 5172
rect 2099 4688 2163 4752
rect 2099 4156 2163 4220
rect 6196 5108 6260 5172
rect 6196 4688 6260 4752
rect 2099 4040 2163 4060
rect 2099 3996 2103 4040
rect 2103 3996 2159 4040
rect 2159 3996 2163 4040
rect 5206 4056 5270 4060
rect 5206 4000 5210 4056
rect 5210 4000 5266 4056
rect 5266 4000 5270 4056
rect 5206 3996 5270 4000
rect 6196 4156 6260 4220
<< metal4 >>
rect 2091 5704 6268 5712
rect 2091 5640 2099 5704
rect 2163 5640 6196 5704
rect 6260 5640 6268 5704
rect 2091 5632 6268 5640
rect 2091 5172 6268 5180
rect 2091 5108 2099 5172
rect 2163 5108 6196 5172
rect 6260 5108 6268 5172
rect 2091 5100 6268 5108
rect 2091 4752 6268 4760
rect 2091 4688 2099 4752
rect 2163 4688 6196 4752
rect 6260 4688 6268 4752
rect 2091 4680 6268 4688
rect 2091 4220 6268 4228
rect 2091 4156 2099 4220
rect 2163 4156 6196 4220
rect 6260 4156 6268 4220
rect 2091 4148 6268 4156
rect 2091 4060 5278 4068
rect 2091 3996 2099 4060
rect 2163 3996 5206 4060
rect 5270 3996 5278 4060
rect 2091 3988 5278 3996
use hu_ccs4  XS0
timestamp 1797441754
transform 1 0 0 0 1 0
box -14 -48 6716 1952
use hu_ccs4  XS1
timestamp 1797441754
transform 1 0 0 0 1 1904
box -14 -48 6716 1952
use hu_ccs4  XS3
timestamp 1797441754
transform 1 0 0 0 1 5712
box -14 -48 6716 1952
use hu_buf_2  XBUF
timestamp 1797441732
transform 1 0 5152 0 1 3808
box 0 -48 644 524
use hu_mux2_tg_1  XCCS0
timestamp 1797441747
transform 1 0 5796 0 1 3808
box 0 -48 736 524
use hu_mux2_tg_1  XCCS1
timestamp 1797441747
transform 1 0 5796 0 -1 4760
box 0 -48 736 524
use hu_mux2_tg_1  XCCS2
timestamp 1797441747
transform 1 0 5796 0 1 4760
box 0 -48 736 524
use hu_mux2_tg_1  XCCS3
timestamp 1797441747
transform 1 0 5796 0 -1 5712
box 0 -48 736 524
use hu_mux2_tg_2  XCLA01
timestamp 1797441744
transform 1 0 3956 0 -1 4760
box 0 -48 920 524
use hu_mux2_tg_2  XCLA02
timestamp 1797441744
transform 1 0 3956 0 1 4760
box 0 -48 920 524
use hu_mux2_tg_2  XCLA03
timestamp 1797441744
transform 1 0 3956 0 -1 5712
box 0 -48 920 524
use hu_mux2_tg_2  XCLA11
timestamp 1797441744
transform 1 0 4876 0 -1 4760
box 0 -48 920 524
use hu_mux2_tg_2  XCLA12
timestamp 1797441744
transform 1 0 4876 0 1 4760
box 0 -48 920 524
use hu_mux2_tg_2  XCLA13
timestamp 1797441744
transform 1 0 4876 0 -1 5712
box 0 -48 920 524
use hu_fill_8  XFILL0_0
timestamp 1797441729
transform 1 0 3956 0 1 3808
box 0 -48 736 524
use hu_fill_4  XFILL0_1
timestamp 1797441725
transform 1 0 4692 0 1 3808
box 0 -48 368 524
use hu_fill_1  XFILL0_2
timestamp 1797441717
transform 1 0 5060 0 1 3808
box 0 -48 92 524
use hu_and2_1  XG0
timestamp 1797441736
transform 1 0 2300 0 1 3808
box 0 -48 644 524
use hu_and2_1  XG1
timestamp 1797441736
transform 1 0 2300 0 -1 4760
box 0 -48 644 524
use hu_and2_1  XG2
timestamp 1797441736
transform 1 0 2300 0 1 4760
box 0 -48 644 524
use hu_and2_1  XG3
timestamp 1797441736
transform 1 0 2300 0 -1 5712
box 0 -48 644 524
use hu_or2_1  XP0
timestamp 1797441740
transform 1 0 2944 0 1 3808
box 0 -48 828 524
use hu_or2_1  XP1
timestamp 1797441740
transform 1 0 2944 0 -1 4760
box 0 -48 828 524
use hu_or2_1  XP2
timestamp 1797441740
transform 1 0 2944 0 1 4760
box 0 -48 828 524
use hu_or2_1  XP3
timestamp 1797441740
transform 1 0 2944 0 -1 5712
box 0 -48 828 524
use hu_xor3_tg_1  XSUM0
timestamp 1797441750
transform 1 0 184 0 1 3808
box 0 -48 2116 524
use hu_xor3_tg_1  XSUM1
timestamp 1797441750
transform 1 0 184 0 -1 4760
box 0 -48 2116 524
use hu_xor3_tg_1  XSUM2
timestamp 1797441750
transform 1 0 184 0 1 4760
box 0 -48 2116 524
use hu_xor3_tg_1  XSUM3
timestamp 1797441750
transform 1 0 184 0 -1 5712
box 0 -48 2116 524
use hu_tap_1  XTAP0_0
timestamp 1797441713
transform 1 0 0 0 1 3808
box 0 -48 184 524
use hu_tap_1  XTAP0_1
timestamp 1797441713
transform 1 0 3772 0 1 3808
box 0 -48 184 524
use hu_tap_1  XTAP0_2
timestamp 1797441713
transform 1 0 6532 0 1 3808
box 0 -48 184 524
use hu_tap_1  XTAP1_0
timestamp 1797441713
transform 1 0 0 0 -1 4760
box 0 -48 184 524
use hu_tap_1  XTAP1_1
timestamp 1797441713
transform 1 0 3772 0 -1 4760
box 0 -48 184 524
use hu_tap_1  XTAP1_2
timestamp 1797441713
transform 1 0 6532 0 -1 4760
box 0 -48 184 524
use hu_tap_1  XTAP2_0
timestamp 1797441713
transform 1 0 0 0 1 4760
box 0 -48 184 524
use hu_tap_1  XTAP2_1
timestamp 1797441713
transform 1 0 3772 0 1 4760
box 0 -48 184 524
use hu_tap_1  XTAP2_2
timestamp 1797441713
transform 1 0 6532 0 1 4760
box 0 -48 184 524
use hu_tap_1  XTAP3_0
timestamp 1797441713
transform 1 0 0 0 -1 5712
box 0 -48 184 524
use hu_tap_1  XTAP3_1
timestamp 1797441713
transform 1 0 3772 0 -1 5712
box 0 -48 184 524
use hu_tap_1  XTAP3_2
timestamp 1797441713
transform 1 0 6532 0 -1 5712
box 0 -48 184 524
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
