Comparator study
================

zi_cmp_ms was drawn twice. The first drawing decided at 13.2 GHz at tt and
9.6 GHz at ss in the sign-off run on its extracted netlist, with an induced
offset of 4.2 mV at tt. Its row placer spread each latch stage over several
rows and loaded the master outputs op_m and on_m with 10.6 fF and 13.3 fF of
wiring and 4.4 fF between them (the run behind these wiring figures is not
recorded). The second drawing, which the library builds, places each latch
stage mirror-symmetric about one axis, doubles the tail current and sets the
master load to 210 Ω. This report gives the schematic study that chose the
second drawing's point, its layout and wiring, the keep-alive study, the
operating points and the measured figures of both drawings. The circuit, its
pins and the signed-off figures are described in the Comparator guide.

Schematic and extracted netlist
-------------------------------

The schematic that the study benches simulate is the CDL text of
``zi::cmp_intent`` (Comparator guide, section Building the cell). The sign-off
decks simulate the netlist that ``signoff extract`` writes from the layout.

The tail and sink mirrors run below their setting (Comparator guide, section
Bias). On the extracted netlist each tail carries 1.69 mA at tt (0.218 V
across its 129 Ω) and about 1.5 mA at ss, against a setting of 2 mA. The run
that gave these currents is not recorded. The swing figures of this report
are measured with these currents.

Sizes
-----

Every npn13G2 has its fixed emitter length, so Nx is the only size. The
switching devices have Nx = 1, which gives the highest fT near 1 mA (see fT of
npn13G2 below). An rppd whose length would fall below the generator's least
length at w = 1 um is widened in 0.5 um steps, and the loads are kept at least
1 um long so that their contact heads do not set their value.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - Devices (per stage)
     - Group
     - Size
     - Note
   * - Q1, Q2, Q3 to Q8
     - input, steering, latch
     - Nx = 1
     -
   * - RL1, RL2
     - load
     - w 2 um, l 1.35 um (master); w 2 um, l 1.23 um (slave)
     - 210 Ω and 195 Ω
   * - QT, RTP, RTN
     - tail, degeneration
     - Nx = 4, 2 × w 1 um l 0.73 um
     - set for 2 mA
   * - QK1, QK2, QK3, RK
     - keepalive, degeneration
     - Nx = 2, 1, 1, w 0.5 um l 2.81 um
     - 100 uA, zi_cmp_ms only
   * - QFP, QFN, RSHP, RSHN
     - follower, shift (master)
     - Nx = 1, w 1 um l 2.05 um
     - 0.5 mA, 0.3 V shift
   * - QFCP, QFSP, RFSP (and N)
     - sink (master)
     - Nx = 1, 1, w 1 um l 1.73 um
     - cascode on vb
   * - QFP, QFN (slave)
     - follower
     - Nx = 1
     - 0.3 mA, drive QP and QN
   * - QFCP, QFSP, RFSP (and N)
     - sink (slave)
     - Nx = 1, 1, w 1 um l 3.23 um
     - cascode on IBT

You can print the full device list with its nets by::

    python3 bench/study.py sizes --rl 210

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

Schematic rate study
--------------------

The resized point was chosen on the schematic before the layout was drawn
again. Each entry below is the shortest passing period of a bisection over a
fixed list of 63 periods (20 ps to 144 ps in 2 ps steps), so each search takes
exactly 6 runs. The input is 10 mV differential and changes sign at every
rising edge of CKP. Decision n is the sign of V(QP) − V(QN) at (n + 1.5)
periods, and it must match the input sampled at the falling edge of CKP in
period n with at least 100 mV. A run passes when decisions 2 to 65 are all
correct. The runs at 210 Ω hold the master outputs equal for the operating
point at t = 0 (``--start balanced``, see Held decision below). The runs at
140 Ω left the operating point free, and ngspice found the balanced state in
each of them.

The wiring enters the schematic in one of three ways. The floorplan estimate
(the default) adds 5 fF to each latch output, 3 fF to L and c1, and 8 fF to
the follower emitters and slave inputs. The wiring budget
(``--wiring budget``) adds 5 fF to op_m and on_m, 4 fF to L, 3 fF to every
other fast net, and 1 fF between op and on of each stage as a capacitor
between the two nets. ``--wiring FILE`` adds each net's summed capacitance
from an extracted netlist to VSS.

The study started from both tails at 2 mA, RL 140 Ω in the master and 195 Ω in
the slave, and a 50 fF bypass across each master shift resistor. At 140 Ω the
master swing at ss is 0.207 V, below its 0.25 V limit, so the master load was
raised. The master swing at ss (I1 = 100 uA, budget wiring) is 0.242 V at
160 Ω, 0.274 V at 180 Ω, 0.306 V at 200 Ω and 0.322 V at 210 Ω. The command
behind these swings is not recorded. The 210 Ω figure equals the ss master swing of
the operating-point table under Operating points.

Made by ``python3 bench/study.py rate --rl RL --variant 0 50 100 ref
--corner tt ss`` with the options in the table (``--wiring budget``,
``--knob bypass=50f``), in ps for I1 = 0, 50 and 100 uA and zi_cmp_ref:

.. list-table::
   :header-rows: 1
   :widths: 12 16 14 29 29

   * - RL
     - Wiring
     - Bypass
     - tt
     - ss
   * - 140 Ω
     - estimate
     - 50 fF
     - 28, 28, 28, 28
     - 46, 44, 42, 46
   * - 140 Ω
     - budget
     - 50 fF
     - 28, 28, 28, 28
     - 46, 44, 42, 44
   * - 140 Ω
     - budget
     - none
     - 34, 32, 32, 32
     - 50, 50, 48, 50
   * - 210 Ω
     - budget
     - 50 fF
     - 30, 30, 30, 30
     - 44, 44, 44, 42
   * - 210 Ω
     - estimate
     - none
     - 36, 36, 36, 36
     - 52, 50, 50, 50
   * - 210 Ω
     - budget
     - none
     - 34, 34, 34, 34
     - 50, 50, 50, 48

The specification's rate limits, 25 GHz at tt and 18 GHz at ss, are periods of
40 ps and 55.5 ps. The bypass saves 4 to 6 ps. It is not drawn in this
release, because the cell meets both limits on its extracted netlist without
it (34 ps and 48 ps, see Keep-alive study), and each bypass would be a 31 um²
cap_cmim whose Metal5 plate displaces the VCC straps. Other knobs moved the
rate by at most 2 ps at RL 190 Ω: follower currents of 0.6 mA and 0.25 mA, a
slave load of 175 Ω or 215 Ω, a tail of Nx = 2 or 6 and an output shift
current of 200 uA. The runs behind this statement are not recorded.

Layout
------

.. image:: zi_cmp_ms.png
   :width: 40%

The picture is made by ``klayout -zz -rd gds=build/gds/zi_cmp_ms.gds -rd
out=doc/zi_cmp_ms.png -rd size=600,2400 -r klayout/picture.py``. The cell is
36.95 by 151.2 um (5,587 um²), and zi_cmp_ref is 36.62 by 136.08 um (4,983
um²), as the LEF views give them. The first drawing was 7,584 um² and 6,192
um². The plan's area goal of 2,500 um² is not reached: the npn13G2 PCell with
its guard ring takes 5.8 by 6.21 um even where rings are shared, and the 44
HBTs alone cover about 1,600 um².

The upper part is the core, drawn by ``zi::cmp_core_draw`` about one
vertical axis. Each device of the left half has its partner at the mirror
position on the right, and every wire of the left half is painted again as
its mirror image. The rings of neighbouring npn13G2 overlap, so that their
Activ strips are shared, and Metal1 on every ring with substrate contacts on
the horizontal strips forms the VSS mesh of the core.

Each latch stage takes two columns next to the axis, one for each half. From
the top, the rows hold the tail device (on the axis), the input pair, the
latch steering pair, the track steering pair, the latch pair and the
keep-alive cascode QK3 (on the axis). The master is above the slave, so the
master's outputs at the bottom of its column face the slave's inputs at the
top of its own. The loads and followers of each stage sit in the outer
columns beside its outputs. The master's shift resistor and sink cascode sit
between the two stages, next to the slave's input.

The nets of one stage run as follows:

- The track steering and latch collectors (op and on) meet over the ring
  between their rows, and a Metal3 track takes them to the load and the
  follower in the outer column.
- The steering emitters (c1p, c1n) and the input collector are joined by a
  Metal4 column over the middle of each half column.
- CKP and CKN reach the steering bases on Metal3 tracks that cross the whole
  stage, and Metal4 trunks at both edges join the master's and the slave's
  tracks. No clock line crosses an op or on wire.
- Node L is a Metal4 riser on the axis from the keep-alive collector to the
  latch steering collectors, with Metal3 stubs to the latch emitters.
- The cross-coupling is the one part that is not a mirror image. The right
  output drops at x = +4.3 um and crosses to the left latch base on Metal3,
  and the left output drops at x = −4.3 um and crosses 0.5 um lower.

The bias and output parts (bias string, keep-alive mirrors, output stage
and CMOS inverters) are placed in rows by the generic row placer, drawn into
the same cell below the core. Their tracks reach the core's edge trunks for
bt, IBT, vb and the keep-alive cascode emitters. The output stage's shift
resistor (ROSP, ROSN) is drawn as a string of segments beside the slave
followers, so that only the slow shifted node travels to the rows below.

Wiring budget
~~~~~~~~~~~~~

The summed wiring of each fast net, the sum of every capacitor that touches
it in the extracted netlist with coupling counted in full on both nets, made
by ``python3 bench/wiring.py budget build/extracted/zi_cmp_ms.spice``
(femtofarad):

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 22

   * - Net
     - P
     - N
     - Budget
     - Mismatch
     - Status
   * - op_m, on_m
     - 4.53
     - 4.60
     - 5
     - 1.6 %
     - met
   * - op_s, on_s
     - 4.57
     - 4.50
     - 3
     - 1.4 %
     - missed
   * - c1p_m, c1n_m
     - 2.69
     - 2.69
     - 3
     - 0.0 %
     - met
   * - c1p_s, c1n_s
     - 2.66
     - 2.66
     - 3
     - 0.0 %
     - met
   * - INP, INN
     - 1.32
     - 1.32
     -
     - 0.0 %
     - met
   * - ip_s, in_s
     - 2.69
     - 2.70
     - 3
     - 0.0 %
     - met
   * - fp_m, fn_m
     - 1.86
     - 1.86
     - 3
     - 0.0 %
     - met
   * - QP, QN
     - 2.78
     - 2.73
     - 3
     - 1.6 %
     - met
   * - L_m
     - 4.85
     -
     - 4
     -
     - missed
   * - L_s
     - 4.84
     -
     - 4
     -
     - missed
   * - tail_m
     - 3.51
     -
     - 3
     -
     - missed
   * - tail_s
     - 3.59
     -
     - 3
     -
     - missed
   * - op_m to on_m
     - 0.92
     -
     - 1
     -
     - met
   * - op_s to on_s
     - 0.92
     -
     - 1
     -
     - met

