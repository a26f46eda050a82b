Comparator
==========

zi_cmp_ms is a clocked master-slave comparator built from npn13G2 HBTs and
rppd resistors. It follows the improved design of A 16-GHz Ultra-High-Speed
Si-SiGe HBT Comparator (Sections II.A and II.B). zi_cmp_ref is the same circuit
without the keep-alive devices and without the IBK pin, and it is kept as the
reference for the keep-alive study. Both cells come from the Tcl procedure
``zi::cmp_intent``, which runs in plain ``tclsh``::

    lappend auto_path tcl
    package require zi
    set intent [zi::cmp_intent -ibias 1.0m -ikeep 100u -rl 350]
    puts [zi::cdl_text $intent]

An ``-ikeep`` of 0 gives zi_cmp_ref. The schematic that every bench below
simulates is the CDL text of that intent.

Circuit
-------

Each latch stage has an input pair (Q1, Q2) that is always on, with its
emitters on a degenerated tail source of 1 mA. The steering devices stack on
the input pair. While the stage tracks, Q3 and Q5 pass the input pair's
collector currents to the loads RL. While it latches, Q4 and Q6 pass the same
currents into the emitters (node L) of the cross-coupled pair Q7 and Q8. The
master tracks while CKP is high and the slave tracks while CKN is high, so a
decision is taken at the falling edge of CKP and held at QP and QN until the
next falling edge.

In zi_cmp_ms a keep-alive source of I1 = 100 uA per stage flows into node L,
so Q7 and Q8 stay partly on while the stage tracks. The source is a
degenerated npn mirrored 10 to 1 from the IBK diode, with two cascode devices
above it. The cascodes are needed because node L sits near VCC − 0.9 V and
because at I1 = 0 the lower device carries no current. The cascode emitters
then float up towards their bases, and the bases are low enough that no device
of the stack reaches 1.6 V.

The master outputs drive the slave through emitter followers. Each follower
has a series rppd of 333 Ω in its emitter that drops 0.3 V at 0.9 mA, so the
slave input pair sits about 0.3 V lower than a bare follower would put it. The
slave outputs drive QP and QN through a second pair of followers at 0.5 mA.
Every follower sink is a degenerated npn with a cascode above it.

IBT (100 uA) enters the top of a resistor string that ends in the tail bias
diode QB. The diode's base line (bt) feeds every tail and sink, and the string
taps give the cascode lines va (bt + 0.35 V), vb (bt + 0.85 V) and the IBT pin
itself (bt + 1.2 V). Each mirror output has its emitter resistor set for a
0.3 V drop, less the VBE step from the ratio of current densities. IBK (10 uA)
enters its own degenerated diode, QBK.

Pins
----

The levels are those of the schematic study at tt (VCC = 3.3 V, 25 °C). The
clock levels are 0.1 V closer to VCC than the first estimate, because with the
estimate the steering emitters dipped during each clock crossing and Q3 and
Q5 reached 1.57 V VCE at tt.

.. list-table::
   :header-rows: 1
   :widths: 10 10 40 40

   * - Pin
     - Direction
     - Level
     - Meaning
   * - INP, INN
     - input
     - common mode VCC − 1.25 V
     - signal and reference
   * - CKP, CKN
     - input
     - high VCC − 0.45 V, low VCC − 0.85 V
     - master tracks while CKP is high
   * - QP, QN
     - output
     - high about VCC − 0.82 V, 0.28 V to 0.36 V lower when low
     - decision after the falling edge of CKP, held for one period
   * - IBT
     - input
     - 100 uA, pin at 2.13 V to 2.33 V
     - tail, sink and cascode bias
   * - IBK
     - input
     - 10 uA for I1 = 100 uA, pin at 0.79 V to 1.01 V
     - keep-alive bias, zi_cmp_ms only
   * - VCC
     - power
     - 3.3 V ± 5 %
     - core supply
   * - VSS
     - ground
     - 0 V
     - ground and substrate

The bias cell must hold IBT at its value with the pin up to 2.33 V, which
leaves it 0.9 V below VCC at ss.

Sizes
-----

Every npn13G2 has its fixed emitter length, so Nx is the only size. The
input pair has Nx = 1. The fT sweep below shows that fT of npn13G2 rises up to
about 2 mA per unit of Nx at VCE = 0.6 V, so at I_bias/2 = 0.5 mA the smallest
device gives the highest fT (244 GHz at 0.55 mA against 173 GHz for Nx = 2
at 0.51 mA). RL is
350 Ω, the smallest load that keeps the single-ended swing above 0.25 V at ss,
and it is also the fastest of the loads studied.

