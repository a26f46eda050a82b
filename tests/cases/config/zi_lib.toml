# Library file for the tests of bench/config.py, with values unlike the real ones

kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.25
temp = 27
params = {vcc = 3.2}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.1
temp = 110
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vcc = 3.0}

[vars]
corner_ff = "process=ff hbt=bcs res=bcs cap=bcs vdd=1.35 vcc=3.5 temp=-30"

[[cell]]
name = "zi_cmp_ms"
levels = {INP = ["vcc - 1.4", "vcc - 1.1"], INN = ["vcc - 1.4", "vcc - 1.1"], CKP = ["vcc - 0.9", "vcc - 0.4"], CKN = ["vcc - 0.9", "vcc - 0.4"]}

[[spec]]
name = "vce_high_vcc"
figure = "vce_ms.vce_max"
max = 1.6
at = {vcc = 3.6, temp = [-20, 100]}

[spice]
options = "trtol=3"
