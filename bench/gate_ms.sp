zi_cmp_ms highest thin-oxide gate voltage of the output stage
* Same sequence as the largest-VCE deck: 2 ns of master track, 2 ns of slave
* track, then 16 periods of 140 ps with the alternating 10 mV input.

* supplies and bias
Vcc VCC 0 {vcc}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibt VCC IBT 100u
Ibk VCC IBK 10u

* clock, master tracks while CKP is high
Vckp CKP 0 PWL(0p {vcc-0.45} 2000p {vcc-0.45} 2035p {vcc-0.85} 4000p {vcc-0.85} 4035p {vcc-0.45} 4070p {vcc-0.45}
+ 4105p {vcc-0.85} 4140p {vcc-0.85} 4175p {vcc-0.45} 4210p {vcc-0.45} 4245p {vcc-0.85} 4280p {vcc-0.85}
+ 4315p {vcc-0.45} 4350p {vcc-0.45} 4385p {vcc-0.85} 4420p {vcc-0.85} 4455p {vcc-0.45} 4490p {vcc-0.45}
+ 4525p {vcc-0.85} 4560p {vcc-0.85} 4595p {vcc-0.45} 4630p {vcc-0.45} 4665p {vcc-0.85} 4700p {vcc-0.85}
+ 4735p {vcc-0.45} 4770p {vcc-0.45} 4805p {vcc-0.85} 4840p {vcc-0.85} 4875p {vcc-0.45} 4910p {vcc-0.45}
+ 4945p {vcc-0.85} 4980p {vcc-0.85} 5015p {vcc-0.45} 5050p {vcc-0.45} 5085p {vcc-0.85} 5120p {vcc-0.85}
+ 5155p {vcc-0.45} 5190p {vcc-0.45} 5225p {vcc-0.85} 5260p {vcc-0.85} 5295p {vcc-0.45} 5330p {vcc-0.45}
+ 5365p {vcc-0.85} 5400p {vcc-0.85} 5435p {vcc-0.45} 5470p {vcc-0.45} 5505p {vcc-0.85} 5540p {vcc-0.85}
+ 5575p {vcc-0.45} 5610p {vcc-0.45} 5645p {vcc-0.85} 5680p {vcc-0.85} 5715p {vcc-0.45} 5750p {vcc-0.45}
+ 5785p {vcc-0.85} 5820p {vcc-0.85} 5855p {vcc-0.45} 5890p {vcc-0.45} 5925p {vcc-0.85} 5960p {vcc-0.85}
+ 5995p {vcc-0.45} 6030p {vcc-0.45} 6065p {vcc-0.85} 6100p {vcc-0.85} 6135p {vcc-0.45} 6170p {vcc-0.45}
+ 6205p {vcc-0.85} 6240p {vcc-0.85})
Vckn CKN 0 PWL(0p {vcc-0.85} 2000p {vcc-0.85} 2035p {vcc-0.45} 4000p {vcc-0.45} 4035p {vcc-0.85} 4070p {vcc-0.85}
+ 4105p {vcc-0.45} 4140p {vcc-0.45} 4175p {vcc-0.85} 4210p {vcc-0.85} 4245p {vcc-0.45} 4280p {vcc-0.45}
+ 4315p {vcc-0.85} 4350p {vcc-0.85} 4385p {vcc-0.45} 4420p {vcc-0.45} 4455p {vcc-0.85} 4490p {vcc-0.85}
+ 4525p {vcc-0.45} 4560p {vcc-0.45} 4595p {vcc-0.85} 4630p {vcc-0.85} 4665p {vcc-0.45} 4700p {vcc-0.45}
+ 4735p {vcc-0.85} 4770p {vcc-0.85} 4805p {vcc-0.45} 4840p {vcc-0.45} 4875p {vcc-0.85} 4910p {vcc-0.85}
+ 4945p {vcc-0.45} 4980p {vcc-0.45} 5015p {vcc-0.85} 5050p {vcc-0.85} 5085p {vcc-0.45} 5120p {vcc-0.45}
+ 5155p {vcc-0.85} 5190p {vcc-0.85} 5225p {vcc-0.45} 5260p {vcc-0.45} 5295p {vcc-0.85} 5330p {vcc-0.85}
+ 5365p {vcc-0.45} 5400p {vcc-0.45} 5435p {vcc-0.85} 5470p {vcc-0.85} 5505p {vcc-0.45} 5540p {vcc-0.45}
+ 5575p {vcc-0.85} 5610p {vcc-0.85} 5645p {vcc-0.45} 5680p {vcc-0.45} 5715p {vcc-0.85} 5750p {vcc-0.85}
+ 5785p {vcc-0.45} 5820p {vcc-0.45} 5855p {vcc-0.85} 5890p {vcc-0.85} 5925p {vcc-0.45} 5960p {vcc-0.45}
+ 5995p {vcc-0.85} 6030p {vcc-0.85} 6065p {vcc-0.45} 6100p {vcc-0.45} 6135p {vcc-0.85} 6170p {vcc-0.85}
+ 6205p {vcc-0.45} 6240p {vcc-0.45})

* input, 10 mV alternating from the first clocked period
Vinp INP 0 PULSE({vcc-1.245} {vcc-1.255} 4140p 35p 35p 105p 280p)
Vinn INN 0 PULSE({vcc-1.255} {vcc-1.245} 4140p 35p 35p 105p 280p)

* cell and output loads
xdut INP INN CKP CKN QP QN Q IBT IBK VCC VDD VSS zi_cmp_ms
Cqp QP 0 8f
Cqn QN 0 8f
Cq Q 0 10f

.control
set num_threads=1
tran 1.4p 6240p 0 2.8p

* weight that hides the first 100 ps from every maximum
let late = time ge 1e-10
let early = 1 - late

* highest voltage of each gate node
let g_yp_o = vecmax(v(xdut.yp_o) * late - 10 * early)
let g_yn_o = vecmax(v(xdut.yn_o) * late - 10 * early)
let g_pb_o = vecmax(v(xdut.pb_o) * late - 10 * early)
let g_d_o = vecmax(v(xdut.d_o) * late - 10 * early)
let g_out_o = vecmax(v(xdut.out_o) * late - 10 * early)
let g_qb_o = vecmax(v(xdut.qb_o) * late - 10 * early)

* highest of them
let gate_max = g_yp_o
if g_yn_o gt gate_max
  let gate_max = g_yn_o
end
if g_pb_o gt gate_max
  let gate_max = g_pb_o
end
if g_d_o gt gate_max
  let gate_max = g_d_o
end
if g_out_o gt gate_max
  let gate_max = g_out_o
end
if g_qb_o gt gate_max
  let gate_max = g_qb_o
end
print gate_max
.endc

.end
