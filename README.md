# Trevik

Trevik is the temperature and humidity monitor of an implantable neural stimulator on IHP SG13G2. Two relaxation
oscillators run side by side, and their frequency ratio is counted into one code. In temperature mode oscillator B
runs on a PTAT current into C_T and oscillator A on a mostly CTAT reference current into C_REF, so the ratio rises by
about 0.58 %/C. In humidity mode both run on the reference current, A into C_REF and B into the humidity sensor at
the CRH pin, so the code follows the capacitance ratio. Each oscillator has its own pair of threshold buffers, its own
comparators and its own current mirror, so the two do not pull each other when their frequencies are close.

```
          +----------+ it                     +------------------ trevik_core --------------------+
 VDDA --->| ptat_gen |------------------------>| mode_sw --> osc B: osc_drive, 2 x cmp, sr_latch,  |--> osc_b
          +----------+ ip, pbias              |             ls_down; C_T or the CRH pin           |
               |                              |   thr_buf x 2 (B high, B low)                     |
               v                              |                                                   |
          +----------+ iref_a, iref_b         | dummy mode_sw --> osc A: osc_drive, 2 x cmp,      |--> osc_a
          | ref_gen  |------------------------>|             sr_latch, ls_down; C_REF              |
          | + ladder |--- vh, vl (decoupled) ->|   thr_buf x 2 (A high, A low)                     |
          +----------+                        +---------------------------------------------------+
     run, mode (1.2 V) --> ls_up x 2 --> core      trevik_ctrl (SystemVerilog): START MODE LONG SCLK RST_N -> SDO DTR
```

The analog part runs from VDDA (3.0 to 3.6 V) and the control logic from VDDD (1.2 V). START high idles both
oscillators with their capacitors held at V_L, and its falling edge releases both at once. The reference counter
counts 2^8 or 2^16 cycles (LONG), and the measuring counter, one bit wider, gives the code N = 2^n f_meas / f_ref,
which is shifted out on SDO after DTR rises.

## Results

Every figure in the table below comes from the schematics, with estimated wire loads, in ngspice 45 at the three
corners of the locked limits: typ (tt, 3.3 V, 37 C), slow_cold (ss, 3.0 V, -20 C, wcs passives) and fast_hot (ff,
3.6 V, 85 C, bcs passives). The benches of CI simulate the schematic core, so nothing in the table is extracted; the
pulling rows on the extracted core follow it. Each cell is the worst value at that corner, over the samples where
the row has them, and a blank cell is a corner that the row does not judge. The source says whether a figure comes
from transistors, the real-number model or the RTL. The datasheet has the same table with the conversion timing,
the resolution of each mode, the humidity baseline, the trim and the noise estimate.

