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

An ``-ikeep`` of 0 gives zi_cmp_ref. The schematic that the study benches
simulate is the CDL text of that intent. The cross-check runs and the sign-off
decks simulate the netlist that ``signoff extract`` writes from the layout.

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
   * - Q
     - output
     - CMOS, 0 V and VDD
     - decision after the falling edge of CKP, for kit logic, up to the
       Q rate given under CMOS output
   * - IBT
     - input
     - 100 uA, pin at 2.10 V to 2.31 V
     - tail, sink and cascode bias
   * - IBK
     - input
     - 10 uA for I1 = 100 uA, pin at 0.79 V to 1.01 V
     - keep-alive bias, zi_cmp_ms only
   * - VCC
     - power
     - 3.3 V ± 5 %
     - core supply
   * - VDD
     - power
     - 1.2 V (1.08 V at ss, 1.32 V at ff)
     - CMOS output supply
   * - VSS
     - ground
     - 0 V
     - ground and substrate

The bias cell must hold IBT at its value with the pin up to 2.31 V. At ss the
pin sits 0.96 V below VCC.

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
   * - QB, RB_1 to RB_2
     - bias, degeneration
     - Nx = 1, 2 × w 0.5 um l 2.65 um
     - tail bias diode
   * - RBA_1 to RBA_2, RBB_1 to RBB_3, RBC_1 to RBC_2
     - bias
     - w 0.5 um, 2 × l 3.13 um, 3 × l 2.97 um, 2 × l 3.13 um
     - cascode lines
   * - QBK, RBK_1 to RBK_9
     - bias, degeneration
     - Nx = 1, 9 × w 0.5 um l 4.05 um
     - IBK diode, zi_cmp_ms only

An rppd longer than 4.5 um does not fit between the VSS rails of an npn13G2
row, so ``zi::cmp_intent`` splits it into the fewest series segments of equal
length that do. Segment n of resistor RB is named RB_n, and the net between
segments n and n + 1 is rb_n. The schematic therefore lists every segment that
the layout draws.

You can print the full device list with its nets by::

    python3 bench/study.py sizes --rl 350

Keep-alive study
----------------

The study and the operating points below ran on the comparator before the
CMOS output stage was added. That stage loads QP and QN through 4.5 kΩ, and
the sign-off rows further down ran on the cells with it.

The study asks whether I1 raises the maximum clock rate. Each entry below is
the shortest passing period of a bisection over a fixed list of 63 periods
(20 ps to 144 ps in 2 ps steps), so each search takes exactly 6 runs. The
input is 10 mV differential and changes sign at every rising edge of CKP. The
clock edges take a quarter period each. Decision n is the sign of
V(QP) − V(QN) at (n + 1.5) periods, half a period after the slave has latched
it, and it must match the input sampled at the falling edge of CKP in period
n with at least 100 mV. A run passes when decisions 2 to 65 (64 decisions)
are all correct. The search assumes that a run passing at one period also
passes at every longer one. QP and QN each drive 8 fF outside the cell.

Wiring
~~~~~~

The schematic runs take their wiring from the extracted layout. For every
net of the schematic, the capacitance of every capacitor in the extracted
netlist that touches the net is summed and added as one capacitor from the
net to VSS. Coupling capacitors are therefore lumped to ground, and each one
counts in full on both of its nets. Net names are matched without regard to
case, because the extraction writes the schematic names in lower case. Nets
that the layout does not name, such as the nets between resistor segments,
get no wiring. You select this with ``--wiring build/extracted``, which reads
``zi_cmp_ms.spice`` or ``zi_cmp_ref.spice`` from that folder for each cell.
Without the option, the estimate from the planned floorplan is used.

The extracted wiring is two to three times the estimate on the latch outputs
and on node L, and less than half of it on the master follower emitters
(femtofarad, sum of every capacitor touching the net):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18

   * - Net
     - Estimate
     - zi_cmp_ms
     - zi_cmp_ref
   * - op_m, on_m
     - 5, 5
     - 10.6, 13.3
     - 9.4, 13.0
   * - op_s, on_s
     - 5, 5
     - 7.0, 9.4
     - 8.7, 7.4
   * - L_m, L_s
     - 3, 3
     - 8.6, 8.3
     - 5.9, 4.2
   * - c1p_m, c1n_m
     - 3, 3
     - 3.6, 7.3
     - 3.4, 5.1
   * - c1p_s, c1n_s
     - 3, 3
     - 12.0, 6.0
     - 4.9, 5.8
   * - fp_m, fn_m
     - 8, 8
     - 3.8, 3.6
     - 3.2, 2.1
   * - ip_s, in_s
     - 8, 8
     - 9.2, 5.3
     - 9.2, 9.3
   * - tail_m, tail_s
     - none
     - 5.0, 4.9
     - 4.9, 5.5
   * - QP, QN
     - none
     - 9.9, 5.9
     - 6.0, 6.5
   * - bt
     - none
     - 27.7
     - 22.0