Every matched pair is within 1.6 %, and the clock lines couple equally into
both nets of every pair. The slave outputs carry the same wiring as the
master's, against a tighter budget. Node L misses by about 0.85 fF, mostly
in the pads and vias of the five devices on it, and the tail by about
0.5 fF, of which the Nx = 4 tail device's collector pad is a large part. The
misses are listed in ``signoff/pending``, and the rate limits are met with
this wiring. zi_cmp_ref has the same figures within 0.03 fF, and its L_s
meets its budget at 4.00 fF. The run on zi_cmp_ref's netlist is not recorded.

Sign-off holds the budget with four rows per cell, from
``python3 bench/wiring.py figures --cell CELL``: the largest ratio of a net's
wiring to its budget, the larger op to on coupling, the largest pair
mismatch and the largest clock mismatch.

Keep-alive study
----------------

The study asks whether I1 raises the maximum clock rate. Made by
``python3 bench/study.py rate --extracted build/extracted --rl 210 --variant
0 50 100 ref --corner tt ss --start balanced`` on the netlist that
``signoff extract`` writes, with I1 set through IBK (0, 5 and 10 uA):

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - I1 = 0
     - I1 = 50 uA
     - I1 = 100 uA
     - zi_cmp_ref
   * - tt
     - 34 ps
     - 34 ps
     - 34 ps
     - 32 ps
   * - ss
     - 48 ps
     - 48 ps
     - 48 ps
     - 48 ps

zi_cmp_ms at I1 = 100 uA and the same cell at I1 = 0 end at the same period at
both corners, so no window exists where I1 is needed. A window narrower than
8 ps counts as none. On the first drawing the window (78 ps to 86 ps at tt)
came from the layout's offset, which I1 moved by about 4 mV. The runs behind
these first-drawing figures are not recorded. On the
symmetric drawing the thresholds at I1 = 0 lie within ±1.3 mV of zero (see
the I1 sweep), so there is nothing for I1 to move.

The rate test therefore runs at zi_cmp_ms's own shortest period (34 ps at tt,
48 ps at ss), and the fault that opens RK at its VSS end passes it. That
fault entry, ``i1_cut_rate``, is a listed miss. The keep-alive function is
held by the latch VBE row instead. In the sign-off run, with I1 = 100 uA, the
master latch pair keeps 0.780 V of VBE at tt and 0.676 V at ss after a latch
phase and a long track phase. The cut takes it to 0.602 V and 0.462 V, below
the 0.65 V limit. The run that gave the two figures of the cut is not
recorded.

Held decision
~~~~~~~~~~~~~

The master latches at t = 0 of every clocked bench, so the operating point can
be a decision either way as well as the balanced state. npn13G2 heats itself,
and a decision held from t = 0 leaves the latch device that was on several
kelvin hotter (about 9 K at ss on the schematic). That heat takes about 5 ns
to leave, and during that time it acts as an offset of several millivolts. The
schematic runs behind the 9 K and the 5 ns are not recorded. The same search
with the master held at one decision at t = 0 (``--start latched`` instead of
``--start balanced``) ends at 42 ps at tt and 60 ps at ss for zi_cmp_ms at
I1 = 100 uA and for zi_cmp_ref, on the extracted netlist. Both miss the rate
limits (25 GHz and 18 GHz), and no point of the schematic study met them from
a held decision.

Every sign-off deck therefore holds the master outputs equal for the
operating point (``.ic`` at VCC − 0.17 V), so that the figures do not depend on
which solution ngspice finds. The miss is listed in ``signoff/pending``, and
the Comparator guide gives the allowance for use (section Clock rate and
decisions).

Wire resistance
~~~~~~~~~~~~~~~

Sign-off extracts capacitance only (``parasitics = "c"``), because Magic's
resistance extraction adds every coupling capacitor to both nets' ground
capacitance, which would hide the asymmetry that the drawing controls. The
cost of the wire resistance was measured once, with the rate search at tt on a
scratch copy of the configuration with ``parasitics = "rc"`` on zi_cmp_ms
(``signoff sim build/rc/zi_rc.toml max_rate --corner tt``). That run was made
on the drawing with a 140 Ω master load, before the load was raised to 210 Ω,
and it ended at 32 ps. The capacitance extraction ended at 32 ps too, on a
copy of that drawing made shortly before, which differed only in where the
output stage's shift resistor was placed. The wire resistance cost less than
the 2 ps step of the list there.

On the drawn cell the resistance-extracted netlist does not start: ngspice
stops at the first time point (trouble in Q4M), with and without the balanced
start, and with Gear integration, while its operating point alone converges.
The cost on the drawn cell is therefore not measured, and this stands in
``signoff/pending``.

Operating points
----------------

The operating-point bench holds CKP high for 2 ns (master tracks), then CKN
high for 2 ns (slave tracks), then clocks 16 periods of 140 ps with the
alternating 10 mV input. The track columns take the largest VCE of each group
over the last 0.2 ns of each long phase, and the clocked columns over the
clocked window after three periods. The review points hv_cold and hv_hot use
typical models at VCC = 3.465 V, at −40 °C and 125 °C.

Made by ``python3 bench/study.py op --rl 210 --wiring budget --variant 0 50
100 ref`` (volts, largest VCE at I1 = 100 uA, the larger of track and clocked):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Group
     - tt
     - ss
     - hv_cold
     - hv_hot
     - ff
     - limit
   * - input
     - 0.968
     - 0.838
     - 1.050
     - 0.852
     - 1.000
     - 1.6
   * - steering
     - 1.489
     - 1.400
     - 1.548
     - 1.391
     - 1.539
     - 1.6
   * - latch
     - 0.954
     - 0.881
     - 1.008
     - 0.867
     - 0.979
     - 1.6
   * - tail
     - 1.072
     - 1.127
     - 1.091
     - 1.458
     - 1.152
     - 1.6
   * - keepalive
     - 1.087
     - 0.952
     - 1.173
     - 1.364
     - 1.297
     - 1.6
   * - follower
     - 1.246
     - 1.089
     - 1.346
     - 1.098
     - 1.312
     - 1.6
   * - sink
     - 1.180
     - 1.267
     - 1.248
     - 1.476
     - 1.360
     - 1.6
   * - output
     - 1.008
     - 0.782
     - 1.068
     - 1.105
     - 1.090
     - 1.6
   * - bias
     - 0.790
     - 0.691
     - 0.853
     - 0.685
     - 0.848
     - 1.6

Every VCE stays below 1.6 V for I1 = 0, 50 and 100 uA and for zi_cmp_ref,
within 0.03 V of the figures above. The smallest margin is in the steering
group at hv_cold (Q3S during the clock crossings). The same run prints these
figures (VCC current with IBT and IBK):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - VCC current, I1 = 100 uA
     - VCC current, zi_cmp_ref
     - QP swing
     - Master swing
     - Latch VBE end of track, I1 = 0 / 100 uA
     - Slave input VBC
   * - tt
     - 5.58 mA
     - 5.41 mA
     - 0.344 V
     - 0.372 V
     - 0.48 / 0.79 V
     - 0.41 V
   * - ss
     - 4.50 mA
     - 4.38 mA
     - 0.297 V
     - 0.322 V
     - 0.40 / 0.68 V
     - 0.45 V
   * - hv_cold
     - 6.01 mA
     - 5.81 mA
     - 0.372 V
     - 0.403 V
     - 0.54 / 0.85 V
     - 0.39 V
   * - hv_hot
     - 5.06 mA
     - 4.92 mA
     - 0.310 V
     - 0.337 V
     - 0.39 / 0.67 V
     - 0.44 V
   * - ff
     - 6.11 mA
     - 5.91 mA
     - 0.347 V
     - 0.375 V
     - 0.53 / 0.85 V
     - 0.41 V

The latch VBE column is read at the end of the master's first long track
phase. That phase begins at t = 0 from the DC operating point, not after a
latch phase, so its figures describe a track phase from the DC start. The
``latch_vbe`` sign-off bench latches the master for 0.5 ns before its track
phase (see Sign-off benches).

The VCC current limit of 6 mA applies at tt and ss. At hv_cold and ff, where
no limit applies, the cell draws 6.0 mA and 6.1 mA.

Largest VCE in sign-off
-----------------------

Sign-off holds the largest VCE to 1.6 V on the extracted netlist with two
ngspice decks, ``bench/vce_ms.sp`` and ``bench/vce_ref.sp``. Both are written
from ``zi::cmp_intent`` by ``python3 bench/vce_deck.py``, so every npn13G2 of
the intent is probed, and you should rerun the generator rather than edit a
deck. The decks take VCC from the corner parameter ``vcc`` and set every level
relative to it. The master tracks for 0.5 ns from the operating point, which
is already the settled state of a long master track phase. The slave then
tracks for 2 ns, and 6 periods of 140 ps with the alternating 10 mV input
follow. The slave's phase keeps 2 ns because at 125 °C the slave tail's VCE at
the next edge still grows with its length. The zi_cmp_ms deck holds three
instances with IBK at 0, 5 and 10 uA (I1 = 0, 50 and 100 uA). VCE of each
device is the difference of its collector and emitter nets, and its maximum
is taken over the run after the first 100 ps.

The figures of ``signoff run signoff/zi_lib.toml`` (volts):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Point
     - zi_cmp_ms vce_max
     - zi_cmp_ref vce_max
   * - tt
     - 1.492
     - 1.489
   * - ss
     - 1.404
     - 1.401
   * - tt, 3.465 V, −40 °C
     - 1.550
     - 1.547
   * - tt, 3.465 V, 125 °C
     - 1.483
     - 1.478
   * - ss, 3.465 V, −40 °C
     - 1.561
     - 1.557
   * - ss, 3.465 V, 125 °C
     - 1.478
     - 1.470

The smallest margin is 39 mV, in the steering group of zi_cmp_ms with slow
HBT and resistor models at 3.465 V and −40 °C.

Sign-off benches
----------------

