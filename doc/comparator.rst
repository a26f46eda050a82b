Comparator guide
================

zi_cmp_ms is a clocked master-slave comparator built from npn13G2 HBTs and
rppd resistors, with a CMOS output stage that hands each decision to kit logic
in the VDD domain. It follows the improved design of A 16-GHz Ultra-High-Speed
Si-SiGe HBT Comparator (Sections II.A and II.B). zi_cmp_ref is the same
circuit without the keep-alive current I1 and without the IBK pin, and it is
kept as the reference for the keep-alive study.

The schematic and layout study behind both cells, with its operating-point,
rate, wiring and output-stage tables, is in the Comparator study.

Design
------

Latch stages
~~~~~~~~~~~~

The cell has two latch stages, a master and a slave. Each stage has an input
pair (Q1, Q2) that is always on, with its emitters on a degenerated tail
source (QT). Two steering pairs stack on the input pair. While the stage
tracks, Q3 and Q5 pass the input pair's collector currents to the loads RL1
and RL2. While it latches, Q4 and Q6 pass the same currents into node L, the
joined emitters of the cross-coupled pair Q7 and Q8.

The master tracks while CKP is high and the slave tracks while CKN is high.
A decision is therefore taken at the falling edge of CKP and held at QP and QN
until the next falling edge.

Both tails are set for 2 mA. The master load is 210 Ω and the slave load is
195 Ω. The tail degeneration is drawn as two equal resistors in parallel, one
on each side of the cell's axis of symmetry.

Followers
~~~~~~~~~

The master outputs drive the slave through emitter followers at 0.5 mA. A
600 Ω rppd in each follower's emitter shifts the slave's input down by 0.3 V.
The slave outputs drive QP and QN through a second pair of followers at
0.3 mA. Every follower sink is a degenerated npn with a cascode above it. The
master sinks have their cascode on vb and the slave sinks on IBT.

Bias
~~~~

IBT enters the top of a resistor string that ends in the tail bias diode QB.
The diode's base line (bt) feeds every tail and sink, and the string taps give
the cascode lines va and vb. Each mirror output has its emitter resistor set
for a 0.3 V drop less the VBE step from the ratio of current densities. Note
that the mirrors run below their setting, because the base currents of the
tails and sinks load bt and because the tail devices' own series resistance
raises their VBE.

Keep-alive current
~~~~~~~~~~~~~~~~~~

In zi_cmp_ms a keep-alive source of I1 = 100 uA per stage flows into node L,
so Q7 and Q8 stay partly on while the stage tracks. The source is a
degenerated npn (QK1) mirrored 10 to 1 from the IBK diode QBK, with two
cascode devices above it (QK2 on va, QK3 on IBT). The cascodes are needed
because node L sits near VCC − 0.9 V and because the lower device carries no
current at I1 = 0.

On the drawn cell I1 does not raise the maximum clock rate. Its function is
held by the latch VBE row of the table under Signed-off figures, which the
cut keep-alive source fails. The Comparator study gives the rate runs
(section Keep-alive study).

CMOS output stage
~~~~~~~~~~~~~~~~~

Q carries the decision in the VDD domain, so kit flip-flops can capture it.
Each side takes QP (or QN) down through a 4.5 kΩ rppd (ROSP, ROSN) that
carries 0.3 mA from a cascoded, degenerated npn sink on bt and va. The rppd is
drawn as segments beside the slave followers, so that QP and QN carry little
wiring and only the shifted node travels to the output rows.

A second npn (QOLP, QOLN) follows the shifted node with its collector on VDD
and a 7 kΩ resistor to VSS. Its emitter is the gate node (yp_o, yn_o). When
the sink carries no current, the base-collector junction of that device clamps
the gate node to about VDD, so the thin-oxide gates stay safe while the bias
is off. A PMOS pair with an NMOS mirror load turns yp_o and yn_o into one
node, and two inverters drive Q. The pair's tail is mirrored from a PMOS diode
with a 20 kΩ resistor to VSS, so the CMOS part needs no bias line.

