Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that went in.

Bias generators
---------------

Second zero-current state in ptat_gen
   With the NMOS cascode gate fed by its own PMOS copy into a diode stack, ptat_gen settled at typ with node a at
   1.49 V and no current, which also switched the start-up off. The cascode gate now comes from branch A through a
   PMOS in triode, so the loop has only one zero state.

Self-cascoded NMOS pair in triode
   The lower devices had a gm/gds of about 10, and I_T moved 0.5 % from 3.0 to 3.6 V. The pair now has a real
   cascode with long devices (16/16 um under 32/8 um), and I_T moves 30 ppm.

PMOS mirror core in triode
   A 103 kohm cascode-bias resistor left 135 mV across the main devices, and one unit read 16 % above a quarter of
   the core current. The resistor is now 411 kohm.

PTAT share moved with VDDA
   The ip sink on the PMOS diode node of ref_gen changed I_REF by 430 ppm from 3.0 to 3.6 V through channel-length
   modulation. Both sinks now sit below the NMOS cascodes, and I_T/I_REF moves by less than 60 ppm.

PTAT gain spread above its target
   Twenty fixed-seed mismatch samples at typ gave a sigma over mean of 5.5 % for the PTAT gain of I_T, against the
   2 % that the trimmed error needs (gen_mismatch, schematic). Runs with mismatch left on only in parts of the
   circuit put 5.6 % on the ptat_gen mirror pair MP1 and MP2 (4/2 um), 1.3 % on the output copy MP3 and MPC3, 0.9 %
   on MN1 and MN2, and nothing on the bipolars and resistors, whose mismatch only moves the current.

   The ratio error of the pair reaches R1 mainly through MN1 and MN2, which run at a gm/Id of about 11 /V. It adds
   an offset that is not PTAT to the VT ln 8 across R1, so a sample with more current has a lower gain (0.286 %/C
   at 1.07 uA against 0.348 %/C at 0.95 uA in the same run).

   A larger overdrive in the mirror was ruled out because pbias also biases the 2 um tails of thr_buf and cmp. We
   made the mirror devices longer at the same current density instead and set their width so that pbias keeps its
   voltage. MP3 follows MP1, and MP4 is set for its 0.27 uA share at the new length. The cascodes are unchanged.

   .. list-table::
      :header-rows: 1

      * - Sizes (W/L in um)
        - PTAT gain, sigma over mean
        - ratio37, sigma over mean
      * - MP1 to MP3 4/2, MP4 1/2 (before)
        - 5.49 %
        - 6.59 %
      * - MP1 to MP3 22.85/10, MP4 6.15/10
        - 1.42 %
        - 4.59 %
      * - MP1 to MP3 22.6/10, MP4 6.05/10 (kept)
        - 1.42 %
        - 4.59 %

   Every line is gen_mismatch at typ, 20 samples, on the schematic. The first resize left a 1/2 um load on pbias
   0.8 % low at typ and 1.6 % low at slow_cold (gen_temp, 37 C), so the widths were trimmed. With the kept sizes
   that load current is within 1 % of its earlier value at the three corners, and so is the ip share.

   The other generator rows still hold at typ, slow_cold and fast_hot (gen_temp, startup and buf_stb, schematic).

   .. list-table::
      :header-rows: 1

      * - Row
        - Before
        - Kept sizes
      * - temp_sensitivity
        - 0.571 to 0.580 %/C
        - 0.568 to 0.576 %/C
      * - temp_nonlinearity
        - 0.157 to 0.162 C
        - 0.155 to 0.160 C
      * - startup_ptat
        - 14.3 to 17.1 us
        - 16.2 to 19.9 us
      * - buffer_phase_margin
        - 87.3 to 87.7 deg
        - 87.3 to 87.7 deg

   At slow_cold (3.0 V, -20 C) the mirror devices keep 0.12 V above their saturation voltage, and MPC1, MPC2 and
   MPC3 keep 0.82 V, 0.51 V and 1.79 V, as before (operating point of the gen_temp circuit, schematic). Every
   start-up run settled at its full current, so no second zero-current state appeared.

   The trim bench showed the spread as a slope error. Before the change the worst of 20 samples at typ was 0.520 C
   after the one-point trim, against 0.5 C, and after it 0.158 C (trim, model fed by schematic block runs, sim-3).

Loose tolerances zig-zagged the temperature sweep
   At reltol 1e-3 the DC sweeps of gen_temp zig-zagged by up to 4 % at slow_cold. The bench sets reltol 1e-6,
   abstol 1e-15 and vntol 1e-9.

Oscillator
----------

Precharge too slow
   With a 4/2 um input pair, thr_buf took 55.5 us at slow_cold to bring 29.2 pF from 1.5 V to within 5 mV of V_L.
   The pair is now 10/1 um, which gives 49.8 us, and slewing at the 0.75 uA tail is the limit.

