Row cell guide
==============

The row cells sit in the digital rows of sg13g2_stdcell around the
comparator and keep those rows quiet. This release holds the decap
zi_decap_16 and the tap column zi_tapcol_4. Both are drawn by Tcl procedures
in Magic on the kit's row template, so zi_decap_16 abuts every kit cell in
any order and flip, and zi_tapcol_4 fits the rows it covers.

Row template
------------

Every number that a row cell is drawn from is written once, in
``tcl/zi/template.tcl``:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - item
     - value (um)
     - from the kit
   * - row height, site width
     - 3.78, 0.48
     - SITE CoreSite
   * - Metal1 rails
     - 0.44 wide, centred on y = 0 and y = 3.78
     - the VDD and VSS pins of sg13g2_decap_4, sg13g2_inv_1 and sg13g2_fill_1
   * - pin grid
     - x pitch 0.48 from 0 (Metal2), y pitch 0.42 from 0 (Metal1)
     - the kit's tech LEF
   * - NWell
     - y 1.75 to 4.17, 0.24 past both sides
     - GDS of sg13g2_inv_1 and sg13g2_fill_1
   * - pSD
     - y −0.18 to 0.18 and 1.76 to 3.6, 0.07 past both sides
     - the same cells
   * - taps
     - Activ y −0.15 to 0.15 (substrate) and 3.63 to 3.93 (NWell) over the
       whole width, Cont 0.16 um squares from x 0.16 at a 0.48 um pitch
     - sg13g2_inv_1, sg13g2_fill_1 and sg13g2_decap_4
   * - tap policy
     - every cell taps both wells under its rails along its whole width
     - every single-row kit cell

``make template`` runs ``klayout/template.py``, which reads the kit's LEF and
GDS with KLayout Python, derives each number again and fails when the file
differs from the kit, when a kit file or cell is missing, or when the kit's
cells disagree with each other. The test suite runs it too. Magic forms pSD
from its own types and would stop it at the cell's diffusions, so
``zi::row_frame`` gives the template's pSD rectangles as the cell's
MASKHINTS_PSD, which Magic adds to the pSD it writes.

zi_decap_16
-----------

The decap is a thin-oxide NMOS with its gate on VDD in the lower half of the
row and a thin-oxide PMOS with its gate on VSS in the upper half, both from
Magic's generator for the kit's devices, with two gate fingers of 3 um each
that fill the 16 sites between the diffusion ends. The NMOS fingers are
0.6 um wide and the PMOS fingers 1.15 um. The sources and drains run straight
to their own rails on Metal1. Each device's gates are tied through its single
contact strip on the side that faces the middle of the row, and a short
Metal2 strap takes the NMOS strip to a PMOS source column (VDD) and the PMOS
strip to an NMOS source column (VSS). A missing contact strip therefore
leaves a floating gate, which LVS sees (fault ``decap_gate_contact``).

.. image:: zi_decap_16.png
   :width: 70%

The picture was made by ``klayout -zz -rd gds=build/gds/zi_decap_16.gds -rd
out=doc/zi_decap_16.png -rd size=1200,600 -r klayout/picture.py``.

The cell is 7.68 by 3.78 um, a LEF CORE SPACER on CoreSite with symmetry X
and Y. Its pins are the rails. The Liberty views carry its area, its VDD and
VSS pg_pins, ``is_decap_cell``, ``dont_touch`` and ``dont_use``. Call
``zi::decap 16`` (or ``-sites 16``, and 32 for a cell with four fingers of
each device) and ``zi::views zi_decap_16``.

zi_tapcol_4
-----------