Pins and levels
---------------

The CML levels are the drive levels of every bench, given relative to VCC.
The output and bias-pin voltages are those of the operating-point bench at
the drawn point with the wiring budget (``python3 bench/study.py op --rl 210
--wiring budget --variant 0 50 100 ref``), at tt (VCC = 3.3 V, 25 °C) and ss
(3.135 V, 125 °C). The Q levels are from ``python3 bench/outstage.py op
--corner tt ss --variant 100`` at the drawn point.

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 10 56

   * - Pin
     - Direction
     - Domain
     - Layer
     - Level or current
   * - INP, INN
     - input
     - VCC, CML
     - Metal3
     - common mode VCC − 1.25 V. The decision figures were measured with
       differential inputs of ±10 mV, one for each clock period, and a sine
       of 20 mV peak. The offset row searches ±3.1 mV after ±10 mV
       decisions, and the swing figures use ±100 mV.
   * - CKP, CKN
     - input
     - VCC, CML
     - Metal4
     - high VCC − 0.45 V, low VCC − 0.85 V. The master tracks while CKP is
       high.
   * - QP, QN
     - output
     - VCC, CML
     - Metal3
     - high 2.46 V at tt and 2.38 V at ss, 0.33 V to 0.40 V lower when low.
       Decision after the falling edge of CKP, held for one period.
   * - Q
     - output
     - VDD, CMOS
     - Metal3
     - 0 V and VDD (1.200 V and 0 V at tt, 1.079 V and 0 V at ss).
       Decision after the falling edge of CKP.
   * - IBT
     - input
     - VCC, bias
     - Metal3
     - 100 uA into the pin, pin at 2.13 V (hv_hot) to 2.33 V (hv_cold)
   * - IBK
     - input
     - VCC, bias
     - Metal3
     - 10 uA into the pin for I1 = 100 uA, zi_cmp_ms only
   * - VCC
     - power
     - VCC
     - Metal5
     - 3.3 V ± 5 % (3.135 V at ss)
   * - VDD
     - power
     - VDD
     - Metal3
     - 1.2 V (1.08 V at ss, 1.32 V at ff)
   * - VSS
     - ground
     - shared
     - Metal3
     - 0 V, ground and substrate

The review points hv_cold and hv_hot use typical models at VCC = 3.465 V, at
−40 °C and 125 °C.

Building the cell
-----------------

Build every cell of the library with::

    make lib

This writes the kit's npn13G2 PCells with KLayout, generates each cell in
Magic and writes its views into ``build/views/``, extracts the layouts with
``signoff extract`` and characterises the extracted netlists into the typical
Liberty file. ``make LIB_CORNER=ss liberty`` writes the slow Liberty file.
``make views`` copies a fresh build over the committed views in ``views/``.

Each cell is one call of the generator ``zi::cmp``. The library's build calls
are kept in ``tcl/zi/library.tcl``:

=================================== ==========
Call                                Cell
=================================== ==========
``zi::cmp -ibias 2.0m -ikeep 100u`` zi_cmp_ms
``zi::cmp -ikeep 0``                zi_cmp_ref
=================================== ==========

Note that the table of generator calls in zinc-rowguard architecture gives
``-ibias 1.0m`` for zi_cmp_ms, while its section Second drawing sets both
tails at 2 mA. The library follows the second drawing, and the difference is
listed in ``signoff/pending``.

To run a call by hand, start Magic with the kit's set-up and load the
package. The npn13G2 layouts must have been written by ``make npn`` first::

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

    lappend auto_path tcl
    package require zi
    zi::cmp -ibias 2.0m -ikeep 100u
    zi::views zi_cmp_ms

``zi::cmp`` returns the name of the cell it built, which is zi_cmp_ms when
``-ikeep`` is above zero and zi_cmp_ref when it is zero. ``zi::views CELL``
writes the layout views of the cell into ``views/``, or into ``$ZI_VIEWS``
when it is set.

