Bias cell guide
===============

zi_cmp_bias makes the two bias currents of zi_cmp_ms from VCC: IBT (100 uA)
for the tails, followers and cascodes, and IBK (10 uA) for the keep-alive
source. It is placed beside the comparator, and its output pins meet the
comparator's IBT and IBK pins by abutment. The currents are those that the
comparator's intent states, and the generator takes them from there.

Design
------

Reference
~~~~~~~~~

The reference is a VBE difference across a resistor, so its current is
proportional to absolute temperature. This suits the comparator. With a fixed
100 uA on IBT its tails deliver 1.70 mA at tt but only 1.38 mA at ss, because
the base currents and the VBE step of the tail mirror grow at 125 °C. The
reference delivers about 19 % more at ss and makes most of that loss up. A
VBE over R reference would fall by about a quarter at ss instead.

The core is a self-biased loop. Two npn13G2 diodes, Q1 (Nx = 1) and Q2
(Nx = 8), carry equal currents set by the PMOS mirror MP1 and MP2. The NMOS
pair MN1 and MN2 holds the top of Q1 and the top of the resistor R above Q2
at one voltage, so R carries VT ln 8 / R. R is an rppd string of about
5.6 kΩ for a unit current of 10 uA. Every MOS device is thick oxide
(sg13_hv_nmos, sg13_hv_pmos), because its gate and drains sit anywhere
between VSS and VCC, and the cell holds no thin-oxide device.

Outputs
~~~~~~~

The outputs are mirror legs of the same PMOS unit (6 um by 2 um) on the gate
line pg: 10 units for IBT and one for IBK. They are not cascoded, because the
IBT pin of zi_cmp_ms sits as high as 2.58 V at 3.465 V and 125 °C and leaves
no headroom for a cascode. The 2 um length keeps the output current within
0.5 % over the voltage range that the comparator presents at tt.

Start-up
~~~~~~~~

The loop also holds at zero current, so the cell has a start-up circuit that
needs nothing but VCC. While the core is off, the weak thick-oxide NMOS MW
(0.3 um by 20 um, gate on VCC) holds node st low, and MS (2 um by 1 um)
injects current from VCC into n1. Once the core runs, the sense leg MPS (two
units) outruns MW, st rises to within 0.1 V of VCC and MS is off. The
comparator's cascode bases hang on the IBT string, so the core must start
while VCC is still rising, or the comparator's upper devices pass 1.6 V VCE.
A fast VCC ramp couples pg up through the gates of the PMOS mirror, and MS is
sized to start the core against it during a 1 us ramp. Two diodes from pg to n1, QS1 and
QS2, form a second path that conducts only while pg stands more than two VBE
above n1. In operation pg is within 0.35 V of n1, so they carry no current.
ngspice finds the operating point of the cell feeding zi_cmp_ms at 125 °C only
with this path in place.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 40

   * - pin
     - direction
     - layer
     - notes
   * - IBT
     - output
     - Metal3
     - 100 uA at tt out of the pin, on the east edge at y 50.07 to 50.27 um
   * - IBK
     - output
     - Metal3
     - 10 uA at tt out of the pin, on the east edge at y 53.57 to 53.77 um
   * - VCC
     - power
     - Metal3
     - 3.3 V ± 5 %, on a track across the cell
   * - VSS
     - ground
     - Metal3
     - 0 V, on the lowest track

The cell takes no VDD and no clock.

Placement
---------

zi_cmp_bias is a LEF block (CLASS BLOCK) of 48.25 by 56.7 um, 15 rows of
3.78 um. Place it west of zi_cmp_ms with both bottom edges on one row
boundary. Its IBT and IBK pins then meet the comparator's, which run on Metal3
to the comparator's west edge at the same heights. Join VCC and VSS of both
cells through the block's power grid.

.. image:: zi_cmp_bias.png
   :width: 50%