<!-- rows: written by doc/rows.py -->
| Row | Limit | slow_cold | typ | fast_hot | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| conversion_temp_typ | at most 1 counts |  | 0 |  | transistors and RTL, schematic | CI-13 | met |
| conversion_hum_typ | at most 1 counts |  | 0 |  | transistors and RTL, schematic | CI-13 | met |
| conversion_temp | at most 1 counts | 0 | 0 | 0 | transistors and RTL, schematic | CI-13 | met |
| conversion_hum | at most 1 counts | 0 | 0 | 0 | transistors and RTL, schematic | CI-13 | met |
| model_code_temp | at most 1 counts | 0 | 0 | 0 | model, schematic | CI-13 | met |
| model_code_hum | at most 1 counts | 0 | 0 | 0 | model, schematic | CI-13 | met |
| pulling | at most 200 ppm | 17.1 | 27.8 | 38.8 | transistors, schematic | CI-13 | met |
| pulling_stretch | at most 50 ppm | 17.1 | 27.8 | 38.8 | transistors, schematic | CI-13 | met |
| supply_sensitivity | at most 0.1 % | 0.000466 | 0.000691 | 0.000504 | transistors, schematic | CI-13 | met |
| temp_sensitivity | at least 0.45 %/C | 0.568 | 0.573 | 0.576 | transistors, schematic | CI-13 | met |
| temp_nonlinearity | at most 0.4 C | 0.155 | 0.158 | 0.16 | transistors, schematic | CI-13 | met |
| temp_nonlinearity_stretch | at most 0.2 C | 0.155 | 0.158 | 0.16 | transistors, schematic | CI-13 | met |
| startup_ptat | at most 200 us | 19.9 | 17.9 | 16.2 | transistors, schematic | CI-13 | met |
| startup_ref | at most 200 us | 14.3 | 13.8 | 13.4 | transistors, schematic | CI-13 | met |
| supply_current | at most 40 uA |  | 20.7 |  | transistors, schematic | CI-13 | met |
| buffer_phase_margin | at least 60 deg | 87.7 | 87.6 | 87.3 | transistors, schematic | CI-13 | met |
| model_ratio_temp | at most 0.3 % | 0.00286 | 0.00164 | 0.000855 | model, schematic | CI-13 | met |
| model_ratio_hum | at most 0.3 % | 0.0119 | 0.000179 | 0.0408 | model, schematic | CI-13 | met |
| rh_monotonic | at most 0 steps | 0 | 0 | 0 | model, schematic | CI-13 | met |
| trimmed_error | at most 0.5 C, 20 samples | not run | 0.158 | not run | model, schematic | CI-13 | met |
| ratio_sigma | reported, 20 samples | not run | 4.58 % | not run | model, schematic | CI-13 | reported |
| logic_bench | at most 0 checks |  | 0 |  | RTL | CI-13 | met |
| logic_reset | at most 0 outputs |  | 0 |  | RTL | CI-13 | met |
| flow_violations | at most 0 violations |  | 0 |  | OpenROAD flow | CI-13 | met |
| flow_setup_slack | at least 0 ns |  | 78.6 |  | OpenROAD flow | CI-13 | met |
| flow_hold_slack | at least 0 ns |  | 0.179 |  | OpenROAD flow | CI-13 | met |
| rh_span | at least 10 counts | 12 | 13 | 14 | model, schematic | CI-13 | met |
| trimmed_error_corner | at most 0.5 C | 0.0782 |  | 0.0484 | model, schematic | CI-13 | met |
| idle_op_hold | at most 1 mV | 1.98e-07 | 8.2e-07 | 7.88e-05 | transistors, schematic | CI-13 | met |
| idle_op_window | at least 0.6 V | 0.908 | 0.8 | 0.7 | transistors, schematic | CI-13 | met |
| bias_kick_shift | at most 50 ppm | 2.25 | 2.81 | 2.33 | transistors, schematic | CI-13 | met |
| release_precharge_temp | at most 5 mV | 0.518 | 0.31 | 0.348 | transistors, schematic | CI-13 | met |
| release_precharge_hum | at most 5 mV | 0.517 | 0.308 | 0.349 | transistors, schematic | CI-13 | met |
| release_first_half_temp | at most 1 % | 0.465 | 0.526 | 0.612 | transistors, schematic | CI-13 | met |
| release_first_half_hum | at most 1 % | 0.494 | 0.527 | 0.596 | transistors, schematic | CI-13 | met |
| release_abort_precharge | at most 5 mV | 0.526 |  |  | transistors, schematic | CI-13 | met |
| release_abort_first_half | at most 1 % | 0.475 |  |  | transistors, schematic | CI-13 | met |
| gen_mismatch_ratio37 | reported, 20 samples | not run | 4.59 % | not run | transistors, schematic | CI-13 | reported |
| gen_mismatch_ptat_gain | sigma/mean at most 2 %, 20 samples | not run | 1.42 % | not run | transistors, schematic | CI-13 | met |
| idle_current | at most 25 uA |  | 23.5 |  | transistors, schematic | CI-13 | met |
| level_shift_delay | at most 20 ns | 4.8 | 3.74 | 3.19 | transistors, schematic | CI-13 | met |
| layout_tie_distance | at most 0 areas |  | 0 |  | drawn core | CI-13 | met |
| layout_wide_space | at most 0 spaces |  | 0 |  | drawn core | CI-13 | met |
| layout_well_space | at most 0 pairs |  | 0 |  | drawn core | CI-13 | met |
| leaf_drc | at most 0 errors |  | 0 |  | drawn leaves | CI-13 | met |
| leaf_lvs | at most 0 leaves |  | 0 |  | drawn leaves | CI-13 | met |
| leaf_rules | at most 0 violations |  | 0 |  | drawn leaves | CI-13 | met |
<!-- end of rows -->

