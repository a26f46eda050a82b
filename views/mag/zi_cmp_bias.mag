magic
tech ihp-sg13g2
magscale 1 2
<< checkpaint >>
rect -1380 6338 7908 10694
rect -1380 6257 9180 6338
rect -1446 5326 9180 6257
rect -1460 3808 9180 5326
rect -1486 -1586 10916 3808
<< metal1 >>
rect 3234 8658 3294 8661
rect 3234 8618 3244 8658
rect 3284 8618 3294 8658
rect 3234 8615 3294 8618
rect 5724 8567 5784 8570
rect 5724 8527 5734 8567
rect 5774 8527 5784 8567
rect 5724 8524 5784 8527
rect 854 7334 914 7337
rect 854 7294 864 7334
rect 904 7294 914 7334
rect 854 7291 914 7294
rect 982 6570 1042 6573
rect 982 6530 992 6570
rect 1032 6530 1042 6570
rect 982 6527 1042 6530
rect 2386 6570 2446 6573
rect 2386 6530 2396 6570
rect 2436 6530 2446 6570
rect 2386 6527 2446 6530
rect 3808 6570 3868 6573
rect 3808 6530 3818 6570
rect 3858 6530 3868 6570
rect 3808 6527 3868 6530
rect 5340 6570 5400 6573
rect 5340 6530 5350 6570
rect 5390 6530 5400 6570
rect 5340 6527 5400 6530
rect 1330 6479 1390 6482
rect 1330 6439 1340 6479
rect 1380 6439 1390 6479
rect 1330 6436 1390 6439
rect 2038 6479 2098 6482
rect 2038 6439 2048 6479
rect 2088 6439 2098 6479
rect 2038 6436 2098 6439
rect 4394 6479 4454 6482
rect 4394 6439 4404 6479
rect 4444 6439 4454 6479
rect 4394 6436 4454 6439
rect 5688 6479 5748 6482
rect 5688 6439 5698 6479
rect 5738 6439 5748 6479
rect 5688 6436 5748 6439
rect 744 5902 804 5905
rect 744 5862 754 5902
rect 794 5862 804 5902
rect 744 5859 804 5862
rect 1220 5902 1280 5905
rect 1220 5862 1230 5902
rect 1270 5862 1280 5902
rect 1220 5859 1280 5862
rect 2148 5902 2208 5905
rect 2148 5862 2158 5902
rect 2198 5862 2208 5902
rect 2148 5859 2208 5862
rect 2624 5902 2684 5905
rect 2624 5862 2634 5902
rect 2674 5862 2684 5902
rect 2624 5859 2684 5862
rect 3808 5902 3868 5905
rect 3808 5862 3818 5902
rect 3858 5862 3868 5902
rect 3808 5859 3868 5862
rect 5102 5902 5162 5905
rect 5102 5862 5112 5902
rect 5152 5862 5162 5902
rect 5102 5859 5162 5862
rect 5578 5902 5638 5905
rect 5578 5862 5588 5902
rect 5628 5862 5638 5902
rect 5578 5859 5638 5862
rect 3332 5246 3392 5249
rect 3332 5206 3342 5246
rect 3382 5206 3392 5246
rect 3332 5203 3392 5206
rect 200 4568 300 4588
rect 200 4528 230 4568
rect 270 4528 300 4568
rect 200 3472 300 4528
rect 6048 4268 6108 4271
rect 2592 4247 2652 4250
rect 2592 4207 2602 4247
rect 2642 4207 2652 4247
rect 6048 4228 6058 4268
rect 6098 4228 6108 4268
rect 6048 4225 6108 4228
rect 2592 4204 2652 4207
rect 6996 4211 7056 4214
rect 4740 4190 4800 4193
rect 4740 4150 4750 4190
rect 4790 4150 4800 4190
rect 6996 4171 7006 4211
rect 7046 4171 7056 4211
rect 6996 4168 7056 4171
rect 4740 4147 4800 4150
rect 5210 4150 5270 4153
rect 554 4129 614 4132
rect 554 4089 564 4129
rect 604 4089 614 4129
rect 554 4086 614 4089
rect 4630 4129 4690 4132
rect 4630 4089 4640 4129
rect 4680 4089 4690 4129
rect 5210 4110 5220 4150
rect 5260 4110 5270 4150
rect 5210 4107 5270 4110
rect 6886 4150 6946 4153
rect 6886 4110 6896 4150
rect 6936 4110 6946 4150
rect 6886 4107 6946 4110
rect 4630 4086 4690 4089
rect 200 3432 230 3472
rect 270 3432 300 3472
rect 200 1762 300 3432
rect 3192 3298 3252 3301
rect 3192 3258 3202 3298
rect 3242 3258 3252 3298
rect 3192 3255 3252 3258
rect 4520 3298 4580 3301
rect 4520 3258 4530 3298
rect 4570 3258 4580 3298
rect 4520 3255 4580 3258
rect 3740 3207 3800 3210
rect 3740 3167 3750 3207
rect 3790 3167 3800 3207
rect 3740 3164 3800 3167
rect 3972 3207 4032 3210
rect 3972 3167 3982 3207
rect 4022 3167 4032 3207
rect 3972 3164 4032 3167
rect 2754 2830 2814 2833
rect 2754 2790 2764 2830
rect 2804 2790 2814 2830
rect 2754 2787 2814 2790
rect 3630 2830 3690 2833
rect 3630 2790 3640 2830
rect 3680 2790 3690 2830
rect 3630 2787 3690 2790
rect 4082 2830 4142 2833
rect 4082 2790 4092 2830
rect 4132 2790 4142 2830
rect 4082 2787 4142 2790
rect 4958 2830 5018 2833
rect 4958 2790 4968 2830
rect 5008 2790 5018 2830
rect 4958 2787 5018 2790
rect 200 1702 8890 1762
rect 200 520 300 1702
rect 2640 1334 2700 1337
rect 1140 1312 1200 1315
rect 1140 1272 1150 1312
rect 1190 1272 1200 1312
rect 2640 1294 2650 1334
rect 2690 1294 2700 1334
rect 2640 1291 2700 1294
rect 6730 1312 6790 1315
rect 1140 1269 1200 1272
rect 6730 1272 6740 1312
rect 6780 1272 6790 1312
rect 6730 1269 6790 1272
rect 8230 1312 8290 1315
rect 8230 1272 8240 1312
rect 8280 1272 8290 1312
rect 8230 1269 8290 1272
rect 1295 764 1355 834
rect 1295 724 1305 764
rect 1345 724 1355 764
rect 1295 721 1355 724
rect 5385 764 5445 834
rect 5385 724 5395 764
rect 5435 724 5445 764
rect 5385 721 5445 724
rect 6885 764 6945 834
rect 6885 724 6895 764
rect 6935 724 6945 764
rect 6885 721 6945 724
rect 8385 764 8445 834
rect 8385 724 8395 764
rect 8435 724 8445 764
rect 8385 721 8445 724
rect 200 460 8890 520
rect 200 110 300 460
rect 200 70 230 110
rect 270 70 300 110
rect 200 50 300 70
<< via1 >>
rect 3244 8618 3284 8658
rect 5734 8527 5774 8567
rect 864 7294 904 7334
rect 992 6530 1032 6570
rect 2396 6530 2436 6570
rect 3818 6530 3858 6570
rect 5350 6530 5390 6570
rect 1340 6439 1380 6479
rect 2048 6439 2088 6479
rect 4404 6439 4444 6479
rect 5698 6439 5738 6479
rect 754 5862 794 5902
rect 1230 5862 1270 5902
rect 2158 5862 2198 5902
rect 2634 5862 2674 5902
rect 3818 5862 3858 5902
rect 5112 5862 5152 5902
rect 5588 5862 5628 5902
rect 3342 5206 3382 5246
rect 230 4528 270 4568
rect 2602 4207 2642 4247
rect 6058 4228 6098 4268
rect 4750 4150 4790 4190
rect 7006 4171 7046 4211
rect 564 4089 604 4129
rect 4640 4089 4680 4129
rect 5220 4110 5260 4150
rect 6896 4110 6936 4150
rect 230 3432 270 3472
rect 3202 3258 3242 3298
rect 4530 3258 4570 3298
rect 3750 3167 3790 3207
rect 3982 3167 4022 3207
rect 2764 2790 2804 2830
rect 3640 2790 3680 2830
rect 4092 2790 4132 2830
rect 4968 2790 5008 2830
rect 1150 1272 1190 1312
rect 2650 1294 2690 1334
rect 6740 1272 6780 1312
rect 8240 1272 8280 1312
rect 1305 724 1345 764
rect 5395 724 5435 764
rect 6895 724 6935 764
rect 8395 724 8435 764
rect 230 70 270 110
<< metal2 >>
rect 5734 9024 5774 9033
rect 3244 8924 3284 8933
rect 3244 8658 3284 8884
rect 3244 8609 3284 8618
rect 5734 8567 5774 8984
rect 5734 8518 5774 8527
rect 864 7334 904 7343
rect 864 6836 904 7294
rect 1340 7036 1380 7990
rect 864 6787 904 6796
rect 992 6936 1032 6945
rect 992 6570 1032 6896
rect 992 6521 1032 6530
rect 1340 6479 1380 6996
rect 1340 6430 1380 6439
rect 2048 7036 2088 7045
rect 2048 6479 2088 6996
rect 4404 7036 4444 7045
rect 2396 6936 2436 6945
rect 2396 6570 2436 6896
rect 2396 6521 2436 6530
rect 3818 6936 3858 6945
rect 3818 6570 3858 6896
rect 3818 6521 3858 6530
rect 2048 6430 2088 6439
rect 4404 6479 4444 6996
rect 5698 7036 5738 7045
rect 5350 6936 5390 6945
rect 5350 6570 5390 6896
rect 5350 6521 5390 6530
rect 4404 6430 4444 6439
rect 5698 6479 5738 6996
rect 5698 6430 5738 6439
rect 754 5902 794 5911
rect 754 4668 794 5862
rect 1230 5902 1270 5911
rect 1230 4768 1270 5862
rect 1230 4719 1270 4728
rect 2158 5902 2198 5911
rect 2158 4768 2198 5862
rect 2634 5902 2674 5911
rect 2634 4868 2674 5862
rect 3818 5902 3858 5911
rect 3342 5246 3382 5255
rect 3342 4968 3382 5206
rect 3342 4919 3382 4928
rect 2634 4819 2674 4828
rect 2158 4719 2198 4728
rect 2602 4768 2642 4777
rect 754 4619 794 4628
rect 210 4568 290 4588
rect 210 4528 230 4568
rect 270 4528 290 4568
rect 210 4508 290 4528
rect 2602 4247 2642 4728
rect 3818 4768 3858 5862
rect 3818 4719 3858 4728
rect 5112 5902 5152 5911
rect 2602 4198 2642 4207
rect 4750 4568 4790 4577
rect 4750 4190 4790 4528
rect 5112 4568 5152 5862
rect 5588 5902 5628 5911
rect 5588 4768 5628 5862
rect 5588 4719 5628 4728
rect 6058 4968 6098 4977
rect 5112 4519 5152 4528
rect 6058 4268 6098 4928
rect 6058 4219 6098 4228
rect 7006 4768 7046 4777
rect 7006 4211 7046 4728
rect 7006 4162 7046 4171
rect 4750 4141 4790 4150
rect 5220 4150 5260 4159
rect 564 4129 604 4138
rect 564 3672 604 4089
rect 4640 4129 4680 4138
rect 564 3623 604 3632
rect 1060 3772 1100 3781
rect 620 3572 660 3581
rect 210 3472 290 3492
rect 210 3432 230 3472
rect 270 3432 290 3472
rect 210 3412 290 3432
rect 620 3256 660 3532
rect 1060 3256 1100 3732
rect 1500 3772 1540 3781
rect 1500 3256 1540 3732
rect 1940 3772 1980 3781
rect 1940 3256 1980 3732
rect 2380 3772 2420 3781
rect 2380 3256 2420 3732
rect 3202 3572 3242 3581
rect 3202 3298 3242 3532
rect 4530 3572 4570 3581
rect 3202 3249 3242 3258
rect 3750 3472 3790 3481
rect 3750 3207 3790 3432
rect 3750 3158 3790 3167
rect 3982 3472 4022 3481
rect 3982 3207 4022 3432
rect 4530 3298 4570 3532
rect 4640 3472 4680 4089
rect 5220 3572 5260 4110
rect 6896 4150 6936 4159
rect 6896 3672 6936 4110
rect 6896 3623 6936 3632
rect 5220 3523 5260 3532
rect 4640 3423 4680 3432
rect 4530 3249 4570 3258
rect 3982 3158 4022 3167
rect 2764 2830 2804 2839
rect 620 1932 660 2408
rect 620 1883 660 1892
rect 1060 1932 1100 2408
rect 1060 1883 1100 1892
rect 1150 2032 1190 2041
rect 1150 1312 1190 1992
rect 1500 1932 1540 2408
rect 1500 1883 1540 1892
rect 1940 1932 1980 2408
rect 2380 2132 2420 2408
rect 2764 2232 2804 2790
rect 2764 2183 2804 2192
rect 3640 2830 3680 2839
rect 2380 2083 2420 2092
rect 2650 2132 2690 2141
rect 1940 1883 1980 1892
rect 2650 1334 2690 2092
rect 3640 2032 3680 2790
rect 3640 1983 3680 1992
rect 4092 2830 4132 2839
rect 4092 1932 4132 2790
rect 4968 2830 5008 2839
rect 4968 2032 5008 2790
rect 4968 1983 5008 1992
rect 6740 2032 6780 2041
rect 4092 1883 4132 1892
rect 2650 1285 2690 1294
rect 6740 1312 6780 1992
rect 1150 1263 1190 1272
rect 6740 1263 6780 1272
rect 8240 1932 8280 1941
rect 8240 1312 8280 1892
rect 8240 1263 8280 1272
rect 210 110 290 130
rect 210 70 230 110
rect 270 70 290 110
rect 210 50 290 70
rect 1150 110 1190 978
rect 1305 764 1345 773
rect 1305 210 1345 724
rect 1305 161 1345 170
rect 1150 61 1190 70
rect 2650 110 2690 978
rect 2650 61 2690 70
rect 5395 764 5435 773
rect 5395 110 5435 724
rect 5395 61 5435 70
rect 6740 110 6780 978
rect 6895 764 6935 773
rect 6895 210 6935 724
rect 8240 310 8280 978
rect 8240 261 8280 270
rect 8395 764 8435 773
rect 6895 161 6935 170
rect 6740 61 6780 70
rect 8395 110 8435 724
rect 8395 61 8435 70
<< via2 >>
rect 5734 8984 5774 9024
rect 3244 8884 3284 8924
rect 1340 6996 1380 7036
rect 864 6796 904 6836
rect 992 6896 1032 6936
rect 2048 6996 2088 7036
rect 4404 6996 4444 7036
rect 2396 6896 2436 6936
rect 3818 6896 3858 6936
rect 5698 6996 5738 7036
rect 5350 6896 5390 6936
rect 1230 4728 1270 4768
rect 3342 4928 3382 4968
rect 2634 4828 2674 4868
rect 2158 4728 2198 4768
rect 2602 4728 2642 4768
rect 754 4628 794 4668
rect 230 4528 270 4568
rect 3818 4728 3858 4768
rect 4750 4528 4790 4568
rect 5588 4728 5628 4768
rect 6058 4928 6098 4968
rect 5112 4528 5152 4568
rect 7006 4728 7046 4768
rect 564 3632 604 3672
rect 1060 3732 1100 3772
rect 620 3532 660 3572
rect 230 3432 270 3472
rect 1500 3732 1540 3772
rect 1940 3732 1980 3772
rect 2380 3732 2420 3772
rect 3202 3532 3242 3572
rect 4530 3532 4570 3572
rect 3750 3432 3790 3472
rect 3982 3432 4022 3472
rect 6896 3632 6936 3672
rect 5220 3532 5260 3572
rect 4640 3432 4680 3472
rect 620 1892 660 1932
rect 1060 1892 1100 1932
rect 1150 1992 1190 2032
rect 1500 1892 1540 1932
rect 2764 2192 2804 2232
rect 2380 2092 2420 2132
rect 2650 2092 2690 2132
rect 1940 1892 1980 1932
rect 3640 1992 3680 2032
rect 4968 1992 5008 2032
rect 6740 1992 6780 2032
rect 4092 1892 4132 1932
rect 8240 1892 8280 1932
rect 230 70 270 110
rect 1305 170 1345 210
rect 1150 70 1190 110
rect 2650 70 2690 110
rect 5395 70 5435 110
rect 8240 270 8280 310
rect 6895 170 6935 210
rect 6740 70 6780 110
rect 8395 70 8435 110
<< metal3 >>
rect 9221 10714 9230 10754
rect 9270 10714 9650 10754
rect 9021 10014 9030 10054
rect 9070 10014 9650 10054
rect 3831 8984 3840 9024
rect 3880 8984 5734 9024
rect 5774 8984 5783 9024
rect 3235 8884 3244 8924
rect 3284 8884 4120 8924
rect 4160 8884 4169 8924
rect 1331 6996 1340 7036
rect 1380 6996 2048 7036
rect 2088 6996 3840 7036
rect 3880 6996 4404 7036
rect 4444 6996 5698 7036
rect 5738 6996 5747 7036
rect 983 6896 992 6936
rect 1032 6896 2396 6936
rect 2436 6896 3818 6936
rect 3858 6896 4120 6936
rect 4160 6896 5350 6936
rect 5390 6896 5399 6936
rect 855 6796 864 6836
rect 904 6796 9030 6836
rect 9070 6796 9079 6836
rect 3311 4928 3320 4968
rect 3382 4928 6058 4968
rect 6098 4928 6107 4968
rect 2625 4828 2634 4868
rect 2674 4828 4120 4868
rect 4160 4828 4169 4868
rect 1221 4728 1230 4768
rect 1270 4728 2158 4768
rect 2198 4728 2602 4768
rect 2642 4728 3818 4768
rect 3880 4728 5588 4768
rect 5628 4728 7006 4768
rect 7046 4728 7055 4768
rect 745 4628 754 4668
rect 794 4628 4220 4668
rect 4260 4628 4269 4668
rect 221 4528 230 4568
rect 270 4528 4750 4568
rect 4790 4528 4799 4568
rect 5103 4528 5112 4568
rect 5152 4528 9230 4568
rect 9270 4528 9279 4568
rect 831 3732 840 3772
rect 880 3732 1060 3772
rect 1100 3732 1109 3772
rect 1271 3732 1280 3772
rect 1320 3732 1500 3772
rect 1540 3732 1549 3772
rect 1711 3732 1720 3772
rect 1760 3732 1940 3772
rect 1980 3732 1989 3772
rect 2151 3732 2160 3772
rect 2200 3732 2380 3772
rect 2420 3732 2429 3772
rect 555 3632 564 3672
rect 604 3632 3320 3672
rect 3360 3632 3369 3672
rect 3831 3632 3840 3672
rect 3880 3632 6896 3672
rect 6936 3632 6945 3672
rect 611 3532 620 3572
rect 660 3532 2360 3572
rect 2400 3532 2409 3572
rect 3193 3532 3202 3572
rect 3242 3532 4220 3572
rect 4260 3532 4530 3572
rect 4570 3532 5220 3572
rect 5260 3532 5269 3572
rect 221 3432 230 3472
rect 270 3432 3750 3472
rect 3790 3432 3982 3472
rect 4022 3432 4640 3472
rect 4680 3432 4689 3472
rect 2755 2192 2764 2232
rect 2804 2192 4220 2232
rect 4260 2192 4269 2232
rect 2371 2092 2380 2132
rect 2420 2092 2650 2132
rect 2690 2092 3470 2132
rect 3510 2092 3519 2132
rect 1141 1992 1150 2032
rect 1190 1992 2030 2032
rect 2070 1992 3640 2032
rect 3680 1992 3689 2032
rect 4111 1992 4120 2032
rect 4160 1992 4968 2032
rect 5008 1992 6740 2032
rect 6780 1992 6789 2032
rect 611 1892 620 1932
rect 660 1892 840 1932
rect 880 1892 889 1932
rect 1051 1892 1060 1932
rect 1100 1892 1280 1932
rect 1320 1892 1329 1932
rect 1491 1892 1500 1932
rect 1540 1892 1720 1932
rect 1760 1892 1769 1932
rect 1931 1892 1940 1932
rect 1980 1892 2160 1932
rect 2200 1892 2209 1932
rect 2351 1892 2360 1932
rect 2400 1892 4092 1932
rect 4132 1892 4141 1932
rect 7781 1892 7790 1932
rect 7830 1892 8240 1932
rect 8280 1892 8289 1932
rect 4211 270 4220 310
rect 4260 270 8240 310
rect 8280 270 8289 310
rect 1296 170 1305 210
rect 1345 170 2030 210
rect 2070 170 2079 210
rect 4111 170 4120 210
rect 4160 170 6895 210
rect 6935 170 6944 210
rect 221 70 230 110
rect 270 70 1150 110
rect 1190 70 2650 110
rect 2690 70 2699 110
rect 3461 70 3470 110
rect 3510 70 5395 110
rect 5435 70 5444 110
rect 6731 70 6740 110
rect 6780 70 7790 110
rect 7830 70 8395 110
rect 8435 70 8444 110
<< via3 >>
rect 9230 10714 9270 10754
rect 9030 10014 9070 10054
rect 3840 8984 3880 9024
rect 4120 8884 4160 8924
rect 3840 6996 3880 7036
rect 4120 6896 4160 6936
rect 9030 6796 9070 6836
rect 3320 4928 3342 4968
rect 3342 4928 3360 4968
rect 4120 4828 4160 4868
rect 3840 4728 3858 4768
rect 3858 4728 3880 4768
rect 4220 4628 4260 4668
rect 9230 4528 9270 4568
rect 840 3732 880 3772
rect 1280 3732 1320 3772
rect 1720 3732 1760 3772
rect 2160 3732 2200 3772
rect 3320 3632 3360 3672
rect 3840 3632 3880 3672
rect 2360 3532 2400 3572
rect 4220 3532 4260 3572
rect 4220 2192 4260 2232
rect 3470 2092 3510 2132
rect 2030 1992 2070 2032
rect 4120 1992 4160 2032
rect 840 1892 880 1932
rect 1280 1892 1320 1932
rect 1720 1892 1760 1932
rect 2160 1892 2200 1932
rect 2360 1892 2400 1932
rect 7790 1892 7830 1932
rect 4220 270 4260 310
rect 2030 170 2070 210
rect 4120 170 4160 210
rect 3470 70 3510 110
rect 7790 70 7830 110
<< metal4 >>
rect 9230 10754 9270 10763
rect 9030 10054 9070 10063
rect 3840 9024 3880 9033
rect 3840 7036 3880 8984
rect 3320 4968 3360 4977
rect 840 3772 880 3781
rect 840 1932 880 3732
rect 840 1883 880 1892
rect 1280 3772 1320 3781
rect 1280 1932 1320 3732
rect 1280 1883 1320 1892
rect 1720 3772 1760 3781
rect 1720 1932 1760 3732
rect 2160 3772 2200 3781
rect 1720 1883 1760 1892
rect 2030 2032 2070 2041
rect 2030 210 2070 1992
rect 2160 1932 2200 3732
rect 3320 3672 3360 4928
rect 3320 3623 3360 3632
rect 3840 4768 3880 6996
rect 3840 3672 3880 4728
rect 3840 3623 3880 3632
rect 4120 8924 4160 8933
rect 4120 6936 4160 8884
rect 4120 4868 4160 6896
rect 9030 6836 9070 10014
rect 9030 6787 9070 6796
rect 2160 1883 2200 1892
rect 2360 3572 2400 3581
rect 2360 1932 2400 3532
rect 2360 1883 2400 1892
rect 3470 2132 3510 2141
rect 2030 161 2070 170
rect 3470 110 3510 2092
rect 4120 2032 4160 4828
rect 4120 210 4160 1992
rect 4220 4668 4260 4677
rect 4220 3572 4260 4628
rect 9230 4568 9270 10714
rect 9230 4519 9270 4528
rect 4220 2232 4260 3532
rect 4220 310 4260 2192
rect 4220 261 4260 270
rect 7790 1932 7830 1941
rect 4120 161 4160 170
rect 3470 61 3510 70
rect 7790 110 7830 1892
rect 7790 61 7830 70
use zi_hvnmos_w4_l4_ng1  MN1
transform 1 0 3222 0 1 2829
box -468 -455 578 479
use zi_hvnmos_w4_l4_ng1  MN2
transform -1 0 4550 0 1 2829
box -468 -455 578 479
use zi_hvpmos_w6_l2_ng1  MP1
transform 1 0 1012 0 1 5901
box -392 -743 502 705
use zi_hvpmos_w6_l2_ng1  MP2
transform -1 0 2416 0 1 5901
box -392 -743 502 705
use zi_hvpmos_w6_l2_ng1  MPIBK
transform 1 0 5370 0 1 5901
box -392 -743 502 705
use zi_hvpmos_w60_l2_ng10  MPIBT
transform 1 0 3264 0 1 7989
box -2644 -743 2644 705
use zi_hvpmos_w12_l2_ng2  MPS
transform 1 0 3838 0 1 5901
box -630 -743 740 705
use zi_hvpmos_w0p3_l8_ng1  MS
transform 1 0 6078 0 1 4169
box -992 -207 1102 169
use zi_hvnmos_w0p3_l20_ng1  MW
transform 1 0 2622 0 1 4148
box -2068 -85 2178 109
use zi_ptap1_w5p8_h0p16  Q1_tie0 gds
transform 1 0 590 0 1 474
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q1_tie1
transform 1 0 590 0 1 1716
box -14 -14 1174 46
use npn13g2_nx1  Q1 gds
transform 1 0 1170 0 1 1066
box -656 -652 656 742
use zi_ptap1_w18p75_h0p16  Q2_tie0
transform 1 0 2090 0 1 474
box -14 -14 3764 46
use zi_ptap1_w18p75_h0p16  Q2_tie1
transform 1 0 2090 0 1 1716
box -14 -14 3764 46
use npn13g2_nx8  Q2
transform 1 0 2670 0 1 1066
box -656 -652 3246 742
use zi_ptap1_w5p8_h0p16  QS1_tie0
transform 1 0 6180 0 1 474
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QS1_tie1
transform 1 0 6180 0 1 1716
box -14 -14 1174 46
use npn13g2_nx1  QS1
transform 1 0 6760 0 1 1066
box -656 -652 656 742
use npn13g2_nx1  QS2
transform 1 0 8260 0 1 1066
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QS2_tie0
transform 1 0 7680 0 1 474
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QS2_tie1
transform 1 0 7680 0 1 1716
box -14 -14 1174 46
use zi_rppd_w1_l4p08  R_1 gds
transform 1 0 640 0 1 2832
box -100 -494 100 494
use zi_rppd_w1_l4p08  R_2
transform 1 0 1080 0 1 2832
box -100 -494 100 494
use zi_rppd_w1_l4p08  R_3
transform 1 0 1520 0 1 2832
box -100 -494 100 494
use zi_rppd_w1_l4p08  R_4
transform 1 0 1960 0 1 2832
box -100 -494 100 494
use zi_rppd_w1_l4p08  R_5
transform 1 0 2400 0 1 2832
box -100 -494 100 494
<< labels >>
rlabel metal3 9021 10014 9650 10054 0 IBT
port 1 nsew signal output
rlabel metal3 9221 10714 9650 10754 0 IBK
port 2 nsew signal output
rlabel metal3 1221 4728 7006 4768 0 VCC
port 3 nsew power bidirectional
rlabel metal3 221 4528 4799 4568 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 9650 11340
string LEFclass BLOCK
<< end >>
