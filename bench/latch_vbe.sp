zi_cmp_ms latch VBE at the end of a long track phase
* The master latches for 0.5 ns, then tracks for 10 ns with the input held at
* +10 mV. VBE of the latch pair is read from the higher latch output to node L.

* supplies and bias
Vcc VCC 0 {vcc}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibt_i0 VCC IBT_i0 100u
Ibk_i0 VCC IBK_i0 0
Ibt_i50 VCC IBT_i50 100u
Ibk_i50 VCC IBK_i50 5u
Ibt_i100 VCC IBT_i100 100u
Ibk_i100 VCC IBK_i100 10u

* clock and input
Vckp CKP 0 PWL(0 {vcc-0.85} 500p {vcc-0.85} 535p {vcc-0.45})
Vckn CKN 0 PWL(0 {vcc-0.45} 500p {vcc-0.45} 535p {vcc-0.85})
Vinp INP 0 {vcc-1.245}
Vinn INN 0 {vcc-1.255}

* cells
xdut_i0 INP INN CKP CKN QP_i0 QN_i0 Q_i0 IBT_i0 IBK_i0 VCC VDD VSS zi_cmp_ms
xdut_i50 INP INN CKP CKN QP_i50 QN_i50 Q_i50 IBT_i50 IBK_i50 VCC VDD VSS zi_cmp_ms
xdut_i100 INP INN CKP CKN QP_i100 QN_i100 Q_i100 IBT_i100 IBK_i100 VCC VDD VSS zi_cmp_ms

.control
set num_threads=1
tran 1p 10.5n 0 2p
let latch_i0 = max(v(xdut_i0.op_m), v(xdut_i0.on_m)) - v(xdut_i0.l_m)
let latch_i50 = max(v(xdut_i50.op_m), v(xdut_i50.on_m)) - v(xdut_i50.l_m)
let latch_i100 = max(v(xdut_i100.op_m), v(xdut_i100.on_m)) - v(xdut_i100.l_m)
meas tran vbe_latch_i0 find latch_i0 at=10.45n
meas tran vbe_latch_i50 find latch_i50 at=10.45n
meas tran vbe_latch_i100 find latch_i100 at=10.45n
.endc
.end