Initial capacitor voltage ignored
   An .ic on the capacitor node does not reach the capacitor inside the kit's cap_cmim subcircuit, so scratch runs
   always started at 0 V. The initial voltage is given through the instances' ic parameter.

Whole circuit
-------------

Solver stalled at comparator decisions
   Every whole-circuit transient stopped with 'timestep too small' some tens of microseconds to a few
   milliseconds after release, at any step cap and under every integration method. The cause is the kit's model
   card for the sg13_hv devices together with the way ngspice runs compiled (OSDI) models.

   - The non-RF sg13_hv cards keep PSP's gate resistance and its substrate network (RBULKO, RWELLO, RJUNSO,
     RJUNDO) switched on, where the RF cards scale them by rfmode. Every sg13_hv transistor therefore has five
     internal nodes, with its junctions behind kiloohm resistors.
   - PSP 103.6 has no Newton limiting. At a latch or steering edge a Newton step can throw a small logic node to
     tens of volts, and the substrate network then drives its internal nodes to 1e8 V, where the model returns NaN.
   - After a failed step ngspice retries from the last iterate, which the OSDI models read as their terminal
     voltages, so every smaller retry starts from the NaN and the step collapses.

   We showed this on the single-oscillator stall deck (one relax_osc with its two thr_buf followers, ideal current
   and bias, 5 ms, about 230 decisions). A wrapper around the model's evaluation, loaded into ngspice for the
   diagnosis only, reported the first non-finite output with its terminal voltages. At each of the eight stops
   examined, the device that returned NaN saw terminal or internal voltages above 1e4 V. With a diagnostic copy of the kit's sg13_hv parameter file in which the four substrate
   resistances are zero, the same decks ran their whole 5 ms at ngspice's defaults, with the deck's 200 ns
   step cap. Zeroing the gate resistance alone did not help. The copy served the diagnosis only and is not used by
   any bench.

   A diagnostic copy that dropped the network from the latch, the steering gates, the comparator output stages and
   ls_down alone also ran 10 ms clean, so the fatal steps are the logic edges. Three trial oscillators that moved the
   latch and the gates onto sg13_lv devices at VDDD still stopped, at 41 to 547 us, because the sg13_lv card has no
   Newton limiting either and the new sg13_hv level shifters and comparator stages flung their nodes as before.

   Mended by the solver options. A tight truncation tolerance shortens the steps ahead of every comparator decision,
   so that Newton starts near the answer at the latch edge. Gear-2 with trtol 0.03 (xtrtol 0.03 where the logic's
   XSPICE devices are present) ran a whole 8-bit conv_temp at typ, code 256 against an edge count of 256, in 57
   CPU-minutes and about 477,000 timepoints (signoff sim on a scratch copy of the configuration, on the circuit
   before the comparator gating and the capacitor hold of the next entries). The price is about 370 timepoints a
   decision. On the present circuit the clean-clone CI run of commit e5b5dc6 ran all six conversions through, in
   61 to 83 minutes each, every code equal to its edge count.

   Solver trials on the single-oscillator deck at typ, 5 ms unless stated (stop time or 'ran'):

   .. list-table::
      :header-rows: 1

      * - Options (besides ``method=gear``), step cap
        - Result
        - Timepoints
      * - defaults, 200 ns
        - stopped at 210 us
        - 1,259
      * - ``itl4=100``, ``bypass=0``, ``xmu=0.4``, ``method=trap``
        - stopped at 210 us
        - 1,259
      * - ``itl4=500``
        - stopped at 252 us
        - 1,448
      * - ``reltol=1e-4``
        - stopped at 466 us
        - 6,033
      * - ``reltol=1e-4 trtol=1``
        - ran, 122 s of CPU; the deck with an ideal bias stopped at 4.997 ms
        - 118,982
      * - ``reltol=1e-5``, 2 ms
        - ran, 54 s of CPU
        - 50,764
      * - ``maxord=1``
        - stopped at 2.29 ms
        - 35,272
      * - ``rshunt`` from 1e8 to 1e12 ohm
        - stopped between 62 us and 2.96 ms
        - up to 17,700
      * - ``cshunt=1e-15`` or ``1e-14``
        - stopped at 442 us and at 63 us
        - 2,672 and 444
      * - ``gmin`` from 1e-15 to 1e-9
        - stopped between 83 us and 4.1 ms
        - up to 24,028
      * - ``vntol=1e-5``, ``abstol=1e-11``, ``klu``, ``pivrel=0.1``
        - stopped between 126 us and 1.01 ms
        - up to 6,130
      * - defaults, 100 ns, 50 ns, 20 ns and 5 ns caps
        - stopped at every cap, the 5 ns run at 340 us
        - up to 68,427
      * - defaults, 200 ns, substrate network zeroed (diagnostic copy)
        - ran, every deck
        - 27,842 to 29,923
      * - ``trtol=0.1``, 10 ms
        - stopped at 2.51 ms
        - 49,753
      * - ``trtol=0.03``, 10 ms
        - ran, 360 s of CPU
        - 316,994
      * - ``reltol=1e-4 trtol=0.3``, 10 ms
        - ran, 382 s of CPU
        - 318,526
      * - ``reltol=1e-5``, 10 ms
        - ran, 327 s of CPU
        - 255,256
      * - defaults, latch and drive logic at L = 2 um, 10 ms
        - stopped at 2.77 ms
        - 20,821

   On the whole circuit, conv_temp at typ under Gear-2 with ``reltol=1e-4`` (trtol 1, set by the logic's XSPICE
   devices) stopped at 2.163 ms, at ptat_gen's npn13G2 unit xq0, as it did on the first landing. Under
   ``reltol=1e-4 trtol=0.3 xtrtol=0.3`` it had not finished after 60 CPU-minutes and was stopped, and under
   ``trtol=0.03 xtrtol=0.03`` it ran through in 57 CPU-minutes.

