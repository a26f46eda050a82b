* zi_cmp_ms CKP to Q at tt, 0.04 ns, 0.002 pF
.lib PDK/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib PDK/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib PDK/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib PDK/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib PDK/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 25
.param vdd=1.2 vcc=3.3
.include NETLIST
.include BIAS
Vcc VCC 0 {vcc}
Vdd VDD 0 {vdd}
Vss VSS 0 0
xbias IBT IBK VCC VSS zi_cmp_bias
Vckp CKP 0 PULSE({vcc-0.45} {vcc-0.85} 6e-10 6.66667e-11 6.66667e-11 5.33333e-10 1.2e-09)
Vckn CKN 0 PULSE({vcc-0.85} {vcc-0.45} 6e-10 6.66667e-11 6.66667e-11 5.33333e-10 1.2e-09)
Vinp INP 0 PWL(0 {vcc-1.3} 2.0999999999999998e-9 {vcc-1.3} 2.11e-9 {vcc-1.2} 3.2999999999999998e-9 {vcc-1.2} 3.31e-9 {vcc-1.3})
Vinn INN 0 PWL(0 {vcc-1.2} 2.0999999999999998e-9 {vcc-1.2} 2.11e-9 {vcc-1.3} 3.2999999999999998e-9 {vcc-1.3} 3.31e-9 {vcc-1.2})
Cload Q 0 0.002p
xdut INP INN CKP CKN QP QN Q IBT IBK VCC VDD VSS zi_cmp_ms
.ic v(xdut.op_s)={vcc-0.17} v(xdut.on_s)={vcc-0.17}
.control
tran 1p 5.4e-09 0 4p
meas tran delay_rise trig v(ckp) val=2.65 fall=3 targ v(q) val=0.6 rise=last
meas tran delay_fall trig v(ckp) val=2.65 fall=4 targ v(q) val=0.6 fall=last
meas tran transition_rise trig v(q) val=0.24 rise=last targ v(q) val=0.96 rise=last
meas tran transition_fall trig v(q) val=0.96 fall=last targ v(q) val=0.24 fall=last
print delay_rise delay_fall transition_rise transition_fall
quit
.endc
.end