The trim bench gives trimmed_error and ratio_sigma. It runs ptat_gen, ref_gen, the four threshold followers, C_REF and
C_T with the kit's mismatch, with I_T and I_REF into plain diodes. The oscillators' own input mirrors, current source
and sink, mode_sw and comparators are not run in it, so both figures leave out their mismatch, and ratio_sigma
understates the sigma of the chip's untrimmed temperature-mode ratio.

On the capacitance-only extraction of the drawn core, `make extracted` runs the pulling bench at every corner, with
the drawn rails' 16.3 ohm in VDDA and 17.8 ohm in VSS shared by both oscillators (ext-4, extracted core):

| Row | Limit | slow_cold | typ | fast_hot | Source | Run |
|---|---|---|---|---|---|---|
| pulling | at most 200 ppm | 4.43 | 13.4 | 27.7 | transistors, extracted core | ext-4 |
| pulling_stretch | at most 50 ppm | 4.43 | 13.4 | 27.7 | transistors, extracted core | ext-4 |

signoff's own table for that run labels these values "on the schematic", although the netlist of trevik_core in its
run folder is Magic's extraction with 576 capacitors and no estimated wire load; only ptat_gen and ref_gen around it
are schematics.

The runs:

- lean-1 to lean-4: the first 1.2 ms of conv_temp (the release and about 50 decisions) at each corner, the deck
  that `signoff sim` writes for the corner with its control section cut to one transient of 1.2 ms, run by hand,
  each pair of variants started together on one machine with six processes on it. lean-1: the leaves of commit
  ce9f5ba against the new drive of commit 052c08d; lean-2: the new drive against the new drive and latch (a copy's
  netlist); lean-3: that against a narrower ls_down input as well; lean-4: the leaves of ce9f5ba against those of
  a97bd0c. Timepoints are the same in every repeat of a deck, CPU within 0.7 to 3.6 %.
- ext-3: the same slice, the leaves of ce9f5ba on the schematic core against those of a97bd0c on the
  capacitance-only extraction of the redrawn core (a configuration like `benches/extracted.toml` with the sign-off
  solver options), started together on one machine.
- CI-14: the clean-clone `.ci/run` of commit 64659ee, whose circuits, benches and configuration are those of CI-13,
  beside an unchanged copy of the shared folder, with an empty HOME and the machine otherwise idle, on another
  machine than CI-13's. rc 0, 74.9 minutes and 538 CPU-minutes on 8 cores, timed by `/usr/bin/time` around
  `.ci/run` (user and system time), and 526 CPU-minutes printed by the runs (`doc/cpu.py`), the conversions 63.5 to
  71.5 each. pytest passed (92 tests), and `signoff/trevik_core.toml` and `signoff/trevik.toml` both gave SIGNOFF
  PASS, the latter with 43 of 43 spec items and all four faults. `doc/rows.py` on its run folder writes the table
  above unchanged. It was not run beside CI-13, so its times say nothing of a change in cost.
- CI-13: the clean-clone `.ci/run` of commit 29dd4c9, the redrawn drive and latch, beside an unchanged copy of the
  shared folder, with an empty HOME and the machine otherwise idle. rc 0, 44.9 minutes and 308 CPU-minutes on 8
  cores. pytest passed (92 tests), and `signoff/trevik_core.toml` (212 devices and 15 ports in LVS) and
  `signoff/trevik.toml` both gave SIGNOFF PASS, the latter with 43 of 43 spec items and all four faults. The table
  is written from CI-13's `values.csv` by `doc/rows.py`; the trim's 20 samples ran at typ alone, as signoff runs a
  row with samples. The commits after 29dd4c9 change only README.md, doc/ and the reasons in `signoff/pending`.
- CI-11: the clean-clone `.ci/run` of commit 62b7e8d, the former drive and latch, beside an unchanged copy of the
  shared folder, with an empty HOME. It took 49.9 minutes on 8 cores. pytest passed (92 tests), and
  `signoff/trevik_core.toml` and `signoff/trevik.toml` both gave SIGNOFF PASS, the latter with 43 of 43 spec items
  and all four faults.
