magic
tech ihp-sg13g2
magscale 1 2
<< checkpaint >>
rect -1380 6393 7908 10966
rect -1446 5518 7908 6393
rect -1446 5326 7872 5518
rect -1460 3808 7872 5326
rect -1486 -1586 10916 3808
<< metal1 >>
rect 3234 8930 3294 8933
rect 3234 8890 3244 8930
rect 3284 8890 3294 8930
rect 3234 8887 3294 8890
rect 5724 8839 5784 8842
rect 5724 8799 5734 8839
rect 5774 8799 5784 8839
rect 5724 8796 5784 8799
rect 854 7606 914 7609
rect 854 7566 864 7606
rect 904 7566 914 7606
rect 854 7563 914 7566
rect 982 6842 1042 6845
rect 982 6802 992 6842
rect 1032 6802 1042 6842
rect 982 6799 1042 6802
rect 2386 6842 2446 6845
rect 2386 6802 2396 6842
rect 2436 6802 2446 6842
rect 2386 6799 2446 6802
rect 3808 6842 3868 6845
rect 3808 6802 3818 6842
rect 3858 6802 3868 6842
rect 3808 6799 3868 6802
rect 5340 6842 5400 6845
rect 5340 6802 5350 6842
rect 5390 6802 5400 6842
rect 5340 6799 5400 6802
rect 1330 6751 1390 6754
rect 1330 6711 1340 6751
rect 1380 6711 1390 6751
rect 1330 6708 1390 6711
rect 2038 6751 2098 6754
rect 2038 6711 2048 6751
rect 2088 6711 2098 6751
rect 2038 6708 2098 6711
rect 4394 6751 4454 6754
rect 4394 6711 4404 6751
rect 4444 6711 4454 6751
rect 4394 6708 4454 6711
rect 5688 6751 5748 6754
rect 5688 6711 5698 6751
rect 5738 6711 5748 6751
rect 5688 6708 5748 6711
rect 744 6174 804 6177
rect 744 6134 754 6174
rect 794 6134 804 6174
rect 744 6131 804 6134
rect 1220 6174 1280 6177
rect 1220 6134 1230 6174
rect 1270 6134 1280 6174
rect 1220 6131 1280 6134
rect 2148 6174 2208 6177
rect 2148 6134 2158 6174
rect 2198 6134 2208 6174
rect 2148 6131 2208 6134
rect 2624 6174 2684 6177
rect 2624 6134 2634 6174
rect 2674 6134 2684 6174
rect 2624 6131 2684 6134
rect 3808 6174 3868 6177
rect 3808 6134 3818 6174
rect 3858 6134 3868 6174
rect 3808 6131 3868 6134
rect 5102 6174 5162 6177
rect 5102 6134 5112 6174
rect 5152 6134 5162 6174
rect 5102 6131 5162 6134
rect 5578 6174 5638 6177
rect 5578 6134 5588 6174
rect 5628 6134 5638 6174
rect 5578 6131 5638 6134
rect 3332 5518 3392 5521
rect 3332 5478 3342 5518
rect 3382 5478 3392 5518
rect 3332 5475 3392 5478
rect 200 4840 300 4860
rect 200 4800 230 4840
rect 270 4800 300 4840
rect 200 3472 300 4800
rect 5348 4574 5408 4577
rect 5348 4534 5358 4574
rect 5398 4534 5408 4574
rect 5348 4531 5408 4534
rect 5596 4483 5656 4486
rect 5596 4443 5606 4483
rect 5646 4443 5656 4483
rect 5596 4440 5656 4443
rect 2592 4383 2652 4386
rect 2592 4343 2602 4383
rect 2642 4343 2652 4383
rect 2592 4340 2652 4343
rect 4740 4326 4800 4329
rect 4740 4286 4750 4326
rect 4790 4286 4800 4326
rect 4740 4283 4800 4286
rect 5210 4306 5270 4309
rect 554 4265 614 4268
rect 554 4225 564 4265
rect 604 4225 614 4265
rect 554 4222 614 4225
rect 4630 4265 4690 4268
rect 4630 4225 4640 4265
rect 4680 4225 4690 4265
rect 5210 4266 5220 4306
rect 5260 4266 5270 4306
rect 5210 4263 5270 4266
rect 5486 4306 5546 4309
rect 5486 4266 5496 4306
rect 5536 4266 5546 4306
rect 5486 4263 5546 4266
rect 4630 4222 4690 4225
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
rect 3244 8890 3284 8930
rect 5734 8799 5774 8839
rect 864 7566 904 7606
rect 992 6802 1032 6842
rect 2396 6802 2436 6842
rect 3818 6802 3858 6842
rect 5350 6802 5390 6842
rect 1340 6711 1380 6751
rect 2048 6711 2088 6751
rect 4404 6711 4444 6751
rect 5698 6711 5738 6751
rect 754 6134 794 6174
rect 1230 6134 1270 6174
rect 2158 6134 2198 6174
rect 2634 6134 2674 6174
rect 3818 6134 3858 6174
rect 5112 6134 5152 6174
rect 5588 6134 5628 6174
rect 3342 5478 3382 5518
rect 230 4800 270 4840
rect 5358 4534 5398 4574
rect 5606 4443 5646 4483
rect 2602 4343 2642 4383
rect 4750 4286 4790 4326
rect 564 4225 604 4265
rect 4640 4225 4680 4265
rect 5220 4266 5260 4306
rect 5496 4266 5536 4306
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
rect 5734 9296 5774 9305
rect 3244 9196 3284 9205
rect 3244 8930 3284 9156
rect 3244 8881 3284 8890
rect 5734 8839 5774 9256
rect 5734 8790 5774 8799
rect 864 7606 904 7615
rect 864 7108 904 7566
rect 1340 7308 1380 8262
rect 864 7059 904 7068
rect 992 7208 1032 7217
rect 992 6842 1032 7168
rect 992 6793 1032 6802
rect 1340 6751 1380 7268
rect 1340 6702 1380 6711
rect 2048 7308 2088 7317
rect 2048 6751 2088 7268
rect 4404 7308 4444 7317
rect 2396 7208 2436 7217
rect 2396 6842 2436 7168
rect 2396 6793 2436 6802
rect 3818 7208 3858 7217
rect 3818 6842 3858 7168
rect 3818 6793 3858 6802
rect 2048 6702 2088 6711
rect 4404 6751 4444 7268
rect 5698 7308 5738 7317
rect 5350 7208 5390 7217
rect 5350 6842 5390 7168
rect 5350 6793 5390 6802
rect 4404 6702 4444 6711
rect 5698 6751 5738 7268
rect 5698 6702 5738 6711
rect 754 6174 794 6183
rect 754 4940 794 6134
rect 1230 6174 1270 6183
rect 1230 5040 1270 6134
rect 1230 4991 1270 5000
rect 2158 6174 2198 6183
rect 2158 5040 2198 6134
rect 2634 6174 2674 6183
rect 2634 5140 2674 6134
rect 3818 6174 3858 6183
rect 3342 5518 3382 5527
rect 3342 5240 3382 5478
rect 3342 5191 3382 5200
rect 2634 5091 2674 5100
rect 2158 4991 2198 5000
rect 2602 5040 2642 5049
rect 754 4891 794 4900
rect 210 4840 290 4860
rect 210 4800 230 4840
rect 270 4800 290 4840
rect 210 4780 290 4800
rect 2602 4383 2642 5000
rect 3818 5040 3858 6134
rect 3818 4991 3858 5000
rect 5112 6174 5152 6183
rect 2602 4334 2642 4343
rect 4750 4840 4790 4849
rect 4750 4326 4790 4800
rect 5112 4840 5152 6134
rect 5588 6174 5628 6183
rect 5112 4791 5152 4800
rect 5358 5240 5398 5249
rect 5358 4574 5398 5200
rect 5588 5049 5628 6134
rect 5588 5040 5646 5049
rect 5588 4991 5646 5000
rect 5358 4525 5398 4534
rect 5606 4483 5646 4991
rect 5606 4434 5646 4443
rect 4750 4277 4790 4286
rect 5220 4306 5260 4315
rect 564 4265 604 4274
rect 564 3672 604 4225
rect 4640 4265 4680 4274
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
rect 4640 3472 4680 4225
rect 5220 3572 5260 4266
rect 5496 4306 5536 4315
rect 5496 3672 5536 4266
rect 5496 3623 5536 3632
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
rect 5734 9256 5774 9296
rect 3244 9156 3284 9196
rect 1340 7268 1380 7308
rect 864 7068 904 7108
rect 992 7168 1032 7208
rect 2048 7268 2088 7308
rect 4404 7268 4444 7308
rect 2396 7168 2436 7208
rect 3818 7168 3858 7208
rect 5698 7268 5738 7308
rect 5350 7168 5390 7208
rect 1230 5000 1270 5040
rect 3342 5200 3382 5240
rect 2634 5100 2674 5140
rect 2158 5000 2198 5040
rect 2602 5000 2642 5040
rect 754 4900 794 4940
rect 230 4800 270 4840
rect 3818 5000 3858 5040
rect 4750 4800 4790 4840
rect 5112 4800 5152 4840
rect 5358 5200 5398 5240
rect 5588 5000 5646 5040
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
rect 5496 3632 5536 3672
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
rect 3611 9256 3620 9296
rect 3660 9256 5734 9296
rect 5774 9256 5783 9296
rect 3235 9156 3244 9196
rect 3284 9156 4120 9196
rect 4160 9156 4169 9196
rect 1331 7268 1340 7308
rect 1380 7268 2048 7308
rect 2088 7268 3620 7308
rect 3660 7268 4404 7308
rect 4444 7268 5698 7308
rect 5738 7268 5747 7308
rect 983 7168 992 7208
rect 1032 7168 2396 7208
rect 2436 7168 3818 7208
rect 3858 7168 4120 7208
rect 4160 7168 5350 7208
rect 5390 7168 5399 7208
rect 855 7068 864 7108
rect 904 7068 9030 7108
rect 9070 7068 9079 7108
rect 3081 5200 3090 5240
rect 3130 5200 3342 5240
rect 3382 5200 5358 5240
rect 5398 5200 5407 5240
rect 2625 5100 2634 5140
rect 2674 5100 4120 5140
rect 4160 5100 4169 5140
rect 1221 5000 1230 5040
rect 1270 5000 2158 5040
rect 2198 5000 2602 5040
rect 2642 5000 3620 5040
rect 3660 5000 3818 5040
rect 3858 5000 5588 5040
rect 5646 5000 5655 5040
rect 745 4900 754 4940
rect 794 4900 4220 4940
rect 4260 4900 4269 4940
rect 221 4800 230 4840
rect 270 4800 4750 4840
rect 4790 4800 4799 4840
rect 5103 4800 5112 4840
rect 5152 4800 9230 4840
rect 9270 4800 9279 4840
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
rect 604 3632 3090 3672
rect 3130 3632 3139 3672
rect 3611 3632 3620 3672
rect 3660 3632 5496 3672
rect 5536 3632 5545 3672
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
rect 3620 9256 3660 9296
rect 4120 9156 4160 9196
rect 3620 7268 3660 7308
rect 4120 7168 4160 7208
rect 9030 7068 9070 7108
rect 3090 5200 3130 5240
rect 4120 5100 4160 5140
rect 3620 5000 3660 5040
rect 4220 4900 4260 4940
rect 9230 4800 9270 4840
rect 840 3732 880 3772
rect 1280 3732 1320 3772
rect 1720 3732 1760 3772
rect 2160 3732 2200 3772
rect 3090 3632 3130 3672
rect 3620 3632 3660 3672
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
rect 3620 9296 3660 9305
rect 3620 7308 3660 9256
rect 3090 5240 3130 5249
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
rect 3090 3672 3130 5200
rect 3090 3623 3130 3632
rect 3620 5040 3660 7268
rect 3620 3672 3660 5000
rect 3620 3623 3660 3632
rect 4120 9196 4160 9205
rect 4120 7208 4160 9156
rect 4120 5140 4160 7168
rect 9030 7108 9070 10014
rect 9030 7059 9070 7068
rect 2160 1883 2200 1892
rect 2360 3572 2400 3581
rect 2360 1932 2400 3532
rect 2360 1883 2400 1892
rect 3470 2132 3510 2141
rect 2030 161 2070 170
rect 3470 110 3510 2092
rect 4120 2032 4160 5100
rect 4120 210 4160 1992
rect 4220 4940 4260 4949
rect 4220 3572 4260 4900
rect 9230 4840 9270 10714
rect 9230 4791 9270 4800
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
transform 1 0 1012 0 1 6173
box -392 -743 502 705
use zi_hvpmos_w6_l2_ng1  MP2
transform -1 0 2416 0 1 6173
box -392 -743 502 705
use zi_hvpmos_w6_l2_ng1  MPIBK
transform 1 0 5370 0 1 6173
box -392 -743 502 705
use zi_hvpmos_w60_l2_ng10  MPIBT
transform 1 0 3264 0 1 8261
box -2644 -743 2644 705
use zi_hvpmos_w12_l2_ng2  MPS
transform 1 0 3838 0 1 6173
box -630 -743 740 705
use zi_hvpmos_w2_l1_ng1  MS
transform 1 0 5378 0 1 4305
box -292 -343 402 305
use zi_hvnmos_w0p3_l20_ng1  MW
transform 1 0 2622 0 1 4284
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
rlabel metal3 1221 5000 5655 5040 0 VCC
port 3 nsew power bidirectional
rlabel metal3 221 4800 4799 4840 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 9650 11340
string LEFclass BLOCK
<< end >>