The circuit itself comes from ``zi::cmp_intent``, which takes the same
arguments and runs in plain ``tclsh``. Its CDL text is the schematic that the
study benches simulate::

    lappend auto_path tcl
    package require zi
    set intent [zi::cmp_intent -ibias 2.0m -ikeep 100u]
    puts [zi::cdl_text $intent]

Every argument takes a number with an SI suffix (``2.0m``, ``100u``). The
range is that of ``zi::cmp_intent``. Where ``zi::cmp`` draws fewer sizes, its
own range follows in the last column.

============== ======= ============== ============ ==========================================
Argument       Default Range          ``zi::cmp``  Sets
============== ======= ============== ============ ==========================================
``-ibias``     2.0m    0.5m to 4m                  tail current of each latch stage, in A
``-ikeep``     100u    0, 10u to 200u              keep-alive current I1 of each stage (0
                                                   gives zi_cmp_ref)
``-rl``        210     50 to 1000                  master load, in Ω
``-rls``       195     50 to 1000                  slave load, in Ω
``-nin``       1       1 to 10        1            Nx of the input pair
``-ntail``     4       1 to 10        4            Nx of the tail device
``-ifollow``   0.5m    0.1m to 1.2m                current of the master followers
``-iout``      0.3m    0.1m to 1.2m                current of the output followers that
                                                   drive QP and QN
``-shift``     0.3     0 to 0.6       0.1 to 0.6   level shift of the master followers, in V
``-bypass``    0       0 to 200f      0            capacitor across each master shift
                                                   resistor, in F (schematic study only)
``-ishift``    300u    100u to 600u                current in the output stage's shift
                                                   resistor
============== ======= ============== ============ ==========================================

Generator arguments
~~~~~~~~~~~~~~~~~~~

The generator checks every argument before it draws anything. A value outside
its range, an option given twice, an unknown option or a value that is not a
number stops the call with one line that names the command you typed and the
argument, for example::

    zi::cmp: argument -rl must lie in 50..1000: '1meg' (master load)

Where a range is not plain, the line gives its reason. Three checks join
arguments:

* The swing of each latch, ``-ibias`` times ``-rl`` or ``-rls``, must lie
  between 0.2 V and 0.5 V. Below 0.2 V (twice the 4 VT that steers 98 % of a
  pair's current) the next stage does not switch fully, and above 0.5 V the
  cross-coupled pair saturates, because its base-collector junction is forward
  biased by the whole swing. The loads are sized for 2 mA tails, so
  ``zi::cmp -ibias 1.0m`` alone is refused (a slave swing of 0.195 V).
* The tail carries at most 1 mA per Nx, near the npn13G2's peak fT.
* ``zi::cmp`` draws the load, tail degeneration, master shift and follower
  sink resistors of the core as one rppd each. A value that makes one of them a
  string of segments (``-ifollow`` or ``-iout`` below about 0.25 mA at the
  default shift) is refused with the resistor's name.

Every cell is drawn under a temporary name and takes its own name only when
placement and routing have succeeded, so a failed call leaves the cells of
earlier calls as they were. ``zi::views`` forms the .mag, CDL and LEF texts
first, checks that each carries every port of the cell, and writes them only
when all three are ready. The Verilog view needs the clock-to-Q delay, so
``make lib`` writes it with ``scripts/write_verilog.tcl`` after it has
characterised the cells, from the typical Liberty file of the same run.

Each GDS write of the comparator reports a few hundred problems of one kind,
``CIF error in cell zi_cmp_ms, layer PSD: parent and child disagree on CIF``.
The npn13G2 cells are copied from the kit PCell's GDS, while Magic forms pSD
afresh from its own layers wherever cells meet, and its pSD rule does not give
the PCell's shape. In each such place the copied pSD lies outside Magic's flat
result. Every reported place touches an npn13G2 instance. The written GDS keeps
the PCell's pSD and adds Magic's own in the parent, and the kit's DRC and LVS in
sign-off run on that GDS. ``zi::write_block`` counts these notes and stops the
build on a problem of any other kind.

Using the cell in a block
-------------------------

Placement
~~~~~~~~~

Both cells are LEF blocks (CLASS BLOCK) whose height is a whole number of
3.78 um rows. zi_cmp_ms is 36.95 by 151.2 um (40 rows) and zi_cmp_ref is 36.62
by 136.08 um (36 rows). VCC is on Metal5, CKP and CKN on Metal4, and VSS, VDD
and every other signal pin on Metal3. INP and INN sit near the top of the
cell, QP and QN near its middle, IBT and IBK below them, and Q, VDD and VSS
near the bottom. IBT and IBK run on Metal3 to the cell's west edge (y 50.07 to
50.27 um and 53.57 to 53.77 um in zi_cmp_ms), where zi_cmp_bias meets them by
abutment.