- CI-12: the same clean-clone `.ci/run` on commit 3e6d5a0, whose circuits, benches and configuration are those of
  CI-11 and of main, started once base-1 had ended. rc 0, 53.5 minutes and 383 CPU-minutes, pytest passed (92
  tests), SIGNOFF PASS for both configurations, and every value in its `values.csv` equal to CI-11's. Its
  conversions took 45.0 to 51.6 CPU-minutes, 7 to 10 % more than in CI-11 on the same machine.
- base-1: the clean-clone `.ci/run` of commit 01baedf, the benches of CI-8, on the machine of CI-11 and alone on it,
  started after CI-11 ended and without the shared folder beside it, so its lock check did not apply. It took 61.5
  minutes and 402 CPU-minutes, with pytest passed (90 tests) and SIGNOFF PASS for both configurations.
- CI-10: the clean-clone `.ci/run` of commit 1628193, whose readout host sat in the logic's Icarus wrapper with
  Verilog delays. It took 53 minutes. Three conversions (conv_temp and conv_hum at typ, conv_hum at fast_hot)
  stopped on Icarus's time reversal near DTR, so their rows had no value and the verdict was SIGNOFF FAIL; every
  other row was met (Design failures, readout host with delays in Icarus).
- len-1: the supply and model benches of commit 01baedf (sixteen cycles) and of commit 12cc990 (four cycles after
  the first) through `signoff sim`, each corner's pair started together on one machine, with 5 to 10 processes on
  it. The CPU time section has the figures.
- ext-4: `make extracted` on commit a97bd0c, the redrawn drive and latch, at every corner on the capacitance-only
  extraction of the redrawn core, three processes on the machine; 12.5 to 13.2 CPU-minutes a corner. One scaling of
  C_RH left the check at 1.000836, 1.000794 and 1.000745 at slow_cold, typ and fast_hot, and the secant run put B
  alone at 1.0009988, 1.0010047 and 1.0010022.
- ext-2: `make extracted` on the pulling bench of commit 12cc990 with the `benches/extracted.toml` of commit
  1628193, at every corner on the capacitance-only extraction of the drawn core. A first attempt with the whole
  circuit's solver options stopped at the operating point at typ (Design failures, operating point of the pulling
  bench).
- hum-1: `signoff sim signoff/trevik.toml model --at temp=30,45` at every corner on commit 12cc990, for the
  humidity code's drift over 30 to 45 C.
- noise-1: `signoff sim signoff/trevik.toml noise` at every corner on the noise bench of commit 1628193.
- conv-1: conv_temp at typ through `signoff sim` on commit 12cc990, stopped after 38 CPU-minutes when CI-10 started,
  so it gave no figure.
- CI-8: the clean-clone `.ci/run` of commit 4dc027c, on the circuits and benches before the bench lengths were cut,
  under the sign-off options with `klu`. It took 118 minutes on 8 cores. pytest passed (90 tests),
  `signoff/trevik_core.toml` gave SIGNOFF PASS, and `signoff/trevik.toml` passed 42 of its 43 spec items and all
  four faults, so its verdict was SIGNOFF FAIL: the one failed item was the pending row of the pulling rows, under
  which nothing failed.
- sim-3: `signoff sim signoff/trevik.toml BENCH` of every bench at the corners of its rows, on the circuits of CI-8
  (ptat_gen with its 22.6/10 um mirror pair), with the sign-off solver options of the time (Sparse 1.3,
  before `klu`). Its figures were the table's until CI-8.
- CI-4: the clean-clone `.ci/run` of commit c5a9d5f, beside the locked limits. Every figure it made equals
  sim-3's, and it ran the trim's samples at typ alone.
- CI-2: the clean-clone `.ci/run` of commit e5b5dc6, an earlier circuit, the first in which all six conversions ran
  through (Design failures, whole circuit).
- pull-1: `signoff sim signoff/trevik.toml pulling` at each corner on the bench of commit 37b0109 (run folders
  pulling/typ2, pulling/slow_cold2 and pulling/fast_hot1), with the sign-off solver options.