The keep-alive devices add their own wiring to L and to the slave's c1p, so
zi_cmp_ms carries more capacitance than zi_cmp_ref on exactly the nodes that
set the track and regeneration times. Note that lumping misses two effects of
the layout. The 4.4 fF between op_m and on_m acts twice over on a differential
swing, and the clock lines couple into c1p_s (5.6 fF from CKN) and other
steering nodes unequally on the two sides. The runs on the extracted netlist
below carry both.

Rate with layout wiring
~~~~~~~~~~~~~~~~~~~~~~~

Made by ``python3 bench/study.py rate --wiring build/extracted``:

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
     - 58 ps
     - 60 ps
     - 62 ps
     - 54 ps
   * - tt
     - 400 Ω
     - 64 ps
     - 66 ps
     - 70 ps
     - 60 ps
   * - tt
     - 450 Ω
     - 72 ps
     - 74 ps
     - 76 ps
     - 66 ps
   * - ss
     - 350 Ω
     - 76 ps
     - 78 ps
     - 82 ps
     - 72 ps
   * - ss
     - 400 Ω
     - 84 ps
     - 86 ps
     - 92 ps
     - 78 ps
   * - ss
     - 450 Ω
     - 92 ps
     - 94 ps
     - 102 ps
     - 84 ps

Rate on the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The layout exists for RL = 350 Ω only. The bench refuses an extracted netlist
whose devices and sizes differ from ``zi::cmp_intent`` at the RL given, so a
stale extraction cannot pass for the current intent. I1 is set through IBK
(0, 5 and 10 uA). Made by
``python3 bench/study.py rate --rl 350 --extracted build/extracted``:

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
     - 90 ps
     - 78 ps
     - 78 ps
     - 74 ps
   * - ss
     - 350 Ω
     - 136 ps
     - 108 ps
     - 104 ps
     - 100 ps

On the extracted netlist every failing run fails the same way. QP − QN stays
at one sign with a full swing, so every second decision is wrong, which is
what a dynamic offset above the 10 mV input gives. The extracted netlist is
16 to 60 ps slower than the schematic with lumped wiring, and zi_cmp_ms at
I1 = 0 is the slowest setting there. At tt the keep-alive devices and their
wiring make zi_cmp_ms at I1 = 0 16 ps slower than zi_cmp_ref, and
I1 = 100 uA wins back 12 ps of that.

Result
~~~~~~

No clock was found at tt or at ss, in any row of either table, where zi_cmp_ms with I1 = 100 uA decides correctly and
zi_cmp_ref does not. zi_cmp_ref is faster in every row. Direct runs of both
cells next to each boundary confirm the bisection, and in each of them
zi_cmp_ref passes at every period where zi_cmp_ms passes:

.. list-table::
   :header-rows: 1
   :widths: 14 10 22 22 32

   * - Netlist
     - Corner
     - Both fail
     - Only zi_cmp_ref passes
     - Both pass
   * - lumped wiring
     - tt
     - 52 ps
     - 54 to 60 ps
     - 62 ps
   * - lumped wiring
     - ss
     - 70 ps
     - 72 to 80 ps
     - 82 ps
   * - extracted
     - tt
     - 70, 72 ps
     - 74, 76 ps
     - 78 ps
   * - extracted
     - ss
     - 96, 98 ps
     - 100, 102 ps
     - 104 ps

The runs were made by ``python3 bench/study.py check`` with ``--rl 350
--variant 100 ref``, ``--wiring build/extracted`` or ``--extracted
build/extracted``, and the periods of the table (for example
``python3 bench/study.py check --extracted build/extracted --corner tt --rl 350 --variant 100 ref --period 70 72 74 76 78``).

The maximum clock rate of zi_cmp_ms at I1 = 100 uA is therefore 16.1 GHz at
tt and 12.2 GHz at ss with lumped wiring, and 12.8 GHz at tt and 9.6 GHz at
ss on the extracted netlist, well below the planning targets of 25 GHz and
18 GHz. At I1 = 0 the extracted netlist reaches only 11.1 GHz at tt and
7.4 GHz at ss. Because no clock exists where I1 is needed, the rate test
cannot show the keep-alive function, and the fault that cuts I1's source
cannot be caught by it.

The latch VBE at the end of a long track phase carries the keep-alive
function instead. With I1 = 100 uA, VBE of Q7 and Q8 in the master stays at
0.79 V at tt and 0.68 V at ss. With I1 = 0 it falls to 0.45 V and 0.37 V
(``python3 bench/study.py op --rl 350 --wiring build/extracted``).

Operating points
----------------

The operating-point bench holds CKP high for 2 ns (master tracks), then CKN
high for 2 ns (slave tracks), then clocks 16 periods of 140 ps with the
alternating 10 mV input. The period is slower than the slowest ss limit of
the extracted netlist (136 ps at I1 = 0), so the clocked window shows correct
operation of every setting. The track columns give the largest VCE of each
group over the last 0.2 ns of each long phase, and the clocked columns give
the largest VCE over the clocked window after three periods. RL is 350 Ω and
the wiring is taken from the layout. The review points hv_cold and hv_hot use
typical models at VCC = 3.465 V, at −40 °C and 125 °C.

