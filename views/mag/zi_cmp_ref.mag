magic
tech ihp-sg13g2
magscale 1 2
<< checkpaint >>
rect -1086 11133 15646 11636
rect -1460 9814 15646 11133
rect -1486 6242 15646 9814
rect -1486 4420 14846 6242
rect -1486 316 13346 4420
rect -1460 -1055 11320 316
rect -1060 -1060 10920 -1055
rect -686 -1148 10920 -1060
rect -686 -1586 10546 -1148
<< metal1 >>
rect 200 9530 13620 9590
rect 200 8348 300 9530
rect 1540 9140 1600 9143
rect 1540 9100 1550 9140
rect 1590 9100 1600 9140
rect 1540 9097 1600 9100
rect 3000 9140 3060 9143
rect 3000 9100 3010 9140
rect 3050 9100 3060 9140
rect 3000 9097 3060 9100
rect 4860 9140 4920 9143
rect 4860 9100 4870 9140
rect 4910 9100 4920 9140
rect 4860 9097 4920 9100
rect 6320 9140 6380 9143
rect 6320 9100 6330 9140
rect 6370 9100 6380 9140
rect 6320 9097 6380 9100
rect 7780 9140 7840 9143
rect 7780 9100 7790 9140
rect 7830 9100 7840 9140
rect 7780 9097 7840 9100
rect 9640 9140 9700 9143
rect 9640 9100 9650 9140
rect 9690 9100 9700 9140
rect 9640 9097 9700 9100
rect 11100 9140 11160 9143
rect 11100 9100 11110 9140
rect 11150 9100 11160 9140
rect 11100 9097 11160 9100
rect 12960 9140 13020 9143
rect 12960 9100 12970 9140
rect 13010 9100 13020 9140
rect 12960 9097 13020 9100
rect 1695 8592 1755 8662
rect 1695 8552 1705 8592
rect 1745 8552 1755 8592
rect 1695 8549 1755 8552
rect 2845 8592 2905 8662
rect 2845 8552 2855 8592
rect 2895 8552 2905 8592
rect 2845 8549 2905 8552
rect 5015 8592 5075 8662
rect 5015 8552 5025 8592
rect 5065 8552 5075 8592
rect 5015 8549 5075 8552
rect 6165 8592 6225 8662
rect 6165 8552 6175 8592
rect 6215 8552 6225 8592
rect 6165 8549 6225 8552
rect 7935 8592 7995 8662
rect 7935 8552 7945 8592
rect 7985 8552 7995 8592
rect 7935 8549 7995 8552
rect 9795 8592 9855 8662
rect 9795 8552 9805 8592
rect 9845 8552 9855 8592
rect 9795 8549 9855 8552
rect 10945 8592 11005 8662
rect 10945 8552 10955 8592
rect 10995 8552 11005 8592
rect 10945 8549 11005 8552
rect 12805 8592 12865 8662
rect 12805 8552 12815 8592
rect 12855 8552 12865 8592
rect 12805 8549 12865 8552
rect 200 8288 13620 8348
rect 200 7768 300 8288
rect 200 7708 12820 7768
rect 200 6526 300 7708
rect 1140 7318 1200 7321
rect 1140 7278 1150 7318
rect 1190 7278 1200 7318
rect 1140 7275 1200 7278
rect 2600 7318 2660 7321
rect 2600 7278 2610 7318
rect 2650 7278 2660 7318
rect 2600 7275 2660 7278
rect 4060 7318 4120 7321
rect 4060 7278 4070 7318
rect 4110 7278 4120 7318
rect 4060 7275 4120 7278
rect 5520 7318 5580 7321
rect 5520 7278 5530 7318
rect 5570 7278 5580 7318
rect 5520 7275 5580 7278
rect 7780 7318 7840 7321
rect 7780 7278 7790 7318
rect 7830 7278 7840 7318
rect 7780 7275 7840 7278
rect 9240 7318 9300 7321
rect 9240 7278 9250 7318
rect 9290 7278 9300 7318
rect 9240 7275 9300 7278
rect 10700 7318 10760 7321
rect 10700 7278 10710 7318
rect 10750 7278 10760 7318
rect 10700 7275 10760 7278
rect 12160 7318 12220 7321
rect 12160 7278 12170 7318
rect 12210 7278 12220 7318
rect 12160 7275 12220 7278
rect 1295 6770 1355 6840
rect 1295 6730 1305 6770
rect 1345 6730 1355 6770
rect 1295 6727 1355 6730
rect 2755 6770 2815 6840
rect 2755 6730 2765 6770
rect 2805 6730 2815 6770
rect 2755 6727 2815 6730
rect 3905 6770 3965 6840
rect 3905 6730 3915 6770
rect 3955 6730 3965 6770
rect 3905 6727 3965 6730
rect 5365 6770 5425 6840
rect 5365 6730 5375 6770
rect 5415 6730 5425 6770
rect 5365 6727 5425 6730
rect 7935 6770 7995 6840
rect 7935 6730 7945 6770
rect 7985 6730 7995 6770
rect 7935 6727 7995 6730
rect 9395 6770 9455 6840
rect 9395 6730 9405 6770
rect 9445 6730 9455 6770
rect 9395 6727 9455 6730
rect 10545 6770 10605 6840
rect 10545 6730 10555 6770
rect 10595 6730 10605 6770
rect 10545 6727 10605 6730
rect 12005 6770 12065 6840
rect 12005 6730 12015 6770
rect 12055 6730 12065 6770
rect 12005 6727 12065 6730
rect 200 6466 12820 6526
rect 200 5766 300 6466
rect 200 5706 10340 5766
rect 200 4524 300 5706
rect 1140 5316 1200 5319
rect 1140 5276 1150 5316
rect 1190 5276 1200 5316
rect 1140 5273 1200 5276
rect 2600 5316 2660 5319
rect 2600 5276 2610 5316
rect 2650 5276 2660 5316
rect 2600 5273 2660 5276
rect 4660 5316 4720 5319
rect 4660 5276 4670 5316
rect 4710 5276 4720 5316
rect 4660 5273 4720 5276
rect 8220 5316 8280 5319
rect 8220 5276 8230 5316
rect 8270 5276 8280 5316
rect 8220 5273 8280 5276
rect 9680 5316 9740 5319
rect 9680 5276 9690 5316
rect 9730 5276 9740 5316
rect 9680 5273 9740 5276
rect 1295 4768 1355 4838
rect 1295 4728 1305 4768
rect 1345 4728 1355 4768
rect 1295 4725 1355 4728
rect 2445 4768 2505 4838
rect 2445 4728 2455 4768
rect 2495 4728 2505 4768
rect 2445 4725 2505 4728
rect 4815 4768 4875 4838
rect 4815 4728 4825 4768
rect 4865 4728 4875 4768
rect 4815 4725 4875 4728
rect 8065 4768 8125 4838
rect 8065 4728 8075 4768
rect 8115 4728 8125 4768
rect 8065 4725 8125 4728
rect 9835 4768 9895 4838
rect 9835 4728 9845 4768
rect 9885 4728 9895 4768
rect 9835 4725 9895 4728
rect 200 4464 10340 4524
rect 200 4034 300 4464
rect 200 3994 230 4034
rect 270 3994 300 4034
rect 200 3664 300 3994
rect 200 3604 11320 3664
rect 200 2422 300 3604
rect 1140 3236 1200 3239
rect 1140 3196 1150 3236
rect 1190 3196 1200 3236
rect 7740 3236 7800 3239
rect 1140 3193 1200 3196
rect 3710 3214 3770 3217
rect 3710 3174 3720 3214
rect 3760 3174 3770 3214
rect 3710 3171 3770 3174
rect 5170 3214 5230 3217
rect 5170 3174 5180 3214
rect 5220 3174 5230 3214
rect 7740 3196 7750 3236
rect 7790 3196 7800 3236
rect 7740 3193 7800 3196
rect 9200 3214 9260 3217
rect 5170 3171 5230 3174
rect 9200 3174 9210 3214
rect 9250 3174 9260 3214
rect 9200 3171 9260 3174
rect 10660 3214 10720 3217
rect 10660 3174 10670 3214
rect 10710 3174 10720 3214
rect 10660 3171 10720 3174
rect 2405 2666 2465 2736
rect 2405 2626 2415 2666
rect 2455 2626 2465 2666
rect 2405 2623 2465 2626
rect 3865 2666 3925 2736
rect 3865 2626 3875 2666
rect 3915 2626 3925 2666
rect 3865 2623 3925 2626
rect 5015 2666 5075 2736
rect 5015 2626 5025 2666
rect 5065 2626 5075 2666
rect 5015 2623 5075 2626
rect 6475 2666 6535 2736
rect 6475 2626 6485 2666
rect 6525 2626 6535 2666
rect 6475 2623 6535 2626
rect 9355 2666 9415 2736
rect 9355 2626 9365 2666
rect 9405 2626 9415 2666
rect 9355 2623 9415 2626
rect 10505 2666 10565 2736
rect 10505 2626 10515 2666
rect 10555 2626 10565 2666
rect 10505 2623 10565 2626
rect 200 2362 11320 2422
rect 200 1762 300 2362
rect 200 1702 8520 1762
rect 200 520 300 1702
rect 1940 1334 2000 1337
rect 1940 1294 1950 1334
rect 1990 1294 2000 1334
rect 1940 1291 2000 1294
rect 4540 1334 4600 1337
rect 4540 1294 4550 1334
rect 4590 1294 4600 1334
rect 4540 1291 4600 1294
rect 6000 1312 6060 1315
rect 6000 1272 6010 1312
rect 6050 1272 6060 1312
rect 6000 1269 6060 1272
rect 7860 1312 7920 1315
rect 7860 1272 7870 1312
rect 7910 1272 7920 1312
rect 7860 1269 7920 1272
rect 2465 764 2525 834
rect 2465 724 2475 764
rect 2515 724 2525 764
rect 2465 721 2525 724
rect 4015 764 4075 834
rect 4015 724 4025 764
rect 4065 724 4075 764
rect 4015 721 4075 724
rect 6155 764 6215 834
rect 6155 724 6165 764
rect 6205 724 6215 764
rect 6155 721 6215 724
rect 7705 764 7765 834
rect 7705 724 7715 764
rect 7755 724 7765 764
rect 7705 721 7765 724
rect 200 460 8520 520
rect 200 110 300 460
rect 200 70 230 110
rect 270 70 300 110
rect 200 50 300 70
<< via1 >>
rect 1550 9100 1590 9140
rect 3010 9100 3050 9140
rect 4870 9100 4910 9140
rect 6330 9100 6370 9140
rect 7790 9100 7830 9140
rect 9650 9100 9690 9140
rect 11110 9100 11150 9140
rect 12970 9100 13010 9140
rect 1705 8552 1745 8592
rect 2855 8552 2895 8592
rect 5025 8552 5065 8592
rect 6175 8552 6215 8592
rect 7945 8552 7985 8592
rect 9805 8552 9845 8592
rect 10955 8552 10995 8592
rect 12815 8552 12855 8592
rect 1150 7278 1190 7318
rect 2610 7278 2650 7318
rect 4070 7278 4110 7318
rect 5530 7278 5570 7318
rect 7790 7278 7830 7318
rect 9250 7278 9290 7318
rect 10710 7278 10750 7318
rect 12170 7278 12210 7318
rect 1305 6730 1345 6770
rect 2765 6730 2805 6770
rect 3915 6730 3955 6770
rect 5375 6730 5415 6770
rect 7945 6730 7985 6770
rect 9405 6730 9445 6770
rect 10555 6730 10595 6770
rect 12015 6730 12055 6770
rect 1150 5276 1190 5316
rect 2610 5276 2650 5316
rect 4670 5276 4710 5316
rect 8230 5276 8270 5316
rect 9690 5276 9730 5316
rect 1305 4728 1345 4768
rect 2455 4728 2495 4768
rect 4825 4728 4865 4768
rect 8075 4728 8115 4768
rect 9845 4728 9885 4768
rect 230 3994 270 4034
rect 1150 3196 1190 3236
rect 3720 3174 3760 3214
rect 5180 3174 5220 3214
rect 7750 3196 7790 3236
rect 9210 3174 9250 3214
rect 10670 3174 10710 3214
rect 2415 2626 2455 2666
rect 3875 2626 3915 2666
rect 5025 2626 5065 2666
rect 6485 2626 6525 2666
rect 9365 2626 9405 2666
rect 10515 2626 10555 2666
rect 1950 1294 1990 1334
rect 4550 1294 4590 1334
rect 6010 1272 6050 1312
rect 7870 1272 7910 1312
rect 2475 724 2515 764
rect 4025 724 4065 764
rect 6165 724 6205 764
rect 7715 724 7755 764
rect 230 70 270 110
<< metal2 >>
rect 3010 9960 3050 9969
rect 1550 9860 1590 9869
rect 620 9760 660 9769
rect 620 9063 660 9720
rect 1550 9140 1590 9820
rect 1550 9091 1590 9100
rect 3010 9140 3050 9920
rect 9650 9960 9690 9969
rect 3010 9091 3050 9100
rect 3940 9760 3980 9769
rect 3940 9063 3980 9720
rect 4870 9760 4910 9769
rect 4870 9140 4910 9720
rect 4870 9091 4910 9100
rect 6330 9760 6370 9769
rect 6330 9140 6370 9720
rect 6330 9091 6370 9100
rect 7790 9760 7830 9769
rect 7790 9140 7830 9720
rect 7790 9091 7830 9100
rect 8720 9760 8760 9769
rect 8720 9063 8760 9720
rect 9650 9140 9690 9920
rect 9650 9091 9690 9100
rect 11110 9860 11150 9869
rect 11110 9140 11150 9820
rect 11110 9091 11150 9100
rect 12040 9760 12080 9769
rect 12040 9063 12080 9720
rect 12970 9760 13010 9769
rect 12970 9140 13010 9720
rect 12970 9091 13010 9100
rect 620 7938 660 8815
rect 1550 8138 1590 8806
rect 1550 8089 1590 8098
rect 1705 8592 1745 8601
rect 620 7889 660 7898
rect 1150 8038 1190 8047
rect 1150 7318 1190 7998
rect 1705 7938 1745 8552
rect 2855 8592 2895 8601
rect 1705 7889 1745 7898
rect 2610 8138 2650 8147
rect 1150 7269 1190 7278
rect 2610 7318 2650 8098
rect 2855 8038 2895 8552
rect 3010 8138 3050 8806
rect 3010 8089 3050 8098
rect 2855 7989 2895 7998
rect 3940 8038 3980 8815
rect 3940 7989 3980 7998
rect 4070 8138 4110 8147
rect 2610 7269 2650 7278
rect 4070 7318 4110 8098
rect 4870 8138 4910 8806
rect 4870 8089 4910 8098
rect 5025 8592 5065 8601
rect 5025 7938 5065 8552
rect 6175 8592 6215 8601
rect 6175 8038 6215 8552
rect 6175 7989 6215 7998
rect 5025 7889 5065 7898
rect 5530 7938 5570 7947
rect 4070 7269 4110 7278
rect 5530 7318 5570 7898
rect 6330 7938 6370 8806
rect 6330 7889 6370 7898
rect 6460 8138 6500 8147
rect 5530 7269 5570 7278
rect 6460 7235 6500 8098
rect 7790 8038 7830 8806
rect 7790 7989 7830 7998
rect 7945 8592 7985 8601
rect 6860 7938 6900 7947
rect 6860 7235 6900 7898
rect 7790 7938 7830 7947
rect 7790 7318 7830 7898
rect 7945 7938 7985 8552
rect 7945 7889 7985 7898
rect 8720 7938 8760 8815
rect 8720 7889 8760 7898
rect 9250 8138 9290 8147
rect 7790 7269 7830 7278
rect 9250 7318 9290 8098
rect 9650 8138 9690 8806
rect 9650 8089 9690 8098
rect 9805 8592 9845 8601
rect 9805 7938 9845 8552
rect 10955 8592 10995 8601
rect 9805 7889 9845 7898
rect 10710 8138 10750 8147
rect 9250 7269 9290 7278
rect 10710 7318 10750 8098
rect 10955 7938 10995 8552
rect 11110 8138 11150 8806
rect 11110 8089 11150 8098
rect 10955 7889 10995 7898
rect 12040 7938 12080 8815
rect 12815 8592 12855 8601
rect 12040 7889 12080 7898
rect 12170 7938 12210 7947
rect 10710 7269 10750 7278
rect 12170 7318 12210 7898
rect 12815 7938 12855 8552
rect 12970 8038 13010 8806
rect 12970 7989 13010 7998
rect 12815 7889 12855 7898
rect 12170 7269 12210 7278
rect 1150 6336 1190 6984
rect 1150 5316 1190 6296
rect 1305 6770 1345 6779
rect 1305 5936 1345 6730
rect 2610 6336 2650 6984
rect 2610 6287 2650 6296
rect 2765 6770 2805 6779
rect 1305 5887 1345 5896
rect 2610 6236 2650 6245
rect 1150 5267 1190 5276
rect 2610 5316 2650 6196
rect 2765 6036 2805 6730
rect 3915 6770 3955 6779
rect 3790 6336 3830 6345
rect 2765 5987 2805 5996
rect 3490 6136 3530 6145
rect 3490 5396 3530 6096
rect 3790 5396 3830 6296
rect 3915 6036 3955 6730
rect 4070 6236 4110 6984
rect 4070 6187 4110 6196
rect 5375 6770 5415 6779
rect 3915 5987 3955 5996
rect 4670 6136 4710 6145
rect 2610 5267 2650 5276
rect 4670 5316 4710 6096
rect 5375 5936 5415 6730
rect 5530 6236 5570 6984
rect 6150 6336 6190 6345
rect 5530 6187 5570 6196
rect 5850 6236 5890 6245
rect 5375 5887 5415 5896
rect 5550 6136 5590 6145
rect 5550 5444 5590 6096
rect 5850 5444 5890 6196
rect 6150 5428 6190 6296
rect 6460 6236 6500 6999
rect 6460 6187 6500 6196
rect 6750 6236 6790 6245
rect 6450 6136 6490 6145
rect 6450 5428 6490 6096
rect 6750 5428 6790 6196
rect 6860 6136 6900 6999
rect 7350 6336 7390 6345
rect 6860 6087 6900 6096
rect 7050 6236 7090 6245
rect 7050 5444 7090 6196
rect 7350 5444 7390 6296
rect 7790 6136 7830 6984
rect 7790 6087 7830 6096
rect 7945 6770 7985 6779
rect 7945 6036 7985 6730
rect 7945 5987 7985 5996
rect 8230 6336 8270 6345
rect 4670 5267 4710 5276
rect 8230 5316 8270 6296
rect 9250 6136 9290 6984
rect 9250 6087 9290 6096
rect 9405 6770 9445 6779
rect 9405 5936 9445 6730
rect 10555 6770 10595 6779
rect 9405 5887 9445 5896
rect 9690 6136 9730 6145
rect 8230 5267 8270 5276
rect 9690 5316 9730 6096
rect 10555 5936 10595 6730
rect 10710 6336 10750 6984
rect 10710 6287 10750 6296
rect 12015 6770 12055 6779
rect 12015 6036 12055 6730
rect 12170 6336 12210 6984
rect 12170 6287 12210 6296
rect 12015 5987 12055 5996
rect 10555 5887 10595 5896
rect 9690 5267 9730 5276
rect 210 4034 290 4054
rect 210 3994 230 4034
rect 270 3994 290 4034
rect 210 3974 290 3994
rect 1150 3834 1190 4982
rect 1305 4768 1345 4777
rect 1305 3934 1345 4728
rect 1305 3885 1345 3894
rect 2455 4768 2495 4777
rect 2455 3934 2495 4728
rect 2455 3885 2495 3894
rect 1150 3236 1190 3794
rect 2610 3834 2650 4982
rect 2610 3785 2650 3794
rect 3490 3834 3530 4834
rect 3790 4034 3830 4834
rect 3790 3985 3830 3994
rect 3490 3785 3530 3794
rect 3720 3934 3760 3943
rect 1150 3187 1190 3196
rect 3720 3214 3760 3894
rect 4670 3834 4710 4982
rect 4670 3785 4710 3794
rect 4825 4768 4865 4777
rect 4825 3834 4865 4728
rect 5550 4134 5590 4786
rect 5550 4085 5590 4094
rect 4825 3785 4865 3794
rect 5180 4034 5220 4043
rect 3720 3165 3760 3174
rect 5180 3214 5220 3994
rect 5850 3834 5890 4786
rect 5850 3785 5890 3794
rect 6150 3834 6190 4802
rect 6450 4334 6490 4802
rect 6450 4285 6490 4294
rect 6750 4134 6790 4802
rect 6750 4085 6790 4094
rect 6150 3785 6190 3794
rect 7050 3834 7090 4786
rect 7350 4234 7390 4786
rect 7350 4185 7390 4194
rect 8075 4768 8115 4777
rect 8075 3934 8115 4728
rect 8075 3885 8115 3894
rect 7050 3785 7090 3794
rect 7750 3834 7790 3843
rect 7750 3236 7790 3794
rect 8230 3834 8270 4982
rect 8230 3785 8270 3794
rect 9210 3934 9250 3943
rect 7750 3187 7790 3196
rect 9210 3214 9250 3894
rect 9690 3834 9730 4982
rect 9845 4768 9885 4777
rect 9845 4034 9885 4728
rect 9845 3985 9885 3994
rect 10670 4134 10710 4143
rect 9690 3785 9730 3794
rect 5180 3165 5220 3174
rect 9210 3165 9250 3174
rect 10670 3214 10710 4094
rect 10670 3165 10710 3174
rect 1020 2032 1060 2041
rect 620 1932 660 1941
rect 620 1207 660 1892
rect 1020 1212 1060 1992
rect 1150 1932 1190 2880
rect 2415 2666 2455 2675
rect 2415 2032 2455 2626
rect 2415 1983 2455 1992
rect 3250 2132 3290 2141
rect 1150 1883 1190 1892
rect 1950 1932 1990 1941
rect 1950 1334 1990 1892
rect 1950 1285 1990 1294
rect 3250 1212 3290 2092
rect 3720 1932 3760 2880
rect 3720 1883 3760 1892
rect 3875 2666 3915 2675
rect 3875 1932 3915 2626
rect 5025 2666 5065 2675
rect 3875 1883 3915 1892
rect 4550 2132 4590 2141
rect 4550 1334 4590 2092
rect 5025 1932 5065 2626
rect 5180 2132 5220 2880
rect 6485 2666 6525 2675
rect 5180 2083 5220 2092
rect 6010 2132 6050 2141
rect 5025 1883 5065 1892
rect 4550 1285 4590 1294
rect 6010 1312 6050 2092
rect 6485 2032 6525 2626
rect 6485 1983 6525 1992
rect 6940 1932 6980 1941
rect 6940 1300 6980 1892
rect 7750 1932 7790 2880
rect 8800 2232 8840 2241
rect 7750 1883 7790 1892
rect 7870 2032 7910 2041
rect 7870 1312 7910 1992
rect 6010 1263 6050 1272
rect 8800 1300 8840 2192
rect 9210 2132 9250 2880
rect 9365 2666 9405 2675
rect 9365 2232 9405 2626
rect 9365 2183 9405 2192
rect 10515 2666 10555 2675
rect 10515 2232 10555 2626
rect 10515 2183 10555 2192
rect 9210 2083 9250 2092
rect 10670 2032 10710 2880
rect 10670 1983 10710 1992
rect 9200 1932 9240 1941
rect 7870 1263 7910 1272
rect 9200 1207 9240 1892
rect 210 110 290 130
rect 210 70 230 110
rect 270 70 290 110
rect 210 50 290 70
rect 620 110 660 1015
rect 620 61 660 70
rect 1020 110 1060 1010
rect 1950 210 1990 978
rect 1950 161 1990 170
rect 2475 764 2515 773
rect 2475 210 2515 724
rect 2475 161 2515 170
rect 1020 61 1060 70
rect 3250 110 3290 1010
rect 4025 764 4065 773
rect 4025 210 4065 724
rect 4550 310 4590 978
rect 4550 261 4590 270
rect 6010 310 6050 978
rect 6010 261 6050 270
rect 6165 764 6205 773
rect 4025 161 4065 170
rect 6165 210 6205 724
rect 6165 161 6205 170
rect 3250 61 3290 70
rect 6940 110 6980 922
rect 7715 764 7755 773
rect 7715 210 7755 724
rect 7715 161 7755 170
rect 7870 210 7910 978
rect 7870 161 7910 170
rect 6940 61 6980 70
rect 8800 110 8840 922
rect 8800 61 8840 70
rect 9200 110 9240 1015
rect 9200 61 9240 70
<< via2 >>
rect 3010 9920 3050 9960
rect 1550 9820 1590 9860
rect 620 9720 660 9760
rect 9650 9920 9690 9960
rect 3940 9720 3980 9760
rect 4870 9720 4910 9760
rect 6330 9720 6370 9760
rect 7790 9720 7830 9760
rect 8720 9720 8760 9760
rect 11110 9820 11150 9860
rect 12040 9720 12080 9760
rect 12970 9720 13010 9760
rect 1550 8098 1590 8138
rect 620 7898 660 7938
rect 1150 7998 1190 8038
rect 1705 7898 1745 7938
rect 2610 8098 2650 8138
rect 3010 8098 3050 8138
rect 2855 7998 2895 8038
rect 3940 7998 3980 8038
rect 4070 8098 4110 8138
rect 4870 8098 4910 8138
rect 6175 7998 6215 8038
rect 5025 7898 5065 7938
rect 5530 7898 5570 7938
rect 6330 7898 6370 7938
rect 6460 8098 6500 8138
rect 7790 7998 7830 8038
rect 6860 7898 6900 7938
rect 7790 7898 7830 7938
rect 7945 7898 7985 7938
rect 8720 7898 8760 7938
rect 9250 8098 9290 8138
rect 9650 8098 9690 8138
rect 9805 7898 9845 7938
rect 10710 8098 10750 8138
rect 11110 8098 11150 8138
rect 10955 7898 10995 7938
rect 12040 7898 12080 7938
rect 12170 7898 12210 7938
rect 12970 7998 13010 8038
rect 12815 7898 12855 7938
rect 1150 6296 1190 6336
rect 2610 6296 2650 6336
rect 1305 5896 1345 5936
rect 2610 6196 2650 6236
rect 3790 6296 3830 6336
rect 2765 5996 2805 6036
rect 3490 6096 3530 6136
rect 4070 6196 4110 6236
rect 3915 5996 3955 6036
rect 4670 6096 4710 6136
rect 6150 6296 6190 6336
rect 5530 6196 5570 6236
rect 5850 6196 5890 6236
rect 5375 5896 5415 5936
rect 5550 6096 5590 6136
rect 6460 6196 6500 6236
rect 6750 6196 6790 6236
rect 6450 6096 6490 6136
rect 7350 6296 7390 6336
rect 6860 6096 6900 6136
rect 7050 6196 7090 6236
rect 7790 6096 7830 6136
rect 7945 5996 7985 6036
rect 8230 6296 8270 6336
rect 9250 6096 9290 6136
rect 9405 5896 9445 5936
rect 9690 6096 9730 6136
rect 10710 6296 10750 6336
rect 12170 6296 12210 6336
rect 12015 5996 12055 6036
rect 10555 5896 10595 5936
rect 230 3994 270 4034
rect 1305 3894 1345 3934
rect 2455 3894 2495 3934
rect 1150 3794 1190 3834
rect 2610 3794 2650 3834
rect 3790 3994 3830 4034
rect 3490 3794 3530 3834
rect 3720 3894 3760 3934
rect 4670 3794 4710 3834
rect 5550 4094 5590 4134
rect 4825 3794 4865 3834
rect 5180 3994 5220 4034
rect 5850 3794 5890 3834
rect 6450 4294 6490 4334
rect 6750 4094 6790 4134
rect 6150 3794 6190 3834
rect 7350 4194 7390 4234
rect 8075 3894 8115 3934
rect 7050 3794 7090 3834
rect 7750 3794 7790 3834
rect 8230 3794 8270 3834
rect 9210 3894 9250 3934
rect 9845 3994 9885 4034
rect 10670 4094 10710 4134
rect 9690 3794 9730 3834
rect 1020 1992 1060 2032
rect 620 1892 660 1932
rect 2415 1992 2455 2032
rect 3250 2092 3290 2132
rect 1150 1892 1190 1932
rect 1950 1892 1990 1932
rect 3720 1892 3760 1932
rect 3875 1892 3915 1932
rect 4550 2092 4590 2132
rect 5180 2092 5220 2132
rect 6010 2092 6050 2132
rect 5025 1892 5065 1932
rect 6485 1992 6525 2032
rect 6940 1892 6980 1932
rect 8800 2192 8840 2232
rect 7750 1892 7790 1932
rect 7870 1992 7910 2032
rect 9365 2192 9405 2232
rect 10515 2192 10555 2232
rect 9210 2092 9250 2132
rect 10670 1992 10710 2032
rect 9200 1892 9240 1932
rect 230 70 270 110
rect 620 70 660 110
rect 1950 170 1990 210
rect 2475 170 2515 210
rect 1020 70 1060 110
rect 4550 270 4590 310
rect 6010 270 6050 310
rect 4025 170 4065 210
rect 6165 170 6205 210
rect 3250 70 3290 110
rect 7715 170 7755 210
rect 7870 170 7910 210
rect 6940 70 6980 110
rect 8800 70 8840 110
rect 9200 70 9240 110
<< metal3 >>
rect 3001 9920 3010 9960
rect 3050 9920 3280 9960
rect 3320 9920 3329 9960
rect 9641 9920 9650 9960
rect 9690 9920 11530 9960
rect 11570 9920 11579 9960
rect 1541 9820 1550 9860
rect 1590 9820 3130 9860
rect 3170 9820 3179 9860
rect 8861 9820 8870 9860
rect 8910 9820 11110 9860
rect 11150 9820 11159 9860
rect 611 9720 620 9760
rect 660 9720 3940 9760
rect 3980 9720 4870 9760
rect 4910 9720 6330 9760
rect 6370 9720 7790 9760
rect 7830 9720 8720 9760
rect 8760 9720 12040 9760
rect 12080 9720 12970 9760
rect 13010 9720 13019 9760
rect 1541 8098 1550 8138
rect 1590 8098 2610 8138
rect 2650 8098 3010 8138
rect 3050 8098 4070 8138
rect 4110 8098 4119 8138
rect 4861 8098 4870 8138
rect 4910 8098 6460 8138
rect 6500 8098 6509 8138
rect 9241 8098 9250 8138
rect 9290 8098 9650 8138
rect 9690 8098 10710 8138
rect 10750 8098 11110 8138
rect 11150 8098 11159 8138
rect 1141 7998 1150 8038
rect 1190 7998 2855 8038
rect 2895 7998 3130 8038
rect 3170 7998 3940 8038
rect 3980 7998 6175 8038
rect 6215 7998 6224 8038
rect 7781 7998 7790 8038
rect 7830 7998 9230 8038
rect 9270 7998 9279 8038
rect 11081 7998 11090 8038
rect 11130 7998 12970 8038
rect 13010 7998 13019 8038
rect 611 7898 620 7938
rect 660 7898 1705 7938
rect 1745 7898 3280 7938
rect 3320 7898 5025 7938
rect 5065 7898 5530 7938
rect 5570 7898 5579 7938
rect 6321 7898 6330 7938
rect 6370 7898 6860 7938
rect 6900 7898 6909 7938
rect 7781 7898 7790 7938
rect 7830 7898 7945 7938
rect 7985 7898 8720 7938
rect 8760 7898 8870 7938
rect 8910 7898 9805 7938
rect 9845 7898 9854 7938
rect 10946 7898 10955 7938
rect 10995 7898 11530 7938
rect 11570 7898 12040 7938
rect 12080 7898 12170 7938
rect 12210 7898 12815 7938
rect 12855 7898 12864 7938
rect 1141 6296 1150 6336
rect 1190 6296 2610 6336
rect 2650 6296 2659 6336
rect 3631 6296 3640 6336
rect 3680 6296 3790 6336
rect 3830 6296 3839 6336
rect 5591 6296 5600 6336
rect 5640 6296 6150 6336
rect 6190 6296 6199 6336
rect 7091 6296 7100 6336
rect 7140 6296 7350 6336
rect 7390 6296 7399 6336
rect 8221 6296 8230 6336
rect 8270 6296 10710 6336
rect 10750 6296 12170 6336
rect 12210 6296 12219 6336
rect 2601 6196 2610 6236
rect 2650 6196 4070 6236
rect 4110 6196 5530 6236
rect 5570 6196 5579 6236
rect 5691 6196 5700 6236
rect 5740 6196 5850 6236
rect 5890 6196 5899 6236
rect 6071 6196 6080 6236
rect 6120 6196 6460 6236
rect 6500 6196 6509 6236
rect 6691 6196 6700 6236
rect 6740 6196 6750 6236
rect 6790 6196 6851 6236
rect 7041 6196 7050 6236
rect 7090 6196 8980 6236
rect 9020 6196 9029 6236
rect 3481 6096 3490 6136
rect 3530 6096 4080 6136
rect 4120 6096 4129 6136
rect 4661 6096 4670 6136
rect 4710 6096 4960 6136
rect 5000 6096 5009 6136
rect 5541 6096 5550 6136
rect 5590 6096 6250 6136
rect 6290 6096 6299 6136
rect 6441 6096 6450 6136
rect 6490 6096 6600 6136
rect 6640 6096 6649 6136
rect 6851 6096 6860 6136
rect 6900 6096 7290 6136
rect 7330 6096 7339 6136
rect 7781 6096 7790 6136
rect 7830 6096 9250 6136
rect 9290 6096 9690 6136
rect 9730 6096 9739 6136
rect 2756 5996 2765 6036
rect 2805 5996 3915 6036
rect 3955 5996 7945 6036
rect 7985 5996 12015 6036
rect 12055 5996 12064 6036
rect 1296 5896 1305 5936
rect 1345 5896 5375 5936
rect 5415 5896 9405 5936
rect 9445 5896 10555 5936
rect 10595 5896 10604 5936
rect 6441 4294 6450 4334
rect 6490 4294 6700 4334
rect 6740 4294 6749 4334
rect 5591 4194 5600 4234
rect 5640 4194 7350 4234
rect 7390 4194 7399 4234
rect 5541 4094 5550 4134
rect 5590 4094 5700 4134
rect 5740 4094 5749 4134
rect 6241 4094 6250 4134
rect 6290 4094 6750 4134
rect 6790 4094 6799 4134
rect 9221 4094 9230 4134
rect 9270 4094 10670 4134
rect 10710 4094 10719 4134
rect 221 3994 230 4034
rect 270 3994 3790 4034
rect 3830 3994 3839 4034
rect 5171 3994 5180 4034
rect 5220 3994 7290 4034
rect 7330 3994 9845 4034
rect 9885 3994 9894 4034
rect 1296 3894 1305 3934
rect 1345 3894 1456 3934
rect 2446 3894 2455 3934
rect 2495 3894 2606 3934
rect 3711 3894 3720 3934
rect 3760 3894 6080 3934
rect 6120 3894 8075 3934
rect 8115 3894 8124 3934
rect 9201 3894 9210 3934
rect 9250 3894 11090 3934
rect 11130 3894 11139 3934
rect 1141 3794 1150 3834
rect 1190 3794 2610 3834
rect 2650 3794 2659 3834
rect 3481 3794 3490 3834
rect 3530 3794 3640 3834
rect 3680 3794 3689 3834
rect 4071 3794 4080 3834
rect 4120 3794 4670 3834
rect 4710 3794 4719 3834
rect 4816 3794 4825 3834
rect 4865 3794 4960 3834
rect 5000 3794 5850 3834
rect 5890 3794 5899 3834
rect 6141 3794 6150 3834
rect 6190 3794 6600 3834
rect 6640 3794 6649 3834
rect 7041 3794 7050 3834
rect 7090 3794 7100 3834
rect 7140 3794 7201 3834
rect 7741 3794 7750 3834
rect 7790 3794 8230 3834
rect 8270 3794 9690 3834
rect 9730 3794 9739 3834
rect 8331 2192 8340 2232
rect 8380 2192 8800 2232
rect 8840 2192 8849 2232
rect 8971 2192 8980 2232
rect 9020 2192 9365 2232
rect 9405 2192 10515 2232
rect 10555 2192 10564 2232
rect 3241 2092 3250 2132
rect 3290 2092 3900 2132
rect 3940 2092 3949 2132
rect 4541 2092 4550 2132
rect 4590 2092 5180 2132
rect 5220 2092 5229 2132
rect 6001 2092 6010 2132
rect 6050 2092 9210 2132
rect 9250 2092 9259 2132
rect 1011 1992 1020 2032
rect 1060 1992 1490 2032
rect 1530 1992 1539 2032
rect 2406 1992 2415 2032
rect 2455 1992 4960 2032
rect 5000 1992 6485 2032
rect 6525 1992 6534 2032
rect 7861 1992 7870 2032
rect 7910 1992 10670 2032
rect 10710 1992 10719 2032
rect 611 1892 620 1932
rect 660 1892 1150 1932
rect 1190 1892 1199 1932
rect 1941 1892 1950 1932
rect 1990 1892 3720 1932
rect 3760 1892 3769 1932
rect 3866 1892 3875 1932
rect 3915 1892 5025 1932
rect 5065 1892 5600 1932
rect 5640 1892 5649 1932
rect 6461 1892 6470 1932
rect 6510 1892 6940 1932
rect 6980 1892 6989 1932
rect 7741 1892 7750 1932
rect 7790 1892 9200 1932
rect 9240 1892 9249 1932
rect 3891 270 3900 310
rect 3940 270 4550 310
rect 4590 270 4599 310
rect 6001 270 6010 310
rect 6050 270 6470 310
rect 6510 270 6519 310
rect 1481 170 1490 210
rect 1530 170 1950 210
rect 1990 170 1999 210
rect 2466 170 2475 210
rect 2515 170 4025 210
rect 4065 170 4960 210
rect 5000 170 6165 210
rect 6205 170 7715 210
rect 7755 170 7764 210
rect 7861 170 7870 210
rect 7910 170 8340 210
rect 8380 170 8389 210
rect 221 70 230 110
rect 270 70 620 110
rect 660 70 1020 110
rect 1060 70 3250 110
rect 3290 70 6940 110
rect 6980 70 8800 110
rect 8840 70 9200 110
rect 9240 70 9249 110
<< via3 >>
rect 3280 9920 3320 9960
rect 11530 9920 11570 9960
rect 3130 9820 3170 9860
rect 8870 9820 8910 9860
rect 3130 7998 3170 8038
rect 9230 7998 9270 8038
rect 11090 7998 11130 8038
rect 3280 7898 3320 7938
rect 8870 7898 8910 7938
rect 11530 7898 11570 7938
rect 3640 6296 3680 6336
rect 5600 6296 5640 6336
rect 7100 6296 7140 6336
rect 5700 6196 5740 6236
rect 6080 6196 6120 6236
rect 6700 6196 6740 6236
rect 8980 6196 9020 6236
rect 4080 6096 4120 6136
rect 4960 6096 5000 6136
rect 6250 6096 6290 6136
rect 6600 6096 6640 6136
rect 7290 6096 7330 6136
rect 6700 4294 6740 4334
rect 5600 4194 5640 4234
rect 5700 4094 5740 4134
rect 6250 4094 6290 4134
rect 9230 4094 9270 4134
rect 7290 3994 7330 4034
rect 6080 3894 6120 3934
rect 11090 3894 11130 3934
rect 3640 3794 3680 3834
rect 4080 3794 4120 3834
rect 4960 3794 5000 3834
rect 6600 3794 6640 3834
rect 7100 3794 7140 3834
rect 8340 2192 8380 2232
rect 8980 2192 9020 2232
rect 3900 2092 3940 2132
rect 1490 1992 1530 2032
rect 4960 1992 5000 2032
rect 5600 1892 5640 1932
rect 6470 1892 6510 1932
rect 3900 270 3940 310
rect 6470 270 6510 310
rect 1490 170 1530 210
rect 4960 170 5000 210
rect 8340 170 8380 210
<< metal4 >>
rect 3280 9960 3320 9969
rect 3130 9860 3170 9869
rect 3130 8038 3170 9820
rect 3130 7989 3170 7998
rect 3280 7938 3320 9920
rect 11530 9960 11570 9969
rect 3280 7889 3320 7898
rect 8870 9860 8910 9869
rect 8870 7938 8910 9820
rect 8870 7889 8910 7898
rect 9230 8038 9270 8047
rect 3640 6336 3680 6345
rect 3640 3834 3680 6296
rect 5600 6336 5640 6345
rect 3640 3785 3680 3794
rect 4080 6136 4120 6145
rect 4080 3834 4120 6096
rect 4080 3785 4120 3794
rect 4960 6136 5000 6145
rect 4960 3834 5000 6096
rect 3900 2132 3940 2141
rect 1490 2032 1530 2041
rect 1490 210 1530 1992
rect 3900 310 3940 2092
rect 3900 261 3940 270
rect 4960 2032 5000 3794
rect 1490 161 1530 170
rect 4960 210 5000 1992
rect 5600 4234 5640 6296
rect 7100 6336 7140 6345
rect 5600 1932 5640 4194
rect 5700 6236 5740 6245
rect 5700 4134 5740 6196
rect 5700 4085 5740 4094
rect 6080 6236 6120 6245
rect 6080 3934 6120 6196
rect 6700 6236 6740 6245
rect 6250 6136 6290 6145
rect 6250 4134 6290 6096
rect 6250 4085 6290 4094
rect 6600 6136 6640 6145
rect 6080 3885 6120 3894
rect 6600 3834 6640 6096
rect 6700 4334 6740 6196
rect 6700 4285 6740 4294
rect 6600 3785 6640 3794
rect 7100 3834 7140 6296
rect 8980 6236 9020 6245
rect 7290 6136 7330 6145
rect 7290 4034 7330 6096
rect 7290 3985 7330 3994
rect 7100 3785 7140 3794
rect 8340 2232 8380 2241
rect 5600 1883 5640 1892
rect 6470 1932 6510 1941
rect 6470 310 6510 1892
rect 6470 261 6510 270
rect 4960 161 5000 170
rect 8340 210 8380 2192
rect 8980 2232 9020 6196
rect 9230 4134 9270 7998
rect 9230 4085 9270 4094
rect 11090 8038 11130 8047
rect 11090 3934 11130 7998
rect 11530 7938 11570 9920
rect 11530 7889 11570 7898
rect 11090 3885 11130 3894
rect 8980 2183 9020 2192
rect 8340 161 8380 170
use npn13g2_nx1  Q1M gds
transform 1 0 1170 0 1 5070
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q1M_tie0 gds
transform 1 0 590 0 1 4478
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q1M_tie1
transform 1 0 590 0 1 5720
box -14 -14 1174 46
use npn13g2_nx1  Q1S
transform -1 0 8250 0 1 5070
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q1S_tie0
transform 1 0 7670 0 1 4478
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q1S_tie1
transform 1 0 7670 0 1 5720
box -14 -14 1174 46
use npn13g2_nx1  Q2M
transform -1 0 2630 0 1 5070
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q2M_tie0
transform 1 0 2050 0 1 4478
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q2M_tie1
transform 1 0 2050 0 1 5720
box -14 -14 1174 46
use npn13g2_nx1  Q2S
transform 1 0 9710 0 1 5070
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q2S_tie0
transform 1 0 9130 0 1 4478
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q2S_tie1
transform 1 0 9130 0 1 5720
box -14 -14 1174 46
use npn13g2_nx1  Q3M
transform 1 0 1170 0 1 7072
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q3M_tie0
transform 1 0 590 0 1 6480
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q3M_tie1
transform 1 0 590 0 1 7722
box -14 -14 1174 46
use npn13g2_nx1  Q3S
transform -1 0 12190 0 1 7072
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q3S_tie0
transform 1 0 11610 0 1 6480
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q3S_tie1
transform 1 0 11610 0 1 7722
box -14 -14 1174 46
use npn13g2_nx1  Q4M
transform 1 0 2630 0 1 7072
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q4M_tie0
transform 1 0 2050 0 1 6480
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q4M_tie1
transform 1 0 2050 0 1 7722
box -14 -14 1174 46
use npn13g2_nx1  Q4S
transform -1 0 10730 0 1 7072
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q4S_tie0
transform 1 0 10150 0 1 6480
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q4S_tie1
transform 1 0 10150 0 1 7722
box -14 -14 1174 46
use npn13g2_nx1  Q5M
transform -1 0 5550 0 1 7072
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q5M_tie0
transform 1 0 4970 0 1 6480
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q5M_tie1
transform 1 0 4970 0 1 7722
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q5S_tie0
transform 1 0 7230 0 1 6480
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q5S_tie1
transform 1 0 7230 0 1 7722
box -14 -14 1174 46
use npn13g2_nx1  Q5S
transform 1 0 7810 0 1 7072
box -656 -652 656 742
use npn13g2_nx1  Q6M
transform -1 0 4090 0 1 7072
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q6M_tie0
transform 1 0 3510 0 1 6480
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q6M_tie1
transform 1 0 3510 0 1 7722
box -14 -14 1174 46
use npn13g2_nx1  Q6S
transform 1 0 9270 0 1 7072
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q6S_tie0
transform 1 0 8690 0 1 6480
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q6S_tie1
transform 1 0 8690 0 1 7722
box -14 -14 1174 46
use npn13g2_nx1  Q7M
transform 1 0 1570 0 1 8894
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q7M_tie0
transform 1 0 990 0 1 8302
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q7M_tie1
transform 1 0 990 0 1 9544
box -14 -14 1174 46
use npn13g2_nx1  Q7S
transform 1 0 9670 0 1 8894
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q7S_tie0
transform 1 0 9090 0 1 8302
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q7S_tie1
transform 1 0 9090 0 1 9544
box -14 -14 1174 46
use npn13g2_nx1  Q8M
transform -1 0 3030 0 1 8894
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q8M_tie0
transform 1 0 2450 0 1 8302
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q8M_tie1
transform 1 0 2450 0 1 9544
box -14 -14 1174 46
use npn13g2_nx1  Q8S
transform -1 0 11130 0 1 8894
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  Q8S_tie0
transform 1 0 10550 0 1 8302
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  Q8S_tie1
transform 1 0 10550 0 1 9544
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QB_tie0
transform 1 0 4110 0 1 4478
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QB_tie1
transform 1 0 4110 0 1 5720
box -14 -14 1174 46
use npn13g2_nx1  QB
transform 1 0 4690 0 1 5070
box -656 -652 656 742
use npn13g2_nx1  QFCNM
transform -1 0 5200 0 1 2968
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QFCNM_tie0
transform 1 0 4620 0 1 2376
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QFCNM_tie1
transform 1 0 4620 0 1 3618
box -14 -14 1174 46
use npn13g2_nx1  QFCNS
transform 1 0 9230 0 1 2968
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QFCNS_tie0
transform 1 0 8650 0 1 2376
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QFCNS_tie1
transform 1 0 8650 0 1 3618
box -14 -14 1174 46
use npn13g2_nx1  QFCPM
transform 1 0 3740 0 1 2968
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QFCPM_tie0
transform 1 0 3160 0 1 2376
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QFCPM_tie1
transform 1 0 3160 0 1 3618
box -14 -14 1174 46
use npn13g2_nx1  QFCPS
transform -1 0 10690 0 1 2968
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QFCPS_tie0
transform 1 0 10110 0 1 2376
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QFCPS_tie1
transform 1 0 10110 0 1 3618
box -14 -14 1174 46
use npn13g2_nx1  QFNM
transform -1 0 6350 0 1 8894
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QFNM_tie0
transform 1 0 5770 0 1 8302
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QFNM_tie1
transform 1 0 5770 0 1 9544
box -14 -14 1174 46
use npn13g2_nx1  QFNS
transform -1 0 12990 0 1 8894
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QFNS_tie0
transform 1 0 12410 0 1 8302
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QFNS_tie1
transform 1 0 12410 0 1 9544
box -14 -14 1174 46
use npn13g2_nx1  QFPM
transform 1 0 4890 0 1 8894
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QFPM_tie0
transform 1 0 4310 0 1 8302
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QFPM_tie1
transform 1 0 4310 0 1 9544
box -14 -14 1174 46
use npn13g2_nx1  QFPS
transform 1 0 7810 0 1 8894
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QFPS_tie0
transform 1 0 7230 0 1 8302
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QFPS_tie1
transform 1 0 7230 0 1 9544
box -14 -14 1174 46
use zi_ptap1_w7p65_h0p16  QFSNM_tie0 gds
transform 1 0 3620 0 1 474
box -14 -14 1544 46
use zi_ptap1_w7p65_h0p16  QFSNM_tie1
transform 1 0 3620 0 1 1716
box -14 -14 1544 46
use npn13g2_nx2  QFSNM gds
transform -1 0 4570 0 1 1066
box -656 -652 1026 742
use npn13g2_nx1  QFSNS
transform 1 0 6030 0 1 1066
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QFSNS_tie0
transform 1 0 5450 0 1 474
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QFSNS_tie1
transform 1 0 5450 0 1 1716
box -14 -14 1174 46
use zi_ptap1_w7p65_h0p16  QFSPM_tie0
transform 1 0 1390 0 1 474
box -14 -14 1544 46
use zi_ptap1_w7p65_h0p16  QFSPM_tie1
transform 1 0 1390 0 1 1716
box -14 -14 1544 46
use npn13g2_nx2  QFSPM
transform 1 0 1970 0 1 1066
box -656 -652 1026 742
use npn13g2_nx1  QFSPS
transform -1 0 7890 0 1 1066
box -656 -652 656 742
use zi_ptap1_w5p8_h0p16  QFSPS_tie0
transform 1 0 7310 0 1 474
box -14 -14 1174 46
use zi_ptap1_w5p8_h0p16  QFSPS_tie1
transform 1 0 7310 0 1 1716
box -14 -14 1174 46
use npn13g2_nx4  QTM gds
transform 1 0 1170 0 1 2968
box -656 -652 1766 742
use zi_ptap1_w11p35_h0p16  QTM_tie0 gds
transform 1 0 590 0 1 2376
box -14 -14 2284 46
use zi_ptap1_w11p35_h0p16  QTM_tie1
transform 1 0 590 0 1 3618
box -14 -14 2284 46
use npn13g2_nx4  QTS
transform -1 0 7770 0 1 2968
box -656 -652 1766 742
use zi_ptap1_w11p35_h0p16  QTS_tie0
transform 1 0 6080 0 1 2376
box -14 -14 2284 46
use zi_ptap1_w11p35_h0p16  QTS_tie1
transform 1 0 6080 0 1 3618
box -14 -14 2284 46
use zi_rppd_w0p5_l2p65  RB_1 gds
transform 1 0 3510 0 1 5115
box -50 -351 50 351
use zi_rppd_w0p5_l2p65  RB_2
transform 1 0 3810 0 1 5115
box -50 -351 50 351
use zi_rppd_w0p5_l3p13  RBA_1 gds
transform 1 0 5570 0 1 5115
box -50 -399 50 399
use zi_rppd_w0p5_l3p13  RBA_2
transform 1 0 5870 0 1 5115
box -50 -399 50 399
use zi_rppd_w0p5_l2p97  RBB_1 gds
transform 1 0 6170 0 1 5115
box -50 -383 50 383
use zi_rppd_w0p5_l2p97  RBB_2
transform 1 0 6470 0 1 5115
box -50 -383 50 383
use zi_rppd_w0p5_l2p97  RBB_3
transform 1 0 6770 0 1 5115
box -50 -383 50 383
use zi_rppd_w0p5_l3p13  RBC_1
transform 1 0 7070 0 1 5115
box -50 -399 50 399
use zi_rppd_w0p5_l3p13  RBC_2
transform 1 0 7370 0 1 5115
box -50 -399 50 399
use zi_rppd_w1_l0p85  RFSNM gds
transform 1 0 3270 0 1 1111
box -100 -171 100 171
use zi_rppd_w1_l1p73  RFSNS gds
transform 1 0 6960 0 1 1111
box -100 -259 100 259
use zi_rppd_w1_l0p85  RFSPM
transform 1 0 1040 0 1 1111
box -100 -171 100 171
use zi_rppd_w1_l1p73  RFSPS
transform 1 0 8820 0 1 1111
box -100 -259 100 259
use zi_rppd_w1_l1p08  RL1M gds
transform 1 0 640 0 1 8939
box -100 -194 100 194
use zi_rppd_w1_l1p08  RL1S
transform 1 0 8740 0 1 8939
box -100 -194 100 194
use zi_rppd_w1_l1p08  RL2M
transform -1 0 3960 0 1 8939
box -100 -194 100 194
use zi_rppd_w1_l1p08  RL2S
transform -1 0 12060 0 1 8939
box -100 -194 100 194
use zi_rppd_w1_l1p02  RSHNM gds
transform -1 0 6880 0 1 7117
box -100 -188 100 188
use zi_rppd_w1_l1p02  RSHPM
transform 1 0 6480 0 1 7117
box -100 -188 100 188
use zi_rppd_w1_l0p8  RTM gds
transform 1 0 640 0 1 1111
box -100 -166 100 166
use zi_rppd_w1_l0p8  RTS
transform 1 0 9220 0 1 1111
box -100 -166 100 166
<< labels >>
rlabel metal3 1296 3894 1456 3934 0 INP
port 1 nsew signal input
rlabel metal3 2446 3894 2606 3934 0 INN
port 2 nsew signal input
rlabel metal3 1296 5896 10604 5936 0 CKP
port 3 nsew signal input
rlabel metal3 2756 5996 12064 6036 0 CKN
port 4 nsew signal input
rlabel metal3 9221 4094 10719 4134 0 QP
port 5 nsew signal output
rlabel metal3 9201 3894 11139 3934 0 QN
port 6 nsew signal output
rlabel metal3 8971 2192 10564 2232 0 IBT
port 7 nsew signal input
rlabel metal3 611 9720 13019 9760 0 VCC
port 8 nsew power bidirectional
rlabel metal3 221 70 9249 110 0 VSS
port 9 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 13860 10584
string LEFclass BLOCK
<< end >>