- ext-1: `signoff sim signoff/trevik.toml BENCH --corner CORNER`, one bench at one corner a run, on commit 4de8bc2,
  whose benches simulated the capacitance-only extraction of the drawn core: idle_op, idd, abort, supply, model,
  bias_kick, noise and trim at typ, abort at slow_cold, trim_corner, and pulling at every corner. A conv_hum run at
  typ was stopped unfinished after 88 CPU-minutes. That commit was taken back for its CI time (Design failures,
  whole circuit on the extracted core), and none of its figures is in the table.
- CI-5: the clean-clone `.ci/run` of commit 4de8bc2, stopped unfinished while its conversions ran; its pulling and
  supply runs had ended.
- slice-1: the first 1.2 ms or 140 us of the conv_temp and conv_hum decks of `signoff sim`, run by hand with
  `rusage all` and one option changed at a time, one to four processes on the machine.
- CI-6: the clean-clone `.ci/run` of commit 6ccbcde, the first under `klu`. pytest (90 passed) and
  `signoff/trevik_core.toml` (SIGNOFF PASS) ran, and every bench of `signoff/trevik.toml` but the conversions ended.
  Read from their logs, since the run gave no verdict: pulling 22.5, 16.3 and 35.5 ppm; supply, idd, model,
  bias_kick, abort, idle_op, gen_temp, startup, buf_stb, levels, logic, flow, rules and leaves within their limits,
  with figures close to the table's; gen_mismatch's 20 samples ran, but their spread was not computed; trim and
  trim_corner void on KLU's singular-matrix warning (mended since, klu-1). conv_temp at typ was stopped by its
  120-minute limit, and the run was stopped with the other five conversions unfinished after 82 to 112 minutes.
- klu-1: `signoff sim` of idle_op, noise, gen_temp, startup, buf_stb, levels, trim (20 samples) and trim_corner
  under `klu`, the trim with its Sparse deck: every row met, trim 0.158 C and 4.58 %, trim_corner 0.078 C.
- x-1: the first 140 us of conv_temp at typ on the schematic core and on the trial's extracted core, under Sparse
  1.3 and KLU, run by hand side by side with eight processes on the machine.
- full-1: whole conversions with four processes on the machine: conv_temp at typ, conv_hum at slow_cold and at
  fast_hot through `signoff sim` under `klu`, and conv_temp at typ by hand under Sparse 1.3. None had finished after
  80 minutes, when they were stopped with the session, so they gave no figure and no comparison of the two solvers.
- osc-1: one relax_osc on an ideal current, a bias diode and ideal thresholds, 0.5 ms at typ, run by hand under
  the sign-off options: as drawn, with its comparators switched off by the latch, without ls_down, with the
  current switches driven straight from the latch (these three diagnostic copies), and with ptat_gen idling beside
  it.
- rob-1: the 5 ms single-oscillator stall deck (the oscillator with its two thr_buf followers) at typ, run by hand
  under Gear-2 and KLU at trtol 0.03, 0.05, 0.07 and 0.1, reltol 1e-5 and 2e-5, and under Sparse 1.3 at trtol
  0.03, eight processes at once.
- par-1: the first 250 us of conv_temp at typ under the sign-off options, alone and as eight copies at once.
- CI-7: the clean-clone `.ci/run` of commit 5046749, stopped 45 minutes in, once it showed the pulling and supply
  processes holding 0.9 to 2.6 GB each (Design failures, every node kept after a reset); by then supply, idd and
  pulling at typ and fast_hot had ended, and all six conversions were running.

At 37 C and typ the generators give I_T = 1.000 uA and I_REF = 1.000 uA, and the ladder gives V_H = 1.298 V and
V_L = 0.501 V (model bench block runs, sim-3). At the corner's own temperature the temperature-mode ratio is 0.714 at
slow_cold, 1.0006 at typ and 1.327 at fast_hot (model bench transistor runs, sim-3).

Each oscillator's rail-to-rail logic edge is where the solver used to stop: the kit's sg13_hv model keeps its
substrate network on and has no Newton limiting, so a step across a latch edge could leave NaN behind. Every deck
now runs Gear-2 with trtol 0.03, which shortens the steps ahead of each edge, and factors its matrix with KLU,
which at slow_cold takes a quarter of the time that Sparse 1.3 took (slice-1). The design failures note has the
cause, the diagnosis and every solver trial.

### CPU time