Made by ``python3 bench/study.py op --rl 350 --wiring build/extracted``
(volts, largest VCE, track and clocked, the larger of the I1 settings and
zi_cmp_ref):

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
     - 0.85
     - 1.04
     - 0.86
     - 0.99
     - Q2S
     - 1.6
   * - steering
     - 1.48
     - 1.38
     - 1.54
     - 1.37
     - 1.53
     - Q3S, Q5S, clocked
     - 1.6
   * - latch
     - 0.91
     - 0.84
     - 0.96
     - 0.83
     - 0.94
     - Q7M, Q8M
     - 1.6
   * - tail
     - 1.06
     - 1.11
     - 1.09
     - 1.44
     - 1.15
     - QTS
     - 1.6
   * - keepalive
     - 1.10
     - 1.08
     - 1.19
     - 1.39
     - 1.31
     - QK3S, QK1S
     - 1.6
   * - follower
     - 1.25
     - 1.11
     - 1.34
     - 1.12
     - 1.30
     - QFNM, QFPM
     - 1.6
   * - sink
     - 1.18
     - 1.23
     - 1.24
     - 1.49
     - 1.35
     - QFCNM, QFSNS
     - 1.6
   * - bias
     - 0.79
     - 0.69
     - 0.85
     - 0.68
     - 0.85
     - QB
     - 1.6

Every VCE stays below 1.6 V at every point, for I1 = 0, 50 and 100 uA. The
keep-alive stack at I1 = 0 (IBK open at 0 A) stays at or below 1.13 V. The
smallest margin is in the steering group, where Q3 and Q5 of the slave reach
1.54 V during the clock crossings at −40 °C. The smallest VCE of any steering
device while clocking is 0.23 V, at ss and at hv_hot. Lowering the clock
levels would cut the first margin and raising them would cut the second.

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
     - 4.46 mA
     - 4.29 mA
     - 0.306 V
     - 0.337 V
     - 0.45 / 0.79 V
     - 0.37 V
   * - ss
     - 3.67 mA
     - 3.55 mA
     - 0.276 V
     - 0.304 V
     - 0.37 / 0.68 V
     - 0.39 V
   * - hv_cold
     - 4.75 mA
     - 4.56 mA
     - 0.324 V
     - 0.359 V
     - 0.53 / 0.85 V
     - 0.35 V
   * - hv_hot
     - 4.09 mA
     - 3.94 mA
     - 0.283 V
     - 0.311 V
     - 0.36 / 0.67 V
     - 0.39 V
   * - ff
     - 4.81 mA
     - 4.61 mA
     - 0.301 V
     - 0.333 V
     - 0.52 / 0.85 V
     - 0.37 V

The VCC current is the mean over the clocked window and excludes IBT and IBK,
which the bias cell supplies. The swing is the magnitude of V(QP) − V(QN),
settled at the end of the long phases. The slave input VBC is the largest
forward base-collector voltage of the input pairs while clocking. It is set by
the 0.3 V follower shift and stays between 0.35 V and 0.39 V at every
temperature because the follower VBE and the steering VBE move together.


Largest VCE in sign-off
-----------------------

Sign-off holds the largest VCE to 1.6 V on the extracted netlist with two
ngspice decks, ``bench/vce_ms.sp`` and ``bench/vce_ref.sp``. Both are written
from ``zi::cmp_intent`` by ``python3 bench/vce_deck.py``, so every npn13G2 of
the intent is probed, and you should rerun the generator rather than edit a
deck. The decks take VCC from the corner parameter ``vcc`` and set every level
relative to it. They follow the sequence of the operating-point bench: 2 ns of
master track, 2 ns of slave track, then 16 periods of 140 ps with the
alternating 10 mV input. IBT is 100 uA from VCC. The zi_cmp_ms deck holds
three instances with IBK at 0, 5 and 10 uA (I1 = 0, 50 and 100 uA). VCE of
each device is the difference of its collector and emitter nets, probed as
inner nets of the instance, and its maximum is taken over the run after the
first 100 ps.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``vce_max``
     - largest VCE of any npn13G2 of any instance
   * - ``vce_input`` to ``vce_bias``
     - largest VCE of each device group (input, steering, latch, tail,
       keepalive, follower, sink, bias)
   * - ``vbe_latch_i0``, ``vbe_latch_i50``, ``vbe_latch_i100``
     - VBE of the master's latch pair (higher output less node L) at the end
       of the long master track phase, zi_cmp_ms only
   * - ``vbe_latch_ref``
     - the same for zi_cmp_ref