Conversions a third slower at slow_cold
   The conversions took 81 and 88 CPU-minutes at slow_cold against 64 and 66 at typ (sim-3). Slices of the first
   1.2 ms of conv_hum, the configuration's decks run by hand with ``rusage all`` (slice-1), showed the same load
   time at both corners, 430 s, and about as many timepoints, 61,869 at slow_cold and 63,756 at typ; but Sparse 1.3
   spent 181 s factoring the matrix at slow_cold against 48 s at typ, 674 s of analysis in all against 528 s.
   Under KLU the same slices factored in 41 s at both corners, with 61,907 and 63,797 timepoints, and took 491 and
   499 s. The configuration now sets ``klu``, and the noise deck sets Sparse 1.3 for itself, since ngspice refuses
   .noise under KLU.

   Where a decision's timepoints go, from the same kind of slice of conv_temp at typ under the sign-off options
   (1.2 ms, 102 output edges, 63,076 timepoints of which 18,251 were rejected; on a 140 us slice itl4 30 and 100
   left the count unchanged, so the truncation check rejects them, not Newton):
   of about 930 timepoints around each pair of near-coincident decisions of the two oscillators, 224 fall in the
   270 ns before the output edges, while the comparator's first stage swings through its linear range, 64 in the
   60 ns of the edges themselves, 407 in the microsecond after them, while the capacitor comes back through the
   threshold and the comparator and the latch's stacked nodes settle, and 170 on the ramps, at the 200 ns step cap.
   The nodes with the largest third difference of voltage there are the comparators' first-stage outputs, s and r,
   and the internal gate and junction nodes of the latch and drive transistors. Loosening the truncation check
   for those small nodes broke the run: chgtol 1e-13 stopped at the second decision (132.5 us), 1e-12 at the first
   (111.0 us). trtol 0.05 saved 13 % of the timepoints and a 1 us step cap 6 %, abstol 1e-11 nothing; none of these
   is used.

Half a decision's timepoints out of reach of the tolerances and of comparator gating
   The aim of half the timepoints for each decision was tried on one oscillator alone, where a run takes seconds
   (osc-1, rob-1), and neither the tolerances nor switching off the comparator that has just decided come near it.

   - One relax_osc on an ideal 1 uA, a bias diode and ideal V_H and V_L with 26.58 pF, Gear-2, trtol 0.03, KLU,
     0.5 ms with 23 decisions: 11,588 accepted and 4,317 rejected timepoints, 18.4 s of CPU, about 500 accepted
     timepoints a decision. Counted against the output edge, 335 of them fall from 30 ns before it to 300 ns after
     it, while the comparator's output stage, the latch, the drive's gates and the level shifter switch in turn;
     the comparator's approach in the microsecond before the edge takes about 36. The logic's edges, not the slow
     crossing of the comparator's first stage, set the cost on one oscillator.
   - The same deck with each comparator's tail and output cut by the latch while its capacitor moves away from
     its threshold (a diagnostic copy, not a leaf): 9,988 accepted timepoints, 14 % fewer, and 18.6 s of CPU, the
     same, since its four extra switches a comparator cost what the saved timepoints did.
   - Two more diagnostic copies of that deck, counted at the latch's q and run one after another with the CI run
     CI-8 on the machine: as drawn, 504 accepted timepoints a decision and 21.9 s; without ls_down, 489 and 19.1 s;
     without ls_down and with the current switches driven straight from q and qb, so without osc_drive's run
     gating, 436 and 12.2 s. Sixteen fewer transistors took 13 % of the timepoints and about 40 % of the CPU, so
     each transistor's evaluation matters as much as the count of timepoints; the run gating is needed, so this is
     a bound, not a design.
   - The 5 ms stall deck (the oscillator with its two thr_buf followers, ideal current and bias, about 230
     decisions), KLU: trtol 0.03 ran in 249 s with 116,026 accepted timepoints, 0.05 in 231 s (102,207), 0.07 in
     217 s (94,279) and 0.1 in 212 s (86,693); reltol 1e-5 at the default trtol in 231 s (94,002); reltol 2e-5
     stopped at 1.424 ms, trouble at the V_H buffer's tail. Sparse 1.3 at trtol 0.03 took 261 s. A tolerance three
     times looser saves 15 % of the CPU, so the tolerance cannot give a factor of two even where it stays robust.
   - ptat_gen idling beside the same single-oscillator deck doubled its CPU at the same timepoints and iterations
     (37.3 s against 18.4 s, matrix load 30.6 s against 15.9 s): its 72 npn13G2 units and 17 transistors cost as
     much for each iteration as a whole oscillator. The units stay, since each is its own mismatch draw (design
     review R7).
   - Eight copies of the first 250 us of conv_temp at typ at once took 75 to 82 s each against 63 s alone (par-1),
     1.2 times; glibc's malloc huge-page setting changed nothing.

   What remains is a shorter chain of fewer transistors from the comparator to the current switches, which means
   new cmp, sr_latch and osc_drive leaves, their layouts and a new core. The bound above, 13 % of a decision's
   timepoints and 40 % of one oscillator's CPU, shrinks on the whole circuit, where the generators, buffers and mode
   switches stay, so it falls short of half too. The drive and the latch were later rebuilt on that line, with their
   run gating kept off the decision path (the next two entries). The comparator's output stage keeps its run device
   (design review R17).

