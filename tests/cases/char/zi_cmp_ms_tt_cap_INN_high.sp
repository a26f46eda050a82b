* zi_cmp_ms INN capacitance at tt, partner high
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
VINP INP 0 {vcc-1.2}
VCKP CKP 0 {vcc-0.85}
VCKN CKN 0 {vcc-0.45}
VINN INN 0 PWL(0 {vcc-1.3} 1n {vcc-1.3} 1.02n {vcc-1.2} 2n {vcc-1.2} 2.02n {vcc-1.3} 3n {vcc-1.3})
Vmeter INN INN_dut 0
xdut INP INN_dut CKP CKN QP QN Q IBT IBK VCC VDD VSS zi_cmp_ms
.control
tran 0.5p 3n 0 2p
meas tran high avg i(vmeter) from=1.8n to=1.99n
meas tran low avg i(vmeter) from=2.8n to=2.99n
meas tran rise integ i(vmeter) from=0.99n to=1.3n
meas tran fall integ i(vmeter) from=1.99n to=2.3n
echo swing = 0.10000000000000009
quit
.endc
.end
