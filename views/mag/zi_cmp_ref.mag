magic
tech ihp-sg13g2
magscale 1 2
<< checkpaint >>
rect -1086 9891 16446 10394
rect -1460 8292 16446 9891
rect -1486 2898 19886 8292
rect -1460 1134 16360 2898
rect -1460 696 15986 1134
rect -1460 -875 12440 696
rect -1086 -1406 12066 -875
<< metal1 >>
rect 200 8288 14420 8348
rect 200 7106 300 8288
rect 1540 7898 1600 7901
rect 1540 7858 1550 7898
rect 1590 7858 1600 7898
rect 1540 7855 1600 7858
rect 3000 7898 3060 7901
rect 3000 7858 3010 7898
rect 3050 7858 3060 7898
rect 3000 7855 3060 7858
rect 4860 7898 4920 7901
rect 4860 7858 4870 7898
rect 4910 7858 4920 7898
rect 4860 7855 4920 7858
rect 7120 7898 7180 7901
rect 7120 7858 7130 7898
rect 7170 7858 7180 7898
rect 7120 7855 7180 7858
rect 8980 7898 9040 7901
rect 8980 7858 8990 7898
rect 9030 7858 9040 7898
rect 8980 7855 9040 7858
rect 10440 7898 10500 7901
rect 10440 7858 10450 7898
rect 10490 7858 10500 7898
rect 10440 7855 10500 7858
rect 12300 7898 12360 7901
rect 12300 7858 12310 7898
rect 12350 7858 12360 7898
rect 12300 7855 12360 7858
rect 13760 7898 13820 7901
rect 13760 7858 13770 7898
rect 13810 7858 13820 7898
rect 13760 7855 13820 7858
rect 1695 7350 1755 7420
rect 1695 7310 1705 7350
rect 1745 7310 1755 7350
rect 1695 7307 1755 7310
rect 2845 7350 2905 7420
rect 2845 7310 2855 7350
rect 2895 7310 2905 7350
rect 2845 7307 2905 7310
rect 5015 7350 5075 7420
rect 5015 7310 5025 7350
rect 5065 7310 5075 7350
rect 5015 7307 5075 7310
rect 6965 7350 7025 7420
rect 6965 7310 6975 7350
rect 7015 7310 7025 7350
rect 6965 7307 7025 7310
rect 9135 7350 9195 7420
rect 9135 7310 9145 7350
rect 9185 7310 9195 7350
rect 9135 7307 9195 7310
rect 10285 7350 10345 7420
rect 10285 7310 10295 7350
rect 10335 7310 10345 7350
rect 10285 7307 10345 7310
rect 12455 7350 12515 7420
rect 12455 7310 12465 7350
rect 12505 7310 12515 7350
rect 12455 7307 12515 7310
rect 13605 7350 13665 7420
rect 13605 7310 13615 7350
rect 13655 7310 13665 7350
rect 13605 7307 13665 7310
rect 200 7046 14420 7106
rect 200 6246 300 7046
rect 200 6186 17860 6246
rect 200 5004 300 6186
rect 1140 5796 1200 5799
rect 1140 5756 1150 5796
rect 1190 5756 1200 5796
rect 1140 5753 1200 5756
rect 2600 5796 2660 5799
rect 2600 5756 2610 5796
rect 2650 5756 2660 5796
rect 2600 5753 2660 5756
rect 4060 5796 4120 5799
rect 4060 5756 4070 5796
rect 4110 5756 4120 5796
rect 4060 5753 4120 5756
rect 5520 5796 5580 5799
rect 5520 5756 5530 5796
rect 5570 5756 5580 5796
rect 5520 5753 5580 5756
rect 6980 5796 7040 5799
rect 6980 5756 6990 5796
rect 7030 5756 7040 5796
rect 6980 5753 7040 5756
rect 8440 5796 8500 5799
rect 8440 5756 8450 5796
rect 8490 5756 8500 5796
rect 8440 5753 8500 5756
rect 9900 5796 9960 5799
rect 9900 5756 9910 5796
rect 9950 5756 9960 5796
rect 9900 5753 9960 5756
rect 11360 5796 11420 5799
rect 11360 5756 11370 5796
rect 11410 5756 11420 5796
rect 11360 5753 11420 5756
rect 12820 5796 12880 5799
rect 12820 5756 12830 5796
rect 12870 5756 12880 5796
rect 12820 5753 12880 5756
rect 14280 5796 14340 5799
rect 14280 5756 14290 5796
rect 14330 5756 14340 5796
rect 14280 5753 14340 5756
rect 15740 5796 15800 5799
rect 15740 5756 15750 5796
rect 15790 5756 15800 5796
rect 15740 5753 15800 5756
rect 17200 5796 17260 5799
rect 17200 5756 17210 5796
rect 17250 5756 17260 5796
rect 17200 5753 17260 5756
rect 1295 5248 1355 5318
rect 1295 5208 1305 5248
rect 1345 5208 1355 5248
rect 1295 5205 1355 5208
rect 2755 5248 2815 5318
rect 2755 5208 2765 5248
rect 2805 5208 2815 5248
rect 2755 5205 2815 5208
rect 4215 5248 4275 5318
rect 4215 5208 4225 5248
rect 4265 5208 4275 5248
rect 4215 5205 4275 5208
rect 5365 5248 5425 5318
rect 5365 5208 5375 5248
rect 5415 5208 5425 5248
rect 5365 5205 5425 5208
rect 6825 5248 6885 5318
rect 6825 5208 6835 5248
rect 6875 5208 6885 5248
rect 6825 5205 6885 5208
rect 8285 5248 8345 5318
rect 8285 5208 8295 5248
rect 8335 5208 8345 5248
rect 8285 5205 8345 5208
rect 10055 5248 10115 5318
rect 10055 5208 10065 5248
rect 10105 5208 10115 5248
rect 10055 5205 10115 5208
rect 11515 5248 11575 5318
rect 11515 5208 11525 5248
rect 11565 5208 11575 5248
rect 11515 5205 11575 5208
rect 12975 5248 13035 5318
rect 12975 5208 12985 5248
rect 13025 5208 13035 5248
rect 12975 5205 13035 5208
rect 14125 5248 14185 5318
rect 14125 5208 14135 5248
rect 14175 5208 14185 5248
rect 14125 5205 14185 5208
rect 15585 5248 15645 5318
rect 15585 5208 15595 5248
rect 15635 5208 15645 5248
rect 15585 5205 15645 5208
rect 17045 5248 17105 5318
rect 17045 5208 17055 5248
rect 17095 5208 17105 5248
rect 17045 5205 17105 5208
rect 200 4944 17860 5004
rect 200 4044 300 4944
rect 200 3984 13960 4044
rect 200 2802 300 3984
rect 1540 3616 1600 3619
rect 1540 3576 1550 3616
rect 1590 3576 1600 3616
rect 5600 3616 5660 3619
rect 1540 3573 1600 3576
rect 3370 3594 3430 3597
rect 3370 3554 3380 3594
rect 3420 3554 3430 3594
rect 5600 3576 5610 3616
rect 5650 3576 5660 3616
rect 5600 3573 5660 3576
rect 7060 3594 7120 3597
rect 3370 3551 3430 3554
rect 7060 3554 7070 3594
rect 7110 3554 7120 3594
rect 7060 3551 7120 3554
rect 8520 3594 8580 3597
rect 8520 3554 8530 3594
rect 8570 3554 8580 3594
rect 8520 3551 8580 3554
rect 9980 3594 10040 3597
rect 9980 3554 9990 3594
rect 10030 3554 10040 3594
rect 9980 3551 10040 3554
rect 11840 3594 11900 3597
rect 11840 3554 11850 3594
rect 11890 3554 11900 3594
rect 11840 3551 11900 3554
rect 13300 3594 13360 3597
rect 13300 3554 13310 3594
rect 13350 3554 13360 3594
rect 13300 3551 13360 3554
rect 2065 3046 2125 3116
rect 2065 3006 2075 3046
rect 2115 3006 2125 3046
rect 2065 3003 2125 3006
rect 3525 3046 3585 3116
rect 3525 3006 3535 3046
rect 3575 3006 3585 3046
rect 3525 3003 3585 3006
rect 5075 3046 5135 3116
rect 5075 3006 5085 3046
rect 5125 3006 5135 3046
rect 5075 3003 5135 3006
rect 6905 3046 6965 3116
rect 6905 3006 6915 3046
rect 6955 3006 6965 3046
rect 6905 3003 6965 3006
rect 8675 3046 8735 3116
rect 8675 3006 8685 3046
rect 8725 3006 8735 3046
rect 8675 3003 8735 3006
rect 10135 3046 10195 3116
rect 10135 3006 10145 3046
rect 10185 3006 10195 3046
rect 10135 3003 10195 3006
rect 11685 3046 11745 3116
rect 11685 3006 11695 3046
rect 11735 3006 11745 3046
rect 11685 3003 11745 3006
rect 13145 3046 13205 3116
rect 13145 3006 13155 3046
rect 13195 3006 13205 3046
rect 13145 3003 13205 3006
rect 200 2742 13960 2802
rect 200 2212 300 2742
rect 200 2172 230 2212
rect 270 2172 300 2212
rect 200 1942 300 2172
rect 200 1882 10040 1942
rect 200 700 300 1882
rect 1540 1514 1600 1517
rect 1540 1474 1550 1514
rect 1590 1474 1600 1514
rect 8270 1514 8330 1517
rect 1540 1471 1600 1474
rect 4710 1492 4770 1495
rect 4710 1452 4720 1492
rect 4760 1452 4770 1492
rect 8270 1474 8280 1514
rect 8320 1474 8330 1514
rect 8270 1471 8330 1474
rect 4710 1449 4770 1452
rect 2805 944 2865 1014
rect 2805 904 2815 944
rect 2855 904 2865 944
rect 2805 901 2865 904
rect 4865 944 4925 1014
rect 4865 904 4875 944
rect 4915 904 4925 944
rect 4865 901 4925 904
rect 9535 944 9595 1014
rect 9535 904 9545 944
rect 9585 904 9595 944
rect 9535 901 9595 904
rect 200 640 10040 700
rect 200 110 300 640
rect 200 70 230 110
rect 270 70 300 110
rect 200 50 300 70
<< via1 >>
rect 1550 7858 1590 7898
rect 3010 7858 3050 7898
rect 4870 7858 4910 7898
rect 7130 7858 7170 7898
rect 8990 7858 9030 7898
rect 10450 7858 10490 7898
rect 12310 7858 12350 7898
rect 13770 7858 13810 7898
rect 1705 7310 1745 7350
rect 2855 7310 2895 7350
rect 5025 7310 5065 7350
rect 6975 7310 7015 7350
rect 9145 7310 9185 7350
rect 10295 7310 10335 7350
rect 12465 7310 12505 7350
rect 13615 7310 13655 7350
rect 1150 5756 1190 5796
rect 2610 5756 2650 5796
rect 4070 5756 4110 5796
rect 5530 5756 5570 5796
rect 6990 5756 7030 5796
rect 8450 5756 8490 5796
rect 9910 5756 9950 5796
rect 11370 5756 11410 5796
rect 12830 5756 12870 5796
rect 14290 5756 14330 5796
rect 15750 5756 15790 5796
rect 17210 5756 17250 5796
rect 1305 5208 1345 5248
rect 2765 5208 2805 5248
rect 4225 5208 4265 5248
rect 5375 5208 5415 5248
rect 6835 5208 6875 5248
rect 8295 5208 8335 5248
rect 10065 5208 10105 5248
rect 11525 5208 11565 5248
rect 12985 5208 13025 5248
rect 14135 5208 14175 5248
rect 15595 5208 15635 5248
rect 17055 5208 17095 5248
rect 1550 3576 1590 3616
rect 3380 3554 3420 3594
rect 5610 3576 5650 3616
rect 7070 3554 7110 3594
rect 8530 3554 8570 3594
rect 9990 3554 10030 3594
rect 11850 3554 11890 3594
rect 13310 3554 13350 3594
rect 2075 3006 2115 3046
rect 3535 3006 3575 3046
rect 5085 3006 5125 3046
rect 6915 3006 6955 3046
rect 8685 3006 8725 3046
rect 10145 3006 10185 3046
rect 11695 3006 11735 3046
rect 13155 3006 13195 3046
rect 230 2172 270 2212
rect 1550 1474 1590 1514
rect 4720 1452 4760 1492
rect 8280 1474 8320 1514
rect 2815 904 2855 944
rect 4875 904 4915 944
rect 9545 904 9585 944
rect 230 70 270 110
<< metal2 >>
rect 3010 8718 3050 8727
rect 1550 8618 1590 8627
rect 620 8518 660 8527
rect 620 7821 660 8478
rect 1550 7898 1590 8578
rect 1550 7849 1590 7858
rect 3010 7898 3050 8678
rect 10450 8718 10490 8727
rect 5800 8618 5840 8627
rect 3010 7849 3050 7858
rect 3940 8518 3980 8527
rect 3940 7821 3980 8478
rect 4870 8518 4910 8527
rect 4870 7898 4910 8478
rect 4870 7849 4910 7858
rect 5800 7815 5840 8578
rect 6200 8618 6240 8627
rect 6200 7815 6240 8578
rect 8990 8618 9030 8627
rect 7130 8518 7170 8527
rect 7130 7898 7170 8478
rect 7130 7849 7170 7858
rect 8060 8518 8100 8527
rect 8060 7821 8100 8478
rect 8990 7898 9030 8578
rect 8990 7849 9030 7858
rect 10450 7898 10490 8678
rect 10450 7849 10490 7858
rect 11380 8518 11420 8527
rect 11380 7821 11420 8478
rect 12310 8518 12350 8527
rect 12310 7898 12350 8478
rect 12310 7849 12350 7858
rect 13770 8518 13810 8527
rect 13770 7898 13810 8478
rect 13770 7849 13810 7858
rect 620 6416 660 7573
rect 620 6367 660 6376
rect 1150 6616 1190 6625
rect 1150 5796 1190 6576
rect 1550 6516 1590 7564
rect 1550 6467 1590 6476
rect 1705 7350 1745 7359
rect 1705 6416 1745 7310
rect 2855 7350 2895 7359
rect 2855 6616 2895 7310
rect 2855 6567 2895 6576
rect 1705 6367 1745 6376
rect 2610 6516 2650 6525
rect 1150 5747 1190 5756
rect 2610 5796 2650 6476
rect 3010 6516 3050 7564
rect 3940 6616 3980 7573
rect 3940 6567 3980 6576
rect 4070 6716 4110 6725
rect 3010 6467 3050 6476
rect 2610 5747 2650 5756
rect 4070 5796 4110 6676
rect 4870 6716 4910 7564
rect 4870 6667 4910 6676
rect 5025 7350 5065 7359
rect 5025 6416 5065 7310
rect 5800 6816 5840 7579
rect 6200 6916 6240 7579
rect 6200 6867 6240 6876
rect 6975 7350 7015 7359
rect 5800 6767 5840 6776
rect 5025 6367 5065 6376
rect 5530 6716 5570 6725
rect 4070 5747 4110 5756
rect 5530 5796 5570 6676
rect 6975 6616 7015 7310
rect 6975 6567 7015 6576
rect 5530 5747 5570 5756
rect 6990 6516 7030 6525
rect 6990 5796 7030 6476
rect 7130 6516 7170 7564
rect 7130 6467 7170 6476
rect 8060 6516 8100 7573
rect 8060 6467 8100 6476
rect 6990 5747 7030 5756
rect 8450 6416 8490 6425
rect 8450 5796 8490 6376
rect 8990 6416 9030 7564
rect 9145 7350 9185 7359
rect 9145 6516 9185 7310
rect 10295 7350 10335 7359
rect 10295 6616 10335 7310
rect 10295 6567 10335 6576
rect 9145 6467 9185 6476
rect 9910 6516 9950 6525
rect 8990 6367 9030 6376
rect 8450 5747 8490 5756
rect 9910 5796 9950 6476
rect 10450 6416 10490 7564
rect 11380 6616 11420 7573
rect 12310 6716 12350 7564
rect 12310 6667 12350 6676
rect 12465 7350 12505 7359
rect 11380 6567 11420 6576
rect 12465 6516 12505 7310
rect 13615 7350 13655 7359
rect 12465 6467 12505 6476
rect 12830 6816 12870 6825
rect 10450 6367 10490 6376
rect 11370 6416 11410 6425
rect 9910 5747 9950 5756
rect 11370 5796 11410 6376
rect 11370 5747 11410 5756
rect 12830 5796 12870 6776
rect 13615 6616 13655 7310
rect 13615 6567 13655 6576
rect 13770 6516 13810 7564
rect 17210 6616 17250 6625
rect 13770 6467 13810 6476
rect 14290 6516 14330 6525
rect 12830 5747 12870 5756
rect 14290 5796 14330 6476
rect 14290 5747 14330 5756
rect 15750 6416 15790 6425
rect 15750 5796 15790 6376
rect 15750 5747 15790 5756
rect 17210 5796 17250 6576
rect 17210 5747 17250 5756
rect 1150 4314 1190 5462
rect 1150 4265 1190 4274
rect 1305 5248 1345 5257
rect 620 4214 660 4223
rect 620 3494 660 4174
rect 1305 4214 1345 5208
rect 1305 4165 1345 4174
rect 1550 4414 1590 4423
rect 1550 3616 1590 4374
rect 2610 4314 2650 5462
rect 2765 5248 2805 5257
rect 2765 4714 2805 5208
rect 2765 4665 2805 4674
rect 4070 4514 4110 5462
rect 4070 4465 4110 4474
rect 4225 5248 4265 5257
rect 4225 4414 4265 5208
rect 5375 5248 5415 5257
rect 4225 4365 4265 4374
rect 4310 4614 4350 4623
rect 2610 4265 2650 4274
rect 3380 4314 3420 4323
rect 1550 3567 1590 3576
rect 3380 3594 3420 4274
rect 3380 3545 3420 3554
rect 4310 3494 4350 4574
rect 5375 4414 5415 5208
rect 5530 4514 5570 5462
rect 6835 5248 6875 5257
rect 6835 4714 6875 5208
rect 6835 4665 6875 4674
rect 6990 4614 7030 5462
rect 6990 4565 7030 4574
rect 8295 5248 8335 5257
rect 5530 4465 5570 4474
rect 5375 4365 5415 4374
rect 5610 4414 5650 4423
rect 5610 3616 5650 4374
rect 5610 3567 5650 3576
rect 7070 4414 7110 4423
rect 7070 3594 7110 4374
rect 8295 4214 8335 5208
rect 8450 4614 8490 5462
rect 9910 4814 9950 5462
rect 9910 4765 9950 4774
rect 10065 5248 10105 5257
rect 10065 4714 10105 5208
rect 11370 4814 11410 5462
rect 11370 4765 11410 4774
rect 11525 5248 11565 5257
rect 10065 4665 10105 4674
rect 8450 4565 8490 4574
rect 9990 4614 10030 4623
rect 8295 4165 8335 4174
rect 8530 4514 8570 4523
rect 7070 3545 7110 3554
rect 8530 3594 8570 4474
rect 8530 3545 8570 3554
rect 9990 3594 10030 4574
rect 10920 4514 10960 4523
rect 10920 3582 10960 4474
rect 11525 4214 11565 5208
rect 11525 4165 11565 4174
rect 11850 4614 11890 4623
rect 11850 3594 11890 4574
rect 12830 4514 12870 5462
rect 12830 4465 12870 4474
rect 12985 5248 13025 5257
rect 12985 4414 13025 5208
rect 14135 5248 14175 5257
rect 12985 4365 13025 4374
rect 13310 4814 13350 4823
rect 9990 3545 10030 3554
rect 11850 3545 11890 3554
rect 13310 3594 13350 4774
rect 14135 4314 14175 5208
rect 14290 4514 14330 5462
rect 14290 4465 14330 4474
rect 15595 5248 15635 5257
rect 14135 4265 14175 4274
rect 14240 4414 14280 4423
rect 14240 3582 14280 4374
rect 15595 4214 15635 5208
rect 15595 4165 15635 4174
rect 15750 4214 15790 5462
rect 17055 5248 17095 5257
rect 17055 4714 17095 5208
rect 17055 4665 17095 4674
rect 15750 4165 15790 4174
rect 17210 4214 17250 5462
rect 17210 4165 17250 4174
rect 13310 3545 13350 3554
rect 210 2212 290 2232
rect 210 2172 230 2212
rect 270 2172 290 2212
rect 210 2152 290 2172
rect 620 2212 660 3292
rect 1550 2312 1590 3260
rect 1550 2263 1590 2272
rect 2075 3046 2115 3055
rect 2075 2312 2115 3006
rect 3380 2412 3420 3260
rect 3535 3046 3575 3055
rect 3535 2512 3575 3006
rect 3535 2463 3575 2472
rect 3840 2612 3880 2621
rect 3380 2363 3420 2372
rect 3540 2412 3580 2421
rect 2075 2263 2115 2272
rect 620 2163 660 2172
rect 620 2112 660 2121
rect 620 1387 660 2072
rect 1550 2112 1590 2121
rect 1550 1514 1590 2072
rect 3540 1572 3580 2372
rect 3840 1572 3880 2572
rect 4310 2212 4350 3292
rect 5085 3046 5125 3055
rect 4310 2163 4350 2172
rect 4720 2312 4760 2321
rect 1550 1465 1590 1474
rect 4720 1492 4760 2272
rect 5085 2312 5125 3006
rect 5610 2412 5650 3260
rect 6915 3046 6955 3055
rect 6200 2512 6240 2521
rect 5610 2363 5650 2372
rect 5900 2412 5940 2421
rect 5085 2263 5125 2272
rect 5600 2112 5640 2121
rect 5600 1620 5640 2072
rect 5900 1620 5940 2372
rect 6200 1604 6240 2472
rect 6915 2512 6955 3006
rect 6915 2463 6955 2472
rect 7070 2412 7110 3260
rect 8530 2512 8570 3260
rect 8530 2463 8570 2472
rect 8685 3046 8725 3055
rect 7070 2363 7110 2372
rect 7400 2412 7440 2421
rect 6500 2112 6540 2121
rect 6500 1604 6540 2072
rect 6800 2112 6840 2121
rect 6800 1604 6840 2072
rect 7100 2112 7140 2121
rect 7100 1620 7140 2072
rect 7400 1620 7440 2372
rect 8280 2412 8320 2421
rect 8280 1514 8320 2372
rect 8685 2112 8725 3006
rect 9990 2612 10030 3260
rect 9990 2563 10030 2572
rect 10145 3046 10185 3055
rect 10145 2312 10185 3006
rect 10145 2263 10185 2272
rect 10320 2512 10360 2521
rect 8685 2063 8725 2072
rect 8280 1465 8320 1474
rect 4720 1443 4760 1452
rect 10320 1387 10360 2472
rect 10920 2212 10960 3204
rect 10920 2163 10960 2172
rect 11695 3046 11735 3055
rect 11695 2112 11735 3006
rect 11695 2063 11735 2072
rect 11850 2112 11890 3260
rect 13155 3046 13195 3055
rect 13155 2312 13195 3006
rect 13155 2263 13195 2272
rect 11850 2063 11890 2072
rect 13310 2112 13350 3260
rect 14240 2212 14280 3204
rect 14240 2163 14280 2172
rect 13310 2063 13350 2072
rect 210 110 290 130
rect 210 70 230 110
rect 270 70 290 110
rect 210 50 290 70
rect 620 110 660 1195
rect 1550 210 1590 1158
rect 1550 161 1590 170
rect 2815 944 2855 953
rect 2815 210 2855 904
rect 3540 310 3580 1010
rect 3540 261 3580 270
rect 2815 161 2855 170
rect 620 61 660 70
rect 3840 110 3880 1010
rect 4720 310 4760 1158
rect 4720 261 4760 270
rect 4875 944 4915 953
rect 4875 210 4915 904
rect 5600 310 5640 962
rect 5600 261 5640 270
rect 4875 161 4915 170
rect 5900 210 5940 962
rect 6200 510 6240 978
rect 6200 461 6240 470
rect 6500 510 6540 978
rect 6500 461 6540 470
rect 6800 410 6840 978
rect 6800 361 6840 370
rect 7100 410 7140 962
rect 7100 361 7140 370
rect 7400 310 7440 962
rect 7400 261 7440 270
rect 8280 310 8320 1158
rect 8280 261 8320 270
rect 9545 944 9585 953
rect 5900 161 5940 170
rect 9545 210 9585 904
rect 9545 161 9585 170
rect 3840 61 3880 70
rect 10320 110 10360 1195
rect 10320 61 10360 70
<< via2 >>
rect 3010 8678 3050 8718
rect 1550 8578 1590 8618
rect 620 8478 660 8518
rect 10450 8678 10490 8718
rect 5800 8578 5840 8618
rect 3940 8478 3980 8518
rect 4870 8478 4910 8518
rect 6200 8578 6240 8618
rect 8990 8578 9030 8618
rect 7130 8478 7170 8518
rect 8060 8478 8100 8518
rect 11380 8478 11420 8518
rect 12310 8478 12350 8518
rect 13770 8478 13810 8518
rect 620 6376 660 6416
rect 1150 6576 1190 6616
rect 1550 6476 1590 6516
rect 2855 6576 2895 6616
rect 1705 6376 1745 6416
rect 2610 6476 2650 6516
rect 3940 6576 3980 6616
rect 4070 6676 4110 6716
rect 3010 6476 3050 6516
rect 4870 6676 4910 6716
rect 6200 6876 6240 6916
rect 5800 6776 5840 6816
rect 5025 6376 5065 6416
rect 5530 6676 5570 6716
rect 6975 6576 7015 6616
rect 6990 6476 7030 6516
rect 7130 6476 7170 6516
rect 8060 6476 8100 6516
rect 8450 6376 8490 6416
rect 10295 6576 10335 6616
rect 9145 6476 9185 6516
rect 9910 6476 9950 6516
rect 8990 6376 9030 6416
rect 12310 6676 12350 6716
rect 11380 6576 11420 6616
rect 12465 6476 12505 6516
rect 12830 6776 12870 6816
rect 10450 6376 10490 6416
rect 11370 6376 11410 6416
rect 13615 6576 13655 6616
rect 17210 6576 17250 6616
rect 13770 6476 13810 6516
rect 14290 6476 14330 6516
rect 15750 6376 15790 6416
rect 1150 4274 1190 4314
rect 620 4174 660 4214
rect 1305 4174 1345 4214
rect 1550 4374 1590 4414
rect 2765 4674 2805 4714
rect 4070 4474 4110 4514
rect 4225 4374 4265 4414
rect 4310 4574 4350 4614
rect 2610 4274 2650 4314
rect 3380 4274 3420 4314
rect 6835 4674 6875 4714
rect 6990 4574 7030 4614
rect 5530 4474 5570 4514
rect 5375 4374 5415 4414
rect 5610 4374 5650 4414
rect 7070 4374 7110 4414
rect 9910 4774 9950 4814
rect 11370 4774 11410 4814
rect 10065 4674 10105 4714
rect 8450 4574 8490 4614
rect 9990 4574 10030 4614
rect 8295 4174 8335 4214
rect 8530 4474 8570 4514
rect 10920 4474 10960 4514
rect 11525 4174 11565 4214
rect 11850 4574 11890 4614
rect 12830 4474 12870 4514
rect 12985 4374 13025 4414
rect 13310 4774 13350 4814
rect 14290 4474 14330 4514
rect 14135 4274 14175 4314
rect 14240 4374 14280 4414
rect 15595 4174 15635 4214
rect 17055 4674 17095 4714
rect 15750 4174 15790 4214
rect 17210 4174 17250 4214
rect 230 2172 270 2212
rect 1550 2272 1590 2312
rect 3535 2472 3575 2512
rect 3840 2572 3880 2612
rect 3380 2372 3420 2412
rect 3540 2372 3580 2412
rect 2075 2272 2115 2312
rect 620 2172 660 2212
rect 620 2072 660 2112
rect 1550 2072 1590 2112
rect 4310 2172 4350 2212
rect 4720 2272 4760 2312
rect 6200 2472 6240 2512
rect 5610 2372 5650 2412
rect 5900 2372 5940 2412
rect 5085 2272 5125 2312
rect 5600 2072 5640 2112
rect 6915 2472 6955 2512
rect 8530 2472 8570 2512
rect 7070 2372 7110 2412
rect 7400 2372 7440 2412
rect 6500 2072 6540 2112
rect 6800 2072 6840 2112
rect 7100 2072 7140 2112
rect 8280 2372 8320 2412
rect 9990 2572 10030 2612
rect 10145 2272 10185 2312
rect 10320 2472 10360 2512
rect 8685 2072 8725 2112
rect 10920 2172 10960 2212
rect 11695 2072 11735 2112
rect 13155 2272 13195 2312
rect 11850 2072 11890 2112
rect 14240 2172 14280 2212
rect 13310 2072 13350 2112
rect 230 70 270 110
rect 1550 170 1590 210
rect 3540 270 3580 310
rect 2815 170 2855 210
rect 620 70 660 110
rect 4720 270 4760 310
rect 5600 270 5640 310
rect 4875 170 4915 210
rect 6200 470 6240 510
rect 6500 470 6540 510
rect 6800 370 6840 410
rect 7100 370 7140 410
rect 7400 270 7440 310
rect 8280 270 8320 310
rect 5900 170 5940 210
rect 9545 170 9585 210
rect 3840 70 3880 110
rect 10320 70 10360 110
<< metal3 >>
rect 3001 8678 3010 8718
rect 3050 8678 3860 8718
rect 3900 8678 3909 8718
rect 10001 8678 10010 8718
rect 10050 8678 10450 8718
rect 10490 8678 10499 8718
rect 1541 8578 1550 8618
rect 1590 8578 3290 8618
rect 3330 8578 3339 8618
rect 5321 8578 5330 8618
rect 5370 8578 5800 8618
rect 5840 8578 5849 8618
rect 6191 8578 6200 8618
rect 6240 8578 7360 8618
rect 7400 8578 7409 8618
rect 8981 8578 8990 8618
rect 9030 8578 12300 8618
rect 12340 8578 12349 8618
rect 611 8478 620 8518
rect 660 8478 3940 8518
rect 3980 8478 4870 8518
rect 4910 8478 7130 8518
rect 7170 8478 8060 8518
rect 8100 8478 11380 8518
rect 11420 8478 12310 8518
rect 12350 8478 13770 8518
rect 13810 8478 13819 8518
rect 6191 6876 6200 6916
rect 6240 6876 8750 6916
rect 8790 6876 8799 6916
rect 5791 6776 5800 6816
rect 5840 6776 7770 6816
rect 7810 6776 7819 6816
rect 11361 6776 11370 6816
rect 11410 6776 12830 6816
rect 12870 6776 12879 6816
rect 2601 6676 2610 6716
rect 2650 6676 4070 6716
rect 4110 6676 4119 6716
rect 4861 6676 4870 6716
rect 4910 6676 5330 6716
rect 5370 6676 5379 6716
rect 5521 6676 5530 6716
rect 5570 6676 6990 6716
rect 7030 6676 7039 6716
rect 10411 6676 10420 6716
rect 10460 6676 12310 6716
rect 12350 6676 12359 6716
rect 1141 6576 1150 6616
rect 1190 6576 2855 6616
rect 2895 6576 3290 6616
rect 3330 6576 3940 6616
rect 3980 6576 6975 6616
rect 7015 6576 7024 6616
rect 10286 6576 10295 6616
rect 10335 6576 11380 6616
rect 11420 6576 12300 6616
rect 12340 6576 13615 6616
rect 13655 6576 17210 6616
rect 17250 6576 17259 6616
rect 1541 6476 1550 6516
rect 1590 6476 2610 6516
rect 2650 6476 3010 6516
rect 3050 6476 6990 6516
rect 7030 6476 7039 6516
rect 7121 6476 7130 6516
rect 7170 6476 7360 6516
rect 7400 6476 7409 6516
rect 8051 6476 8060 6516
rect 8100 6476 9145 6516
rect 9185 6476 9910 6516
rect 9950 6476 10010 6516
rect 10050 6476 12465 6516
rect 12505 6476 12514 6516
rect 12801 6476 12810 6516
rect 12850 6476 13770 6516
rect 13810 6476 13819 6516
rect 14281 6476 14290 6516
rect 14330 6476 15750 6516
rect 15790 6476 15799 6516
rect 611 6376 620 6416
rect 660 6376 1705 6416
rect 1745 6376 3860 6416
rect 3900 6376 5025 6416
rect 5065 6376 8450 6416
rect 8490 6376 8499 6416
rect 8981 6376 8990 6416
rect 9030 6376 10450 6416
rect 10490 6376 11370 6416
rect 11410 6376 15750 6416
rect 15790 6376 15799 6416
rect 9901 4774 9910 4814
rect 9950 4774 11370 4814
rect 11410 4774 11419 4814
rect 12571 4774 12580 4814
rect 12620 4774 13310 4814
rect 13350 4774 13359 4814
rect 2756 4674 2765 4714
rect 2805 4674 6835 4714
rect 6875 4674 10065 4714
rect 10105 4674 17055 4714
rect 17095 4674 17104 4714
rect 4301 4574 4310 4614
rect 4350 4574 4960 4614
rect 5000 4574 5009 4614
rect 6981 4574 6990 4614
rect 7030 4574 8450 4614
rect 8490 4574 8499 4614
rect 9151 4574 9160 4614
rect 9200 4574 9990 4614
rect 10030 4574 10039 4614
rect 11841 4574 11850 4614
rect 11890 4574 12810 4614
rect 12850 4574 12859 4614
rect 3711 4474 3720 4514
rect 3760 4474 4070 4514
rect 4110 4474 5530 4514
rect 5570 4474 5579 4514
rect 8521 4474 8530 4514
rect 8570 4474 10420 4514
rect 10460 4474 10469 4514
rect 10551 4474 10560 4514
rect 10600 4474 10920 4514
rect 10960 4474 10969 4514
rect 11791 4474 11800 4514
rect 11840 4474 12830 4514
rect 12870 4474 14290 4514
rect 14330 4474 14339 4514
rect 1541 4374 1550 4414
rect 1590 4374 2470 4414
rect 2510 4374 2519 4414
rect 4216 4374 4225 4414
rect 4265 4374 4376 4414
rect 5366 4374 5375 4414
rect 5415 4374 5526 4414
rect 5601 4374 5610 4414
rect 5650 4374 6840 4414
rect 6880 4374 6889 4414
rect 7061 4374 7070 4414
rect 7110 4374 8750 4414
rect 8790 4374 12985 4414
rect 13025 4374 13034 4414
rect 13761 4374 13770 4414
rect 13810 4374 14240 4414
rect 14280 4374 14289 4414
rect 1141 4274 1150 4314
rect 1190 4274 2610 4314
rect 2650 4274 2659 4314
rect 3371 4274 3380 4314
rect 3420 4274 7770 4314
rect 7810 4274 14135 4314
rect 14175 4274 14184 4314
rect 611 4174 620 4214
rect 660 4174 1190 4214
rect 1230 4174 1239 4214
rect 1296 4174 1305 4214
rect 1345 4174 8295 4214
rect 8335 4174 11525 4214
rect 11565 4174 15595 4214
rect 15635 4174 15644 4214
rect 15741 4174 15750 4214
rect 15790 4174 17210 4214
rect 17250 4174 17259 4214
rect 3581 2572 3590 2612
rect 3630 2572 3840 2612
rect 3880 2572 3889 2612
rect 9981 2572 9990 2612
rect 10030 2572 10560 2612
rect 10600 2572 10609 2612
rect 3526 2472 3535 2512
rect 3575 2472 6010 2512
rect 6050 2472 6200 2512
rect 6240 2472 6915 2512
rect 6955 2472 6964 2512
rect 8521 2472 8530 2512
rect 8570 2472 9160 2512
rect 9200 2472 9209 2512
rect 9291 2472 9300 2512
rect 9340 2472 10320 2512
rect 10360 2472 10369 2512
rect 2461 2372 2470 2412
rect 2510 2372 3380 2412
rect 3420 2372 3429 2412
rect 3531 2372 3540 2412
rect 3580 2372 4130 2412
rect 4170 2372 4179 2412
rect 4951 2372 4960 2412
rect 5000 2372 5610 2412
rect 5650 2372 5659 2412
rect 5741 2372 5750 2412
rect 5790 2372 5900 2412
rect 5940 2372 5949 2412
rect 6831 2372 6840 2412
rect 6880 2372 7070 2412
rect 7110 2372 7119 2412
rect 7241 2372 7250 2412
rect 7290 2372 7400 2412
rect 7440 2372 7449 2412
rect 8271 2372 8280 2412
rect 8320 2372 11800 2412
rect 11840 2372 11849 2412
rect 1181 2272 1190 2312
rect 1230 2272 1550 2312
rect 1590 2272 1599 2312
rect 2066 2272 2075 2312
rect 2115 2272 4720 2312
rect 4760 2272 5085 2312
rect 5125 2272 6480 2312
rect 6520 2272 10145 2312
rect 10185 2272 13155 2312
rect 13195 2272 13204 2312
rect 221 2172 230 2212
rect 270 2172 620 2212
rect 660 2172 4310 2212
rect 4350 2172 10920 2212
rect 10960 2172 14240 2212
rect 14280 2172 14289 2212
rect 611 2072 620 2112
rect 660 2072 1090 2112
rect 1130 2072 1139 2112
rect 1541 2072 1550 2112
rect 1590 2072 3720 2112
rect 3760 2072 3769 2112
rect 5591 2072 5600 2112
rect 5640 2072 6200 2112
rect 6240 2072 6249 2112
rect 6341 2072 6350 2112
rect 6390 2072 6500 2112
rect 6540 2072 6549 2112
rect 6641 2072 6650 2112
rect 6690 2072 6800 2112
rect 6840 2072 6849 2112
rect 7091 2072 7100 2112
rect 7140 2072 8685 2112
rect 8725 2072 11695 2112
rect 11735 2072 11744 2112
rect 11841 2072 11850 2112
rect 11890 2072 12580 2112
rect 12620 2072 12629 2112
rect 13301 2072 13310 2112
rect 13350 2072 13770 2112
rect 13810 2072 13819 2112
rect 6191 470 6200 510
rect 6240 470 6350 510
rect 6390 470 6399 510
rect 6491 470 6500 510
rect 6540 470 6650 510
rect 6690 470 6699 510
rect 6191 370 6200 410
rect 6240 370 6800 410
rect 6840 370 6849 410
rect 7091 370 7100 410
rect 7140 370 7250 410
rect 7290 370 7299 410
rect 3531 270 3540 310
rect 3580 270 3590 310
rect 3630 270 3691 310
rect 4121 270 4130 310
rect 4170 270 4720 310
rect 4760 270 4769 310
rect 5591 270 5600 310
rect 5640 270 5750 310
rect 5790 270 5799 310
rect 6001 270 6010 310
rect 6050 270 7400 310
rect 7440 270 7449 310
rect 8271 270 8280 310
rect 8320 270 9300 310
rect 9340 270 9349 310
rect 1081 170 1090 210
rect 1130 170 1550 210
rect 1590 170 1599 210
rect 2806 170 2815 210
rect 2855 170 4875 210
rect 4915 170 5900 210
rect 5940 170 6480 210
rect 6520 170 9545 210
rect 9585 170 9594 210
rect 221 70 230 110
rect 270 70 620 110
rect 660 70 3840 110
rect 3880 70 10320 110
rect 10360 70 10369 110
<< via3 >>
rect 3860 8678 3900 8718
rect 10010 8678 10050 8718
rect 3290 8578 3330 8618
rect 5330 8578 5370 8618
rect 7360 8578 7400 8618
rect 12300 8578 12340 8618
rect 8750 6876 8790 6916
rect 7770 6776 7810 6816
rect 11370 6776 11410 6816
rect 2610 6676 2650 6716
rect 5330 6676 5370 6716
rect 6990 6676 7030 6716
rect 10420 6676 10460 6716
rect 3290 6576 3330 6616
rect 12300 6576 12340 6616
rect 7360 6476 7400 6516
rect 10010 6476 10050 6516
rect 12810 6476 12850 6516
rect 15750 6476 15790 6516
rect 3860 6376 3900 6416
rect 11370 4774 11410 4814
rect 12580 4774 12620 4814
rect 4960 4574 5000 4614
rect 6990 4574 7030 4614
rect 9160 4574 9200 4614
rect 12810 4574 12850 4614
rect 3720 4474 3760 4514
rect 10420 4474 10460 4514
rect 10560 4474 10600 4514
rect 11800 4474 11840 4514
rect 2470 4374 2510 4414
rect 6840 4374 6880 4414
rect 8750 4374 8790 4414
rect 13770 4374 13810 4414
rect 2610 4274 2650 4314
rect 7770 4274 7810 4314
rect 1190 4174 1230 4214
rect 15750 4174 15790 4214
rect 3590 2572 3630 2612
rect 10560 2572 10600 2612
rect 6010 2472 6050 2512
rect 9160 2472 9200 2512
rect 9300 2472 9340 2512
rect 2470 2372 2510 2412
rect 4130 2372 4170 2412
rect 4960 2372 5000 2412
rect 5750 2372 5790 2412
rect 6840 2372 6880 2412
rect 7250 2372 7290 2412
rect 11800 2372 11840 2412
rect 1190 2272 1230 2312
rect 6480 2272 6520 2312
rect 1090 2072 1130 2112
rect 3720 2072 3760 2112
rect 6200 2072 6240 2112
rect 6350 2072 6390 2112
rect 6650 2072 6690 2112
rect 12580 2072 12620 2112
rect 13770 2072 13810 2112
rect 6350 470 6390 510
rect 6650 470 6690 510
rect 6200 370 6240 410
rect 7250 370 7290 410
rect 3590 270 3630 310
rect 4130 270 4170 310
rect 5750 270 5790 310
rect 6010 270 6050 310
rect 9300 270 9340 310
rect 1090 170 1130 210
rect 6480 170 6520 210
<< metal4 >>
rect 3860 8718 3900 8727
rect 3290 8618 3330 8627
rect 2610 6716 2650 6725
rect 2470 4414 2510 4423
rect 1190 4214 1230 4223
rect 1190 2312 1230 4174
rect 2470 2412 2510 4374
rect 2610 4314 2650 6676
rect 3290 6616 3330 8578
rect 3290 6567 3330 6576
rect 3860 6416 3900 8678
rect 10010 8718 10050 8727
rect 5330 8618 5370 8627
rect 5330 6716 5370 8578
rect 7360 8618 7400 8627
rect 5330 6667 5370 6676
rect 6990 6716 7030 6725
rect 3860 6367 3900 6376
rect 4960 4614 5000 4623
rect 2610 4265 2650 4274
rect 3720 4514 3760 4523
rect 2470 2363 2510 2372
rect 3590 2612 3630 2621
rect 1190 2263 1230 2272
rect 1090 2112 1130 2121
rect 1090 210 1130 2072
rect 3590 310 3630 2572
rect 3720 2112 3760 4474
rect 3720 2063 3760 2072
rect 4130 2412 4170 2421
rect 3590 261 3630 270
rect 4130 310 4170 2372
rect 4960 2412 5000 4574
rect 6990 4614 7030 6676
rect 7360 6516 7400 8578
rect 8750 6916 8790 6925
rect 7360 6467 7400 6476
rect 7770 6816 7810 6825
rect 6990 4565 7030 4574
rect 6840 4414 6880 4423
rect 6010 2512 6050 2521
rect 4960 2363 5000 2372
rect 5750 2412 5790 2421
rect 4130 261 4170 270
rect 5750 310 5790 2372
rect 5750 261 5790 270
rect 6010 310 6050 2472
rect 6840 2412 6880 4374
rect 7770 4314 7810 6776
rect 8750 4414 8790 6876
rect 10010 6516 10050 8678
rect 12300 8618 12340 8627
rect 11370 6816 11410 6825
rect 10010 6467 10050 6476
rect 10420 6716 10460 6725
rect 8750 4365 8790 4374
rect 9160 4614 9200 4623
rect 7770 4265 7810 4274
rect 9160 2512 9200 4574
rect 10420 4514 10460 6676
rect 11370 4814 11410 6776
rect 12300 6616 12340 8578
rect 12300 6567 12340 6576
rect 12810 6516 12850 6525
rect 11370 4765 11410 4774
rect 12580 4814 12620 4823
rect 10420 4465 10460 4474
rect 10560 4514 10600 4523
rect 10560 2612 10600 4474
rect 10560 2563 10600 2572
rect 11800 4514 11840 4523
rect 9160 2463 9200 2472
rect 9300 2512 9340 2521
rect 6840 2363 6880 2372
rect 7250 2412 7290 2421
rect 6480 2312 6520 2321
rect 6200 2112 6240 2121
rect 6200 410 6240 2072
rect 6350 2112 6390 2121
rect 6350 510 6390 2072
rect 6350 461 6390 470
rect 6200 361 6240 370
rect 6010 261 6050 270
rect 1090 161 1130 170
rect 6480 210 6520 2272
rect 6650 2112 6690 2121
rect 6650 510 6690 2072
rect 6650 461 6690 470
rect 7250 410 7290 2372
rect 7250 361 7290 370
rect 9300 310 9340 2472
rect 11800 2412 11840 4474
rect 11800 2363 11840 2372
rect 12580 2112 12620 4774
rect 12810 4614 12850 6476
rect 12810 4565 12850 4574
rect 15750 6516 15790 6525
rect 12580 2063 12620 2072
rect 13770 4414 13810 4423
rect 13770 2112 13810 4374
rect 15750 4214 15790 6476
rect 15750 4165 15790 4174
rect 13770 2063 13810 2072
rect 9300 261 9340 270
rect 6480 161 6520 170
use npn13g2_nx1  Q1M gds
transform 1 0 4090 0 1 5550
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q1M_tie0 gds
transform 1 0 3510 0 1 4958
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q1M_tie1
transform 1 0 3510 0 1 6200
box -14 -14 1174 46
use npn13g2_nx1  Q1S
transform -1 0 14310 0 1 5550
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q1S_tie0
transform 1 0 13730 0 1 4958
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q1S_tie1
transform 1 0 13730 0 1 6200
box -14 -14 1174 46
use npn13g2_nx1  Q2M
transform -1 0 5550 0 1 5550
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q2M_tie0
transform 1 0 4970 0 1 4958
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q2M_tie1
transform 1 0 4970 0 1 6200
box -14 -14 1174 46
use npn13g2_nx1  Q2S
transform 1 0 12850 0 1 5550
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q2S_tie0
transform 1 0 12270 0 1 4958
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q2S_tie1
transform 1 0 12270 0 1 6200
box -14 -14 1174 46
use npn13g2_nx1  Q3M
transform 1 0 1170 0 1 5550
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q3M_tie0
transform 1 0 590 0 1 4958
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q3M_tie1
transform 1 0 590 0 1 6200
box -14 -14 1174 46
use npn13g2_nx1  Q3S
transform -1 0 17230 0 1 5550
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q3S_tie0
transform 1 0 16650 0 1 4958
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q3S_tie1
transform 1 0 16650 0 1 6200
box -14 -14 1174 46
use npn13g2_nx1  Q4M
transform 1 0 2630 0 1 5550
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q4M_tie0
transform 1 0 2050 0 1 4958
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q4M_tie1
transform 1 0 2050 0 1 6200
box -14 -14 1174 46
use npn13g2_nx1  Q4S
transform -1 0 15770 0 1 5550
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q4S_tie0
transform 1 0 15190 0 1 4958
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q4S_tie1
transform 1 0 15190 0 1 6200
box -14 -14 1174 46
use npn13g2_nx1  Q5M
transform -1 0 8470 0 1 5550
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q5M_tie0
transform 1 0 7890 0 1 4958
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q5M_tie1
transform 1 0 7890 0 1 6200
box -14 -14 1174 46
use npn13g2_nx1  Q5S
transform 1 0 9930 0 1 5550
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q5S_tie0
transform 1 0 9350 0 1 4958
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q5S_tie1
transform 1 0 9350 0 1 6200
box -14 -14 1174 46
use npn13g2_nx1  Q6M
transform -1 0 7010 0 1 5550
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q6M_tie0
transform 1 0 6430 0 1 4958
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q6M_tie1
transform 1 0 6430 0 1 6200
box -14 -14 1174 46
use npn13g2_nx1  Q6S
transform 1 0 11390 0 1 5550
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q6S_tie0
transform 1 0 10810 0 1 4958
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q6S_tie1
transform 1 0 10810 0 1 6200
box -14 -14 1174 46
use npn13g2_nx1  Q7M
transform 1 0 1570 0 1 7652
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q7M_tie0
transform 1 0 990 0 1 7060
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q7M_tie1
transform 1 0 990 0 1 8302
box -14 -14 1174 46
use npn13g2_nx1  Q7S
transform 1 0 9010 0 1 7652
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q7S_tie0
transform 1 0 8430 0 1 7060
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q7S_tie1
transform 1 0 8430 0 1 8302
box -14 -14 1174 46
use npn13g2_nx1  Q8M
transform -1 0 3030 0 1 7652
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q8M_tie0
transform 1 0 2450 0 1 7060
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q8M_tie1
transform 1 0 2450 0 1 8302
box -14 -14 1174 46
use npn13g2_nx1  Q8S
transform -1 0 10470 0 1 7652
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q8S_tie0
transform 1 0 9890 0 1 7060
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q8S_tie1
transform 1 0 9890 0 1 8302
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QB_tie0
transform 1 0 4160 0 1 654
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QB_tie1
transform 1 0 4160 0 1 1896
box -14 -14 1174 46
use npn13g2_nx1  QB
transform 1 0 4740 0 1 1246
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QFCNM_tie1
transform 1 0 6510 0 1 3998
box -14 -14 1174 46
use npn13g2_nx1  QFCNM
transform -1 0 7090 0 1 3348
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QFCNM_tie0
transform 1 0 6510 0 1 2756
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QFCNS_tie1
transform 1 0 11290 0 1 3998
box -14 -14 1174 46
use npn13g2_nx1  QFCNS
transform -1 0 11870 0 1 3348
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QFCNS_tie0
transform 1 0 11290 0 1 2756
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QFCPM_tie1
transform 1 0 2820 0 1 3998
box -14 -14 1174 46
use npn13g2_nx1  QFCPM
transform 1 0 3400 0 1 3348
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QFCPM_tie0
transform 1 0 2820 0 1 2756
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QFCPS_tie1
transform 1 0 7970 0 1 3998
box -14 -14 1174 46
use npn13g2_nx1  QFCPS
transform 1 0 8550 0 1 3348
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QFCPS_tie0
transform 1 0 7970 0 1 2756
box -14 -14 1174 46
use npn13g2_nx1  QFNM
transform -1 0 7150 0 1 7652
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QFNM_tie0
transform 1 0 6570 0 1 7060
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QFNM_tie1
transform 1 0 6570 0 1 8302
box -14 -14 1174 46
use npn13g2_nx1  QFNS
transform -1 0 13790 0 1 7652
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QFNS_tie0
transform 1 0 13210 0 1 7060
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QFNS_tie1
transform 1 0 13210 0 1 8302
box -14 -14 1174 46
use npn13g2_nx1  QFPM
transform 1 0 4890 0 1 7652
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QFPM_tie0
transform 1 0 4310 0 1 7060
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QFPM_tie1
transform 1 0 4310 0 1 8302
box -14 -14 1174 46
use npn13g2_nx1  QFPS
transform 1 0 12330 0 1 7652
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QFPS_tie0
transform 1 0 11750 0 1 7060
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QFPS_tie1
transform 1 0 11750 0 1 8302
box -14 -14 1174 46
use zi_ptap1_w7p65_h0p16  QFSNM_tie0 gds
transform 1 0 4680 0 1 2756
box -14 -14 1544 46
use zi_ptap1_w7p65_h0p16  QFSNM_tie1
transform 1 0 4680 0 1 3998
box -14 -14 1544 46
use npn13g2_nx2  QFSNM gds
transform -1 0 5630 0 1 3348
box -656 -652 1026 742
use zi_ptap1_w5p8_h0p16  QFSNS_tie1
transform 1 0 12750 0 1 3998
box -14 -14 1174 46
use npn13g2_nx1  QFSNS
transform -1 0 13330 0 1 3348
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QFSNS_tie0
transform 1 0 12750 0 1 2756
box -14 -14 1174 46
use zi_ptap1_w7p65_h0p16  QFSPM_tie0
transform 1 0 990 0 1 2756
box -14 -14 1544 46
use zi_ptap1_w7p65_h0p16  QFSPM_tie1
transform 1 0 990 0 1 3998
box -14 -14 1544 46
use npn13g2_nx2  QFSPM
transform 1 0 1570 0 1 3348
box -656 -652 1026 742
use zi_ptap1_w5p8_h0p16  QFSPS_tie0
transform 1 0 9430 0 1 2756
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QFSPS_tie1
transform 1 0 9430 0 1 3998
box -14 -14 1174 46
use npn13g2_nx1  QFSPS
transform 1 0 10010 0 1 3348
box -656 -652 656 742
use zi_ptap1_w11p35_h0p16  QTM_tie0 gds
transform 1 0 990 0 1 654
box -14 -14 2284 46
use zi_ptap1_w11p35_h0p16  QTM_tie1
transform 1 0 990 0 1 1896
box -14 -14 2284 46
use npn13g2_nx4  QTM gds
transform 1 0 1570 0 1 1246
box -656 -652 1766 742
use zi_ptap1_w11p35_h0p16  QTS_tie0
transform 1 0 7720 0 1 654
box -14 -14 2284 46
use zi_ptap1_w11p35_h0p16  QTS_tie1
transform 1 0 7720 0 1 1896
box -14 -14 2284 46
use npn13g2_nx4  QTS
transform 1 0 8300 0 1 1246
box -656 -652 1766 742
use zi_rppd_w0p5_l2p65  RB_1 gds
transform 1 0 3560 0 1 1291
box -50 -351 50 351
use zi_rppd_w0p5_l2p65  RB_2
transform 1 0 3860 0 1 1291
box -50 -351 50 351
use zi_rppd_w0p5_l3p13  RBA_1 gds
transform 1 0 5620 0 1 1291
box -50 -399 50 399
use zi_rppd_w0p5_l3p13  RBA_2
transform 1 0 5920 0 1 1291
box -50 -399 50 399
use zi_rppd_w0p5_l2p97  RBB_1 gds
transform 1 0 6220 0 1 1291
box -50 -383 50 383
use zi_rppd_w0p5_l2p97  RBB_2
transform 1 0 6520 0 1 1291
box -50 -383 50 383
use zi_rppd_w0p5_l2p97  RBB_3
transform 1 0 6820 0 1 1291
box -50 -383 50 383
use zi_rppd_w0p5_l3p13  RBC_1
transform 1 0 7120 0 1 1291
box -50 -399 50 399
use zi_rppd_w0p5_l3p13  RBC_2
transform 1 0 7420 0 1 1291
box -50 -399 50 399
use zi_rppd_w1_l0p85  RFSNM gds
transform 1 0 4330 0 1 3393
box -100 -171 100 171
use zi_rppd_w1_l1p73  RFSNS gds
transform 1 0 14260 0 1 3393
box -100 -259 100 259
use zi_rppd_w1_l0p85  RFSPM
transform 1 0 640 0 1 3393
box -100 -171 100 171
use zi_rppd_w1_l1p73  RFSPS
transform 1 0 10940 0 1 3393
box -100 -259 100 259
use zi_rppd_w1_l1p08  RL1M gds
transform 1 0 640 0 1 7697
box -100 -194 100 194
use zi_rppd_w1_l1p08  RL1S
transform 1 0 8080 0 1 7697
box -100 -194 100 194
use zi_rppd_w1_l1p08  RL2M
transform -1 0 3960 0 1 7697
box -100 -194 100 194
use zi_rppd_w1_l1p08  RL2S
transform -1 0 11400 0 1 7697
box -100 -194 100 194
use zi_rppd_w1_l1p02  RSHNM gds
transform 1 0 6220 0 1 7697
box -100 -188 100 188
use zi_rppd_w1_l1p02  RSHPM
transform 1 0 5820 0 1 7697
box -100 -188 100 188
use zi_rppd_w1_l0p8  RTM gds
transform 1 0 640 0 1 1291
box -100 -166 100 166
use zi_rppd_w1_l0p8  RTS
transform 1 0 10340 0 1 1291
box -100 -166 100 166
<< labels >>
rlabel metal3 4216 4374 4376 4414 0 INP
port 1 nsew signal input
rlabel metal3 5366 4374 5526 4414 0 INN
port 2 nsew signal input
rlabel metal3 1296 4174 15644 4214 0 CKP
port 3 nsew signal input
rlabel metal3 2756 4674 17104 4714 0 CKN
port 4 nsew signal input
rlabel metal3 8521 4474 10469 4514 0 QP
port 5 nsew signal output
rlabel metal3 11841 4574 12859 4614 0 QN
port 6 nsew signal output
rlabel metal3 7091 2072 11744 2112 0 IBT
port 7 nsew signal input
rlabel metal3 611 8478 13819 8518 0 VCC
port 8 nsew power bidirectional
rlabel metal1 200 50 300 8348 0 VSS
port 9 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 18100 9072
string LEFclass BLOCK
<< end >>