A scratch sign-off configuration with the corners and cells of the library,
the two decks as benches and four rows (``vce_max`` of each cell at most
1.6 V at every corner, and again with ``at = {vcc = 3.465, temp = [-40, 125]}``)
was run with ``signoff run`` and ``--only spec``. Every row was met (volts):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Point
     - zi_cmp_ms vce_max
     - zi_cmp_ref vce_max
     - group at the maximum
     - vbe_latch_i0 / i100
   * - tt
     - 1.485
     - 1.476
     - steering
     - 0.45 / 0.79
   * - ss
     - 1.395
     - 1.389
     - steering
     - 0.37 / 0.68
   * - tt, 3.465 V, −40 °C
     - 1.544
     - 1.539
     - steering
     - 0.53 / 0.85
   * - tt, 3.465 V, 125 °C
     - 1.522
     - 1.487
     - sink
     - 0.36 / 0.67
   * - ss, 3.465 V, −40 °C
     - 1.557
     - 1.551
     - steering
     - 0.54 / 0.86
   * - ss, 3.465 V, 125 °C
     - 1.483
     - 1.441
     - sink
     - 0.37 / 0.68

The smallest margin is 43 mV, in the steering group of zi_cmp_ms with slow
HBT and resistor models at 3.465 V and −40 °C. Note that the decks take the
maximum over the whole run after 100 ps, including the change between the
long phases and the first clock periods, which the operating-point bench
leaves out. Their group figures can therefore be higher than the table of
that bench (input group 1.08 V against 0.96 V at tt).

Characterisation in sign-off
----------------------------

Sign-off measures the comparator on the netlist that ``signoff extract``
writes, at tt and ss. The plain decks are written from ``zi::cmp_intent`` by
``python3 bench/char_deck.py``, so their port lists follow the intent, and you
should rerun the generator rather than edit a deck. The searches are commands
of ``bench/char_search.py``, which include the header and netlist that sign-off
hands over and run each ngspice run in the bench's own folder. Every clocked
bench runs at 140 ps with edges of 35 ps, and QP and QN each drive 8 fF.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Bench
     - Source
     - Sequence and figure
   * - ``swing``
     - ``bench/swing.sp``
     - 0.5 ns latched, 0.5 ns track and 1 ns hold at +100 mV, then the same at
       −100 mV. ``swing`` is the least of QP high less QP low and QN high less
       QN low, over I1 = 0, 50 and 100 uA.
   * - ``current``
     - ``bench/current.sp``
     - Alternating 10 mV input. ``current`` is the mean VCC current in mA of
       zi_cmp_ms at I1 = 100 uA with IBT and IBK drawn from its own VCC source,
       over 16 periods after 3.
   * - ``delay``
     - ``bench/delay.sp``
     - Alternating 10 mV input. From the falling CKP crossing (CKP = CKN) to the
       QP − QN crossing of decision 4 (rising) and decision 5 (falling).
       ``delay`` is the larger of the two in ps, at I1 = 100 uA.
   * - ``sense``
     - ``bench/sense.sp``
     - Inputs + − + + − − +, decisions 2 to 6 judged as in the rate bench.
       ``sense`` is 1 when every decision carries its input's sign by at least
       100 mV, else 0.
   * - ``max_rate``
     - ``python3 bench/char_search.py max_rate``
     - The search of the keep-alive study at I1 = 100 uA. ``max_rate`` is the
       inverse of the shortest passing period, in GHz.
   * - ``offset``
     - ``python3 bench/char_search.py offset``
     - Three periods of a ±10 mV prior decision, then the tested input, judged
       one period later. Six instances (I1 = 0, 50 and 100 uA, each prior sign)
       are searched together over 127 inputs from −12.6 mV to 12.6 mV in
       0.2 mV steps, so the search takes exactly 7 runs. The threshold is the
       midpoint between the last input that decides − and the first that
       decides +. ``offset`` is the larger shift at I1 = 100 uA against I1 = 0
       over both prior signs, in mV. A threshold outside the list stops the
       bench with an error.
   * - ``rate_test``
     - ``python3 bench/char_search.py rate_test``
     - One rate run at I1 = 100 uA at 78 ps (tt) or 104 ps (ss), the shortest
       passing periods of the study on the extracted netlist. ``rate_test`` is
       1 when all 64 decisions are right.

The swing bench drives 100 mV because, at ss with I1 = 0, a 10 mV input after
the 1 ns hold left QP and QN unchanged. The bench measures levels, so a
decision error would hide the swing. The ``latch_vbe`` deck is written by the
same generator and keeps its own sequence. The decks of zi_cmp_ref
(``swing_ref``, ``current_ref`` and ``delay_ref``) have no rows and are run
for the table below.

Sign-off rows
~~~~~~~~~~~~~

The figures below are those of ``signoff run signoff/zi_lib.toml`` on the
cells with their CMOS output stage. The ``gate`` rows take ``gate_max`` from
the VCE deck (``python3 bench/vce_deck.py``), which reads every thin-oxide
gate of the output stage, and the ``gate_high_vcc`` row repeats them at
VCC = 3.465 V at −40 °C and 125 °C (1.21 V at tt, 1.10 V at ss).