Each run is one single-thread ngspice process, and CI runs eight at once. CPU and wall time of each run of CI-13,
read from its run folder by `python3 doc/cpu.py build/signoff/trevik` (the logic bench, the flow, the rules and the
leaves print no CPU time; the faults, 135 s of wall time in all, are not counted; the noise bench is not run by
`signoff run`, since no row uses it):

| Bench | Runs | CPU minutes of each run | Wall minutes, longest run |
|---|---|---|---|
| conv_temp | 3 | fast_hot 43.1, slow_cold 34.8, typ 36.9 | 41.5 |
| conv_hum | 3 | fast_hot 40.4, slow_cold 40.5, typ 36.9 | 38.1 |
| pulling | 3 | fast_hot 10.6, slow_cold 11.0, typ 10.4 | 11.1 |
| model | 3 | fast_hot 4.5, slow_cold 4.8, typ 3.6 | 4.9 |
| supply | 3 | fast_hot_temp_37 3.5, slow_cold_temp_37 2.2, typ_temp_37 2.4 | 3.5 |
| idd | 1 | typ 2.4 | 2.4 |
| leaves | 1 | not printed by the run | 2.2 |
| flow | 1 | not printed by the run | 1.7 |
| bias_kick | 3 | fast_hot 1.5, slow_cold 1.3, typ 1.1 | 1.5 |
| abort | 1 | slow_cold 1.2 | 1.3 |
| trim | 20 | 0.2 to 0.3 each | 0.3 |
| logic | 1 | not printed by the run | 0.2 |
| trim_corner | 2 | fast_hot 0.2, slow_cold 0.2 | 0.2 |
| startup | 3 | fast_hot 0.1, slow_cold 0.1, typ 0.1 | 0.1 |
| idle_op | 3 | fast_hot 0.0, slow_cold 0.1, typ 0.0 | 0.1 |
| gen_temp | 3 | fast_hot 0.0, slow_cold 0.0, typ 0.0 | 0.0 |
| levels | 3 | fast_hot 0.0, slow_cold 0.0, typ 0.0 | 0.0 |
| gen_mismatch | 20 | 0.0 to 0.0 each | 0.0 |
| rules | 1 | not printed by the run | 0.0 |
| buf_stb | 3 | fast_hot 0.0, slow_cold 0.0, typ 0.0 | 0.0 |

total: 299.1 CPU-minutes printed by 77 runs

The whole of CI-13 took 44.9 minutes and 308 CPU-minutes on 8 cores, timed by `/usr/bin/time` around `.ci/run`,
against the aim of 30 minutes. The build, pytest and the core's configuration take the first 1.1 minutes. The six
conversions start first, as the first rows of the locked limits, and end 34 to 42 minutes in, conv_temp at fast_hot
last. Every other bench runs on the two remaining workers, and the four planted faults take the last 2.3 minutes.

The drive and the latch were rebuilt to take their run gating off the decision path (Design failures, run gating on
the drive's decision path, and run stack in the latch's qb gate). The saving was measured side by side on the first
1.2 ms of conv_temp, the release and about 50 decisions, with the landed leaves of commit ce9f5ba and the new ones of
commit a97bd0c started together on one machine (lean-4, schematic core):

| Corner | Landed leaves | New leaves | CPU | Timepoints |
|---|---|---|---|---|
| typ | 247.3 s, 63,034 timepoints | 194.3 s, 54,485 timepoints | 79 % | 86 % |
| slow_cold | 205.7 s, 51,762 timepoints | 170.1 s, 45,790 timepoints | 83 % | 88 % |
| fast_hot | 352.4 s, 88,585 timepoints | 290.5 s, 81,373 timepoints | 82 % | 92 % |

The core takes its layout key in CI only if the same slice on the extracted core with the new leaves costs at most
85 % of the slice on the schematic core with the landed leaves at every corner. Side by side (ext-3) it cost 86 % at
typ (232.8 s against 272.0 s), 86 % at slow_cold (189.7 s against 219.9 s) and 93 % at fast_hot (334.8 s against
361.9 s), so the key stays out and the pulling rows on the extracted core stay with `make extracted` (ext-4).