Sign-off measures the comparator on the netlist that ``signoff extract``
writes, at tt and ss. The plain decks are written from ``zi::cmp_intent`` by
``python3 bench/char_deck.py``, so their port lists follow the intent, and you
should rerun the generator rather than edit a deck. The searches are commands
of ``bench/char_search.py``, which include the header and netlist that sign-off
hands over and run each ngspice run in the bench's own folder. Every clocked
bench runs at 140 ps with edges of 35 ps, QP and QN each drive 8 fF, and the
master outputs start equal (see Held decision).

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
       QN low, over I1 = 0, 50 and 100 uA. ``master_swing`` is the least
       op_m − on_m while the master holds either decision.
   * - ``clocked``
     - ``bench/clocked.sp``
     - Alternating 10 mV input for 19 periods at I1 = 100 uA, with a largest
       step of 2.8 ps. ``current`` is the mean VCC current in mA with IBT and
       IBK drawn from the cell's own VCC source, over 16 periods after 3.
       ``delay`` runs from the falling CKP crossing (CKP = CKN) to the QP − QN
       crossing of decision 4 (rising) and decision 5 (falling), and is the
       larger of the two in ps.
   * - ``sense``
     - ``bench/sense.sp``
     - Inputs + − + + − − +, decisions 2 to 6 judged as in the rate bench.
       ``sense`` is 1 when every decision carries its input's sign by at least
       100 mV, else 0.
   * - ``latch_vbe``
     - ``bench/latch_vbe.sp``
     - The master latches for 0.5 ns, then tracks +10 mV for 3 ns at
       I1 = 100 uA, with a largest step of 2 ps. ``vbe_latch_i100`` is the
       higher master output less node L, read 50 ps before the end.
   * - ``max_rate``
     - ``python3 bench/char_search.py max_rate``
     - The rate run of the keep-alive study at I1 = 100 uA, with a largest
       step of a fiftieth of the period. The search bisects 15 periods, so it
       takes exactly 4 runs: 26 to 54 ps in 2 ps steps at tt, and 42 to 54 ps,
       55.5 ps and 58 to 70 ps at ss. The first run is at the row's limit
       (40 ps at tt, 55.5 ps at ss). ``max_rate`` is the inverse of the
       shortest passing period, in GHz. A search that ends at either end of
       its list stops the bench with an error.
   * - ``offset``
     - ``python3 bench/char_search.py offset``
     - Three periods of a ±10 mV prior decision, then the tested input, judged
       one period later. Six instances (I1 = 0, 50 and 100 uA, each prior
       sign) are searched together over 63 inputs from −3.1 mV to 3.1 mV in
       0.1 mV steps, so the search takes exactly 6 runs. The threshold is the
       midpoint between the last input that decides − and the first that
       decides +. ``offset`` is the larger shift at I1 = 100 uA against
       I1 = 0 over both prior signs, in mV. A threshold outside the list stops
       the bench with an error.
   * - ``rate_test``
     - ``python3 bench/char_search.py rate_test``
     - One rate run at I1 = 100 uA at 34 ps (tt) or 48 ps (ss), the shortest
       passing periods of the keep-alive study. ``rate_test`` is 1 when all
       64 decisions are right.
   * - ``wiring``
     - ``python3 bench/wiring.py figures --cell zi_cmp_ms``
     - The wiring budget of the extracted netlist, once for every corner.

The swing bench drives 100 mV because the bench measures levels, so a
decision error would hide the swing. The decks of zi_cmp_ref
(``swing_ref`` and ``clocked_ref``) have no rows and are run for the study.

Second drawing against the first
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are those of ``signoff run signoff/zi_lib.toml`` on the
extracted netlists of each drawing. The ``gate`` rows take ``gate_max`` from
the VCE deck, which reads every thin-oxide gate of the output stage.

.. list-table::
   :header-rows: 1
   :widths: 18 22 15 15 15 15

   * - Row
     - Limit
     - second drawing, tt
     - second drawing, ss
     - first drawing, tt
     - first drawing, ss
   * - swing
     - at least 0.25 V
     - 0.332 V
     - 0.289 V
     - 0.303 V
     - 0.270 V
   * - master_swing
     - at least 0.25 V
     - 0.357 V
     - 0.310 V
     -
     -
   * - current
     - at most 6 mA
     - 5.55 mA
     - 4.47 mA
     - 4.90 mA
     - 3.96 mA
   * - delay
     - at most 15 ps, tt only
     - 9.65 ps
     - (15.9 ps)
     - 15.6 ps
     - (26.5 ps)
   * - max_rate, max_rate_ss
     - at least 25 GHz at tt, 18 GHz at ss
     - 29.4 GHz
     - 20.8 GHz
     - 13.2 GHz
     - 9.6 GHz
   * - offset
     - at most 1 mV
     - 0.2 mV
     - 0.2 mV
     - 4.2 mV
     - 5.6 mV
   * - sense, rate_test
     - 1
     - 1
     - 1
     - 1
     - 1
   * - latch_vbe
     - at least 0.65 V
     - 0.780 V
     - 0.676 V
     - 0.787 V
     - 0.683 V
   * - vce
     - below 1.6 V
     - 1.492 V
     - 1.404 V
     - 1.485 V
     - 1.395 V
   * - vce_high_vcc, at 3.465 V
     - below 1.6 V
     - 1.550 V (−40 °C)
     - 1.561 V (−40 °C)
     - 1.544 V
     - 1.557 V
   * - gate
     - at most 1.32 V
     - 1.210 V
     - 1.089 V
     - 1.21 V
     - 1.09 V
   * - gate_high_vcc, at 3.465 V
     - at most 1.32 V
     - 1.212 V (−40 °C)
     - 1.100 V (−40 °C)
     - 1.212 V
     - 1.101 V
   * - wiring
     - at most 1
     - 1.52
     -
     - 8.76
     -

The master swing of the sign-off deck at I1 = 100 uA (0.375 V at tt and
0.325 V at ss) agrees within 1 % with the settled op_m − on_m of the
operating-point bench on the schematic with the wiring budget (0.372 V and
0.322 V), a second simulation with its own stimulus and reading.

The fault that swaps INP and INN gives a sense of 0 at both corners, and the
fault that opens RK fails ``latch_vbe``. The wiring rows of both cells and the
rate-test fault are listed in ``signoff/pending``.

I1 sweep
~~~~~~~~

Made by the sign-off decks (swing and offset, every I1 in one deck) and by
``python3 bench/study.py delay --extracted build/extracted --rl 210`` for the
delay, on the extracted netlists:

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
     - 0.332 V
     - 0.339 V
     - 0.348 V
     -
   * - tt
     - delay
     - 10.6 ps
     - 10.2 ps
     - 9.7 ps
     - 10.5 ps
   * - tt
     - maximum rate
     - 29.4 GHz
     - 29.4 GHz
     - 29.4 GHz
     - 31.3 GHz
   * - tt
     - induced offset
     - reference
     - 0.1 mV
     - 0.2 mV
     - no I1
   * - ss
     - swing
     - 0.289 V
     - 0.295 V
     - 0.304 V
     -
   * - ss
     - delay
     - 16.7 ps
     - 16.4 ps
     - 15.9 ps
     - 16.6 ps
   * - ss
     - maximum rate
     - 20.8 GHz
     - 20.8 GHz
     - 20.8 GHz
     - 20.8 GHz
   * - ss
     - induced offset
     - reference
     - 0.1 mV
     - 0.2 mV
     - no I1

The thresholds behind the induced offset (mV, input at which the decision
turns to +) sit about 1 mV on either side of zero, lower after a + decision
than after a − decision, and I1 moves both by less than 0.2 mV. The first
drawing's thresholds at I1 = 0 were −7.3 and −4.9 mV at tt (run not
recorded).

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
     - −0.75
     - 1.25
     - −0.85
     - 1.25
     - −0.95
     - 1.15
   * - ss
     - −0.35
     - 1.15
     - −0.45
     - 1.05
     - −0.55
     - 0.95

CMOS output stage
-----------------

``zi::cmp_output`` adds the output stage to both cells (Comparator guide,
section CMOS output stage). Its devices are listed below. Each shift resistor
is drawn as four segments beside the slave follower. The shift sink is set for
0.3 mA but runs below that, so the shift (QP less xp_o in the table under
Levels) is 1.15 V at tt and 1.01 V at ss on the first drawing's circuit.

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

The tables below ran on the first drawing's circuit (1 mA tails, 350 Ω loads,
followers at 0.9 mA and 0.5 mA), which drove the same output stage. At the
drawn point ``python3 bench/outstage.py op --corner tt ss --variant 100``
gives a largest VCE of 1.488 V at tt and 1.404 V at ss, Q at 1.200 V and 0 V
at tt (1.079 V and 0 V at ss), QP between 2.452 V and 2.106 V at tt, and a
VDD current of 192 uA at tt and 182 uA at ss with Q toggling. The start-up
and Q-rate runs were not repeated at the drawn point.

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

Every gate that was simulated stays at or below VDD, and the clamp holds yp_o
and yn_o 17 mV to 19 mV below VDD with the bias off. Six bias starts did not
run: at tt and ss, every case except the 1 us ramp with IBT open stalled in
ngspice within 0.1 ms of the bias start (timestep below 1e-18 s in Q1M or
QTM), so the table has no figure for the bias start there.

Note that with the bias off the shifted nodes xp_o and xn_o rise to about
VCC − 1.2 V, and QOCP and QOCN then see a VCE of 1.92 V to 2.30 V while
their sinks are off. The 1.6 V VCE limit is therefore not held while IBT is
open or the bias has not started, and this run does not judge it. Fed by
zi_cmp_bias, which starts while VCC rises, every npn13G2 of zi_cmp_ms stays
below 1.6 V during both ramps (row ``vce_ramp``, Bias cell guide, section
Start-up).

Q rate and delay
~~~~~~~~~~~~~~~~

The delay is measured from the CKP falling crossing (CKP equal to CKN) to Q
crossing VDD/2, at a 2 ns clock with edges of a quarter period, averaged
over three rising and two falling crossings of Q. The rate search bisects a fixed list
of 63 periods from 20 ps to 1.26 ns in 20 ps steps, so each search takes
exactly 6 runs. The list spans periods from below the core's own limit to several
times the Q delay. The input is 10 mV differential and changes sign every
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

The VCE decks also print ``gate_max``, the highest voltage on any thin-oxide
gate node of the output stage of zi_cmp_ms over the run after the first
100 ps. The rows ``gate`` and ``gate_high_vcc`` hold it at most 1.32 V at tt
and ss, and again at VCC = 3.465 V at −40 °C and 125 °C. From
``signoff run signoff/zi_lib.toml`` (volts):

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
     - 1.089
     - 1.32
   * - tt, 3.465 V, −40 °C
     - 1.212
     - 1.32
   * - tt, 3.465 V, 125 °C
     - 1.205
     - 1.32
   * - ss, 3.465 V, −40 °C
     - 1.100
     - 1.32
   * - ss, 3.465 V, 125 °C
     - 1.099
     - 1.32