.. list-table::
   :header-rows: 1
   :widths: 16 24 20 20 20

   * - Row
     - Limit
     - tt
     - ss
     - Status
   * - swing
     - at least 0.25 V
     - 0.303 V
     - 0.270 V
     - met
   * - current
     - at most 6 mA
     - 4.90 mA
     - 3.96 mA
     - met
   * - delay
     - at most 15 ps, tt only
     - 15.6 ps
     - (26.5 ps)
     - missed
   * - max_rate, max_rate_ss
     - at least 25 GHz at tt, 18 GHz at ss
     - 13.2 GHz
     - 9.62 GHz
     - missed
   * - offset
     - at most 1 mV
     - 4.2 mV
     - 5.6 mV
     - missed
   * - sense
     - 1
     - 1
     - 1
     - met
   * - rate_test
     - 1
     - 1
     - 1
     - met
   * - latch_vbe
     - at least 0.65 V
     - 0.787 V
     - 0.683 V
     - met
   * - gate, gate_high_vcc
     - at most 1.32 V
     - 1.21 V
     - 1.09 V
     - met

The fault that swaps INP and INN gives a sense of 0 at both corners, and the
fault that cuts I1's source fails ``latch_vbe``. The same cut does not fail
``rate_test``: the cut cell still decides every input right at 78 ps (tt) and
104 ps (ss). No clock exists where zi_cmp_ms decides and zi_cmp_ref does not,
so this fault is a listed miss in ``signoff/pending``.

I1 sweep
~~~~~~~~

Made by ``signoff sim signoff/zi_lib.toml swing swing_ref current current_ref
delay delay_ref max_rate offset --corner tt`` and again with ``--corner ss``,
on the extracted netlists of the cells with their CMOS output stage. The
``max_rate`` search runs at I1 = 100 uA only, so the maximum rate at I1 = 0,
50 uA and of zi_cmp_ref is quoted from the table of ``python3 bench/study.py
rate --rl 350 --extracted build/extracted`` above, which ran on the layout
before the CMOS output stage was added.

.. list-table::
   :header-rows: 1
   :widths: 14 22 16 16 16 16

   * - Corner
     - Figure
     - I1 = 0
     - I1 = 50 uA
     - I1 = 100 uA
     - zi_cmp_ref
   * - tt
     - swing
     - 0.303 V
     - 0.317 V
     - 0.336 V
     - 0.302 V
   * - tt
     - VCC current
     - 4.72 mA
     - 4.80 mA
     - 4.90 mA
     - 4.73 mA
   * - tt
     - delay
     - 18.3 ps
     - 16.8 ps
     - 15.6 ps
     - 14.5 ps
   * - tt
     - maximum rate
     - 11.1 GHz
     - 12.8 GHz
     - 13.2 GHz
     - 13.5 GHz
   * - tt
     - induced offset
     - reference
     - 2.2 mV
     - 4.2 mV
     - no I1
   * - ss
     - swing
     - 0.270 V
     - 0.281 V
     - 0.299 V
     - 0.268 V
   * - ss
     - VCC current
     - 3.83 mA
     - 3.88 mA
     - 3.96 mA
     - 3.83 mA
   * - ss
     - delay
     - 29.0 ps
     - 27.3 ps
     - 26.5 ps
     - 23.0 ps
   * - ss
     - maximum rate
     - 7.35 GHz
     - 9.26 GHz
     - 9.62 GHz
     - 10.0 GHz
   * - ss
     - induced offset
     - reference
     - 2.6 mV
     - 5.6 mV
     - no I1

The VCC current includes the 100 uA of IBT, the IBK current and the output
stage's shift sinks. The delay is the larger of the two output edges, and at
every setting of zi_cmp_ms the falling output is the slower one. The delay at
tt was 12.9 ps at I1 = 100 uA before the output stage loaded QP and QN, and
it now misses the 15 ps limit. The schematic of zi_cmp_ms at tt gives 8.5 ps.

The thresholds behind the induced offset (mV, input at which the decision
turns to +) lie well below zero, and lower after a + decision than after a −
decision. I1 moves both towards zero, and it moves the threshold after a −
decision most. They come from the same runs:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - I1 = 0, after +
     - I1 = 0, after −
     - 50 uA, after +
     - 50 uA, after −
     - 100 uA, after +
     - 100 uA, after −
   * - tt
     - −7.3
     - −4.9
     - −5.3
     - −2.7
     - −4.3
     - −0.7
   * - ss
     - −9.7
     - −7.1
     - −7.7
     - −4.5
     - −6.5
     - −1.5

CMOS output
-----------

Q carries the decision in the VDD domain, so kit flip-flops can capture it.
``zi::cmp_output`` adds the stage to both cells. Each side takes QP (or QN)
down through a 4.5 kΩ rppd that carries 0.3 mA from a cascoded, degenerated
npn sink on bt and va. The sink is set for 0.3 mA, but it runs below that, so
the shift is 1.15 V at tt and 1.01 V at ss (levels below). A second npn (QOLP, QOLN)
follows the shifted node with its collector on VDD and a 7 kΩ resistor to
VSS, and its emitter is the gate node (yp_o, yn_o). When the sink carries no
current, the base-collector junction of that device clamps the gate node to
about VDD. A PMOS pair with an NMOS mirror load turns yp_o and yn_o into one
node, and two inverters drive Q. The pair's tail is mirrored from a PMOS
diode with a 20 kΩ resistor to VSS, so the CMOS part needs no bias line.