.. image:: zi_cmp_ms.png
   :width: 30%

The picture shows zi_cmp_ms as ``make lib`` draws it, made by ``klayout -zz
-rd gds=build/gds/zi_cmp_ms.gds -rd out=doc/zi_cmp_ms.png -rd size=600,2400
-r klayout/picture.py``. The latch stages and their followers sit
mirror-symmetric about one vertical axis at the top, and the bias and output
rows below them.

The LEF obstructs Metal1 to Metal4 over almost the whole cell, and Metal5 over
the core's VCC straps (x 8.25 to 27.75 um, y 82.66 to 148.05 um in
zi_cmp_ms). Routes can cross the cell on Metal5 outside that area and on
TopMetal1 and TopMetal2.

Supplies
~~~~~~~~

VCC feeds the latch stages, followers and bias at 3.3 V ± 5 %. VDD feeds the
CMOS part of the output stage and must stay in the kit's 1.2 V domain,
because the gates of that stage are thin oxide. VSS is the ground of both
domains and the substrate tie of the HBTs.

Bias pins
~~~~~~~~~

IBT takes 100 uA and IBK takes 10 uA, each fed from VCC into the pin. IBK
sets I1 through the 10 to 1 mirror, so 10 uA gives I1 = 100 uA. zi_cmp_ref
has no IBK pin. The bias cell zi_cmp_bias delivers both currents. Place it
west of zi_cmp_ms with both bottom edges on one row boundary, and its IBT and
IBK pins meet the comparator's (see the Bias cell guide). The Liberty view
of zi_cmp_ms describes the cell fed by zi_cmp_bias in this way. The other
figures of this guide were measured with ideal current sources on these pins,
and the Bias cell guide gives the figures with zi_cmp_bias feeding them.

Liberty view
~~~~~~~~~~~~

The Liberty views are one file per corner, ``views/lib/zi_rowguard_tt.lib``
and ``views/lib/zi_rowguard_ss.lib``, each holding both cells.
``char/characterise.tcl`` runs ngspice on each cell's extracted netlist inside
the fixture that ``signoff/zi_lib.toml`` gives the cell, and
``char/write_lib.tcl`` writes the Liberty file from the measured figures and
the LEF views (area and pin directions). zi_cmp_ms is measured fed by the
extracted zi_cmp_bias with IBT and IBK joined as abutted, because the PTAT
bias delivers 19 % more than 100 uA at ss and Q then switches sooner.
zi_cmp_ref, which the bias cell does not feed, is measured with an ideal
100 uA source on IBT. Sign-off re-simulates each cell in the same fixture.
Only the typical file is rebuilt by ``make lib``.

Each cell is a flip-flop clocked on the falling edge of CKP (``clocked_on :
"!CKP"``) with ``next_state : "INP"``, and Q is its output. The view carries:

- the capacitance of INP, INN, CKP and CKN, measured with each pin's partner
  in its normal use (INN held while INP moves, CKN ramping against CKP),
- one timing arc, CKP falling to Q, as a table of CKP transition (10 ps and
  40 ps) by Q load (2 fF, 10 fF and 30 fF).

