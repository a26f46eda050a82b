# Sign-off file of two corners and one cell for the TOML reader

kind = "cells"
count = 1_000
ratio = -2.5e-3
quoted = 'C:\no\escape'   # literal string
"odd key" = "a # b ] c"
escaped = "tab\tquote\" \u00b5"
flags = [true, false]
empty = []
nested = [[1, 2], ["x", "y"],]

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
params = { vcc = 3.135 }

[vars]
corner_ff = "process=ff hbt=bcs res=bcs cap=bcs vdd=1.32 vcc=3.465 temp=-40"
other = "not a corner"

[library]
cells = ["zi_cmp_ms", "zi_cmp_bias"]

[[cell]]
name = "zi_cmp_ms"
bias = {}
fixture = "xbias IBT IBK VCC VSS zi_cmp_bias"
levels = {INP = ["vcc - 1.3", "vcc - 1.2"], INN = ["vcc - 1.3", "vcc - 1.2"], CKP = ["vcc - 0.85", "vcc - 0.45"], CKN = ["vcc - 0.85", "vcc - 0.45"], Q = ["0.1 * vdd", "0.9 * vdd"]}
