Design review
=============

The plan was reviewed before any design work, by reading and hand calculation against the kit's model cards. A
second reading of the plan added R10 and R11, and a review of the first landing, with short runs on a copy, added
R12 to R24. A review of the second landing added R25 to R28, and a reading of the changed plan R29 to R33, two of
which (R28 and R33) belong to the sleep mode that is later work. The table keeps each failing case with its fix and
the bench that covers it. "Run" says whether that bench has been run on the present design, and where. The runs are
those named in the README's results.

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
     - CI-13 at every corner, with the redrawn drive: 0.31 to 0.52 mV and 0.47 to 0.61 %.
   * - R2
     - A code offset cannot remove gain errors, and rhigh for I_T against rppd for I_REF is a gain error of up to
       1 C at the ends of 30 to 45 C.
     - high
     - rppd in both generators, about 90 % CTAT from eight units at low current density, and the stored offset
       applied as a ratio.
     - gen_temp at every corner, and the trim bench, which trims at 37 C by the stored offset applied as a ratio
       (row ``trimmed_error``, 20 samples at every corner, and own row ``trimmed_error_corner``, a part at slow_cold or
       fast_hot read through the typical curve).
     - trim through ``signoff sim`` (sim-3): 0.158 to 0.162 C under mismatch, 0.078 C and 0.048 C through the
       typical curve
   * - R3
     - A Gray counter that saturates at all ones stops at a ratio of 4/3, so the temperature conversion ends early
       at fast_hot.
     - high
     - A binary measuring counter that saturates at binary all ones, with a registered Gray copy for the crossing.
     - The logic bench (row ``logic_bench``) at ratios 1.33, 1.34, 1.55 and 1.99 in both modes and lengths, a
       stalled reference and a stalled measuring oscillator, around the real-number model. conv_temp at fast_hot.
       The planted fault ``logic_gray_swap`` swaps two Gray bits and must fail the logic bench.
     - logic bench through ``signoff sim``, 0 of 718 checks failed; conv_temp at fast_hot in sim-3, code 339
   * - R4
     - A fixed C_RH against a C_REF that moves with the cap corner is 10 % apart at the outer corners, far from
       the near-lock case.
     - medium
     - C_RH starts at 1.001 times C_REF at the corner's cap factor; run_a and run_b let each oscillator run alone.
     - pulling prints the single-oscillator ratio beside the pulling figure.
     - pull-1 at every corner: 1.0010078 at typ, 1.0010145 at slow_cold and 1.0010009 at fast_hot
   * - R5
     - At codes near 400 the 0.3 % model row allows two counts of disagreement.
     - medium
     - A model target of 0.1 %, started from the transistors' release state.
     - The model bench against transistor runs of four cycles after the first in each mode (rows
       ``model_ratio_temp`` and ``model_ratio_hum``), and the model's code beside each conversion
       (``model_code_temp``, ``model_code_hum``).
     - model through ``signoff sim`` at every corner (sim-3): at most 0.0026 % and 0.041 %
   * - R6
     - The CI time was miscounted by more than a factor of two.
     - high
     - One bench for each job, explicit ``minutes`` on every bench, and a table of measured CPU times.
     - The README's table of measured CPU times. The whole-circuit benches need far more than the plan's estimate.
     - Every bench but pulling was timed in sim-3, and pulling in pull-1. One ``.ci/run`` took 105 minutes and
       560 CPU-minutes (CI-4), about three times the 30 minutes on 8 cores. CI-6, under KLU, was timed from its
       run folder by ``doc/cpu.py``: eight runs at once each ran about 1.5 times slower than in sim-3, conv_temp at
       typ passed its 120 minutes, and the ``minutes`` of the conversions, model, bias_kick and leaves were raised
       from those times. CI-8, the first ``.ci/run`` in which every conversion finished under KLU, took 118 minutes
       and 794 CPU-minutes, with 85 to 96 CPU-minutes a conversion. CI-11, after the bench lengths were cut, took
       49.9 minutes and 356 CPU-minutes on a machine about twice as fast
   * - R7
     - The kit draws one area mismatch for each npn13G2 instance whatever its Nx, so a 1:8 pair of two instances
       has a 14 % ratio sigma.
     - high
     - Every bipolar is a unit instance (8 and 64 in ptat_gen, 8 in ref_gen), common centroid, no Nx or m.
     - gen_mismatch, 20 fixed-seed samples of both generators at typ (rows ``gen_mismatch_ratio37`` and
       ``gen_mismatch_ptat_gain``), and the trim bench on the same blocks. The planted fault ``ptat_mirror_area``
       shrinks the ptat_gen mirror pair and must fail ``trimmed_error``.
     - gen_mismatch through ``signoff sim`` (sim-3): the gain sigma of I_T is 1.42 % after the mirror pair was
       lengthened to 22.6/10 um, from 5.5 %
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
     - levels at the sf and fs crossings with VDDA 3.6 V and VDDD 1.08 V, outside CI (Crossings), and at the three
       corners in CI (row ``level_shift_delay``).
     - sf_cold 2.07 and 3.35 ns, every crossing under 5 ns
   * - R10
     - The pulling bench set C_RH from the nominal C_REF, but the drawn and extracted C_REF differs by tens of fF
       from the external sensor, so the single oscillators may sit 0.5 % apart and the row would pass without the
       near-lock case.
     - high
     - The bench scales C_RH once from short runs of A alone and B alone, and fails unless one more run of B alone
       gives a single-oscillator ratio within 0.02 % of 1.001.
     - pulling, every corner.
     - pull-1 at every corner, within 15 ppm of 1.001 after the one step
   * - R11
     - Both oscillators share VDDA and VSS, and a comparator and latch pulse of about 100 uA in 10 ohm moves the
       other oscillator's threshold by more than the 200 ppm row allows, yet the bench had ideal rails.
     - medium
     - The pulling bench feeds VDDA and VSS through the drawn rails' largest resistance, 16.3 and 17.8 ohm at the
       kit's high sheet and via resistance, shared by both oscillators and the same in the coupled and single runs.
     - pulling, every corner.
     - ext-4 at every corner on the extracted core: 4.4 to 27.7 ppm; CI-13 on the schematic core: 17.1, 27.8 and
       38.8 ppm at slow_cold, typ and fast_hot
   * - R12
     - Whole-circuit transients ran first-order steps, 5.6 times the timepoints of Gear-2 on the same slice, and no
       conversion finished.
     - high
     - Gear-2 for every transient, once the stalls are mended.
     - conv_temp and conv_hum at every corner, with their CPU times in the README.
     - Every deck now runs Gear-2, at trtol 0.03. conv_temp at typ ran through (57 CPU-minutes, scratch run); the
       CI figures are in the README
   * - R13
     - Under Gear-2 every stop was inside a generator, and pbias moved 1.5 to 3 mV at each decision.
     - high
     - Keep the generators out of the core's switching, then find the loosest robust tolerances.
     - conv_temp and conv_hum at every corner; each solver trial in Design failures; the bias_kick bench (own row
       ``bias_kick_shift``).
     - The stop is not caused by the generators. One oscillator on ideal bias and thresholds stops too, because
       the non-RF sg13_hv card keeps its substrate network on (Design failures, whole circuit). trtol 0.03 carries a
       conversion through. The local bias is not built, since the generators stay quiet at a decision: with A
       converting and B idle, pbias moves 1.09 to 1.46 mV peak to peak across a decision, and B's current,
       averaged over each cycle of A, moves 2.1 to 2.6 ppm from its idle value, against the 50 ppm of the pulling
       stretch goal (bias_kick through ``signoff sim`` at typ, slow_cold and fast_hot, schematic)
   * - R14
     - The whole circuit has no DC operating point in its idle state, and pulling fails its operating point after
       the first reset.
     - high
     - An idle state that converges at DC at every corner.
     - The idle_op bench, an operating point of the whole analog circuit with run low in each mode (own rows
       ``idle_op_hold`` and ``idle_op_window``), and pulling, supply and idd at every corner.
     - Since the unselected capacitor is held at V_L (R24), the idle circuit reaches its operating point by dynamic
       gmin stepping alone at every corner in both modes, with every capacitor within 0.1 uV of its V_L buffer and
       a ladder window of 0.70 to 0.91 V (idle_op through ``signoff sim``, sim-3). idd now starts from it and fails
       on ngspice's transient fallback (signoff sim at typ, 20.7 uA, schematic). supply runs at 37 C, where the
       point needs the fallback at ff from 3.0 to 3.6 V and at tt for 3.0 V, so it still ramps VDDA from 0 V.
       Every run of pulling starts from this operating point (pull-1)
   * - R15
     - Six conversions at the Gear-2 pace do not fit CI.
     - high
     - Cheaper whole-circuit runs, and a pulling bench that sets C_RH from short single-oscillator runs.
     - README CPU table.
     - pulling takes 10.4 to 11.0 CPU-minutes a corner and a conversion 34.8 to 43.1 (CI-13), 308 CPU-minutes in
       all, so this stays open (pending ``ci_time``)
   * - R16
     - The period overhead differs between the oscillators by up to 2731 ppm of the ratio.
     - medium
     - The model takes each oscillator's overhead at its own input current.
     - The model bench's overhead runs, a table of each oscillator's overhead 2 % either side of each of its
       operating currents.
     - model through ``signoff sim`` at every corner (sim-3)
   * - R17
     - While run is low the low comparators idle at their trip point and draw 3.1 to 5.0 uA.
     - medium
     - Gate the output stage or the tail with run.
     - idd, idle beside running current (row ``idle_current``, at most 25 uA at typ).
     - The output stage is cut by run, and the idle current fell from 26.7 to 23.5 uA at typ (signoff sim)
   * - R18
     - buf_stb biased its cells from an ideal current.
     - medium
     - Bias from ptat_gen.
     - buf_stb at every corner.
     - buf_stb now takes pbias from ptat_gen, 87.56 deg at typ (signoff sim)
   * - R19
     - mode_sw's dump-diode note disagreed with its size.
     - low
     - Size or note.
     - Reading.
     - The note now gives 2/4 um and the lower dump voltage
   * - R20
     - The CI budget rested on a speed-up that no run showed.
     - high
     - Budget each run at its measured cost.
     - README CPU table.
     - Open: each budget rests on measured times with eight runs at once (CI-8, len-1); one ``.ci/run`` took 44.9
       minutes (CI-13), above the aim (pending ``ci_time``)
   * - R21
     - The CPU table undercounted faults, model block runs and trim corners.
     - medium
     - Count each fault as row times corners times samples.
     - README CPU table.
     - The README's CPU table counts the block runs inside each conversion and the model bench, the trim's 20
       samples at each corner, and each fault's reruns
   * - R22
     - Decks without an XSPICE device run at trtol 7 and those with one at trtol 1.
     - high
     - An explicit trtol in the ``[spice]`` options.
     - pulling, supply, idd and model at every corner.
     - The ``[spice]`` options set ``trtol=0.03 xtrtol=0.03`` (and ``klu``), so every deck runs at one setting
   * - R23
     - 50 us of START high is too short after an abort near V_H at slow_cold.
     - medium
     - At least 70 us of START high.
     - The abort bench at slow_cold (own rows ``release_abort_precharge`` and ``release_abort_first_half``). START
       aborts a temperature conversion 45 mV below osc A's V_H and stays high for 70 us.
     - abort through ``signoff sim`` at slow_cold (sim-3): 0.85 mV and 0.47 %
   * - R24
     - The unselected capacitor has no DC path, which failed the operating point without the logic.
     - high
     - Hold the unselected capacitor at V_L through a switch.
     - The R14 runs and the conversions after a mode change.
     - mode_sw holds the unselected capacitor at oscillator B's V_L buffer. The idle operating point still needs
       the transient fallback (R14)
   * - R25
     - One ``.ci/run`` took 118 of CI's 120 minutes, and the drawn core could not enter the benches, since the
       extraction adds about 28 % to the CPU of a conversion slice.
     - high
     - supply and the model's transistor runs time four cycles after the first, the conversions end once the host
       has read the result after DTR, and the longest rows come first in the locked limits. osc_drive drives its
       switches from the latch with its run gating off the decision path, and sr_latch clears qb through s alone.
       The core takes its layout key only where the extracted core's slice costs at most 85 % of the former
       schematic slice, and until then ``make extracted`` runs the pulling bench on the extracted core at every
       corner.
     - The README's CPU table of the final ``.ci/run``, with its total and wall time, and the side-by-side runs of
       the present and the shortened supply and model benches and of the landed and redrawn leaves.
     - Open (pending ``ci_time`` and ``core_extracted``). CI-13 took 44.9 minutes and 308 CPU-minutes on 8 cores,
       about 85 minutes scaled to the machine of CI-8 (base-1), the conversions 34.8 to 43.1 CPU-minutes each. Side
       by side, the 1.2 ms conv_temp slice took 79 to 83 % of its former CPU with the new leaves (lean-4) and 86 to
       93 % on the extracted core (ext-3), above the 85 % for the layout key; supply fell to 37 to 41 % of its former
       CPU and the model bench to 53 to 57 % (len-1). ext-4 gave pulling 4.4 to 27.7 ppm on the extracted core
   * - R26
     - The raw humidity code carries the MIM corner of C_REF, about twice the 12 to 14 counts of the whole humidity
       range, so a host reading humidity from the raw code is wrong at a process corner.
     - medium
     - Humidity is read as the ratio of the code to a code stored once the package is sealed, and the datasheet
       gives the formula, a worked example and the detection threshold in counts in each mode.
     - Own row ``rh_span``, the 8-bit code change from 0 to 100 %RH at every corner (model, at least 10 counts),
       and the datasheet's humidity section.
     - CI-13: 12, 13 and 14 counts at slow_cold, typ and fast_hot; the datasheet's threshold is 2 counts in
       8-bit mode and 280 in 16-bit mode (noise-1, hum-1)
   * - R27
     - In 8-bit mode one count is about 0.68 C, coarser than the 0.5 C to be resolved, and the datasheet did not say
       which mode resolves it.
     - low
     - The datasheet gives the resolution, noise estimate and conversion time of each mode, and names the 16-bit
       mode for the 0.5 C reading.
     - The datasheet's resolution table, with the noise bench's 16-bit estimate.
     - The datasheet gives 0.68 C a count and 0.075 C rms of noise in 8-bit mode, and 0.0027 C a count and 0.11 C
       rms in 16-bit mode, at typ (noise-1)
   * - R28
     - The analog part draws 23.5 uA while idle, more than while converting, and an implant idles almost all the
       time.
     - medium, later
     - Sleep between conversions, with both generators off and each capacitor tied to VSS.
     - A row of the project's own for the sleeping current, and the release figures after a wake.
     - Not built. The idle current is held by own row ``idle_current`` (at most 25 uA at typ)
   * - R29
     - A drive that steers its switches straight from the latch loses the idle state: with run low the source
       charges the capacitor against a follower that sinks only its tail, and every release row fails.
     - high
     - Keep osc_drive's run gating, and move it off the decision path only in a chain that a whole-circuit slice
       shows to pay. Keep run in the comparator's output stage (R17).
     - The release rows ``release_*`` and ``idle_current`` at every corner where they run, and the idle operating
       point (``idle_op``, and ``core_idle_hold`` on the extracted core).
     - osc_drive drives its switches from q and qb, with a run device in series with each capacitor-side switch, a
       run_n device across the source's dump and one from sink_sw to the sink's dump; sr_latch clears qb through s,
       which the comparator's run device holds high while idle. The slices lean-1 to lean-4 chose each change. CI-13:
       the release rows at 0.31 to 0.52 mV and 0.47 to 0.61 %, the abort rows 0.53 mV and 0.48 % at slow_cold,
       ``idle_current`` 23.5 uA, ``core_idle_hold`` at most 3.2e-5 mV
   * - R30
     - supply started from the idle operating point at 37 C would lose its figure, since that point fails gmin and
       source stepping at ff for 3.0 to 3.6 V and at tt for 3.0 V.
     - medium
     - supply keeps its power-up from 0 V and its release at 100 us, and times four cycles after the first at each
       supply.
     - supply at every corner (row ``supply_sensitivity``).
     - CI-13: 0.00047, 0.00069 and 0.00050 % at slow_cold, typ and fast_hot, from the power-up at 0 V
   * - R31
     - On the extracted core one scaling of C_RH leaves the single-oscillator ratio about 200 ppm short of 1.001,
       outside the bench's own check.
     - medium
     - A secant run of B alone where the check is more than 50 ppm off, and six periods after the first.
     - pulling at every corner on the extracted core (``make extracted``).
     - ext-4, on the redrawn core: the check after one scaling was 1.000794, 1.000836 and 1.000745 at typ,
       slow_cold and fast_hot, and the secant run put B alone at 1.0010047, 1.0009988 and 1.0010022; pulling 13.4,
       4.4 and 27.7 ppm (extracted core)
   * - R32
     - A looser trtol saves CPU but is shown clean over a few hundred decisions only, while one ``.ci/run`` makes
       about 8000, and a stall leaves a met row without a figure.
     - high
     - trtol stays at 0.03. The CPU is cut in the bench lengths instead.
     - The total CPU and wall time of one ``.ci/run`` in the README.
     - trtol is 0.03 in every deck. CI-13 took 44.9 minutes and 308 CPU-minutes on 8 cores, every conversion
       ran through
   * - R33
     - After a sleep, osc B's V_L follower charges C_T and the CRH pin together from 0 V, and 70 us of START leaves
       the capacitor about 30 mV short at slow_cold.
     - medium, later
     - Tie each capacitor to VSS while asleep, and state at least 100 us of START after a sleep, or raise that
       follower's tail while START is high.
     - A wake at slow_cold with both of osc B's capacitors at 0 V, printing the release figures.
     - Not built, since there is no sleep mode yet
   * - R34
     - The datasheet left unstated that leakage at CRH shifts the temperature reading, and that the trim bench's
       ratio sigma leaves out the oscillators' mismatch.
     - low
     - Datasheet, README and model notes state both.
     - No bench: text only.
     - none