The picture shows zi_cmp_bias as ``make lib`` draws it, made by ``klayout -zz
-rd gds=build/gds/zi_cmp_bias.gds -rd out=doc/zi_cmp_bias.png -rd
size=900,1270 -r klayout/picture.py``. The diodes sit in the lowest row, the
resistor string and the NMOS pair above them, then the start-up devices, the
PMOS mirror and, on top, the IBT output leg. MN1 and MN2, and MP1 and MP2,
are drawn as mirror images. Each output runs up a Metal4 column at the east
side to its pin, and the space above the rows stays empty, because the pins
sit at the comparator's heights.

The abutted pair was checked as one layout: ``klayout/bias_pair.py`` places
both cells and labels the comparator's ports, and ``signoff run
tests/cases/bias_pair.toml --only drc,lvs`` passes the kit's DRC and LVS on it
with VCC and VSS of the two cells taken as joined above. The test
``test_abutted_pair_passes_drc_and_lvs`` runs both.

Building
--------

In Magic with the kit's set-up, after ``package require zi``::

   zi::bias
   zi::views zi_cmp_bias

``zi::bias`` reads the heights of zi_cmp_ms's IBT and IBK pins from the
comparator's layout and builds zi_cmp_ms first if the Magic session does not
hold it. An argument that is unknown, repeated, malformed or outside its range
stops the call with a one-line error that names it.

.. list-table::
   :header-rows: 1
   :widths: 8 8 10 40

   * - argument
     - default
     - range
     - notes
   * - ``-unit``
     - 10u
     - 5u to 10u
     - current of each core branch and of one mirror unit. IBT and IBK must
       be whole numbers of units.
   * - ``-nx``
     - 8
     - 2 to 10, whole
     - Nx of Q2 beside the Nx = 1 diode Q1. R follows as VT ln(Nx) / unit,
       raised 4.6 % for the NMOS pair's VGS difference.

Figures
-------

Every figure below was measured by ``signoff run signoff/zi_lib.toml`` on the
netlists that ``signoff extract`` writes, on the work tree of this release.
The currents, the hand calculation and the figures of the fed comparator are
the same as in the run of the commit that added the cell (0053a2f).
The benches are ``bench/bias.py`` (``currents``, ``startup`` and ``hand``),
``bench/char_search.py rate_test --bias`` and the generated decks
``bench/latch_vbe_bias.sp`` and ``bench/clocked_bias.sp``. In each, zi_cmp_bias
feeds zi_cmp_ms with its inputs and clocks at their levels below VCC. The fast
corner (ff models, bcs HBT, resistor and capacitor libraries, VCC 3.465 V,
VDD 1.32 V, −40 °C) is not a sign-off corner, so ``bench/bias.py currents
--corner ff`` runs it from its own model header as the bench ``bias_ff``.

Currents
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 20

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - IBT (uA)
     - 99.38
     - 119.29
     - 87.02
     - ±5 % of 100 at tt, 0 to +30 % at ss, −30 to 0 % at ff
   * - IBK (uA)
     - 9.984
     - 12.04
     - 8.731
     - as IBT, of 10 uA
   * - change of IBT with VCC ± 5 % (%)
     - 1.08
     - 1.53
     - 1.18
     - at most 2
   * - change of IBK with VCC ± 5 % (%)
     - 1.03
     - 0.99
     - 1.16
     - at most 2
   * - IBT pin voltage of zi_cmp_ms (V)
     - 2.211
     - 2.477
     - 2.002
     -
   * - IBK pin voltage of zi_cmp_ms (V)
     - 0.921
     - 0.866
     - 0.951
     -
   * - change of IBT over 1.8 to 2.7 V on the pin (%)
     - 0.44
     - 2.04
     - 0.39
     - at most 3
   * - change of IBK over 0.7 to 1.2 V on the pin (%)
     - 0.07
     - 0.09
     - 0.07
     - at most 1
   * - least margin of a pin voltage to its window (V)
     - 0.221
     - 0.166
     - 0.202
     - at least 0.05
   * - largest VCE of the cell's npn13G2 (V)
     - 0.729
     - 0.622
     - 0.797
     - below 1.6