The figures of zi_cmp_ms in the committed files are:

=================================== ============ ============
Figure                              tt           ss
=================================== ============ ============
INP, INN capacitance                6.80 fF      7.34 fF
CKP capacitance                     44.7 fF      48.7 fF
CKN capacitance                     54.5 fF      57.9 fF
CKP fall to Q rise, 10 ps, 10 fF    408 ps       567 ps
CKP fall to Q fall, 10 ps, 10 fF    331 ps       485 ps
=================================== ============ ============

QP, QN, IBT and IBK carry their direction only, and the supplies are not in
the view. OpenSTA can therefore time the flip-flops that capture Q, but no
path through QP and QN.

Two rows of ``signoff/zi_lib.toml`` check the view of zi_cmp_ms against the
cell fed as placed, with a driver of its own (``python3 bench/liberty_fed.py
arc`` and ``cap``). ``arc_fed`` drives CKP, CKN, INP and INN through 50 Ohm
with 10 ps edges, loads QP and QN with 10 fF and Q with 2 fF and 30 fF, and
holds every delay and Q transition of the file within 5 % or 2 ps (0.19 of
that allowance at tt and 0.35 at ss in ``signoff run signoff/zi_lib.toml`` of
this release).
``cap_fed`` holds the INP and INN capacitance within a factor of 1.35 of the
imaginary part of the pin's admittance at 1 GHz, at −50, 0 and +50 mV in both
clock states. At ss those AC runs give 7.51 to 8.38 fF, so the file's 7.34 fF
lies below them by a factor of up to 1.14. Sign-off's own charge-over-swing
figure of these two pins at ss reads 0.24 to 5.32 fF over its vectors,
because each input draws 2.20 to 5.71 uA of base current in the same
``cap_fed`` runs, and that current moves with the input. The item is listed
in ``signoff/pending``, and ``cap_fed`` stands in for it.

The Verilog views model the same flip-flop and take their CKP-to-Q delay from
the middle entry of the typical Liberty file that the same ``make lib`` has
written. The CDL views are the
schematics that sign-off compares the layout with.

Clock rate and decisions
~~~~~~~~~~~~~~~~~~~~~~~~

QP and QN follow the core up to the rates under Signed-off figures. Q is
limited by the CMOS stage, and the guide states no highest Q rate for the
drawn cell. ``python3 bench/outstage.py qrate`` has run only on the first
drawing's core circuit, and on the drawn cell Q fails to follow alternating
decisions at 4.5 GHz at tt, with Q loaded by 10 fF and the D pin of a
sg13g2_dfrbp_1. Use QP and QN wherever Q must follow every decision at a
high clock rate.

Every sign-off bench starts with the master outputs equal. After one decision
has been held for a long time, the latch device that was on is several kelvin
hotter. The rate search from such a start (``python3 bench/study.py rate
--extracted build/extracted --rl 210 --variant 0 50 100 ref --corner tt ss
--start latched``) ends at 42 ps at tt and 60 ps at ss, below the rate limits
(Comparator study, section Held decision). Allow about 5 ns of alternating
input, or a larger input, after a long hold before you rely on decisions at
the full rate. An input held far from zero heats one input device in the same
way, and the threshold then stays shifted by several millivolts for some
nanoseconds, so small inputs right after a large one are not decided
reliably.

Signed-off figures
------------------

The table gives every sign-off row of the comparator with the figure of the
run that made it. A row marked sign-off has the figure of ``signoff run
signoff/zi_lib.toml`` on the extracted netlists. The wiring rows were read
from ``signoff run signoff/zi_lib.toml --only spec`` on the tree of the
generator's argument ranges, whose cells are the same drawing. The VCE
and gate rows at 3.465 V give the worse of −40 °C and 125 °C, which is −40 °C
in each case. The delay row runs at tt only, so its ss figure is given in
parentheses for information.