Runs made one after the other on one machine compare only to their spread. CI-11 and CI-12, the same benches and
leaves on the machine of CI-13, took 49.9 and 53.5 minutes and 356 and 383 CPU-minutes, and differed by 7 to 10 % in
each conversion's CPU. CI-13's conversions took 34.8 to 43.1 CPU-minutes against 41.7 to 48.2 in CI-11, which agrees
with the slices but is not the measurement of the saving. CI-8's 118 minutes came from another machine. base-1, the
clean-clone `.ci/run` of commit 01baedf, whose benches are those of CI-8, took 61.5 minutes and 402 CPU-minutes on the
machine of CI-11, so the machine of CI-8 was 1.9 times slower on the same run. At that ratio CI-13 would take about
85 minutes there; that figure is scaled, not run.
The last clean-clone run, CI-14, of the same circuits and benches on a third machine, took 74.9 minutes and 538
CPU-minutes.

The bench lengths were cut in the landing before, and those savings were measured side by side (len-1), each
corner's pair started together on one machine:

| Bench | Corner | Sixteen cycles, commit 01baedf | Four cycles after the first, commit 12cc990 | Share |
|---|---|---|---|---|
| supply | typ | 8.1 CPU-min | 3.0 CPU-min | 37 % |
| supply | slow_cold | 7.5 CPU-min | 2.9 CPU-min | 39 % |
| supply | fast_hot | 10.0 CPU-min | 4.1 CPU-min | 41 % |
| model | typ | 8.6 CPU-min | 4.6 CPU-min | 53 % |
| model | slow_cold | 10.4 CPU-min | 6.0 CPU-min | 57 % |
| model | fast_hot | 10.6 CPU-min | 5.8 CPU-min | 55 % |

supply is below half of its former CPU at every corner. The model bench is not: its block runs, which feed the
model and are the same in the conversions' posts, stay at 2.0 to 2.9 CPU-minutes a corner (Design failures, model
bench above half of its former CPU). The conversions now end 0.1 ms after DTR rather than at 14.1 ms. Their saving
was not measured side by side, and between runs made one after the other it is smaller than the spread, so none is
claimed.

## Layout

The core is drawn in Magic (`layout/trevik_core.tcl`): the common-centroid array of C_REF and C_T with its ring of
dummies above, and the two oscillators' leaf cells below, A left of the centre line and B right of it. It is
789.8 x 343.6 um. `signoff run signoff/trevik_core.toml` checks it with the kit's DRC deck, netgen LVS against the
schematic core and a capacitance-only extraction, and simulates the idle operating point on the extracted core. The
benches of `signoff/trevik.toml` still simulate the schematic core, and `make extracted` runs the pulling bench on
the extracted core through `benches/extracted.toml`, which CI does not run. The layout notes in `doc/` give the
checks and the supply resistance. The picture is made by `make core-png`.

![trevik_core layout](doc/trevik_core.png)

## Logic and its flow

trevik_ctrl is checked in Icarus around `model/trevik_analog.sv`, a real-number model of the two oscillators in which
each half period is C (V_H - V_L)/I plus that oscillator's own overhead at its own current. `make logic` runs the
self-checking bench: ratios of 1.33, 1.34, 1.55 and 1.99 in both modes and both lengths, a stalled reference and a
stalled measuring oscillator, a START during a conversion, a mode change, SCLK before DTR and MODE and LONG changed
while converting. The code read on SDO must equal the bench's own count of measuring edges and lie within one count
of 2^n times the ratio. A reset test counts the outputs left unknown after RST_N with START held high.

`make flow` runs the kit's OpenROAD-flow-scripts for ihp-sg13g2 on trevik_ctrl through detailed route and the final
report, then times the routed design in OpenSTA at the slow Liberty (1.08 V, 125 C) and the fast (1.32 V, -40 C),
each with a 5 % derate on the flow's own OpenRCX parasitics.

| Clock | Period | Note |
|---|---|---|
| osc_a, osc_b | 1000 ns | ten times the fastest oscillator at any corner |
| sclk | 100 ns | 10 MHz, the highest SCLK rate |
| start | 1000 ns | only the falling edge clocks registers, and MODE and LONG settle 100 ns before it |

