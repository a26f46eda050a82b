* zi_cmp_ms CKP capacitance at ss, CKN against it
.lib PDK/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib PDK/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib PDK/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib PDK/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib PDK/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.temp 125
.param vdd=1.08 vcc=3.135
.include NETLIST
.include BIAS
Vcc VCC 0 {vcc}
Vdd VDD 0 {vdd}
Vss VSS 0 0
xbias IBT IBK VCC VSS zi_cmp_bias
VINP INP 0 {vcc-1.3}
VINN INN 0 {vcc-1.2}
VCKN CKN 0 PWL(0 {vcc-0.45} 1n {vcc-0.45} 1.02n {vcc-0.85} 2n {vcc-0.85} 2.02n {vcc-0.45} 3n {vcc-0.45})
VCKP CKP 0 PWL(0 {vcc-0.85} 1n {vcc-0.85} 1.02n {vcc-0.45} 2n {vcc-0.45} 2.02n {vcc-0.85} 3n {vcc-0.85})
Vmeter CKP CKP_dut 0
xdut INP INN CKP_dut CKN QP QN Q IBT IBK VCC VDD VSS zi_cmp_ms
.control
tran 0.5p 3n 0 2p
meas tran high avg i(vmeter) from=1.8n to=1.99n
meas tran low avg i(vmeter) from=2.8n to=2.99n
meas tran rise integ i(vmeter) from=0.99n to=1.3n
meas tran fall integ i(vmeter) from=1.99n to=2.3n
echo swing = 0.39999999999999997
quit
.endc
.end
