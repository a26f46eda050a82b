Design review findings
======================

The plan was reviewed before any design work. Each finding below keeps its
failing case, the fix that the library carries and the test or run that covers
it. A finding whose test belongs to a part that is not built yet names that part,
and the part stands in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - The routed block's LVS takes every cell's schematic from the
       configuration that judges the block. A configuration of row cells
       alone cannot run it, and listing the comparator there would judge it
       at VCC equal to the row supply.
     - One configuration, ``signoff/zi_lib.toml``, for every cell and the
       block, with the corner parameter ``vcc`` and ``bias = {VCC = "vcc"}``
       on the comparator and bias cells.
     - ``signoff run signoff/zi_lib.toml`` in ``make ci`` for the comparator
       cells and zi_cmp_bias, which carries ``bias = {VCC = "vcc"}`` too. The
       routed check waits for the routed block (pending).
   * - DR-2
     - high
     - A follower that brings the slave's 2.45 V outputs below VDD has a VCE
       of 2.1 V at tt and 2.47 V at ff.
     - The CMOS output stage uses one follower and then about 1 V of shift in
       a resistor with a set current.
     - Output group of the ``vce`` and ``vce_high_vcc`` rows of
       ``signoff/zi_lib.toml``, which holds the shift sinks and clamp
       followers of the CMOS output stage.
   * - DR-3
     - high
     - The keep-alive source's collector sits on node L. A degenerated 10:1
       mirror alone reaches 1.98 V VCE at 50 uA and has an open base at 0 uA.
     - The keep-alive source is cascoded.
     - Keep-alive group of the operating-point table in the Comparator
       study (section Operating points), for I1 = 0, 50 and 100 uA, after a
       long track phase and in steady clocking (schematic), and the ``vce``
       and ``vce_ref`` rows of ``signoff/zi_lib.toml`` on the extracted
       netlists.
   * - DR-4
     - high
     - A single master stage reached a higher clock rate without I1 than with
       it, so a clock at which the keep-alive current is needed may not exist
       and the I1-cut fault may have nothing to fail.
     - A schematic study of RL and I1 at tt and ss before layout. The rate
       test runs at such a clock only if one exists. Otherwise its fault is a
       listed miss, and a latch VBE row holds the keep-alive function.
     - Comparator study, section Keep-alive study, on the extracted netlist
       of the second drawing: I1 = 0, 50 and 100 uA end at the same period
       (34 ps at tt, 48 ps at ss), so no such clock exists. The
       ``latch_vbe`` row holds the keep-alive function, and the fault entry
       ``i1_cut_latch_vbe`` fails it. The ``rate_test`` row runs at
       zi_cmp_ms's own shortest period, where the fault ``i1_cut_rate`` is not
       caught, and that miss is listed in ``signoff/pending``.
   * - DR-5
     - high
     - Sign-off takes a row cell's supply ports as joined and ptap1 as a wire,
       so a tap column without one ptap1 still passes LVS.
     - zi_tapcol_4 is a block with only VDD joined, so a missing ptap1 leaves
       an open VSS port. A 'tool:' row records it if sign-off still passes.
     - The fault ``tapcol_ptap1`` of ``signoff/zi_lib.toml``: with the ptap1
       under the middle VSS piece left out, sign-off's LVS fails with the VSS
       port open, so no 'tool:' row was needed.
   * - DR-6
     - high
     - The full noise network and repeated comparator benches cannot finish
       in 60 minutes on 2 cores.
     - CI runs a reduced noise network, comparator benches run once inside
       ``signoff run``, and every CI stage prints its time.
     - Stage times printed by ``make ci``. The reduced network waits for the
       noise study (pending).
   * - DR-7
     - medium
     - One bare stage gave 34 GHz at tt with no wiring and 19 GHz at ss,
       before the slave and the followers were added, so a layout's wiring
       leaves little margin to the rate limits.
     - The rate rows hold the specification's limits, 25 GHz at tt and
       18 GHz at ss, whatever a layout reaches, and a miss stays listed.
     - The ``max_rate`` and ``max_rate_ss`` rows: 29.4 GHz at tt and
       20.8 GHz at ss on the extracted netlist of the second drawing (the
       first drawing reached 13.2 GHz and 9.6 GHz).
   * - DR-8
     - medium
     - Kit fill taps both wells at every site, so a bare variant built with
       fill keeps the tap column's ties.
     - The tap column covers the whole substrate and NWell area of its rows,
       and the study has three variants with empty footprints.
     - zi_tapcol_4 draws one ptap1 over both substrate halves beside each
       VSS piece and one ntap1 over both NWell halves beside each VDD rail
       (Row cell guide). The noise study with its three variants is pending.
   * - DR-9
     - medium
     - 300 flip-flops draw about 15 pC per edge, far beyond what 100 decaps
       supply at a 50 mV dip, and a tap's spreading resistance is about
       250 kOhm, so a 6 dB target on the VSS pin cannot be met.
     - A charge budget by hand sets the aggressor and decap count, and the
       target is stated from it before any run.
     - Charge budget in the noise guide (pending).
   * - DR-10
     - medium
     - The track response lags the input by 26 to 104 degrees, so judging at
       the clock edge fails decisions near every zero crossing, and a free
       fit of the delay could hide swapped inputs.
     - Decisions are judged at the clock edge less the measured aperture
       delay, and the metastable band is stated in volts.
     - Sign-off rows subsample and subsample_second (``bench/subsample.py``,
       ``tests/test_subsample.py``), and the fault inputs_swapped_subsample,
       which fails subsample_second.
   * - DR-11
     - medium
     - With the bias off, the output stage's level-shifted node reaches
       2.01 V at tt and 2.28 V at ss on a thin-oxide gate.
     - The last shift has a bias-free resistor sink and a clamp to VDD.
     - The clamp follower (QOLP, QOLN) has its collector on VDD and a
       resistor sink. The start-up bench of zi_cmp_bias (``bench/bias.py
       startup``) prints the highest thin-oxide gate of zi_cmp_ms during 1 us
       and 1 ms VCC ramps and with IBT open, held by the rows bias_gate_ramp
       and bias_gate_open at tt and ss.
   * - DR-12
     - low
     - Equation (1) takes four times the step that node L really falls, and
       equation (2) counts a quarter of its capacitance.
     - The Comparator study gives the paper's estimate and a corrected one,
       and compares the corrected one with ngspice.
     - ``python3 bench/hand.py run`` and its tests (``tests/test_hand.py``),
       Comparator study section Hand calculations. The corrected estimate
       holds a factor of 1.5 at 13 of 24 points, and the misses stay in
       ``signoff/pending``.

