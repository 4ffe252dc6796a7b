Layout
======

The core is drawn in Magic by Tcl scripts in ``layout/``: one script for each leaf cell, one for the matched capacitor
array of C_REF and C_T, and ``layout/trevik_core.tcl``, which places and wires them. The core has its own
configuration of kind analog, ``signoff/trevik_core.toml``. The benches of ``signoff/trevik.toml`` still simulate the
schematic core.

Core
----

``make build/layout/trevik_core.gds`` builds the leaves and the array first, then runs ``layout/trevik_core.tcl``.
The script reads the leaf instances and their nets from ``spice/trevik_core.spice`` and ``spice/relax_osc.spice``, and
each leaf's bounding box and port rectangles from its own Magic database, so a leaf can change size without an edit
here.

- The array sits above two rows of leaves. Oscillator A is placed left of the centre line and B right of it, each in
  the order buffers, mode switch, drive, comparators, latch and level shifter, outward from the centre.
- Every net has one straight Metal2 track in a channel between the rows and the array. Metal3 risers join each pin
  to its track. A pin on Metal1 first runs out along its own leaf track to a stack beside the leaf.
- VDDA and VSS are 8 um Metal2 rails at the foot of the channel, about 800 um long. Each leaf's supplies reach them
  through 1.2 um risers with 4 Via1 and 9 Via2 cuts at each end. The supply ports are labelled at the centre line,
  so the two oscillators share no length of rail inside the core.
- cref leaves the array downwards and ct upwards, and ct returns to the channel on Metal3 under the array. cref
  carries an open Metal3 stub of the same length, so both nets carry the same wiring.
- Every device has its own guard ring from the leaf cells, and a substrate ring tied to vss surrounds the core.

The block is 789.8 x 343.6 um with the ring.

.. image:: trevik_core.png
   :width: 100 %

The picture is made by ``make core-png``.

.. list-table:: Core checks (signoff run signoff/trevik_core.toml in CI-13, extracted layout)
   :header-rows: 1

   * - Check
     - Result
   * - KLayout DRC, kit deck
     - 0 errors
   * - LVS against the schematic core without its estimated wire loads
     - 212 devices and 15 ports match
   * - Extracted wiring, all nets
     - 2,400.6 fF
   * - cref and ct to other nets
     - 446.0 fF and 449.9 fF, of which about 398 fF each lies inside the array
   * - Largest capacitor distance from its V_L buffer at the idle operating point
     - 3.2e-5 mV (fast_hot), against at most 1 mV
   * - LU.b, NW.b1 and wide-line spacing, own counts (rules bench, CI-13)
     - 0, 0 and 0

The LVS netlist ``build/layout/trevik_core_lvs.spice`` is written by make from the leaf netlists,
``spice/relax_osc.spice`` and ``spice/trevik_core.spice``, with the ``cparasitic`` loads left out, because the drawn
wires replace them.

The supply resistance from a leaf to the port, calculated from the drawn layout with the kit's typical sheet
resistance (0.088 ohm/sq on Metal2 and Metal3) and 9 ohm per Via1 or Via2 cut, is given below. Leaf rails inside the
cells are not included.

.. list-table:: Supply resistance from the leaves to the port (calculated, drawn layout, typical)
   :header-rows: 1

   * - Path
     - Oscillator A
     - Oscillator B
   * - VDDA rail alone, nearest to farthest leaf
     - 0.15 to 4.37 ohm
     - 0.58 to 4.43 ohm
   * - VDDA with riser and cuts
     - 6.2 to 9.9 ohm
     - 6.7 to 10.1 ohm
   * - VSS rail alone, nearest to farthest leaf
     - 0.13 to 4.35 ohm
     - 0.60 to 4.45 ohm
   * - VSS with riser and cuts
     - 7.1 to 11.3 ohm
     - 7.6 to 11.4 ohm