The maximum lies up to 21 mV above VDD. The sign-off corners stop at
VDD = 1.2 V, so the row does not cover ff, where VDD itself is 1.32 V.

Running the benches
-------------------

Every bench is a Python script that writes its ngspice decks, runs each in
its own folder under ``build/study/`` (or the folder that ``--runs`` names)
with one ngspice thread, and keeps at most three runs going at a time
(``--jobs`` sets another count). ngspice needs ``PDK_ROOT`` (default
``/opt/pdk``). A missing or garbled ngspice output or extracted netlist stops
the bench with an error, and ``--extracted`` refuses a netlist whose devices
and sizes differ from ``zi::cmp_intent`` at the RL given. The search and
judging rules live in ``bench/rate.py``, the wiring sums and budget in
``bench/wiring.py`` and the VCE decks in ``bench/vce_deck.py``. They are
tested by ``python3 -m pytest tests/test_rate.py tests/test_wiring.py
tests/test_wiring_budget.py tests/test_vce.py tests/test_char.py
tests/test_study.py``. ``bench/outstage.py`` keeps at most two runs going,
and its rules are tested by ``python3 -m pytest tests/test_outstage.py``.

.. list-table::
   :header-rows: 1
   :widths: 55 15 30

   * - Command
     - ngspice runs
     - Time on this machine
   * - ``python3 bench/study.py rate --rl 210 --wiring budget --variant 0 50 100 ref``
     - 48
     - 2.5 minutes
   * - ``python3 bench/study.py rate --extracted build/extracted --rl 210 --variant 0 50 100 ref``
     - 48
     - 7.5 minutes
   * - ``python3 bench/study.py op --rl 210 --wiring budget``
     - 20
     - 20 seconds
   * - ``python3 bench/study.py delay --extracted build/extracted --rl 210``
     - 8
     - 20 seconds
   * - ``python3 bench/wiring.py budget build/extracted/zi_cmp_ms.spice``
     - none
     - under 1 second
   * - ``python3 bench/outstage.py op --corner tt ss``
     - 2
     - 1 minute
   * - ``python3 bench/hand.py run``
     - 24
     - 6.5 minutes
   * - ``python3 bench/metastable.py run``
     - 432
     - 27 minutes, three runs at a time beside other work

``bench/hand.py`` and ``bench/metastable.py`` keep their runs under
``build/hand/`` and ``build/metastable/``. Their rules are tested by
``python3 -m pytest tests/test_hand.py tests/test_metastable.py``.

Hand calculations
-----------------

The master stage of zi_cmp_ms spends part of each latch phase charging node L
(l_m), the joined emitters of the latch pair Q7 and Q8, before the pair can
regenerate. It spends part of each track phase undoing the previous decision
at its outputs op_m and on_m. A 16-GHz Ultra-High-Speed Si-SiGe HBT Comparator
(Section II) estimates the first as t_charge with equations (1), (2) and (5)
and the second as t_rec with equation (4). This section sets those estimates,
and a corrected t_charge, beside ngspice runs on the extracted netlists of
zi_cmp_ms (I1 = 0, 50 and 100 uA, set through IBK as the generator's intent
maps it) and zi_cmp_ref, at tt and ss.

Model values
~~~~~~~~~~~~

Every device value comes from the kit's model card of npn13G2 at Nx = 1
(``sg13g2_hbt_mod.lib``, subcircuit npn13G2, model npn13G2_NX_vbic), with the
vbic_* factors of section hbt_typ (tt) or hbt_wcs (ss) of ``cornerHBT.lib``.
The parameter expressions are evaluated with Nx = 1, the corner factors and
the corner temperature, which TF uses. IS, PE, CJE, PC, CJC, CJEP, PS, CJCP,
RE and RBI are then moved from TNOM (27 °C) to the corner temperature with
VBIC's own temperature equations (XIS, EA, EAIE, EAIC, EAIS, XRE, XRB of the
same card). Self-heating is left out, so every device is taken at 25 °C (tt)
or 125 °C (ss). Values are in F, V, s, Ω and A. Made by ``python3
bench/hand.py model``:

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 60

   * - Parameter
     - tt
     - ss
     - Expression
   * - CJE
     - 2.178e-15
     - 2.575e-15
     - ``8.418E-15*(Nx*0.25)**0.975*vbic_cje``
   * - PE
     - 0.9214
     - 0.8465
     - ``0.92``
   * - ME
     - 0.12
     - 0.12
     - ``0.12``
   * - FC
     - 0.8
     - 0.8
     - ``0.80``
   * - CBEO
     - 2.071e-16
     - 2.071e-16
     - ``8.00E-16*(Nx*0.25)**0.975``
   * - TF
     - 2.07e-13
     - 2.814e-13
     - ``2.08E-13*vbic_tf*((temper+273)/300)**0.7``
   * - RE
     - 28.6
     - 32.17
     - ``7.13E+00*(4/Nx)**1*vbic_re``
   * - IS
     - 9.051e-18
     - 3.264e-13
     - ``4.81E-17*(Nx*0.25)*vbic_is``
   * - NF
     - 1.018
     - 1.018
     - ``1.018``
   * - IKF
     - 0.00225
     - 0.00225
     - ``0.009*(Nx*0.25)``
   * - RBI
     - 81.61
     - 118.6
     - ``2.20E+01*(4/Nx)**0.95*vbic_rbx``
   * - CJC
     - 3.822e-16
     - 4.578e-16
     - ``1.53E-15*(Nx*0.25)*vbic_cjc``
   * - CJEP
     - 8.892e-16
     - 1.065e-15
     - ``3.56E-15*(Nx*0.25)*vbic_cjc``
   * - CBCO
     - 5.9e-16
     - 5.9e-16
     - ``2.36E-15*(Nx*0.25)``
   * - CJCP
     - 1.501e-15
     - 1.988e-15
     - ``4.56E-15*(Nx*0.25)**0.8*vbic_cjcp``

The corner factors are vbic_cje 1.17, vbic_tf 1.11, vbic_re 1.27, vbic_is 0.74,
vbic_rbx 1.12, vbic_cjc 1.13 and vbic_cjcp 1.11 at ss, and 1 at tt.

``python3 bench/hand.py check`` holds these values to ngspice's own operating
point of one npn13G2 (Nx = 1, self-heating off, 1 mA). Cbe by hand is within
1.7 % of ngspice at tt and 0.4 % at ss, and Cbc agrees exactly. The internal
VBE by hand is 2.6 mV (tt) and 15 mV (ss) lower than ngspice's, which is small
beside the steps below.

Charging time
~~~~~~~~~~~~~

Estimates
^^^^^^^^^

The paper's estimate is equation (5), t_charge = Cbe · ΔVBE / (I_bias / 2),
with Cbe of one latch device at I_bias / 2 and I_bias = 2 mA, the generator's
``-ibias``. Cbe is the depletion capacitance at that bias plus CBEO and
TF · gm, with gm reduced by IKF. At I1 = 0 and in zi_cmp_ref, ΔVBE is
equation (1), VT · ln(I_bias / IS), which gives 0.849 V at tt and 0.773 V at
ss. At I1 = 50 and 100 uA, ΔVBE is VT · ln(I_bias / I1), the difference of the
diode law at I_bias / 2 and I1 / 2 (0.095 V and 0.077 V at tt).

The corrected estimate is t_charge = C_L · ΔVBE / I. C_L is the whole
capacitance on node L: both Cbe at the latch operating point (the measured
current shared by the pair), the base-collector and collector-substrate
capacitance of every device whose collector is on node L (Q4 and Q6, and QK3
in zi_cmp_ms), and the sum of every capacitor on l_m in the extracted
netlist. ΔVBE runs from the latch VBE at the start of the falling CKP edge to
50 mV below its final value, so it ends where the measurement ends. I is the
current that the cell delivers into node L at the start of the edge, the tail
current (QT's collector) plus the keep-alive current (QK3's collector). Both
are measured in the same run. The tail delivers 1.70 mA at tt and 1.38 mA at
ss after a long track phase, not the 2 mA of ``-ibias``, because the tail
mirror runs below its setting (Comparator guide, section Bias). The design
review of the architecture (DR-12) asks for this estimate because equation (1)
overstates the step of node L and equation (2) counts only Cbe.

Capacitance on node L of the long-track runs, in fF. Made by ``python3
bench/hand.py run``:

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 16 12 12 16

   * - Corner
     - Cell
     - Both Cbe
     - Collectors on L
     - Wiring
     - Total
     - Cbe of eq. (5)
   * - tt
     - I1 = 0 uA
     - 16.65
     - 8.55
     - 4.85
     - 30.06
     - 9.11
   * - tt
     - I1 = 50 uA
     - 16.83
     - 8.55
     - 4.85
     - 30.24
     - 9.11
   * - tt
     - I1 = 100 uA
     - 17.11
     - 8.56
     - 4.85
     - 30.51
     - 9.11
   * - tt
     - zi_cmp_ref
     - 16.65
     - 5.70
     - 4.02
     - 26.37
     - 9.11
   * - ss
     - I1 = 0 uA
     - 16.02
     - 9.73
     - 4.85
     - 30.61
     - 9.71
   * - ss
     - I1 = 50 uA
     - 16.16
     - 9.73
     - 4.85
     - 30.75
     - 9.71
   * - ss
     - I1 = 100 uA
     - 16.39
     - 9.74
     - 4.85
     - 30.98
     - 9.71
   * - ss
     - zi_cmp_ref
     - 16.02
     - 6.49
     - 4.02
     - 26.52
     - 9.71

The Cbc of each collector device is taken at VBC = 0 V. MC is 0.12, so a
bias of ±0.45 V changes it by less than 22 %, about 0.4 fF on each device.

Measurement
^^^^^^^^^^^

Each run drives the extracted netlist with the sign-off header of its corner,
10 mV of input and 8 fF on QP and QN. t_charge runs from the falling CKP
crossing (CKP = CKN) until the latch VBE, the higher of op_m and on_m less
l_m, stays within 50 mV of its value at the end of the latch phase. The VBE
must then stay in that band for at least 5 ps before the end, else the run
fails. Three sequences are run for each cell and corner:

* 3 ns track: track +10 mV for 0.3 ns, latch for 0.5 ns, track −10 mV for
  3 ns, latch for 0.5 ns, with 35 ps clock edges. t_charge is read at the
  last falling edge.