Run gating on the drive's decision path
   In osc_drive, q and qb reached the steering switches through a NAND with run and an inverter each, so every
   decision switched two more stages in turn after the latch, each costing its own timepoints at trtol 0.03. The
   switches now take their gates from q and qb. A run device in series with each capacitor-side switch and a run_n
   device across each dump switch hold the idle state (design review R1 and R29), and run switches only at the start
   and end of a conversion. The leaf has 19 transistors instead of 27. The first 1.2 ms of conv_temp (release and
   about 50 decisions), the landed leaves and the new drive started together on one machine (lean-1):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Landed leaves
        - New drive
        - CPU
      * - typ
        - 251.0 s, 63,034 timepoints
        - 218.5 s, 56,735
        - 13.0 % less
      * - slow_cold
        - 209.6 s, 51,762
        - 180.0 s, 46,626
        - 14.1 % less
      * - fast_hot
        - 346.2 s, 88,585
        - 302.9 s, 82,097
        - 12.5 % less

   Oscillator A's period grew by 4.6, 10.9 and 18.3 ns at slow_cold, typ and fast_hot, against 43 to 51 us, and the
   ratio of the two frequencies moved by 19, 2 and 36 ppm. Each capacitor sat within 0.3 to 1.2 mV of V_L at
   release, against 1.0 to 2.1 mV before.

Run stack in the latch's qb gate
   sr_latch cleared qb while run was low through a run_n NMOS and a run_n PMOS in its three-high pull-up stack, with
   a run inverter of its own. Both comparators already hold s and r high for all of run low (design review R17), so
   s alone clears qb. The trial left out the run inverter, the run_n devices and the stack's middle node, with the
   two remaining PMOS at 2 um instead of 3 um (10 transistors against 14). Against the new drive alone, side by side
   (lean-2), the slice took 202.0 s against 215.6 s at typ (54,482 against 56,735 timepoints), 166.3 s against
   177.7 s at slow_cold (45,790 against 46,626) and 290.5 s against 308.7 s at fast_hot (81,407 against 82,097),
   6 % less CPU at each corner, so the change was kept. The same deck run twice in different batches differed by
   0.7 to 3.6 % in CPU and not at all in timepoints.

Narrower ls_down input on q
   ls_down's 4 um input PMOS is the largest gate on q. A trial at 2 um, with the new drive and latch on both sides
   (lean-3), gave 195.7 s against 200.6 s at typ, 166.6 s against 172.2 s at slow_cold and 298.8 s against 296.7 s
   at fast_hot, with 0.0 to 0.6 % fewer timepoints. That is within the 0.7 to 3.6 % by which repeated runs differ,
   so the leaf stays at 4 um.