The table was calculated on the drawing before osc_drive and sr_latch were redrawn. The present rails are about
31 um shorter, because both leaves are narrower, so its figures bound the present ones from above and were not
calculated again.
At the high-resistance corner (0.103 ohm/sq, 20 ohm per cut) the totals reach 16.3 ohm on VDDA and 17.8 ohm on VSS.
The pulling bench feeds the core through the high-corner totals, 16.3 ohm in VDDA and 17.8 ohm in VSS, shared by
both oscillators, on the schematic core in CI and on the extracted core through ``make extracted``.

Capacitor array
---------------

``layout/cap_array.tcl`` draws the cell ``cap_array`` from the kit's cmim PCell (33.225 x 33.225 um), read into Magic
as it is, because Magic's own generator rounds the plate to 33.23 um.

- 32 units in 4 rows of 8, AABBAABB in the outer rows and BBAABBAA in the inner ones (A is cref, B is ct), so both
  nets share one centroid and every row and column holds four units of each. Turned by 180 degrees, the array maps
  cref onto ct, and the ct wiring is the cref wiring turned.
- A complete ring of 28 dummy units, with both plates on vss.
- Every bottom plate on vss. Each unit keeps its own Metal5 plate (34.4 um, under the 35 um slit limit), and the
  plates are joined by straps.
- Each unit has a short TopMetal1 stub to its net's track. Every track runs between grounded TopMetal1 rails, with a
  rung at every row edge and TopVia1 down to Metal5. Without the rails, the first version had 123 fF between cref and
  ct, 0.46 % of C_REF, which is a direct coupling path between the two oscillators.
- The ports are TopMetal1 labels: cref on the bottom edge, ct on the top edge and vss at the bottom left.

The block is 458.25 x 246.15 um.

.. image:: cap_array.png
   :width: 100 %

The picture is made by ``make layout`` (``layout/picture.py``).

Checks
------

``make layout`` draws the array, runs the kit's KLayout DRC deck on it with the density rules left out, extracts it in
Magic (capacitance only, units flattened) and compares it with ``layout/cap_array.spice`` in netgen. These checks
run outside CI. In CI the array is checked as part of the core.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - KLayout DRC, main and maximal rule sets
     - 0 errors
   * - Density rules, run apart on the block alone
     - M5.k 71.1 % against 60 % and TM1.d 75.5 % against 70 % (maximum densities, judged on the whole chip), and
       seven minimum densities on layers the block does not use
   * - netgen against ``layout/cap_array.spice``
     - circuits match uniquely, no property errors
   * - cref to vss, extracted
     - 26,976.9 fF (16 units 26,578.7 fF, wiring 398.2 fF)
   * - ct to vss, extracted
     - 26,976.9 fF, equal to cref within the printed precision (under 0.01 fF)
   * - cref to ct
     - none found by Magic, with a reporting threshold of 0 F

Note that the extracted wiring of each capacitor net is about 398 fF, against the 40 fF that the schematic core
carries as its estimated wire load on cref and ct. Both nets carry the same load, so the temperature-mode ratio does
not move, but each oscillator runs about 1.3 % slower than the schematic core.

Not done yet: the coupling over the rails is beyond Magic's model and was not estimated, and the antenna and fill
checks were not run.

Leaf cells
----------

Each leaf is drawn by ``layout/<cell>.tcl`` from the kit's Magic device generators at the schematic's sizes, with the
place and wire procedures of ``layout/leaf.tcl``. Every device has its own guard ring: the NMOS rings are the
substrate ties and the PMOS rings the well ties. Sources and drains drop to Metal1 tracks in a channel between the
PMOS and NMOS rows, gates go to channels above and below, and Metal2 risers join the channels. Matched pairs stand
side by side in the same orientation.

- The generators leave 0.25 um from HV diffusion to the ring tap when the gate contact is on one side only, which
  fails pSD.i1 and pSD.j1 (0.43 um). The scripts pass wider spacings, and the terminal offsets in ``leaf.tcl`` are
  the generator's at those settings.