* 140 ps clock: the alternating 10 mV input of the rate bench at 140 ps, with
  the master outputs balanced at t = 0. The slowest of periods 3 to 6 is
  given.
* 40 ps clock (tt) or 56 ps clock (ss), as the 140 ps run. The master does not
  decide at 40 ps at ss, so that corner runs at 56 ps.

The clock edges are a quarter period in the clocked runs (35 ps, 10 ps and
14 ps).

Results
^^^^^^^

Made by ``python3 bench/hand.py run``. The paper column is equations (1)
and (2) at I1 = 0 and in zi_cmp_ref, and equation (5) at 50 and 100 uA. The
ratio is ngspice over the corrected estimate, and the last column says whether
it lies within a factor of 1.5.

.. list-table::
   :header-rows: 1
   :widths: 6 12 12 8 8 8 7 8 8 8 7 7

   * - Corner
     - Cell
     - Run
     - VBE start (V)
     - VBE final (V)
     - C on L (fF)
     - I (mA)
     - Paper (ps)
     - Corrected (ps)
     - ngspice (ps)
     - Ratio
     - Within 1.5
   * - tt
     - I1 = 0 uA
     - 3 ns track
     - 0.612
     - 0.928
     - 30.1
     - 1.70
     - 7.73
     - 4.70
     - 4.56
     - 0.97
     - yes
   * - tt
     - I1 = 0 uA
     - 140 ps clock
     - 0.711
     - 0.925
     - 29.4
     - 1.58
     - 7.73
     - 3.06
     - 3.95
     - 1.29
     - yes
   * - tt
     - I1 = 0 uA
     - 40 ps clock
     - 0.684
     - 0.938
     - 29.1
     - 1.53
     - 7.73
     - 3.90
     - 3.57
     - 0.92
     - yes
   * - tt
     - I1 = 50 uA
     - 3 ns track
     - 0.758
     - 0.930
     - 30.2
     - 1.74
     - 0.86
     - 2.12
     - 3.30
     - 1.56
     - no
   * - tt
     - I1 = 50 uA
     - 140 ps clock
     - 0.747
     - 0.927
     - 29.6
     - 1.61
     - 0.86
     - 2.40
     - 3.50
     - 1.46
     - yes
   * - tt
     - I1 = 50 uA
     - 40 ps clock
     - 0.701
     - 0.939
     - 29.3
     - 1.56
     - 0.86
     - 3.53
     - 3.36
     - 0.95
     - yes
   * - tt
     - I1 = 100 uA
     - 3 ns track
     - 0.785
     - 0.932
     - 30.5
     - 1.79
     - 0.70
     - 1.66
     - 2.85
     - 1.72
     - no
   * - tt
     - I1 = 100 uA
     - 140 ps clock
     - 0.774
     - 0.930
     - 29.8
     - 1.65
     - 0.70
     - 1.89
     - 3.01
     - 1.59
     - no
   * - tt
     - I1 = 100 uA
     - 40 ps clock
     - 0.728
     - 0.939
     - 29.6
     - 1.61
     - 0.70
     - 2.97
     - 3.09
     - 1.04
     - yes
   * - tt
     - zi_cmp_ref
     - 3 ns track
     - 0.606
     - 0.929
     - 26.4
     - 1.70
     - 7.73
     - 4.23
     - 4.08
     - 0.97
     - yes
   * - tt
     - zi_cmp_ref
     - 140 ps clock
     - 0.707
     - 0.925
     - 25.7
     - 1.57
     - 7.73
     - 2.74
     - 3.56
     - 1.30
     - yes
   * - tt
     - zi_cmp_ref
     - 40 ps clock
     - 0.685
     - 0.934
     - 25.4
     - 1.52
     - 7.73
     - 3.32
     - 2.98
     - 0.90
     - yes
   * - ss
     - I1 = 0 uA
     - 3 ns track
     - 0.468
     - 0.853
     - 30.6
     - 1.38
     - 7.51
     - 7.42
     - 7.80
     - 1.05
     - yes
   * - ss
     - I1 = 0 uA
     - 140 ps clock
     - 0.610
     - 0.852
     - 30.0
     - 1.28
     - 7.51
     - 4.50
     - 7.36
     - 1.64
     - no
   * - ss
     - I1 = 0 uA
     - 56 ps clock
     - 0.616
     - 0.862
     - 30.0
     - 1.26
     - 7.51
     - 4.65
     - 6.47
     - 1.39
     - yes
   * - ss
     - I1 = 50 uA
     - 3 ns track
     - 0.644
     - 0.855
     - 30.7
     - 1.40
     - 1.23
     - 3.52
     - 6.13
     - 1.74
     - no
   * - ss
     - I1 = 50 uA
     - 140 ps clock
     - 0.641
     - 0.854
     - 30.2
     - 1.30
     - 1.23
     - 3.78
     - 6.91
     - 1.83
     - no
   * - ss
     - I1 = 50 uA
     - 56 ps clock
     - 0.631
     - 0.867
     - 30.1
     - 1.29
     - 1.23
     - 4.33
     - 7.02
     - 1.62
     - no
   * - ss
     - I1 = 100 uA
     - 3 ns track
     - 0.680
     - 0.857
     - 31.0
     - 1.44
     - 1.00
     - 2.73
     - 5.58
     - 2.05
     - no
   * - ss
     - I1 = 100 uA
     - 140 ps clock
     - 0.672
     - 0.856
     - 30.4
     - 1.34
     - 1.00
     - 3.04
     - 6.30
     - 2.07
     - no
   * - ss
     - I1 = 100 uA
     - 56 ps clock
     - 0.651
     - 0.870
     - 30.3
     - 1.32
     - 1.00
     - 3.88
     - 7.16
     - 1.84
     - no
   * - ss
     - zi_cmp_ref
     - 3 ns track
     - 0.461
     - 0.854
     - 26.5
     - 1.38
     - 7.51
     - 6.59
     - 6.92
     - 1.05
     - yes
   * - ss
     - zi_cmp_ref
     - 140 ps clock
     - 0.604
     - 0.852
     - 25.9
     - 1.28
     - 7.51
     - 4.02
     - 6.64
     - 1.65
     - no
   * - ss
     - zi_cmp_ref
     - 56 ps clock
     - 0.611
     - 0.862
     - 25.8
     - 1.26
     - 7.51
     - 4.15
     - 5.56
     - 1.34
     - yes

Equation (5) as written is 3.8 to 4.4 times too small at tt and 5.0 to 7.2
times too small at ss for I1 = 50 and 100 uA, because it counts one Cbe at
2 mA against a step of only 77 to 127 mV. At I1 = 0, equation (1) takes a
step of 0.85 V where the cell leaves 0.32 V after 3 ns of track, and a single
Cbe where node L carries 30 fF, so the two errors partly cancel and the paper's
value is 1.7 times the measured one at tt.

The corrected estimate agrees within a factor of 1.5 at 13 of the 24 points:
every tt point at I1 = 0 and in zi_cmp_ref (0.90 to 1.30), the long-track and
56 ps points at ss for the same two (1.05 to 1.39), I1 = 50 uA at tt at
140 ps and 40 ps, and I1 = 100 uA at tt at 40 ps. It misses at the other 11,
for two reasons:

* Clock handover. The tail current reaches node L only while the steering
  pair switches, which takes several picoseconds with 35 ps edges. In the
  long-track run at tt with I1 = 100 uA, 0.61 mA of the 1.79 mA flows into
  node L at the CKP crossing, and the full current arrives about 4.5 ps
  later. The corrected charging lasts 1.66 ps there, so most of the 2.85 ps
  measured is the handover. At tt the misses are the points with a small
  step (I1 = 50 and 100 uA) and 35 ps edges. With 10 ps edges (40 ps clock)
  the same cell gives a ratio of 1.04.
* Approach at ss. Once both latch devices share the current, their VBE lies
  only about 40 mV below the final VBE of the decided pair at ss (0.815 V at
  10 ps after the crossing against 0.852 V, 140 ps clock, I1 = 0). The band
  edge is then reached where the pair already takes most of the current and
  regeneration has begun. In that run the VBE rises at about 30 mV/ps until
  16 mV below the band edge and at about 9 mV/ps after it. The handover adds
  to this at ss, where about 0.5 mA of 1.28 mA reaches node L at the
  crossing. Together they decide every ss miss, including I1 = 0 and
  zi_cmp_ref at 140 ps (1.64 and 1.65).

Note that node L does not take the whole VBE step. When the track current
leaves the loads, the master outputs rise by about 0.15 V. After the long
track at tt, node L ends the latch phase 0.15 V below its level at the end of
track at I1 = 0, and 0.02 V above it at I1 = 100 uA.

Recovery time
~~~~~~~~~~~~~

Equation (4) gives t_rec = RL · CL · ln(1 + 1 / tanh(ΔV0 / 2VT)) with
ΔV0 = 10 mV. RL is the master swing at the end of the 0.5 ns latch of the
long-track run divided by the current of the latch pair (209 Ω at tt and
225 Ω at ss, against 210 Ω drawn). CL is the capacitance on op_m for a
differential swing: the extracted wiring with the op_m to on_m coupling
counted twice, the collector of the track steering device, the Cbc of both
latch devices counted twice, the Cbe of Q7 at its track current and the Cbc
of the follower. ngspice measures t_rec from the rising CKP crossing to the
zero crossing of op_m − on_m in the same runs as t_charge, after a decision of
the other sign. The time constant τ is taken from the 75 % and 25 % points of
the decay towards the track level, which is op_m − on_m at the end of the
track phase. Made by ``python3 bench/hand.py run``:

.. list-table::
   :header-rows: 1
   :widths: 6 12 12 6 6 7 7 6 7 7 7 6 6

   * - Corner
     - Cell
     - Run
     - RL (Ω)
     - CL (fF)
     - RL CL (ps)
     - τ ngspice (ps)
     - gm7 RL
     - Track level (mV)
     - Eq. (4) (ps)
     - ngspice (ps)
     - Ratio
     - Within 1.5
   * - tt
     - I1 = 0 uA
     - 3 ns track
     - 209
     - 21.2
     - 4.43
     - 6.37
     - 0.03
     - -29
     - 8.08
     - 16.83
     - 2.08
     - no
   * - tt
     - I1 = 0 uA
     - 140 ps clock
     - 209
     - 21.3
     - 4.45
     - 6.31
     - 0.03
     - -28
     - 8.12
     - 17.14
     - 2.11
     - no
   * - tt
     - I1 = 0 uA
     - 40 ps clock
     - 209
     - 21.3
     - 4.44
     - 4.44
     - 0.00
     - -4
     - 8.10
     - 14.28
     - 1.76
     - no
   * - tt
     - I1 = 50 uA
     - 3 ns track
     - 209
     - 21.5
     - 4.49
     - 6.59
     - 0.14
     - -33
     - 8.19
     - 17.06
     - 2.08
     - no
   * - tt
     - I1 = 50 uA
     - 140 ps clock
     - 209
     - 21.5
     - 4.49
     - 6.47
     - 0.15
     - -30
     - 8.19
     - 17.41
     - 2.13
     - no
   * - tt
     - I1 = 50 uA
     - 40 ps clock
     - 209
     - 21.4
     - 4.47
     - 4.45
     - 0.13
     - -3
     - 8.16
     - 14.44
     - 1.77
     - no
   * - tt
     - I1 = 100 uA
     - 3 ns track
     - 209
     - 21.7
     - 4.54
     - 7.07
     - 0.34
     - -41
     - 8.29
     - 17.61
     - 2.13
     - no
   * - tt
     - I1 = 100 uA
     - 140 ps clock
     - 209
     - 21.7
     - 4.54
     - 6.88
     - 0.35
     - -37
     - 8.28
     - 17.97
     - 2.17
     - no
   * - tt
     - I1 = 100 uA
     - 40 ps clock
     - 209
     - 21.7
     - 4.52
     - 4.45
     - 0.35
     - -2
     - 8.25
     - 14.69
     - 1.78
     - no
   * - tt
     - zi_cmp_ref
     - 3 ns track
     - 209
     - 21.2
     - 4.42
     - 6.38
     - 0.03
     - -29
     - 8.06
     - 16.76
     - 2.08
     - no
   * - tt
     - zi_cmp_ref
     - 140 ps clock
     - 209
     - 21.3
     - 4.44
     - 6.31
     - 0.03
     - -27
     - 8.11
     - 17.08
     - 2.11
     - no
   * - tt
     - zi_cmp_ref
     - 40 ps clock
     - 209
     - 21.2
     - 4.43
     - 4.47
     - 0.00
     - -5
     - 8.09
     - 14.10
     - 1.74
     - no
   * - ss
     - I1 = 0 uA
     - 3 ns track
     - 225
     - 23.3
     - 5.25
     - 8.02
     - 0.02
     - -22
     - 10.85
     - 21.27
     - 1.96
     - no
   * - ss
     - I1 = 0 uA
     - 140 ps clock
     - 225
     - 23.5
     - 5.28
     - 7.99
     - 0.02
     - -22
     - 10.92
     - 21.53
     - 1.97
     - no
   * - ss
     - I1 = 0 uA
     - 56 ps clock
     - 225
     - 23.5
     - 5.28
     - 5.90
     - 0.01
     - -5
     - 10.93
     - 19.41
     - 1.78
     - no
   * - ss
     - I1 = 50 uA
     - 3 ns track
     - 225
     - 23.6
     - 5.32
     - 8.25
     - 0.10
     - -25
     - 11.00
     - 21.66
     - 1.97
     - no
   * - ss
     - I1 = 50 uA
     - 140 ps clock
     - 225
     - 23.6
     - 5.32
     - 8.16
     - 0.11
     - -24
     - 11.00
     - 21.97
     - 2.00
     - no
   * - ss
     - I1 = 50 uA
     - 56 ps clock
     - 225
     - 23.6
     - 5.32
     - 5.95
     - 0.10
     - -4
     - 10.99
     - 19.76
     - 1.80
     - no
   * - ss
     - I1 = 100 uA
     - 3 ns track
     - 225
     - 23.9
     - 5.38
     - 8.73
     - 0.25
     - -29
     - 11.13
     - 22.50
     - 2.02
     - no
   * - ss
     - I1 = 100 uA
     - 140 ps clock
     - 225
     - 23.9
     - 5.38
     - 8.57
     - 0.27
     - -27
     - 11.13
     - 22.83
     - 2.05
     - no
   * - ss
     - I1 = 100 uA
     - 56 ps clock
     - 225
     - 23.9
     - 5.37
     - 6.00
     - 0.26
     - -2
     - 11.11
     - 20.37
     - 1.83
     - no
   * - ss
     - zi_cmp_ref
     - 3 ns track
     - 225
     - 23.3
     - 5.24
     - 8.01
     - 0.01
     - -22
     - 10.83
     - 21.11
     - 1.95
     - no
   * - ss
     - zi_cmp_ref
     - 140 ps clock
     - 225
     - 23.4
     - 5.27
     - 7.95
     - 0.01
     - -22
     - 10.90
     - 21.41
     - 1.96
     - no
   * - ss
     - zi_cmp_ref
     - 56 ps clock
     - 225
     - 23.4
     - 5.27
     - 5.97
     - 0.00
     - -6
     - 10.91
     - 19.09
     - 1.75
     - no

Equation (4) gives about half of the measured t_rec at every point (ratio
1.74 to 2.17), so it does not hold within a factor of 1.5 anywhere. Two
measured effects account for most of the factor in the long-track and 140 ps
runs:

* τ is 6.3 to 7.1 ps at tt and 7.9 to 8.7 ps at ss, 1.4 to 1.6 times
  RL · CL. The hand CL leaves out the follower's Cbe and the load on its
  emitter, which its base passes on at these frequencies. That share was not
  measured apart. The positive feedback of the latch pair during track adds
  to τ as I1 grows (τ rises from 6.4 ps to 7.1 ps at tt from I1 = 0 to
  100 uA, where gm7 · RL is 0.34).
* The track level is −29 to −41 mV at tt and −22 to −29 mV at ss, against the
  −71 mV and −46 mV of I · RL · tanh(ΔV0 / 2VT) that equation (4) assumes,
  so the output needs a longer part of its decay to reach zero (the log term
  is 2.41 at tt and 2.51 at ss, after a long track at I1 = 0, rather than
  1.83). The input pair is degenerated by its own RE (gm · RE of about 0.7
  at 0.85 mA at tt), so it steers less current than the tanh assumes.

In the 40 ps and 56 ps runs the track phase ends before op_m − on_m settles,
so the τ and track level of those rows describe only the part of the decay
that the clock allows.

Running the comparison
~~~~~~~~~~~~~~~~~~~~~~

``python3 bench/hand.py run`` writes one folder per run under
``build/hand/`` and the collected results to ``build/hand/hand.json``. It
runs three ngspice processes at a time, each with one thread, and takes about
6.5 minutes (24 runs, of which the long-track runs take about 70 s each).
``--reuse`` measures again from folders that already hold a clean run of the
same deck, and ``python3 bench/hand.py tables`` prints the tables of this
section from ``hand.json``. ``python3 bench/hand.py model`` prints every
parameter with its expression and corner factors, and ``python3
bench/hand.py check`` compares the card with ngspice at 1 mA.

Metastability
~~~~~~~~~~~~~

When CKP falls, the master's cross-coupled pair (Q7M, Q8M) takes the
imbalance that op_m − on_m holds and grows it exponentially. A decision that
has not grown to a usable level when the slave latches, half a clock period
later, is metastable. A 16-GHz Ultra-High-Speed Si-SiGe HBT Comparator
(Section III.A) gives the number of such states per second as equation (7)::

    M_n = f_s exp(−(A_latch − 1)/τ × (t_s/2 − t_charge))

Here (A_latch − 1)/τ is the regeneration rate of the latch and t_charge is
the time that the latch pair needs to charge its base-emitter junctions after
the clock edge (Sections II.A and II.B of the same paper). This section
measures both on the extracted netlist of zi_cmp_ms, measures the resolution
time against the input overdrive, and compares the rate of equation (7) with
the rate that the measured resolution times give.

Bench
^^^^^

``python3 bench/metastable.py run`` simulates
``build/extracted/zi_cmp_ms.spice`` at tt and ss with I1 = 0, 50 and 100 uA
(IBK 0, 5 and 10 uA). QP and QN each drive 8 fF, and the master outputs are
held equal for the operating point, as in every sign-off bench. Each case
takes one of three starts:

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Start
     - Sequence before the tested latch phase
   * - settled
     - The master tracks the tested input for 200 ps from the operating
       point, then latches once. The latch pair's VBE has settled to its track
       value, which is the track-phase condition that equations (1) and (5)
       of the paper assume. The clock edges last a quarter of the
       specification's period (10 ps at tt, 13.9 ps at ss).
   * - spec
     - Four decisions at +10, −10, +10 and −10 mV at the specification's
       period (40 ps at tt, and 55.5 ps at ss as in the max_rate search), then
       the tested input in the fifth period. The edges last a quarter of the
       period, as in the rate bench.
   * - own
     - As spec, at the cell's shortest passing period (34 ps at tt, 48 ps at
       ss).

The tested latch phase is then held for 250 ps, so that every run decides.
Each case first finds its threshold, the input at which the tested decision
turns from − to +. A bisection over −6.3 mV to +6.3 mV in 0.1 mV steps takes
7 runs, and two straight-line steps through pairs of runs take 4 more, the
second pair 10 uV apart. A step reads op_m − on_m of both runs at the moment
the faster one reaches 20 mV, where both are still proportional to their
distance from the threshold. The overdrive is the input less this threshold,
and the sweep runs 13 overdrives from 1 uV to 10 mV in 1-2-5 steps.

The figures are defined as follows:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Definition
   * - Resolution time
     - From the falling CKP crossing (CKP = CKN) until op_m − on_m reaches
       100 mV in either direction, the least QP − QN that the rate bench
       accepts.
   * - Full swing
     - The magnitude of op_m − on_m at the end of the held latch phase.
   * - (A_latch − 1)/τ
     - Slope of the logarithm of the magnitude of op_m − on_m against time in
       the run at 1 uV overdrive, over the 4 e-folds below a tenth of the full
       swing (about 0.6 mV to 36 mV). The fit is refused when the least
       magnitude after the crossing lies less than 3 times below the window,
       or when the window holds fewer than 8 samples.
   * - k
     - Gain from the input to op_m − on_m at the falling crossing, from the
       last pair of threshold runs.
   * - t_charge
     - From the falling crossing until the fitted exponential equals
       k × 1 uV, the imbalance that the overdrive presents at the crossing.
   * - τ_eff, t0
     - Least-squares fit of resolution time = t0 + τ_eff ln(1 V / overdrive)
       over the 10 overdrives from 1 uV to 1 mV.
   * - A_latch by hand
     - gm × 210 Ω, where gm = I_latch / (2 VT) is that of each device of the
       balanced pair and I_latch = full swing / 210 Ω is the pair's current
       (tail plus I1), which the latched side carries through RL.