Second review of the plan
-------------------------

The cases below came from a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - VCE is largest at the highest VCC, 3.465 V, but the VCE row was held
       only at tt and ss. A follower sink with 0.95 V across its
       degeneration reaches 1.755 V at 3.465 V and 125 C.
     - Follower sinks are cascoded, and the operating-point table is also
       run at VCC = 3.465 V at -40 C and 125 C.
     - Operating-point table in the Comparator study (section Operating
       points), and the ``vce_high_vcc`` and ``vce_high_vcc_ref`` rows of
       ``signoff/zi_lib.toml`` at 3.465 V, -40 C and 125 C. The thin-oxide
       gates of the CMOS output stage are held by the ``gate`` row at tt and
       ss and the ``gate_high_vcc`` row at 3.465 V, -40 C and 125 C, both
       from ``gate_max`` of the zi_cmp_ms VCE deck.
   * - R2-2
     - A tap column fed from the noisy row VSS, close to the HBTs, can raise
       the substrate voltage at the HBTs above an empty footprint.
     - The tap column's VSS pieces are fed from the comparator's quiet VSS
       strap, with a Metal1 gap to the row rails.
     - zi_tapcol_4's VSS pieces stop 0.3 um short of both sides, and a test
       of its LEF holds the gap (``test_tapcol_vss_pieces_stop_short_of_the_rows``).
       The strap from the comparator's VSS comes with the routed block and the
       noise study (pending).
   * - R2-3
     - The noise network has no impedance between the ideal sources and the
       block's pins, so the comparator's VSS ripple is near zero in every
       variant.
     - A stated series R and L sits between each ideal source and the VSS,
       VDD and VCC pins, the same in all three variants, and enters the
       charge budget.
     - Noise study (pending).

