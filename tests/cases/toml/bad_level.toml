# A cell whose clock level does not parse

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = {vcc = 3.3}

[[cell]]
name = "zi_cmp_ms"
levels = {INP = ["vcc - 1.3", "vcc - 1.2"], CKP = ["vcc - 0.85", "vcc -"]}