.. list-table::
   :header-rows: 1
   :widths: 30 18 14 38

   * - Devices (per stage)
     - Group
     - Size
     - Note
   * - Q1, Q2
     - input
     - Nx = 1
     - peak fT at 0.5 mA
   * - Q3 to Q6
     - steering
     - Nx = 1
     -
   * - Q7, Q8
     - latch
     - Nx = 1
     -
   * - RL1, RL2
     - load
     - w 1 um, l 1.08 um
     - 350 Ω
   * - QT, RT
     - tail, degeneration
     - Nx = 4, w 1 um l 0.8 um
     - 1 mA
   * - QK1, QK2, QK3, RK
     - keepalive, degeneration
     - Nx = 2, 1, 1, w 0.5 um l 2.81 um
     - 100 uA, zi_cmp_ms only
   * - QFP, QFN, RSHP, RSHN
     - follower, shift (master)
     - Nx = 1, w 1 um l 1.02 um
     - 0.9 mA, 0.3 V shift
   * - QFCP, QFSP, RFSP (and N)
     - sink (master)
     - Nx = 1, 2, w 1 um l 0.85 um
     - cascode on vb
   * - QFP, QFN (slave)
     - follower
     - Nx = 1
     - drive QP and QN
   * - QFCP, QFSP, RFSP (and N)
     - sink (slave)
     - Nx = 1, 1, w 1 um l 1.73 um
     - 0.5 mA, cascode on IBT
   * - QB, RB
     - bias, degeneration
     - Nx = 1, w 0.5 um l 5.57 um
     - tail bias diode
   * - RBA, RBB, RBC
     - bias
     - w 0.5 um, l 6.54, 9.46, 6.54 um
     - cascode lines
   * - QBK, RBK
     - bias, degeneration
     - Nx = 1, w 0.5 um l 38.65 um
     - IBK diode, zi_cmp_ms only

You can print the full device list with its nets by::

    python3 bench/study.py sizes --rl 350

Keep-alive study
----------------

The study asks whether I1 raises the maximum clock rate. Each entry below is
the shortest passing period of a bisection over a fixed list of 63 periods
(20 ps to 144 ps in 2 ps steps), so each search takes exactly 6 runs. The
input is 10 mV differential and changes sign at every rising edge of CKP. The
clock edges take a quarter period each. Decision n is the sign of
V(QP) − V(QN) at (n + 1.5) periods, half a period after the slave has latched
it, and it must match the input sampled at the falling edge of CKP in period
n with at least 100 mV. A run passes when decisions 2 to 65 (64 decisions)
are all correct. The search assumes that a run passing at one period also
passes at every longer one.

The wiring estimate from the planned floorplan is 5 fF on each latch output,
3 fF on each L and c1 node, and 8 fF on each follower emitter and slave input.
QP and QN each drive 8 fF.

Made by ``python3 bench/study.py rate``:

.. list-table::
   :header-rows: 1
   :widths: 12 12 19 19 19 19

   * - Corner
     - RL
     - I1 = 0
     - I1 = 50 uA
     - I1 = 100 uA
     - zi_cmp_ref
   * - tt
     - 350 Ω
     - 44 ps
     - 44 ps
     - 44 ps
     - 44 ps
   * - tt
     - 400 Ω
     - 46 ps
     - 46 ps
     - 48 ps
     - 46 ps
   * - tt
     - 450 Ω
     - 50 ps
     - 50 ps
     - 52 ps
     - 50 ps
   * - ss
     - 350 Ω
     - 60 ps
     - 60 ps
     - 62 ps
     - 60 ps
   * - ss
     - 400 Ω
     - 64 ps
     - 64 ps
     - 68 ps
     - 62 ps
   * - ss
     - 450 Ω
     - 68 ps
     - 68 ps
     - 74 ps
     - 66 ps

No clock was found at tt or at ss where zi_cmp_ms with I1 = 100 uA decides
correctly and zi_cmp_ref does not. zi_cmp_ref is as fast or faster at every
load and corner, and I1 = 100 uA is the slowest setting. Direct runs of both
cells at RL = 350 Ω confirm the bisection next to its boundary. At tt both
fail at 40 and 42 ps and both pass at 44 ps
(``python3 bench/study.py check --corner tt --rl 350 --variant 100 ref --period 40 42 44``).
At ss both fail at 56 and 58 ps, only zi_cmp_ref passes at 60 ps, and both
pass at 62 ps
(``python3 bench/study.py check --corner ss --rl 350 --variant 100 ref --period 56 58 60 62``).
The maximum clock rate is therefore 22.7 GHz at tt and 16.7 GHz at ss, below
the planning targets of 25 GHz and 18 GHz.

Because the rate test cannot show the keep-alive function, the latch VBE at
the end of a long track phase carries it. With I1 = 100 uA, VBE of Q7 and Q8
stays at 0.79 V at tt and 0.69 V at ss. With I1 = 0 it falls to 0.45 V and
0.37 V in the master.

Operating points
----------------

The operating-point bench holds CKP high for 2 ns (master tracks), then CKN
high for 2 ns (slave tracks), then clocks 16 periods of 80 ps with the
alternating 10 mV input. The track columns give the largest VCE of each group
over the last 0.2 ns of each long phase, and the clocked columns give the
largest VCE over the clocked window after three periods. RL is 350 Ω. The
review points hv_cold and hv_hot use typical models at VCC = 3.465 V, at
−40 °C and 125 °C.