Extracted core still too costly for CI
   The core was to take its layout key in the sign-off configuration if, side by side on one machine, the 1.2 ms
   slice of conv_temp on the extracted core with the new leaves cost at most 85 % of the slice on the schematic core
   with the landed leaves, at every corner. The new drive and latch gave these slices on the schematic core, against
   the landed leaves (lean-4):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Landed leaves, schematic core
        - New leaves, schematic core
        - Share
      * - typ
        - 247.3 s, 63,034 timepoints
        - 194.3 s, 54,485
        - 79 %
      * - slow_cold
        - 205.7 s, 51,762
        - 170.1 s, 45,790
        - 83 %
      * - fast_hot
        - 352.4 s, 88,585
        - 290.5 s, 81,373
        - 82 %

   On the capacitance-only extraction of the redrawn core (2,400.6 fF of wiring), against the landed leaves on the
   schematic core in the same batch (ext-3):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Landed leaves, schematic core
        - New leaves, extracted core
        - Share
      * - typ
        - 272.0 s, 63,034 timepoints
        - 232.8 s, 57,587
        - 86 %
      * - slow_cold
        - 219.9 s, 51,762
        - 189.7 s, 47,044
        - 86 %
      * - fast_hot
        - 361.9 s, 88,585
        - 334.8 s, 85,486
        - 93 %

   The extraction adds 3 to 6 % to the new leaves' timepoints (ext-3 against lean-4, since timepoints do not depend
   on the machine's load), and the condition fails at every corner, by 1 point at typ and slow_cold and by 8 at
   fast_hot. The trial of a narrower
   ls_down input saved nothing beyond the spread, and the comparator's output stage keeps its run device, so no
   further change in the chain was found that pays. The core keeps no layout key in CI, and the pulling rows on the
   extracted core stay with ``make extracted``. The two batches ran the same landed deck at 247 to 352 s and at 272
   to 362 s, so figures compare only within a batch.

Every node kept after a reset
   ngspice's reset empties the save list, so in supply, pulling, idd and bias_kick every run after a reset kept
   each of the whole circuit's nodes, internal model nodes included, where two to five vectors were wanted. In the
   clean-clone CI run CI-7 each pulling process held 1.9 GB after 20 minutes and 2.6 GB after 32, and each supply
   process 0.94 GB; on the single-oscillator stall deck (rob-1) saving every node took 263 s of CPU against 249 s
   for two vectors, with eight or nine processes on the machine in both. Each run now names its vectors again after
   the reset.

Readout host with delays in Icarus
   To end each conversion soon after DTR instead of at 14.1 ms, a first host sat in the logic's d_cosim wrapper: a
   Verilog module that waited for DTR and then clocked SCLK with delays of 5 us. A bench of the logic and that host on
   ideal oscillators read the right code, but in the clean-clone CI run CI-10 three of the six conversions stopped
   near their DTR with 'time reversal in Icarus Shim VPI' (conv_temp and conv_hum at typ, conv_hum at fast_hot). A
   Verilog delay lets Icarus run ahead to its next event, and when ngspice then rejects a timestep and steps back, the
   shim stops. The three others read their codes with no error. The host now lives in the deck's control script:
   the transient pauses when DTR rises after the release, the SCLK source is given a start 5 us later, and the run
   resumes until 5 us after the last falling edge. The logic's wrapper is as before, with no delays.

Model bench above half of its former CPU
   The model bench was to cost at most half of its CPU once its two transistor runs timed four cycles after the first
   instead of sixteen. Run side by side with the former bench on one machine, it took 53 %, 57 % and 55 % at typ,
   slow_cold and fast_hot (4.6 against 8.6, 6.0 against 10.4 and 5.8 against 10.6 CPU-minutes, len-1), while supply
   took 37 to 41 %. The transistor runs fell to 38 to 41 % of their former timepoints, but the block runs that feed
   the model stay at 2.0 to 2.9 CPU-minutes a corner, 43 to 49 % of the new bench. Each of the four to six overhead
   runs powers the whole analog circuit up from 0 V, and 730 to 1,100 of its 4,200 to 5,500 timepoints fall in the
   10 us ramp, where the generators start. The window cannot start one edge earlier either. The first reference edge
   after release comes one whole period later, and the measuring oscillator's first edge comes after it wherever that
   oscillator is the slower one (slow_cold in temperature mode) and only 10 to 41 ns before it at typ, so each run
   would still have to be long enough for the later case. The block runs are unchanged, since the conversions' model
   codes are made from the same runs, and the model bench stays above half. It costs 4.6 to 6.0 CPU-minutes against
   42 to 52 for a conversion on the same machine (CI-11, CI-12), so the CI time does not rest on it.

Idle current above the running current
   With START high the precharge ties each sense node to V_L, so the low comparator sits at its trip point and its
   output inverter conducts. The idle current was 26.7 uA at typ against 20.7 uA while converting (idd, schematic).
   The output stage is now cut by run, with out held high, which the latch ignores while run is low, and the idle
   current is 23.5 uA. It stays above the running current because both currents of each oscillator go to their
   dumps in idle.

Netlist lost after a pin change
   Once the xschem symbols were in ``cells/``, a schematic whose pins had changed netlisted to nothing, with exit
   code 10 and an empty log, because xschem reads the stale symbol of the top cell. The make rule now says to run
   ``make symbols``, and the sign-off configuration compares the committed symbols with a rebuild.

Start-up bench could not fail a generator that never starts
   A ptat_gen whose start-up device cannot pull the cascode bias low only starts from leakage, late in the run, and
   the start-up post script then stopped with 'not settled' and printed no figure, so the row had no value
   instead of a miss. A generator that is off or still moving at the end of the 300 us record is now given the
   record length as its start-up time, which fails the 200 us row, and the bench prints whether it settled.