.. list-table::
   :header-rows: 1
   :widths: 18 16 30 36

   * - Devices
     - Type
     - Size
     - Nets (c b e, or d g s b)
   * - ROSP, ROSN
     - rppd
     - 4.5 kΩ, 4 × w 1 um l 4.08 um
     - QP to xp_o, QN to xn_o
   * - QOCP, QOCN
     - npn13G2
     - Nx = 1
     - xp_o va ocp_o (and N)
   * - QOSP, QOSN
     - npn13G2
     - Nx = 1
     - ocp_o bt osp_o (and N)
   * - RODP, RODN
     - rppd
     - w 1 um l 3.23 um
     - osp_o to VSS (and N)
   * - QOLP, QOLN
     - npn13G2
     - Nx = 1
     - VDD xp_o yp_o (and N)
   * - ROLP, ROLN
     - rppd
     - 7 kΩ, 3 × w 0.5 um l 4.27 um
     - yp_o to VSS (and N)
   * - ROB
     - rppd
     - 20 kΩ, 9 × w 0.5 um l 4.05 um
     - pb_o to VSS
   * - MP0
     - sg13_lv_pmos
     - w 4 um l 0.26 um, 2 fingers
     - pb_o pb_o VDD VDD
   * - MP1
     - sg13_lv_pmos
     - w 8 um l 0.26 um, 4 fingers
     - t_o pb_o VDD VDD
   * - MP2, MP3
     - sg13_lv_pmos
     - w 2 um l 0.13 um
     - d_o yp_o t_o VDD, out_o yn_o t_o VDD
   * - MN1, MN2
     - sg13_lv_nmos
     - w 1 um l 0.26 um
     - d_o d_o VSS VSS, out_o d_o VSS VSS
   * - MN3, MP4
     - sg13_lv_nmos, sg13_lv_pmos
     - w 0.74 um, 1.12 um, l 0.13 um
     - qb_o from out_o
   * - MN4, MP5
     - sg13_lv_nmos, sg13_lv_pmos
     - w 1.48 um, 2.24 um, l 0.13 um
     - Q from qb_o

The bipolar devices belong to the output group of the VCE tables, and the MOS
devices to the cmos group.

Output testbench
~~~~~~~~~~~~~~~~

``bench/outstage.py`` builds the schematic from ``zi::cmp_intent`` with the
floorplan wiring estimate, adds 2 fF to 5 fF on each output-stage net, and
loads Q with the D pin of an sg13g2_dfrbp_1 and 10 fF. IBT and IBK come from
ideal sources on a 5 V node of their own, so the VCC current excludes them.
Every figure below is for zi_cmp_ms at I1 = 100 uA. A run that stalls,
crashes or writes a short or garbled output is reported as not run and makes
the command exit non-zero. It is never judged.

Levels
~~~~~~

The operating-point run holds each stage in track for 2 ns, clocks 16 periods
of 80 ps, then four periods of 2 ns with the input alternating. The levels are
read 0.1 ns before the end of each slow period and sorted by the state of Q.
Made by ``python3 bench/outstage.py op`` (volts, Q = 1 / Q = 0):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Net
     - tt
     - ss
     - ff
     - hv_cold
     - hv_hot
     - Note
   * - QP
     - 2.441 / 2.106
     - 2.358 / 2.060
     - 2.562 / 2.229
     - 2.552 / 2.195
     - 2.695 / 2.386
     -
   * - xp_o
     - 1.286 / 0.952
     - 1.345 / 1.047
     - 1.407 / 1.074
     - 1.313 / 0.955
     - 1.639 / 1.330
     - after the shift
   * - yp_o
     - 0.503 / 0.195
     - 0.650 / 0.374
     - 0.561 / 0.246
     - 0.468 / 0.137
     - 0.937 / 0.644
     - PMOS gate
   * - t_o
     - 1.088 / 0.951
     - 1.063 / 1.006
     - 1.157 / 1.004
     - 1.086 / 0.925
     - 1.184 / 1.157
     - pair tail
   * - out_o
     - 1.050 / 0.007
     - 1.049 / 0.006
     - 1.113 / 0.006
     - 1.053 / 0.002
     - 1.150 / 0.014
     - pair output
   * - Q
     - 1.200 / 0.000
     - 1.079 / 0.000
     - 1.320 / 0.000
     - 1.200 / 0.000
     - 1.199 / 0.000
     -

yn_o and xn_o mirror yp_o and xp_o. The gate nodes sit between 0.14 V and
0.94 V, and the difference between them is 0.27 V to 0.33 V at every point.
At hv_hot the gate nodes sit highest and t_o comes within 16 mV to 43 mV of
VDD, so MP1 works in its linear region there.

