Layout
======

The core is drawn in Magic by Tcl scripts in ``layout/``. The first block drawn is the matched capacitor array of
C_REF and C_T. The oscillators, buffers and mode switches around it are not drawn yet, so the core has no
configuration of kind analog and every bench still simulates the schematic core.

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

The picture is made by ``make layout`` (``layout/cap_array_png.py``).

Checks
------

``make layout`` draws the array, runs the kit's KLayout DRC deck on it with the density rules left out, extracts it in
Magic (capacitance only, units flattened) and compares it with ``layout/cap_array.spice`` in netgen. These checks are
not in CI yet, because the array is one block of a core that is not drawn.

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

Own rule counts
---------------

``layout/rules.py`` counts two of the kit's rules with KLayout's database, apart from the kit's deck, and the ``rules``
bench of ``signoff/trevik.toml`` runs it on the drawn array in CI:

- LU.b. Every part of an N+ active area outside an N-well must lie within 20 um of a contacted P+ substrate tie. The
  reach of each tie is its outline grown by a 64-sided polygon inscribed in the 20 um circle, so the count can err
  only towards a violation, by at most 24 nm.
- Wide-line spacing. Beside a Metal1 line wider than 0.3 um the space must be 0.22 um, and beside a Metal2 to Metal5
  line wider than 0.39 um it must be 0.24 um, each over a parallel run above 1 um. Where width and run pass 10 um the
  space is 0.6 um. On TopMetal2 beside a line wider than 5 um over a run above 50 um it is 5 um. A line counts as wide
  where it survives shrinking and growing by just over half the width.

On the array both counts are 0 (bench ``rules`` at typ through ``signoff sim``). The array has no active area, so
LU.b has nothing to judge there until the oscillators are drawn. The planted fault ``cap_array_channel`` draws the
grounded rails 0.4 um nearer the units, and the Metal5 count then finds 240 spaces under 0.6 um (run on a patched
copy of the tree).

The pytest cases in ``tests/cases/rules/`` are small layouts written as boxes: a tie within reach, a tie out of reach
on the diagonal (which a square reach would miss), a well tap and an uncontacted tie, a line beside a wide Metal5
plate, narrow lines and a short run, and TopMetal2 runs either side of 50 um. A missing file, a file that is not a
layout and a missing top cell each make the script fail.