Glitch on run before the reset read as a second release
   At fast_hot, conv_hum's post script stopped with 'run rose 2 times' although the conversion itself was right
   (code 284 against an edge count of 284). Before the host's reset pulse the logic's outputs are unknown, the
   d_cosim bridges hold them at mid-rail, and ls_up passed that to run for about 100 ns at VDDD 1.32 V. The post
   script now counts only what run does after START rises at 2 us, and a test holds both the early glitch and a
   second release after START. DTR wanders the same way in the first nanoseconds, which had made the printed
   conversion time negative, so the conversion is now timed to the first DTR rise after release.

Conversion control
------------------

Synchroniser latency shortened the window
   A version that captured the second Gray synchroniser stage on the overflow edge itself ended the window two
   reference edges early, and read 338 at a ratio of 1.33 where 340 was due (Icarus directed test). The second stage
   now freezes one edge after the overflow, so the window is exactly 2^n reference edges.

Saturation raced the overflow near a ratio of 2
   When saturation ended the conversion at once, ratios of 1.993 to 1.999 read the forced 511 where the run's own
   edge count was 510. Saturation now ends the conversion eight measuring edges later, which costs four flip-flops
   for each oscillator.

Registers driven from two clock domains
   Register arrays shared by the two oscillator domains were flagged by Verilator as driven from two clocks. Each
   domain's registers are now declared inside its own generate block.

No reset edge at time zero
   With RST_N low from the first timestep, every output stayed unknown under Icarus in d_cosim, because Icarus sees
   no edge on an input that starts low. The benches start RST_N high and pulse it low after the first timestep.

Readout unknown with START high from power-up
   The counters and the readout are cleared by the rising edge of clear (START high, or not armed). With clear as a
   continuous assignment, it was already high at time zero whenever START was, so RST_N added no edge and SDO and
   DTR stayed unknown (logic bench, 6 failed checks and 2 unknown outputs in the reset test). clear is now set in an
   always_comb block, which Icarus runs once at time zero after every process has started, so the registers see it
   rise. The gates are the same, and the conversion benches were not affected, since their host raises START only
   after the reset pulse (abort bench at slow_cold, same figures before and after).

Operating point of the idle circuit at fast_hot
   With the comparator gating and the capacitor hold in place and Gear-2 at trtol 0.03, the first operating point of
   supply (VDDA 3.0 V, run low) failed gmin stepping, source stepping and the transient fallback at fast_hot, so the
   row had no value (clean-clone CI run). At typ the same point converged only through the transient fallback. A
   nodeset on the generator nodes from the typ operating point did not change either outcome. supply and idd now
   ramp VDDA from 0 V in 10 us and release the oscillators at 100 us, so the run starts from the trivial operating
   point and the generators come up through their start-up, as they do on the chip. The idle circuit's own
   operating point is still not robust (design review R14).

   Once the unselected capacitor was held at its V_L, the idle point converged by dynamic gmin stepping at every
   corner in both modes (idle_op), and idd went back to starting from it. supply runs at 37 C, and there gmin and
   source stepping still fail at tt for VDDA 3.0 V and at ff for 3.0, 3.3 and 3.6 V, while ss converges at all three
   (single operating points, scratch runs). At tt and 3.0 V a nodeset of pbias alone led to a false point with pbias
   above VDDA, and nodesets of the generator nodes or 50 gmin and source steps failed too. supply therefore still
   ramps VDDA from 0 V, and the cause at ff is open. Each post script of a bench that starts from the idle point
   fails if its log shows the transient fallback.

   With the Newton iteration limit itl1 raised from 100 to 5000, each gmin step gets the iterations it needs, and the
   same points converged by dynamic gmin stepping at 3.0 and 3.6 V at all three corners, on the schematic and the
   extracted core (single operating points, scratch runs). At 1000 the extracted core at typ and 3.0 V still needed
   the fallback. With the node shunt of the next entry as well, supply started from the idle point at its own test
   voltage and released the oscillators at 20 us (ext-1 at typ, 0.00078 %; CI-5 at slow_cold, 0.0023 %). These
   options and that supply deck came with the benches on the extracted core and were taken back with them (Whole
   circuit on the extracted core, below), so supply still ramps VDDA from 0 V.

   supply keeps that power-up. Its row needs only the ratio at each supply, which does not depend on how the idle
   state was reached, and the ramp from 0 V is what the chip sees at power-up, so starting from the idle operating
   point at 37 C is not needed by any row and is no longer listed as open. Timed over four cycles after the first,
   each 0.5 ms run resolves a few ppm against the 0.1 % row (0.00029, 0.00099 and 0.00065 % at typ, slow_cold and
   fast_hot, len-1).

