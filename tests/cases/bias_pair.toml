# zi_cmp_bias abutted to zi_cmp_ms, written by klayout/bias_pair.py
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = {vcc = 3.3}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vcc = 3.135}

[library]
cells = ["zi_bias_pair"]
layout = "build/pair/{cell}.gds"
schematic = "build/pair/{cell}.cdl"

# The block's grid joins VCC and VSS of both cells
[[cell]]
name = "zi_bias_pair"
row = false
ports = "INP INN CKP CKN QP QN Q VCC VDD VSS"
joined = ["VCC", "VSS"]
bias = {VCC = "vcc"}
bench = "none"
reason = "the pair is judged for its drawn checks only"