Regeneration
^^^^^^^^^^^^

Made by ``python3 bench/metastable.py run``, settled start:

.. list-table::
   :header-rows: 1
   :widths: 9 9 12 12 10 12 18 10

   * - Corner
     - I1
     - Full swing
     - I_latch
     - gm
     - A_latch by hand
     - (A_latch − 1)/τ, 1/ps
     - τ
   * - tt
     - 0 uA
     - 0.374 V
     - 1.78 mA
     - 34.6 mS
     - 7.27
     - 0.314
     - 20.0 ps
   * - tt
     - 50 uA
     - 0.383 V
     - 1.82 mA
     - 35.5 mS
     - 7.45
     - 0.319
     - 20.2 ps
   * - tt
     - 100 uA
     - 0.393 V
     - 1.87 mA
     - 36.4 mS
     - 7.65
     - 0.324
     - 20.5 ps
   * - ss
     - 0 uA
     - 0.325 V
     - 1.55 mA
     - 22.6 mS
     - 4.74
     - 0.174
     - 21.4 ps
   * - ss
     - 50 uA
     - 0.332 V
     - 1.58 mA
     - 23.1 mS
     - 4.85
     - 0.178
     - 21.6 ps
   * - ss
     - 100 uA
     - 0.341 V
     - 1.62 mA
     - 23.7 mS
     - 4.97
     - 0.182
     - 21.9 ps

The hand gain is 7.3 to 7.7 at tt and 4.7 to 5.0 at ss. With it, the measured
rate gives τ = 20 to 22 ps, which as τ = RL C_L is an effective load of 95 to
104 fF on each master output. Note that the hand gain takes the ideal
gm = I/VT of the pair, so C_L here is the load that makes the measured rate
agree with that gm, not a capacitance read from the netlist. I1 adds its
current to the pair's and raises the rate by 3 to 4 %. A fit over 3 or 5
e-folds instead of 4 moves every rate of this section by at most 2.2 %.

Resolution time
^^^^^^^^^^^^^^^

Made by ``python3 bench/metastable.py run`` (threshold, k, regeneration
rate, the fit of the resolution time, and t_charge for every start):

.. list-table::
   :header-rows: 1
   :widths: 8 8 9 12 7 12 11 10 10 10

   * - Corner
     - I1
     - Start
     - Threshold
     - k
     - (A_latch − 1)/τ, 1/ps
     - τ/(A_latch − 1)
     - τ_eff
     - t0
     - t_charge
   * - tt
     - 0 uA
     - settled
     - 1.022 mV
     - 3.22
     - 0.314
     - 3.19 ps
     - 3.19 ps
     - −4.2 ps
     - 6.7 ps
   * - tt
     - 0 uA
     - spec
     - 1.112 mV
     - 2.67
     - 0.301
     - 3.32 ps
     - 3.36 ps
     - −7.3 ps
     - 3.9 ps
   * - tt
     - 0 uA
     - own
     - 3.378 mV
     - 2.55
     - 0.301
     - 3.32 ps
     - 3.36 ps
     - −7.3 ps
     - 3.9 ps
   * - tt
     - 50 uA
     - settled
     - 0.194 mV
     - 3.83
     - 0.319
     - 3.13 ps
     - 3.13 ps
     - −8.8 ps
     - 2.5 ps
   * - tt
     - 50 uA
     - spec
     - 1.192 mV
     - 2.72
     - 0.305
     - 3.28 ps
     - 3.32 ps
     - −7.8 ps
     - 3.4 ps
   * - tt
     - 50 uA
     - own
     - 3.629 mV
     - 2.59
     - 0.305
     - 3.28 ps
     - 3.32 ps
     - −7.6 ps
     - 3.5 ps
   * - tt
     - 100 uA
     - settled
     - 0.106 mV
     - 5.17
     - 0.324
     - 3.09 ps
     - 3.08 ps
     - −10.0 ps
     - 2.1 ps
   * - tt
     - 100 uA
     - spec
     - 1.471 mV
     - 2.92
     - 0.310
     - 3.22 ps
     - 3.27 ps
     - −8.6 ps
     - 2.7 ps
   * - tt
     - 100 uA
     - own
     - 4.163 mV
     - 2.70
     - 0.310
     - 3.22 ps
     - 3.27 ps
     - −8.2 ps
     - 2.9 ps
   * - ss
     - 0 uA
     - settled
     - 1.283 mV
     - 2.31
     - 0.174
     - 5.73 ps
     - 5.73 ps
     - −7.2 ps
     - 10.5 ps
   * - ss
     - 0 uA
     - spec
     - 1.065 mV
     - 2.08
     - 0.166
     - 6.04 ps
     - 6.09 ps
     - −12.6 ps
     - 6.0 ps
   * - ss
     - 0 uA
     - own
     - 2.918 mV
     - 2.05
     - 0.165
     - 6.04 ps
     - 6.10 ps
     - −12.7 ps
     - 5.9 ps
   * - ss
     - 50 uA
     - settled
     - 0.354 mV
     - 2.59
     - 0.178
     - 5.61 ps
     - 5.61 ps
     - −13.5 ps
     - 4.5 ps
   * - ss
     - 50 uA
     - spec
     - 1.239 mV
     - 2.15
     - 0.168
     - 5.94 ps
     - 5.99 ps
     - −13.2 ps
     - 5.3 ps
   * - ss
     - 50 uA
     - own
     - 3.368 mV
     - 2.11
     - 0.168
     - 5.94 ps
     - 6.00 ps
     - −13.2 ps
     - 5.3 ps
   * - ss
     - 100 uA
     - settled
     - 0.218 mV
     - 3.13
     - 0.182
     - 5.51 ps
     - 5.50 ps
     - −15.1 ps
     - 3.6 ps
   * - ss
     - 100 uA
     - spec
     - 1.720 mV
     - 2.32
     - 0.172
     - 5.81 ps
     - 5.87 ps
     - −14.3 ps
     - 4.4 ps
   * - ss
     - 100 uA
     - own
     - 4.334 mV
     - 2.26
     - 0.172
     - 5.81 ps
     - 5.88 ps
     - −14.1 ps
     - 4.5 ps

Over 1 uV to 1 mV the resolution time follows the fit within 0.06 ps at every
point, and τ_eff agrees with the inverse of the measured regeneration rate
within 1.5 %. From 2 mV to 10 mV the points lie up to 0.9 ps above the fit.
There the imbalance at the crossing, k times the overdrive, reaches 5 to 50 mV,
which is no longer small against 2 VT.

The clocked starts regenerate 4 to 6 % more slowly than the settled one, and
their full swing is lower by a similar fraction (0.360 V against 0.374 V at tt
with I1 = 0). Their thresholds lie 1.1 to 4.3 mV above zero, because the master
still holds part of the preceding − decision when it latches. The threshold
grows with I1 and with the clock rate, and it stays below the 10 mV input of
the rate bench.

After a settled track, I1 shortens t_charge from 6.7 ps to 2.1 ps at tt and
from 10.5 ps to 3.6 ps at ss, as Section II.B of the paper describes. At the
clock the track phase is too short for the latch pair's VBE to fall far, and
I1 shortens t_charge only from 3.9 ps to 2.7 ps at tt and from 6.0 ps to
4.4 ps at ss.

Metastable rate
^^^^^^^^^^^^^^^

Equation (7) is evaluated with the regeneration rate and t_charge of the same
start. For the rate from the resolution-time curve, the input is taken as
uniform over ±10 mV about the threshold (the input of the rate bench), and
every input whose resolution time exceeds t_s/2 counts as metastable. That
gives M = f_s V_c / 10 mV, with V_c = exp(−(t_s/2 − t0)/τ_eff) the overdrive
that resolves in exactly t_s/2. The bench measures positive overdrives only,
and negative ones are taken to resolve as fast. The settled columns use the
settled fit at both clocks, with its edges of a quarter of the specification's
period. The last column evaluates the clocked curve over the input range that
equation (7) assumes, ±100 mV / k.

Made by ``python3 bench/metastable.py run``, metastable states per second at
the specification's clock:

.. list-table::
   :header-rows: 1
   :widths: 8 8 10 13 13 13 13 16

   * - Corner
     - I1
     - f_s
     - Settled, equation (7)
     - Settled, curve
     - Clocked, equation (7)
     - Clocked, curve
     - Clocked, curve over equation (7)'s range
   * - tt
     - 0 uA
     - 25.0 GHz
     - 3.9e8
     - 1.3e9
     - 2.0e8
     - 7.4e8
     - 2.0e8
   * - tt
     - 50 uA
     - 25.0 GHz
     - 9.3e7
     - 2.5e8
     - 1.6e8
     - 5.8e8
     - 1.6e8
   * - tt
     - 100 uA
     - 25.0 GHz
     - 7.5e7
     - 1.5e8
     - 1.2e8
     - 4.0e8
     - 1.2e8
   * - ss
     - 0 uA
     - 18.0 GHz
     - 8.9e8
     - 4.0e9
     - 4.9e8
     - 2.4e9
     - 5.0e8
   * - ss
     - 50 uA
     - 18.0 GHz
     - 2.9e8
     - 1.2e9
     - 4.1e8
     - 1.9e9
     - 4.1e8
   * - ss
     - 100 uA
     - 18.0 GHz
     - 2.2e8
     - 7.4e8
     - 3.2e8
     - 1.4e9
     - 3.2e8

At the cell's shortest passing period:

.. list-table::
   :header-rows: 1
   :widths: 8 8 10 13 13 13 13 16

   * - Corner
     - I1
     - f_s
     - Settled, equation (7)
     - Settled, curve
     - Clocked, equation (7)
     - Clocked, curve
     - Clocked, curve over equation (7)'s range
   * - tt
     - 0 uA
     - 29.4 GHz
     - 1.2e9
     - 3.8e9
     - 5.6e8
     - 2.2e9
     - 5.5e8
   * - tt
     - 50 uA
     - 29.4 GHz
     - 2.8e8
     - 7.7e8
     - 4.7e8
     - 1.8e9
     - 4.6e8
   * - tt
     - 100 uA
     - 29.4 GHz
     - 2.3e8
     - 4.6e8
     - 3.7e8
     - 1.3e9
     - 3.6e8
   * - ss
     - 0 uA
     - 20.8 GHz
     - 2.0e9
     - 8.9e9
     - 1.0e9
     - 5.0e9
     - 1.0e9
   * - ss
     - 50 uA
     - 20.8 GHz
     - 6.5e8
     - 2.6e9
     - 8.9e8
     - 4.2e9
     - 8.9e8
   * - ss
     - 100 uA
     - 20.8 GHz
     - 5.1e8
     - 1.7e9
     - 7.3e8
     - 3.2e9
     - 7.2e8

