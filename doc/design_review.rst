Design review
=============

The plan was reviewed before any design work, by reading and hand calculation against the kit's model cards. A second
reading of the plan added R10 and R11. The table keeps each failing case with its fix and the bench that covers it.
"Run" says whether that bench has been run on the present design, and where.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - R1
     - With the latch in its charge state while run is low, the source pushes C_REF up against a follower that can
       sink only its tail current, so the first half period after release is three times too long. A capacitor
       selected by a mode change was never precharged.
     - high
     - osc_drive sends source and sink to their dumps while run is low and closes the precharge switch. The analog
       mode follows MODE while START is high.
     - conv_temp and conv_hum start after a START that changes the mode and print each capacitor's distance from
       V_L at release and the first half period against the steady one (own rows ``release_*``).
     - Started at typ; no full run has finished. A hand run of one oscillator gave 0.16 mV and -0.54 %.
   * - R2
     - A code offset cannot remove gain errors, and rhigh for I_T against rppd for I_REF is a gain error of up to
       1 C at the ends of 30 to 45 C.
     - high
     - rppd in both generators, about 90 % CTAT from eight units at low current density, and the stored offset
       applied as a ratio.
     - gen_temp at every corner; the trim bench is not built yet.
     - gen_temp at all three corners
   * - R3
     - A Gray counter that saturates at all ones stops at a ratio of 4/3, so the temperature conversion ends early
       at fast_hot.
     - high
     - A binary measuring counter that saturates at binary all ones, with a registered Gray copy for the crossing.
     - A directed Icarus test at ratios 1.33, 1.34, 1.55 and 1.99 and a stalled reference was run outside CI; the
       logic bench in CI is not built yet. conv_temp at fast_hot.
     - Icarus, outside CI
   * - R4
     - A fixed C_RH against a C_REF that moves with the cap corner is 10 % apart at the outer corners, far from
       the near-lock case.
     - medium
     - C_RH starts at 1.001 times C_REF at the corner's cap factor; run_a and run_b let each oscillator run alone.
     - pulling prints the single-oscillator ratio beside the pulling figure.
     - Run in CI at every corner; the operating point fails after the first reset
   * - R5
     - At codes near 400 the 0.3 % model row allows two counts of disagreement.
     - medium
     - A model target of 0.1 %, started from the transistors' release state.
     - The model bench, not built yet.
     - no
   * - R6
     - The CI time was miscounted by more than a factor of two.
     - high
     - One bench for each job, explicit ``minutes`` on every bench, and a table of measured CPU times.
     - The README's table of measured CPU times. The whole-circuit benches need far more than the plan's estimate
       and run in full only outside CI.
     - all benches but conv and pulling
   * - R7
     - The kit draws one area mismatch for each npn13G2 instance whatever its Nx, so a 1:8 pair of two instances
       has a 14 % ratio sigma.
     - high
     - Every bipolar is a unit instance (8 and 64 in ptat_gen, 8 in ref_gen), common centroid, no Nx or m.
     - A 20-sample ptat_gen run and the trim bench, neither built yet.
     - no
   * - R8
     - With self-heating on, the HBT model stalls at zero current and in the cold, where the start-up bench runs.
     - high
     - selft=0 on every npn13G2, with the reason beside the device.
     - startup at all three corners; gen_temp at typ with selft 0 and 1 (hand run, same slope).
     - all three corners
   * - R9
     - ls_up sized at slow_cold may never flip at sf, -20 C, VDDA 3.6 V and VDDD 1.08 V.
     - medium
     - ls_up has 8 um pull-downs against 0.5 um by 3 um loads.
     - A hand run of ls_up at that crossing switched in 2.2 ns and 3.6 ns; no row of its own yet.
     - hand run
   * - R10
     - The pulling bench set C_RH from the nominal C_REF, but the drawn and extracted C_REF differs by tens of fF
       from the external sensor, so the single oscillators may sit 0.5 % apart and the row would pass without the
       near-lock case.
     - high
     - The bench trims C_RH on runs of B alone until T_B/T_A is 1.001 within 0.005 %, and fails unless the final
       single-oscillator ratio is within 0.02 % of 1.001.
     - pulling, every corner.
     - Run in CI at every corner; the operating point fails after the first reset
   * - R11
     - Both oscillators share VDDA and VSS, and a comparator and latch pulse of about 100 uA in 10 ohm moves the
       other oscillator's threshold by more than the 200 ppm row allows, yet the bench had ideal rails.
     - medium
     - The pulling bench feeds VDDA and VSS through 10 ohm each, the same in the coupled and single runs. The value is
       an estimate until the core is drawn and its rail resistance is calculated.
     - pulling, every corner.
     - Run in CI at every corner; the operating point fails after the first reset