VCC ± 5 % is taken about each corner's own VCC. The voltage windows hold the
comparator's pin voltages at every corner with margin. The IBT window stops at
2.7 V, because at ss the IBT leg leaves saturation from about 2.65 V. At VCC =
3.465 V the largest VCE of the cell is 0.80 V at −40 °C and 0.62 V at 125 °C.
The cell holds no thin-oxide device, which a row checks on the extracted
netlist.

Start-up
~~~~~~~~

VCC ramps from 0 to its value in 1 us and, in a second run, in 1 ms. The
settling time runs from the start of the ramp until both currents stay within
2 % of their final value.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 20

   * - figure
     - tt
     - ss
     - limit
   * - settled after a 1 us ramp (us)
     - 1.001
     - 1.033
     - at most 2
   * - settled after a 1 ms ramp (ms)
     - 0.912
     - 0.935
     - at most 1
   * - end value against the operating point, larger of both pins and ramps (%)
     - 0.006
     - 0.013
     - at most 2
   * - highest thin-oxide gate of zi_cmp_ms during both ramps (V)
     - 1.200
     - 1.081
     - at most 1.32
   * - the same during a 1 us ramp with zi_cmp_ms's IBT pin open (V)
     - 1.200
     - 1.080
     - at most 1.32
   * - largest VCE of any npn13G2 of zi_cmp_ms during both ramps (V)
     - 1.324
     - 1.483
     - below 1.6

After a 1 ms ramp the currents settle before the ramp ends, at about 3.0 V,
because the PTAT current no longer depends on VCC from there. The core starts
while VCC rises in both ramps, so the comparator's largest VCE is the same
after 1 us as after 1 ms (XQ3S at tt, XQFSNS at ss). The highest
thin-oxide gate is the node between the output inverters of zi_cmp_ms, which
sits at VDD. The figure is the highest over every thin-oxide gate of the
comparator, so the level-shifted gates of its output stage, which DR-11 of the
design review is about, stay at or below it while the bias is off and VCC
rises. The ramp decks integrate with Gear's method, because with the trapezoidal method
ngspice stops on these ramps with a timestep too small in an npn13G2 of the
comparator.

Hand calculation
~~~~~~~~~~~~~~~~

The unit current is VT ln(IS ratio) / R. IS of npn13G2 scales with Nx in the
kit's model card, so the ratio is 8. R is the drawn rppd string from the
sheet value of the corner's resistor library (260 Ω per square at typ, 286 at
wcs) and the head resistance that ``tcl/zi/devices.tcl`` uses.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 15 15

   * - corner
     - VT (mV)
     - R (Ω)
     - hand (uA)
     - simulated (uA)
   * - tt, 25 °C
     - 25.69
     - 5622
     - 9.502
     - 9.984 (1.051)
   * - ss, 125 °C
     - 34.31
     - 6150
     - 11.60
     - 12.04 (1.038)

The simulated value is the IBK output, one unit. It lies 4 to 5 % above the
hand value, about the 4.6 % by which the generator raises R for the NMOS
pair's VGS difference. The row holds
the ratio between 0.9 and 1.15.

The comparator fed by the bias cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 20

   * - figure
     - tt
     - ss
     - limit
   * - rate test, 64 decisions at 34 ps (tt) and 48 ps (ss), I1 = 100 uA
     - pass
     - pass
     - every decision right
   * - latch VBE after 3 ns of track (V)
     - 0.780
     - 0.686
     - at least 0.65
   * - VCC current of zi_cmp_ms and zi_cmp_bias, clocked at 140 ps (mA)
     - 5.534
     - 5.468
     - at most 6

With ideal sources the same comparator draws 5.546 mA at tt and 4.465 mA at
ss, and its latch VBE at ss is 0.676 V. The higher currents of the bias cell
at 125 °C raise the comparator's current at ss by 1.0 mA. The 6 mA row holds
at tt and ss. The PTAT bias makes the current of both cells largest hot at
high VCC, where it exceeds 6 mA.
