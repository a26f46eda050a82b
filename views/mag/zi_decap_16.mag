magic
tech ihp-sg13g2
magscale 1 2
<< checkpaint >>
rect -2000 -1644 3536 2722
rect -1938 -1936 3474 -1644
<< nwell >>
rect -48 350 1584 834
<< psubdiff >>
rect 0 16 1536 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1536 16
rect 0 -30 1536 -16
<< nsubdiff >>
rect 0 772 1536 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1536 772
rect 0 726 1536 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
rect 1184 -16 1216 16
rect 1280 -16 1312 16
rect 1376 -16 1408 16
rect 1472 -16 1504 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
rect 800 740 832 772
rect 896 740 928 772
rect 992 740 1024 772
rect 1088 740 1120 772
rect 1184 740 1216 772
rect 1280 740 1312 772
rect 1376 740 1408 772
rect 1472 740 1504 772
<< metal1 >>
rect 0 772 1536 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1536 772
rect 0 712 1536 740
rect 66 565 118 712
rect 66 525 72 565
rect 112 525 118 565
rect 66 444 118 525
rect 742 444 794 712
rect 1418 444 1470 712
rect 1415 393 1473 402
rect 1415 353 1424 393
rect 1464 353 1473 393
rect 1415 344 1473 353
rect 63 297 121 306
rect 63 257 72 297
rect 112 257 121 297
rect 63 248 121 257
rect 66 44 118 206
rect 742 44 794 206
rect 1418 180 1470 206
rect 1418 140 1424 180
rect 1464 140 1470 180
rect 1418 44 1470 140
rect 0 16 1536 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1536 16
rect 0 -44 1536 -16
<< via1 >>
rect 72 525 112 565
rect 1424 353 1464 393
rect 72 257 112 297
rect 1424 140 1464 180
<< metal2 >>
rect 72 565 112 574
rect 72 297 112 525
rect 72 248 112 257
rect 1424 393 1464 402
rect 1424 180 1464 353
rect 1424 131 1464 140
use sg13_lv_nmos_QKQCZJ  MN
transform 1 0 768 0 1 179
box -706 -115 706 115
use sg13_lv_pmos_4UHMDB  MP
transform 1 0 768 0 1 526
box -768 -170 768 196
<< labels >>
rlabel metal1 0 712 1536 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 1536 44 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1536 756
string LEFclass CORE SPACER
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 352 1550 720 -14 -36 1550 36
<< end >>