The tap column is four rows high and eight sites wide. Row r from the bottom
is flipped when r is odd, so its three VSS rail pieces lie on y = 0, 7.56 and
15.12 um and its two VDD rails on 3.78 and 11.34 um. Under each VSS piece one
ptap1 covers the substrate halves of the rows on both sides of it, up to
0.31 um from the NWell, and under each VDD rail one ntap1 covers both NWell
halves, 0.24 um inside the well. Both are drawn with Magic's substrate
diffusion types (psd and nsd), which the kit's LVS reads as ptap1 and ntap1.
Magic's own ptap and ntap types would add SubCut and an nBuLay under the whole
NWell, which the neighbouring cells must not get.

.. image:: zi_tapcol_4.png
   :width: 20%

The picture was made by ``klayout -zz -rd gds=build/gds/zi_tapcol_4.gds -rd
out=doc/zi_tapcol_4.png -rd size=500,1600 -r klayout/picture.py``.

No metal inside the cell joins its VSS pieces. Each piece stops 0.3 um short
of both sides, so it does not meet the row rails and the routed block feeds
it from the comparator's VSS route. The VDD rails run across the whole width
and meet the row rails. The cell is a LEF block (CLASS BLOCK) of 3.84 by
15.12 um, and sign-off judges it with only VDD joined. The VSS pieces then
meet only through the substrate, so a missing ptap1 leaves one piece open,
and LVS fails (fault ``tapcol_ptap1``). Place the column on an even row so
that its flips match the rows it covers. Call ``zi::tapcol 4`` and
``zi::views zi_tapcol_4``.

Figures
-------

The figures below were measured by ``signoff run signoff/zi_lib.toml`` on
the work tree of the commit that added these cells (3207b20), and its 2-core
CI run gave the same figures. ``bench/decap.py`` runs on the netlists
that ``signoff extract`` writes for zi_decap_16 and for the kit's
sg13g2_decap_8. An AC run at the corner's VDD gives C = Im(Y)/(2πf) and
R = Re(1/Y) between VDD and VSS, and a DC run gives the leakage from VDD.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - zi_decap_16, tt
     - two sg13g2_decap_8, tt
     - zi_decap_16, ss
     - two sg13g2_decap_8, ss
   * - area (um²)
     - 29.03
     - 25.40
     - 29.03
     - 25.40
   * - C at 100 MHz and at 1 GHz (fF)
     - 133.1
     - 71.41
     - 126.9
     - 68.18
   * - C per um² (fF)
     - 4.584
     - 2.811
     - 4.371
     - 2.684
   * - R at 100 MHz (Ω)
     - 2.02
     - 3.68
     - 1.01
     - 1.75
   * - R at 1 GHz (Ω)
     - 0.50
     - 0.82
     - 0.48
     - 0.78
   * - leakage from VDD (nA)
     - 2.404
     - 1.309
     - 0.675
     - 0.362

C per um² is 1.63 times the kit's at tt and at ss. The row ``decap_density``
holds at least 1 at tt, and the library's goal of 1.3 is met. The leakage is
1.8 times the kit pair's for 1.9 times the C. Note that the kit's MOS models
for ngspice are quasi-static, so R holds only the gate and contact terms and
C is the same at both frequencies. The channel's own resistance, which the 3
um fingers make larger than in the kit's 1 um ones, is not in these figures
and stays listed in ``signoff/pending``.

The hand calculation takes C as the sum of w·l·Cox over the cell's devices,
with Cox = ε0·epsroxo/toxo from the kit's PSP cards at the corner (15.41 fF
per um² for the NMOS and 17.53 for the PMOS at tt). It gives 176.4 fF for
zi_decap_16 at tt, and the simulated C is 0.754 of it. The same calculation
gives 0.744 for the kit pair, so the two cells are read alike. The rows
``decap_hand`` and ``decap_hand_kit`` hold both ratios between 0.6 and 0.9.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - cell
     - area (um²)
     - kit cell of the same width
   * - zi_tapcol_4
     - 58.06 (LEF), 4 rows of 3.84 um
     - 4 rows of sg13g2_fill_8 (3.84 um), 58.06

The tap column's substrate resistance beside the kit's fill belongs to the
noise study and is not measured in this release.