Review of the second drawing
----------------------------

The first layout decided at 13.2 GHz at tt and 9.6 GHz at ss with a 4.2 mV
induced offset. The plan was then changed, so that the comparator is drawn
again as a mirror-symmetric cell with a resized master stage. The cases below
are the findings on the changed plan, which were worked out with the measured
figures of the first layout.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R3-1
     - On the first layout the window where I1 is needed came mostly from the
       layout's offset, so a symmetric layout may close it, and a cut drawn
       in the layout alone would fail LVS before any bench runs.
     - The cut opens RK at its VSS end in the intent, so the layout and the
       CDL both carry it. The window is measured in the study, and a window
       narrower than 8 ps counts as none.
     - Comparator study, section Keep-alive study, on the extracted
       netlist: no window at tt or ss (34 ps and 48 ps at I1 = 0, 50 and
       100 uA alike). The fault ``i1_cut_latch_vbe`` fails ``latch_vbe``; ``i1_cut_rate``
       is a listed miss in ``signoff/pending``.
   * - R3-2
     - Magic's resistance extraction adds every coupling capacitor to both
       nets' ground capacitance, so rate, offset and matching would read
       optimistic.
     - Sign-off keeps ``parasitics = "c"``. One run at tt on a resistance
       extraction reports what the wire resistance costs.
     - The rate search on a scratch configuration with
       ``parasitics = "rc"``, in the Comparator study (section Wire
       resistance): 32 ps with and without resistance on the drawing with a
       140 Ohm master load. On the drawn cell the run does not start in
       ngspice, which is listed in ``signoff/pending``.
   * - R3-3
     - The comparator's benches took most of a 38 to 41 minute 2-core run.
     - Shorter period lists around the measured boundary, fewer settling
       periods and merged decks. The README keeps a budget table of each CI
       stage's 2-core time.
     - The budget table in the README (section Tests and sign-off), from a
       2-core run of ``.ci/run``.
   * - R3-4
     - Node c1 dips at each clock crossing, so a steering device's VCE peaks
       above its operating point.
     - The VCE rows take the transient maximum over steady clocking.
     - The ``vce``, ``vce_ref``, ``vce_high_vcc`` and ``vce_high_vcc_ref``
       rows of ``signoff/zi_lib.toml``.
   * - R3-5
     - No row held the master's swing, which the dynamic offset must beat,
       and 2 mA into 140 Ohm leaves little margin at ss.
     - A row holds op_m minus on_m settled at least 0.25 V. The schematic
       study raised the master load to 210 Ohm, because 140 Ohm gave 0.21 V
       at ss.
     - The ``master_swing`` row of ``signoff/zi_lib.toml``.

Findings on the built library
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - B-1
     - The ss Liberty file timed zi_cmp_ms at 100 uA, but zi_cmp_bias feeds
       119 uA at ss, so Q was up to 30 % earlier.
     - Characterised and signed off fed by zi_cmp_bias.
     - Rows ``arc_fed`` and ``cap_fed``.
   * - B-2
     - zi_cmp_bias started late in a 1 us VCC ramp, and npn13G2 of
       zi_cmp_ms passed 1.6 V VCE (1.77 V at ss).
     - The start-up device MS is 2 by 1 um.
     - Row ``vce_ramp``.
   * - B-3
     - The guides said more than holds of the offset row, the Q rate, the ss
       input capacitance, a held input and the VCC current hot at high VCC.
     - Each sentence narrowed or withdrawn.
     - Comparator and Bias cell guides.