====================== ========================= ============ ========== =============
Row                    Limit                     tt           ss         Run
====================== ========================= ============ ========== =============
swing                  at least 0.25 V           0.332 V      0.289 V    sign-off
master_swing           at least 0.25 V           0.357 V      0.310 V    sign-off
current                at most 6 mA              5.55 mA      4.47 mA    sign-off
delay                  at most 15 ps, tt only    9.65 ps      (15.9 ps)  sign-off
max_rate, max_rate_ss  at least 25 GHz at tt,    29.4 GHz     20.8 GHz   sign-off
                       18 GHz at ss
induced offset         at most 1 mV              0.2 mV       0.2 mV     sign-off
sense                  1                         1            1          sign-off
rate_test              1                         1            1          sign-off
subsample              1, at 25 GHz at tt and    1            1          sign-off
                       18 GHz at ss
subsample_second       1, at 20 GHz at tt and    1            1          sign-off
                       15.04 GHz at ss
latch_vbe              at least 0.65 V           0.780 V      0.676 V    sign-off
vce                    below 1.6 V               1.492 V      1.404 V    sign-off
vce_high_vcc           below 1.6 V               1.550 V      1.561 V    sign-off
vce_ref                below 1.6 V               1.489 V      1.401 V    sign-off
vce_high_vcc_ref       below 1.6 V               1.547 V      1.557 V    sign-off
gate                   at most 1.32 V            1.210 V      1.089 V    sign-off
gate_high_vcc          at most 1.32 V            1.212 V      1.100 V    sign-off
vce_ramp               below 1.6 V               1.324 V      1.483 V    sign-off
arc_fed                at most 1                 0.19         0.35       sign-off
cap_fed                at most 1.35              1.12         1.14       sign-off
wiring                 at most 1                 1.52, missed            sign-off
wiring_coupling        at most 1 fF              0.92 fF                 sign-off
wiring_mismatch        at most 3 %               1.62 %                  sign-off
wiring_clock           at most 3 %               0 %                     sign-off
wiring_ref             at most 1                 1.51, missed            sign-off
wiring_coupling_ref    at most 1 fF              0.92 fF                 sign-off
wiring_mismatch_ref    at most 3 %               1.76 %                  sign-off
wiring_clock_ref       at most 3 %               0 %                     sign-off
====================== ========================= ============ ========== =============

The induced offset is the row ``offset`` of ``signoff/zi_lib.toml``: the
shift of the switching threshold at I1 = 100 uA against I1 = 0, the larger
after either prior decision, at a 140 ps clock. It bounds neither the
thresholds at the rated clocks, which a prior decision moves by millivolts,
nor random mismatch.

The current row holds at tt and ss with ideal sources on IBT and IBK, and the
Bias cell guide gives the current of both cells together. The PTAT bias makes
that current largest hot at high VCC, where it exceeds 6 mA.

The wiring rows hold figures of the extracted netlist, which no corner
changes, so they have one column. The clock lines couple equally into both
nets of every matched pair (wiring_clock 0 %). The wiring and wiring_ref rows are missed and listed in
``signoff/pending``, together with the fault ``i1_cut_rate``: cutting I1 does
not fail the rate test, because the cell decides at the same period without
I1. The fault ``i1_cut_latch_vbe`` fails latch_vbe, and the fault that swaps
INP and INN gives a sense of 0 at both corners and a subsample_second of 0
(fault ``inputs_swapped_subsample``). The subsampling rows judge each of 128
decisions of a 20 mV sine at f_clk + f_clk/64 at its sampling instant, the
falling CKP crossing less the measured aperture delay (Comparator study,
section Subsampling bench).

The Comparator study also sets t_charge and t_rec by hand beside ngspice
(section Hand calculations) and compares the metastable rate of equation (7)
of A 16-GHz Ultra-High-Speed Si-SiGe HBT Comparator with the measured
resolution-time curve (section Metastability). These are study runs, not
sign-off rows. The corrected t_charge misses its factor of 1.5 at 11 of 24
points, which ``signoff/pending`` lists.