Operating point of the pulling bench
   The pulling bench, whose core returns through 10 ohm in VDDA and in VSS, fails its operating point after the first
   reset (alterparam and reset before the run of oscillator A alone) at every corner, in gmin and source stepping
   alike. The cause was not found in that round.

   Since the unselected capacitor is held at V_L (design review R24), every run of the bench reaches its operating
   point by dynamic gmin stepping, after each reset and at all three corners (pull-1, schematic). The bench turns
   off ngspice's transient fallback, so an operating point that fails stops the run with an error.

   With the benches on the capacitance-only extraction of the core, the first operating point of pulling failed
   again at typ: dynamic gmin, true gmin and source stepping all ended with NaN on every node, at itl1=5000, with
   16.3 and 17.8 ohm or 10 ohm in the rails. slow_cold and fast_hot converged, and so did the schematic core at typ.
   A capacitance changes no DC solution, and the two netlists differ only in the order of their devices, so the
   outcome rests on the path that Newton takes. Single operating points (the deck up to its first ``op``, transient
   fallback off) of every bench that holds the core, abort, bias_kick, conv_temp, conv_hum, idd, idle_op, noise,
   pulling and supply at 3.0 and 3.6 V, at the three corners on both netlists, showed this: at itl1=5000, gmin 1e-13
   failed idd and idle_op at typ on the extracted core and pulling at typ on the schematic core, gmin 1e-11 failed
   supply at 3.6 V at typ on the extracted core, and the default gmin failed pulling at typ on the extracted core. A
   nodeset of every node outside the core at its typ value let typ converge directly but broke slow_cold, and a
   nodeset of the seven generator outputs did not mend typ. A shunt of 1 Tohm from every node to ground
   (rshunt=1e12) with itl1=5000 and the default gmin converged all 60 points by dynamic gmin stepping. It draws at
   most 3.6 pA at a node, a few nanoamperes in all, against currents of a microampere and more in every row. The
   configuration set both for the benches on the extracted core, and they were taken back with those benches.

   The configuration for ``make extracted``, first with the whole circuit's options under KLU, failed the same point
   at typ again: dynamic gmin stepping stopped on a singular matrix at a transistor's noise node, and true gmin and
   source stepping failed after it, while slow_cold and fast_hot converged (ext-2, first attempt). That
   configuration now sets itl1 5000 and the 1 Tohm shunt, and every run at the three corners reached its point by
   dynamic gmin stepping (ext-2).

Single-oscillator ratio short of its target
   On the extracted core the one scaling of C_RH left the checked single-oscillator ratio at 1.000798 at typ and
   1.000759 at fast_hot, 0.020 % and 0.024 % short of 1.001, outside the bench's own 0.02 % check (ext-1, runs
   stopped after their check run, before the post). The sensor pin's wiring and the period overhead do not scale with
   C_RH, and the extraction adds to the first. A secant step through the two runs of B alone, where the check was
   more than 0.005 % off, brought typ and fast_hot within 3.1 ppm of 1.001 (ext-1). The schematic core's one step
   stays within 15 ppm (pull-1), and the secant step went back with the benches on the extracted core.

   The secant step is now part of the bench whichever core it holds. On the extracted core with the drawn rails'
   16.3 and 17.8 ohm, the one scaling left the check at 1.000798, 1.000833 and 1.000759 at typ, slow_cold and
   fast_hot, and the secant run put B alone at 1.0010027, 1.0009998 and 1.0010010 (ext-2).