SDO and DTR are timed against the next rising SCLK edge with 20 ns of host setup. The registered Gray copy is bounded
to one measuring period on its way into the reference domain. Paths from the oscillators to SCLK are false, because
DONE and the held result stop changing before DTR rises, and paths from START and RST_N to the other clocks are false,
because they change only while both oscillators idle. In sim-3 the block has 852 cells and routes with no violation.

## Commands

The project needs `signoff`, the sign-off command installed on this machine, beside ngspice 45 with d_cosim, xschem,
Icarus Verilog, Magic, netgen, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads
SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, `signoff run` ends with SIGNOFF OPEN.

One conversion in each mode at typical, which prints the code read on SDO beside the run's own edge count:

    make conversion

The tests (pytest on the measurement package, then `signoff run` on `signoff/trevik_core.toml` and
`signoff/trevik.toml`), as CI runs them:

    make test

`.ci/run` installs the Python packages, checks that the tools are there, builds the netlists, symbols and logic from
source, runs `make test` and prints `signoff/pending`. Outside CI, `make crossings` runs the block benches at the
crossings of process, supply and temperature, and `make layout` draws and checks the capacitor array. `make logic`,
`make flow` and `make rules` run the logic bench, the logic flow and the own layout rule counts alone. `make model`
runs the model bench at typical and `make trim` the trim of 20 mismatch samples. `make extracted` runs the pulling
bench at every corner on the extracted core, about 13 CPU-minutes a corner (ext-4). `doc/rows.py` writes the table of
rows from stored runs, and `doc/plots/make_plots.py` the datasheet's plots.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and their symbols (the symbols are made from the schematics by `make symbols`) |
| `spice/` | hand-written levels above them: relax_osc, trevik_core, trevik |
| `rtl/` | trevik_ctrl, the conversion control |
| `model/` | the real-number model of the two oscillators |
| `flow/` | the OpenROAD flow settings, constraints and timing script of trevik_ctrl |
| `benches/` | ngspice decks, their Python post scripts, the model and trim benches, the d_cosim wrapper of the logic, and the configurations for the crossings and the extracted core |
| `measure/` | the measurement package used by the post scripts |
| `layout/` | Magic scripts of the core layout, its seven leaf cells and its capacitor array, the array's LVS netlist and the own rule counts |
| `tests/` | pytest tests of the measurement package (`tests/cases/` holds inputs written here, `tests/faults/` the planted faults) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, model, crossings and layout notes, and the datasheet's plots |

## Ports and timing

The ports, operating conditions, conversion timing, the resolution of each mode, humidity against a sealed
baseline, the one-point trim with a worked example and the noise estimate are in the Trevik datasheet, in `doc/`.

## Notes

- Every figure in the table of rows comes from the schematics with estimated wire loads. The drawn capacitor array
  carries about 398 fF of wiring on each of cref and ct, against the 40 fF estimate of the schematic core (Layout).
- The idle circuit reaches its DC operating point by dynamic gmin stepping alone, at every corner in both modes
  (idle_op, design review R14). idd starts from it, and its post script fails the bench if the log shows
  ngspice's transient fallback. supply runs at 37 C, where the point converges only through that fallback at ff
  (3.0 to 3.6 V) and at tt for 3.0 V, so supply ramps VDDA from 0 V, as the chip sees it, releases the oscillators
  at 100 us and times four cycles after the first at each supply (design review R30).
- The buffer's loop gain is taken from its closed-loop response, T = H/(1 - H), since the follower is closed inside
  the cell.
- The pulling bench starts each of its runs from the idle operating point and releases the oscillators at 2 us.
  Runs of A alone and of B alone give each period from six cycles after the first, C_RH is scaled once to put
  T_B/T_A at 1.001, and one more run of B alone checks it. Where that check is more than 50 ppm off, a secant run
  through the two runs of B alone sets C_RH again and is checked in turn. The coupled run then lasts 64 cycles of B.
  The bench fails unless the single-oscillator ratio is within 0.02 % of 1.001. Both oscillators return through the
  drawn rails' largest resistance, 16.3 ohm in VDDA and 17.8 ohm in VSS, shared between them (Layout notes, supply
  resistance), which overstates the coupling, since inside the core each oscillator has a rail of its own.
- What is not built yet, and every figure still missed, is listed in `signoff/pending`.
