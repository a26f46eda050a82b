magic
tech ihp-sg13g2
<< nwell >>
rect -24 931 408 1337
rect -24 175 408 581
<< psubdiff >>
rect 0 1520 384 1527
rect 0 1497 37 1520
rect 30 1375 37 1497
rect 347 1497 384 1520
rect 347 1375 354 1497
rect 30 1368 354 1375
rect 30 893 354 900
rect 30 771 37 893
rect 0 741 37 771
rect 30 619 37 741
rect 347 771 354 893
rect 347 741 384 771
rect 347 619 354 741
rect 30 612 354 619
rect 30 137 354 144
rect 30 15 37 137
rect 0 -8 37 15
rect 347 15 354 137
rect 347 -8 384 15
rect 0 -15 384 -8
<< nsubdiff >>
rect 30 1306 354 1313
rect 30 1149 37 1306
rect 0 1119 37 1149
rect 30 962 37 1119
rect 347 1149 354 1306
rect 347 1119 384 1149
rect 347 962 354 1119
rect 30 955 354 962
rect 30 550 354 557
rect 30 393 37 550
rect 0 363 37 393
rect 30 206 37 363
rect 347 393 354 550
rect 347 363 384 393
rect 347 206 354 363
rect 30 199 354 206
<< psubdiffcont >>
rect 37 1375 347 1520
rect 37 619 347 893
rect 37 -8 347 137
<< nsubdiffcont >>
rect 37 962 347 1306
rect 37 206 347 550
<< metal1 >>
rect 30 1520 354 1534
rect 30 1375 37 1520
rect 347 1375 354 1520
rect 30 1368 354 1375
rect 30 1306 354 1313
rect 30 1156 37 1306
rect 0 1112 37 1156
rect 30 962 37 1112
rect 347 1156 354 1306
rect 347 1112 384 1156
rect 347 962 354 1112
rect 30 955 354 962
rect 30 893 354 900
rect 30 619 37 893
rect 347 619 354 893
rect 30 612 354 619
rect 30 550 354 557
rect 30 400 37 550
rect 0 356 37 400
rect 30 206 37 356
rect 347 400 354 550
rect 347 356 384 400
rect 347 206 354 356
rect 30 199 354 206
rect 30 137 354 144
rect 30 -8 37 137
rect 347 -8 354 137
rect 30 -22 354 -8
<< labels >>
rlabel metal1 30 -22 354 22 0 VSS
port 2 nsew ground bidirectional
rlabel metal1 0 356 384 400 0 VDD
port 1 nsew power bidirectional
rlabel metal1 30 734 354 778 0 VSS
port 2 nsew ground bidirectional
rlabel metal1 0 1112 384 1156 0 VDD
port 1 nsew power bidirectional
rlabel metal1 30 1490 354 1534 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 1512
string LEFclass BLOCK
<< end >>
