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