For the same start, equation (7) and the curve differ only in the input range
that they assume. Equation (7) takes the initial imbalance as uniform between
zero and the resolution level, which is an input range of ±100 mV / k, or
±19 mV to ±49 mV here. Over that range the curve agrees with equation (7)
within 3 % at the clocked starts (last column) and within 5 % at the settled
start, so equation (7) with the measured rate and t_charge describes this
latch. Over ±10 mV the curve gives 2 to 5 times as many metastable states.

At 25 GHz (tt) and 18 GHz (ss), 0.5 % to 13 % of decisions at the clocked
start have not reached 100 mV when the slave latches, and at the cell's
shortest period up to 24 % at ss. These figures count the master only. The
slave regenerates further before QP and QN are read, and the bench does not
measure how many decisions reach QP and QN in error. I1 = 100 uA lowers the
rate against I1 = 0 by 1.4 to 1.9 times at the clocked starts, and by 4 to
8.5 times after a settled track, where t_charge is longest.

Running the bench
^^^^^^^^^^^^^^^^^

``python3 bench/metastable.py run`` runs 18 cases of 24 ngspice runs, 432 in
all, three at a time with one thread each. It took 27 minutes on this
machine, which other benches shared at the time. It writes the run folders
and ``metastable.json`` into ``build/metastable/``. You can print the tables
of this section from that file with ``python3 bench/metastable.py tables
--rst``. With ``--reuse``, a run folder that holds a passed run of the same
deck is read instead of run again. A threshold outside the bisection list, a
decision of the wrong sign, a regeneration window that is too short or too
close to the initial imbalance, and a missing or garbled ngspice output stop
the bench with an error. The fits and checks are tested by ``python3 -m
pytest tests/test_metastable.py``.

Subsampling bench
-----------------

The subsampling bench clocks zi_cmp_ms with a sine input slightly above the
clock rate, as in the measurement of A 16-GHz Ultra-High-Speed Si-SiGe HBT
Comparator (Section IV). Each decision is judged against the sign of the input
at its own sampling instant, so the bench holds the comparator to the same
input phase at every rate, and swapped inputs fail every decision away from
the zero crossings. The bench runs in sign-off as two benches on the
extracted netlist at I1 = 100 uA, once at each corner: ``subsample``
(``python3 bench/subsample.py subsample --clock spec``) at the
specification's clock and ``subsample_second`` (``--clock second``) at a
second, slower clock. The swapped-input fault then reruns the second alone.

Stimulus
~~~~~~~~

Each bench runs one deck per corner with one instance of zi_cmp_ms. The cell decides down to
34 ps at tt and 48 ps at ss (29.4 and 20.8 GHz). The second clock lies 32 %
(tt) and 28 % (ss) below those rates, so its row passes with margin and a
fault has a passing row to break.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - Specification clock
     - Input f_in
     - Second clock
     - Input f_in
   * - tt
     - 25 GHz (40 ps)
     - 25.391 GHz
     - 20 GHz (50 ps)
     - 20.313 GHz
   * - ss
     - 18.02 GHz (55.5 ps)
     - 18.300 GHz
     - 15.04 GHz (66.5 ps)
     - 15.273 GHz

The input frequency is f_in = f_clk + f_clk/64, so the sampled input traces a
beat of exactly 64 decisions. INP and INN carry a sine of 20 mV differential
peak (10 mV on each pin) around the common mode of ``signoff/zi_lib.toml``
(VCC − 1.25 V). CKP and CKN switch between the clock levels of the same file,
with edges of a quarter period. At ss the specification's 18 GHz is run as
55.5 ps, because ngspice stops with a timestep too small at 55.5556 ps, as in
the max_rate bench. The second clock at ss is 66.5 ps for the same reason,
because the deck of its own stopped at 66.6667 ps.

At t = 0 CKP is high and the input is at zero, so the operating point has the
master tracking and needs no initial condition. The first falling edge of CKP
comes a quarter period later than in the rate bench, which places the first
judged decisions near a peak of the beat. When the first decisions fell on a
zero crossing, the start left decisions that the second beat period did not
repeat. Decisions 0 and 1 are not judged, and decisions 2 to 129 are, which is
two beat periods. Decision n is read from QP − QN at (n + 1.75) clock periods,
late in the slave's hold phase as in the rate bench.

Keep the amplitude small. At 50 mV the master leaves its linear range. In a
trial at 50 mV with an earlier form of the deck (tt, 25 and 20 GHz, runs in
``build/subsample/try/``), 12 decisions at each clock were wrong, and the
decisions followed an instant 2 to 3 ps later than the small-signal lag gives.
The 20 mV input is that of the paper's subsampled measurement.

Aperture delay
~~~~~~~~~~~~~~

The sampling instant of decision n is the falling CKP crossing less the
aperture delay. The aperture delay is never fitted. It is the phase lag of the
master's track response op_m − on_m against INP − INN at f_in, from an AC run
of the same deck with CKP held high, divided by 2π f_in. The phase is
unwrapped from f_in/64 upward and counted from the response's own sign at that
frequency, so an inverted cell keeps its delay and fails on its decisions. A
lag of 180° or more is refused, because a delay of half an input period would
hide swapped inputs. A track gain below 1 at f_in/64 is refused as a master
that does not track.

The delays below are from ``python3 bench/subsample.py aperture --corner tt
ss`` on ``build/extracted/zi_cmp_ms.spice``, which runs the AC part of the
deck alone at I1 = 0, 50 and 100 uA. The sign-off bench measures the
I1 = 100 uA delay again in its own run and gives the same values.

.. list-table::
   :header-rows: 1
   :widths: 10 14 19 19 19 19

   * - Corner
     - I1
     - Specification clock, ps
     - Lag at f_in
     - Second clock, ps
     - Lag at f_in
   * - tt
     - 0
     - 5.86
     - 53.6°
     - 6.04
     - 44.2°
   * - tt
     - 50 uA
     - 6.46
     - 59.0°
     - 6.74
     - 49.3°
   * - tt
     - 100 uA
     - 7.42
     - 67.8°
     - 7.93
     - 58.0°
   * - ss
     - 0
     - 7.74
     - 51.0°
     - 7.90
     - 43.3°
   * - ss
     - 50 uA
     - 8.31
     - 54.7°
     - 8.52
     - 46.7°
   * - ss
     - 100 uA
     - 9.23
     - 60.8°
     - 9.58
     - 52.6°

The keep-alive current raises the track gain (3.08, 3.61 and 4.75 at tt for
I1 = 0, 50 and 100 uA) and the lag with it, because the partly-on latch pair
adds positive feedback to the tracking master.

Judging
~~~~~~~

A decision whose input at the sampling instant lies within ±5 mV of zero is
counted apart. Every other decision must carry the sign of the input, by at
least 0.1 V of QP − QN, as in the rate bench. Because the sampled input
repeats after exactly 64 decisions, every resolved decision (at least 0.1 V)
must also equal the decision one beat period later, including those in the
band. A stream whose beat drifts by one decision therefore fails even where
the displaced decisions lie in the band. The bench refuses a run that ends
before the last decision, a stream of fewer than 128 decisions and a sampled
input that does not cross zero twice in each beat period.

The band holds the threshold spread of the extracted cell (−1 to +1.5 mV in
the offset bench)
and the residual between the small-signal lag and the instant that the
decisions follow. The residual is largest at tt and 20 GHz, where the
decisions change sign two to three decisions before the zero crossing of the
sampled input (about 1.9 ps early), so the wrong decisions within the band
reach 4.74 mV, 0.26 mV inside it. At the other three clocks the wrong
decisions within the band lie within 0.92 mV of zero. These figures are read
from the output of the ``signoff sim`` run under Results.

Results
~~~~~~~

Each row prints ``subsample`` (specification clock) and ``subsample_second``
(second clock) as 1 when no decision outside the band is wrong and every
resolved decision repeats a beat later. The figures below are from
``taskset -c 0,1 signoff run signoff/zi_lib.toml --only spec,faults -j 2``
on the extracted netlists, at both corners, with the two clocks as two
benches. The smallest QP − QN is from the command log of each bench. The
same figures came earlier from one deck that held both clocks, except at ss
at the second clock, which then ran at 66.6667 ps.

.. list-table::
   :header-rows: 1
   :widths: 10 16 14 12 14 14 20

   * - Corner
     - Clock
     - Aperture, ps
     - Wrong
     - In the band
     - Not repeated
     - Smallest QP − QN outside the band
   * - tt
     - 25 GHz
     - 7.42
     - 0
     - 20
     - 0
     - 320 mV
   * - tt
     - 20 GHz
     - 7.93
     - 0
     - 24
     - 0
     - 292 mV
   * - ss
     - 18.02 GHz
     - 9.23
     - 0
     - 20
     - 0
     - 291 mV
   * - ss
     - 15.04 GHz
     - 9.58
     - 0
     - 24
     - 0
     - 268 mV

With INP and INN exchanged at both instances of the tt deck (a run by hand
in ``build/subsample/swapped/tt``), the aperture delays stayed at 7.42 ps and
7.93 ps with the track response inverted, and 108 and 104 decisions were
wrong. The fault entry ``inputs_swapped_subsample`` applies
``tests/faults/inputs_swapped.patch`` and must fail the ``subsample_second``
row. In ``signoff run signoff/zi_lib.toml --only faults -j 2 --out
build/subsample/faults`` the patched cell kept its aperture delays, its track
response was inverted, and 104 decisions at the second clock (108 at the
specification's clock) were wrong at both corners, so the row read 0 at tt and
ss. The same run's clean pass of every spec row gave the figures above again.

Running the bench
~~~~~~~~~~~~~~~~~

You can run the sign-off bench alone while you design, with the extracted
netlists in ``build/``::

    signoff sim signoff/zi_lib.toml subsample --corner tt
    signoff sim signoff/zi_lib.toml subsample_second --corner tt

To run it on a netlist of your own, give the header and the netlist::

    python3 bench/subsample.py subsample --corner tt --header HEADER \
        --netlist build/extracted/zi_cmp_ms.spice --dir build/subsample/tt

The aperture delays of every I1 variant come from::

    python3 bench/subsample.py aperture --corner tt ss

The judge and the aperture measurement are tested by
``python3 -m pytest -q tests/test_subsample.py``.