Whole circuit on the extracted core
   Every bench that holds the core was moved onto the capacitance-only extraction of the drawn core (commit 4de8bc2,
   with the solver options, supply deck and secant step of the entries above and the drawn rails' 16.3 and 17.8 ohm
   in the pulling bench). The trim's block run, which holds four threshold buffers of its own, first stopped on an
   unknown subcircuit thr_buf, since the extracted core is flat, so the trim benches named thr_buf too. At itl1 5000
   each of its block runs took 82 s against 21 s at ngspice's default of 100 with the same figures, so the trim deck
   set itl1=100 itself. The rows held where they were run to the end: pulling 18.3, 12.5 and 33.4 ppm at typ,
   slow_cold and fast_hot (ext-1) and 18.3, 7.0 and 33.4 ppm in CI-5, supply, idd, idle_op, abort, bias_kick, model
   and trim at typ (ext-1). But each timepoint of the whole circuit cost about twice as much at typ and fast_hot: the
   coupled pulling run took 34 CPU-minutes at typ against 14.4 on the schematic core, supply 29 against 11.5 to 14,
   and when CI-5 was stopped no conversion had finished: the two at typ had run 135 and 123 minutes and three of the
   four at the other corners 101 to 111, against 63 to 88 minutes on the schematic core. One .ci/run would then pass
   CI's 120 minutes. The next commit took the change back, so the benches simulate the schematic core again, and the
   extracted core stays open in the pending list.

   That comparison set runs made with eight at once in CI-5 against runs of sim-3, which shared the machine with
   fewer, and a full machine alone slows every run about one and a half times (next entry). Side by side, with the
   same options (itl1 5000, rshunt 1e12) and the same load, the first 140 us of conv_temp at typ took 66.9 s and
   5,183 timepoints on the extracted core against 57.1 s and 4,539 on the schematic core, 17 % more, and 65.8 s
   against 56.6 s under KLU (x-1, the trial's decks run by hand, eight processes on the machine). The slice holds the
   operating point, the precharge and two decisions, so it is no measure of a whole conversion, but it does not show
   twice the cost.

Runs slower on a full machine
   A 140 us slice of conv_temp at typ took 37.2 s of analysis with three processes on the machine (slice-1) and, with
   the trial's itl1 and rshunt added, 57.1 s with eight (x-1), and a 300 us slice of supply took 185.5 s for 12,032
   timepoints with ten, 15.4 ms a timepoint, where a 1.2 ms conversion slice alone had taken 6.8 ms (slice-1). CI
   runs eight at once from start to end, so every CPU time measured with fewer (sim-3) is short of what CI sees. In
   CI-6 (the clean-clone .ci/run of commit 6ccbcde, under KLU) supply took 21.3 to 28.7 minutes against 11.5 to 14.0
   in sim-3, idd 9.7 against 4.0, model 25.8 to 29.8 against 10.6 to 16.8, and conv_temp at typ was stopped by its
   own 120-minute limit, against 64 minutes in sim-3. The five other conversions had run 82 to 112 minutes when CI-6
   was stopped, so that one .ci/run would have passed two hours. With four processes on the machine, whole
   conversions at typ (KLU and Sparse 1.3 side by side), slow_cold and fast_hot had not finished after 80 minutes
   either (full-1).

   Later runs gave less of a slowdown. Eight copies of the first 250 us of conv_temp at typ took 75 to 82 s each
   against 63 s alone (par-1), 1.2 times. In CI-8 (commit 4dc027c, KLU) every conversion finished, in 85 to 96
   CPU-minutes, supply took 17.0 to 22.6, idd 7.2, model 16.7 to 20.0 and pulling 29.0 to 32.2, where CI-6 had
   given pulling 39.5 to 45.2; CI-7 gave pulling the same times as CI-8 before the save-list mend. What else ran
   on the machine during CI-6 and full-1 was not recorded, so their longer times have no known cause. The
   conversions' 180-minute budget leaves about twice CI-8's time.

Trim block run voided by KLU's warning
   Under KLU every trim sample and both trim_corner runs failed in CI-6: the block run's DC sweep printed 'Warning:
   singular matrix' at a resistor's internal node (xref.xrh, xptat.xrc) or at the noise node of a buffer transistor,
   and the block run counts any singular-matrix line as a failure. Other decks print the same warning during their
   operating point and go on to the same figures. The trim deck now factors with Sparse 1.3 itself, and the trim at
   typ with its 20 samples and trim_corner gave 0.158 C, 4.58 % and 0.078 C, as in sim-3 (klu-1).

Layout
------

Input-pair well too close to the supply well
   The input pairs of cmp and thr_buf have their bulk on tail, so each sits in an N-well of its own. The first
   drawing left 0.86 um between that well and the vdda well, against the 1.8 um of NW.b1 for wells of different
   nets. Magic's DRC and the kit's KLayout deck both passed it, because the deck joins each PMOS's source and drain
   through its active area, so the two wells looked like one net and only NW.b (0.62 um) applied. The devices on the
   vdda well were moved out to 1.8 um, and the own rule count now checks the space between separate wells.

Operating point of the extracted core
   With the extracted core in the idle operating point bench, the DC solution at typ ran out of the default 100
   Newton iterations and ngspice fell back to a transient, which stopped before the 26 pF capacitors had settled, so
   the hold figure read 1.77 mV. The core's configuration sets itl1=1000, and the point now converges directly, with
   every capacitor within 0.1 uV of its buffer.

Floating node in the new drive at the idle operating point
   The first drawing of the new osc_drive ran M19 across the sink's dump switch, as M18 runs across the source's.
   While idle the latch holds qb low and run is low, so sink_sw sat between two open switches (M8 and M17) with no
   DC path. On the extracted core the idle point at typ failed Newton, gmin and source stepping even with itl1=1000,
   and ngspice's transient fallback left C_REF 1.77 mV from its buffer (row core_idle_hold). The schematic core fell
   back at four of six points near typ (36 to 38 C, 3.25 to 3.35 V) where the landed drive converged at all six.
   M19 now ties sink_sw to the dump while run is low, and the sink keeps its dump through M9, since q is high while
   idle. The core's configuration then passed at every corner (3.2e-5 mV at fast_hot), and idle_op converged at 36,
   37.5 and 38 C at typ on both the schematic and the extracted core.

Via2 without an endcap on the drive's latch pins
   The new osc_drive's q and qb risers ended flush with their pins, and the core puts a Via2 on each Metal2 pin, so
   the kit's deck found four V2.c1 errors on the core while the leaf alone was clean. Both risers now run 0.2 um past
   their pins.