The same run prints the largest VCE of every group, taken over the end of
each long phase, the fast clocking and the slow clocking (volts):

.. list-table::
   :header-rows: 1
   :widths: 20 13 13 13 13 13 15

   * - Group
     - tt
     - ss
     - ff
     - hv_cold
     - hv_hot
     - Worst device
   * - output
     - 1.028
     - 0.830
     - 1.103
     - 1.090
     - 1.135
     - QOLP, or QOCN at ss and hv_hot
   * - every group
     - 1.473
     - 1.374
     - 1.524
     - 1.535
     - 1.508
     - steering, or sink at hv_hot

Every VCE stays below 1.6 V, and the output group keeps at least 0.46 V of
margin.

Supply current
~~~~~~~~~~~~~~

Made by ``python3 bench/outstage.py op``. The VCC current is the mean over
the fast clocking, and the VDD current is the mean over the slow clocking
(Q toggling every 2 ns) and over the long phases (Q still).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Current
     - tt
     - ss
     - ff
     - hv_cold
     - hv_hot
   * - VCC
     - 4.78 mA
     - 3.84 mA
     - 5.23 mA
     - 5.14 mA
     - 4.34 mA
   * - VDD, Q toggling
     - 192 uA
     - 184 uA
     - 255 uA
     - 179 uA
     - 284 uA
   * - VDD, Q still
     - 173 uA
     - 163 uA
     - 235 uA
     - 161 uA
     - 260 uA

From the levels above, about 100 uA of the VDD current at tt flows in the
7 kΩ resistors of QOLP and QOLN, about 30 uA in the bias diode and about
60 uA in the pair's tail.

Start-up
~~~~~~~~

The start-up run ramps VCC from 0 V to its corner value in 1 us or 1 ms
while VDD stays at its corner value. The clock and input pins follow VCC at
their usual offsets, clipped at 0 V. IBT and IBK stay at 0 during the ramp
and are switched on afterwards over a tenth of the ramp (at 2 us and 1.1 ms).
In the IBT-open case only IBK is switched on. The highest voltage is taken
over the gate nodes of the output stage (yp_o, yn_o, pb_o, d_o, out_o,
qb_o). A node of the inverters sits on VDD, so a gate passes at up to
1.32 V plus 1 mV of numerical overshoot. When a whole run stalls, the bench
reruns the case up to the bias start and reports the bias start as not run.
Made by ``python3 bench/outstage.py ramp`` (volts):

.. list-table::
   :header-rows: 1
   :widths: 10 16 16 18 14 14 12

   * - Corner
     - Case
     - Highest gate, ramp
     - Highest gate, with bias start
     - yp_o, yn_o
     - xp_o, xn_o
     - Output VCE
   * - tt
     - 1 us
     - 1.200 (qb_o)
     - not run
     - 1.181
     - 2.139
     - 2.119
   * - tt
     - 1 ms
     - 1.200 (qb_o)
     - not run
     - 1.181
     - 2.140
     - 2.114
   * - tt
     - 1 us, IBT open
     - 1.200 (qb_o)
     - 1.200 (qb_o)
     - 1.181
     - 2.139
     - 2.129
   * - tt
     - 1 ms, IBT open
     - 1.200 (qb_o)
     - not run
     - 1.181
     - 2.140
     - 2.114
   * - ss
     - 1 us
     - 1.080 (qb_o)
     - not run
     - 1.063
     - 1.946
     - 1.920
   * - ss
     - 1 ms
     - 1.080 (qb_o)
     - not run
     - 1.063
     - 1.946
     - 1.944
   * - ss
     - 1 us, IBT open
     - 1.080 (qb_o)
     - 1.080 (qb_o)
     - 1.063
     - 1.946
     - 1.926
   * - ss
     - 1 ms, IBT open
     - 1.080 (qb_o)
     - not run
     - 1.063
     - 1.946
     - 1.944
   * - ff
     - every case
     - 1.320 (qb_o)
     - 1.320 (qb_o)
     - 1.301
     - 2.307
     - 2.296

Every gate that was simulated stays at or below VDD, and the clamp holds
yp_o and yn_o 17 mV to 19 mV below VDD with the bias off. Six bias starts did not
run: at tt and ss, every case except the 1 us ramp with IBT open stalled
in ngspice within 0.1 ms of the bias start (timestep below 1e-18 s in Q1M or
QTM), so the table has no figure for the bias start there.

Note that with the bias off the shifted nodes xp_o and xn_o rise to about
VCC − 1.2 V, and QOCP and QOCN then see a VCE of 1.92 V to 2.30 V while
their sinks are off. The 1.6 V VCE limit of the operating-point tables is
not held during start-up, and this is not judged by the start-up run.

Q rate and delay
~~~~~~~~~~~~~~~~