- The input pairs of cmp and thr_buf have their bulk on tail, so they sit in an N-well of their own, 1.8 um from the
  vdda well (NW.b1). The first drawing had 0.86 um there, which neither Magic nor the kit's deck flags, because the
  deck joins each PMOS's source and drain through its active area and so sees both wells as one net. The own rule
  count now checks it.
- The level shifters use thin-oxide devices, through ``lv_device``, with the same wider spacings and the gate contact
  moved out for M2.b. ls_up's thin-oxide inverter has its own vddd well, 1.8 um from the vdda well.
- thr_buf's 20 x 20 um MIM capacitor is joined on TopMetal1. Magic flags MIM.e on any TopMetal1 joined to the plate,
  even on the kit's bare cap_cmim read back from GDS, so Magic's DRC runs on the drawn database, and where the output
  leaves the plate a short strip of its edge is drawn as MIM contact. The kit's deck, which passes the GDS, does not
  check MIM.e.
- ls_down has no device on vdda, but vdda is a port of its schematic, so it is a labelled Metal1 rail across the cell.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size (um)
     - Devices in LVS
   * - thr_buf
     - 39.50 x 22.10
     - 6, with the MIM capacitor
   * - cmp
     - 26.82 x 20.40
     - 11
   * - sr_latch
     - 16.99 x 19.40
     - 10
   * - osc_drive
     - 80.64 x 23.90
     - 19
   * - ls_down
     - 6.8 x 15.8
     - 4
   * - ls_up
     - 20.9 x 22.9
     - 8
   * - mode_sw
     - 44.2 x 22.4
     - 23

The ``leaves`` bench (``make leaf-counts``) runs Magic's full DRC, the kit's KLayout deck without density, netgen
against the leaf's schematic and the own rule counts on every leaf, and CI holds each count at zero (rows
``leaf_drc``, ``leaf_lvs`` and ``leaf_rules``). Every count was 0 in CI-13. ``make layout-leaves`` fails on any
count above zero.

Own rule counts
---------------

``layout/rules.py`` counts three of the kit's rules with KLayout's database, apart from the kit's deck, and the ``rules``
bench of ``signoff/trevik.toml`` runs it on the drawn core, its array included, in CI:

- LU.b. Every part of an N+ active area outside an N-well must lie within 20 um of a contacted P+ substrate tie. The
  reach of each tie is its outline grown by a 64-sided polygon inscribed in the 20 um circle, so the count can err
  only towards a violation, by at most 24 nm.
- Wide-line spacing. Beside a Metal1 line wider than 0.3 um the space must be 0.22 um, and beside a Metal2 to Metal5
  line wider than 0.39 um it must be 0.24 um, each over a parallel run above 1 um. Where width and run pass 10 um the
  space is 0.6 um. On TopMetal2 beside a line wider than 5 um over a run above 50 um it is 5 um. A line counts as wide
  where it survives shrinking and growing by just over half the width.
- NW.b1. Two separate N-wells must be 1.8 um apart. Wells of one net closer than NW.b are drawn as one, so two
  separate wells are taken as two nets.

On the core every count is 0 (bench ``rules`` in CI-13). The planted fault
``cap_array_channel`` draws the array's grounded rails 0.4 um nearer the units, and the Metal5 count on the core
then finds 240 spaces under 0.6 um (rules.py on the core built from a patched copy of the tree).

The pytest cases in ``tests/cases/rules/`` are small layouts written as boxes: a tie within reach, a tie out of reach
on the diagonal (which a square reach would miss), a well tap and an uncontacted tie, a line beside a wide Metal5
plate, narrow lines and a short run, TopMetal2 runs either side of 50 um, and two wells 0.86 um and 1.8 um apart
with a notch in one. A missing file, a file that is not a
layout and a missing top cell each make the script fail.