Made by ``python3 bench/study.py op --rl 350`` (volts, largest VCE, track and
clocked, the larger of the I1 settings and zi_cmp_ref):

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Group
     - tt
     - ss
     - hv_cold
     - hv_hot
     - ff
     - worst device
     - limit
   * - input
     - 0.96
     - 0.86
     - 1.03
     - 0.86
     - 0.98
     - Q1S, Q2S
     - 1.6
   * - steering
     - 1.49
     - 1.38
     - 1.55
     - 1.38
     - 1.54
     - Q3S, Q5M, clocked
     - 1.6
   * - latch
     - 0.92
     - 0.83
     - 0.97
     - 0.82
     - 0.95
     - Q7M, Q7S, Q8M
     - 1.6
   * - tail
     - 1.06
     - 1.10
     - 1.09
     - 1.44
     - 1.15
     - QTS
     - 1.6
   * - keepalive
     - 1.09
     - 1.09
     - 1.18
     - 1.37
     - 1.31
     - QK3S, QK1S
     - 1.6
   * - follower
     - 1.24
     - 1.09
     - 1.33
     - 1.10
     - 1.29
     - QFNM
     - 1.6
   * - sink
     - 1.20
     - 1.27
     - 1.27
     - 1.49
     - 1.38
     - QFCPM, QFCNM, QFSNS
     - 1.6
   * - bias
     - 0.79
     - 0.69
     - 0.85
     - 0.69
     - 0.85
     - QB
     - 1.6

Every VCE stays below 1.6 V at every point, for I1 = 0, 50 and 100 uA. The
keep-alive stack at I1 = 0 (IBK open at 0 A) stays at or below 1.14 V. The
smallest margin is in the steering group, where Q3 and Q5 reach 1.55 V during
the clock crossings at −40 °C. The smallest VCE of a conducting steering
device is 0.27 V (Q6M while latching at ss). Lowering the clock further
would cut the first margin and raising it would cut the second.

The same run prints these figures:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - VCC current, I1 = 100 uA
     - VCC current, zi_cmp_ref
     - Swing, I1 = 0
     - Swing, I1 = 100 uA
     - Latch VBE end of track, I1 = 0 / 100 uA (master)
     - Slave input VBC
   * - tt
     - 4.44 mA
     - 4.27 mA
     - 0.305 V
     - 0.337 V
     - 0.45 / 0.79 V
     - 0.37 V
   * - ss
     - 3.68 mA
     - 3.55 mA
     - 0.277 V
     - 0.306 V
     - 0.37 / 0.69 V
     - 0.39 V
   * - hv_cold
     - 4.72 mA
     - 4.53 mA
     - 0.323 V
     - 0.357 V
     - 0.53 / 0.85 V
     - 0.35 V
   * - hv_hot
     - 4.08 mA
     - 3.93 mA
     - 0.284 V
     - 0.312 V
     - 0.36 / 0.68 V
     - 0.39 V
   * - ff
     - 4.76 mA
     - 4.56 mA
     - 0.299 V
     - 0.330 V
     - 0.53 / 0.85 V
     - 0.37 V

The VCC current excludes IBT and IBK, which the bias cell supplies. The swing
is the magnitude of V(QP) − V(QN), settled at the end of the long phases. The slave input VBC
is the largest forward base-collector voltage of Q1S and Q2S while clocking.
It is set by the 0.3 V follower shift and stays near 0.38 V at every
temperature because the follower VBE and the steering VBE move together.

fT of npn13G2
-------------

Made by ``python3 bench/study.py ft --nx 1 2 4`` (VCE = 0.6 V, 25 °C, fT taken
as 10 GHz times the magnitude of h21 at 10 GHz):

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Nx
     - fT near 0.5 mA
     - peak fT
     - current per Nx at the peak
   * - 1
     - 244 GHz at 0.55 mA
     - 316 GHz
     - 2.0 mA
   * - 2
     - 173 GHz at 0.51 mA
     - 317 GHz
     - 2.0 mA
   * - 4
     - 120 GHz at 0.55 mA
     - 317 GHz
     - 2.1 mA

Running the benches
-------------------

Every bench is a Python script that writes its ngspice decks, runs each in
its own folder under ``build/study/`` with one ngspice thread, and keeps at
most three runs going at a time. ngspice needs ``PDK_ROOT`` (default
``/opt/pdk``). A missing or garbled ngspice output stops the bench with an
error. The search and judging rules live in ``bench/rate.py`` and are tested
by ``python3 -m pytest tests/test_rate.py``.

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - Command
     - ngspice runs
     - Time on this machine
   * - ``python3 bench/study.py rate``
     - 144
     - 11 minutes
   * - ``python3 bench/study.py op --rl 350``
     - 20
     - 1 minute
   * - ``python3 bench/study.py ft``
     - 1
     - under 1 second