The delay is measured from the CKP falling crossing (CKP equal to CKN) to Q
crossing VDD/2, at a 2 ns clock with edges of a quarter period, averaged
over three rising and two falling crossings of Q. The rate search bisects a fixed list
of 63 periods from 20 ps to 1.26 ns in 20 ps steps, so each search takes
exactly 6 runs. The list spans the rate limit of the core (about 60 ps at
tt in the keep-alive study) and periods several times the Q delay. The input is 10 mV differential and changes sign every
period, as in the keep-alive study. Decision n is read from Q at the CKP
falling crossing of period n plus the larger slow-clock delay plus half a
period, which is the middle of the interval that Q holds it. It must lie at
least 0.3 VDD beyond VDD/2 on the correct side (above 0.8 VDD or below
0.2 VDD). A run passes when decisions 2 to 65 (64 decisions) all do. Made by
``python3 bench/outstage.py qrate``:

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 26 24

   * - Corner
     - Q rise delay
     - Q fall delay
     - Shortest passing period
     - Highest Q rate
   * - tt
     - 334 ps
     - 278 ps
     - 220 ps
     - 4.5 GHz
   * - ss
     - 556 ps
     - 558 ps
     - 400 ps
     - 2.5 GHz

The core decides correctly far above these rates, so the CMOS stage sets the
Q rate. At shorter periods some decisions miss the 0.3 VDD margin at their
judging instant, and near the boundary these are single decisions (at ss,
one decision of 64 failed at 360 ps and at 380 ps). Above the Q rate, use QP
and QN. The mean VDD current at the 2 ns clock is 193 uA at tt and 184 uA
at ss.

Gate voltage in sign-off
~~~~~~~~~~~~~~~~~~~~~~~~

``bench/gate_ms.sp`` prints ``gate_max``, the highest voltage on any
thin-oxide gate node of the output stage of zi_cmp_ms over the run after
the first 100 ps. It takes VCC from ``{vcc}`` and VDD from ``{vdd}``, with
IBT at 100 uA and IBK at 10 uA from VCC, and follows the sequence of the
largest-VCE decks. The specification rows ``gate`` and ``gate_high_vcc``
hold it at most 1.32 V at every corner, and again at VCC = 3.465 V,
−40 °C and 125 °C.

A scratch sign-off configuration with the corners, library, cells and
[spice] settings of the library's own, this deck as its one bench and the
two rows was run with ``make cells`` and then ``signoff run`` with
``--only spec`` on the extracted netlist. Both rows were met (volts):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Point
     - gate_max
     - Limit
   * - tt
     - 1.210
     - 1.32
   * - ss
     - 1.088
     - 1.32
   * - tt, 3.465 V, −40 °C
     - 1.212
     - 1.32
   * - tt, 3.465 V, 125 °C
     - 1.204
     - 1.32
   * - ss, 3.465 V, −40 °C
     - 1.101
     - 1.32
   * - ss, 3.465 V, 125 °C
     - 1.084
     - 1.32

The maximum lies 3.5 mV to 21 mV above VDD. The
sign-off corners stop at VDD = 1.2 V, so the row does not cover ff, where
VDD itself is 1.32 V.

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
most three runs going at a time (``--jobs`` sets fewer). ngspice needs
``PDK_ROOT`` (default ``/opt/pdk``). A missing or garbled ngspice output or
extracted netlist stops the bench with an error. The search and judging rules
live in ``bench/rate.py``, the wiring sums in ``bench/wiring.py`` and the VCE
decks in ``bench/vce_deck.py``. They are tested by
``python3 -m pytest tests/test_rate.py tests/test_wiring.py tests/test_vce.py tests/test_char.py``.
``bench/outstage.py`` keeps at most two runs going, in
``build/outstage_runs/``, and its judging and measurement rules are tested
by ``python3 -m pytest tests/test_outstage.py``.
The VCE tests run the generated decks in ngspice against stand-in cells with
known maxima, and compare ``vce_tail`` of zi_cmp_ref at tt with the tail
devices' collector-emitter voltages from ``.op`` runs. The characterisation tests run the
decks against stand-in cells with known swing, current, delay, decisions and
thresholds, and compare the delay of the zi_cmp_ms schematic with the
crossings of its written waveform.

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - Command
     - ngspice runs
     - Time on this machine
   * - ``python3 bench/study.py rate --wiring build/extracted``
     - 144
     - 13 minutes
   * - ``python3 bench/study.py rate --rl 350 --extracted build/extracted``
     - 48
     - 10 minutes
   * - ``python3 bench/study.py op --rl 350 --wiring build/extracted``
     - 20
     - 30 seconds
   * - ``python3 bench/study.py ft``
     - 1
     - under 1 second
   * - ``python3 bench/vce_deck.py``
     - none
     - under 1 second
   * - ``python3 bench/char_deck.py``
     - none
     - under 1 second
   * - ``python3 bench/outstage.py op``
     - 5
     - 6 minutes
   * - ``python3 bench/outstage.py ramp``
     - 12, and a rerun for each stalled case
     - 3 minutes
   * - ``python3 bench/outstage.py qrate``
     - 14
     - 7 minutes
