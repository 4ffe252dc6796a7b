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

Every figure below comes from the schematics, with estimated wire loads, in ngspice 45 through `signoff run` or
`signoff sim` at the three corners of the locked limits: typ (tt, 3.3 V, 37 C), slow_cold (ss, 3.0 V, -20 C, wcs
passives) and fast_hot (ff, 3.6 V, 85 C, bcs passives). The core is not drawn yet, so nothing is extracted. The range
gives the three corners, and the run column names the run that made the figure.

| Row | Limit | Result | Bench | Run | Status |
|---|---|---|---|---|---|
| temp_sensitivity | at least 0.45 %/C | 0.571 to 0.580 %/C | gen_temp, transistors | CI-1 | met |
| temp_nonlinearity | at most 0.4 C (stretch 0.2 C) | 0.157 to 0.162 C | gen_temp, transistors | CI-1 | met, stretch met |
| startup_ptat | at most 200 us | 14.3 to 17.3 us | startup, transistors | CI-1 | met |
| startup_ref | at most 200 us | 12.8 to 13.2 us | startup, transistors | CI-1 | met |
| buffer_phase_margin | at least 60 deg | 87.3 to 87.7 deg | buf_stb, transistors, bias from ptat_gen | CI-1 | met |
| supply_sensitivity | at most 0.1 % | 0.0005 to 0.0013 % | supply, whole analog circuit at 37 C | sim-1 | met |
| supply_current | at most 40 uA | 20.69 uA (typ) | idd, whole analog circuit | sim-1 | met |
| conversion_temp_typ | within 1 count | code 256, edge count 256, error 0 | conv_temp, transistors and RTL | CI-2 | met |
| conversion_hum_typ | within 1 count | code 256, edge count 256, error 0 | conv_hum, transistors and RTL | CI-2 | met |
| conversion_temp, conversion_hum | within 1 count, every corner | error 0 at every corner: temperature 182, 256, 340 and humidity 233, 256, 284 (slow_cold, typ, fast_hot) | conv_temp, conv_hum | CI-2 | met |
| pulling | at most 200 ppm, extracted core | no figure; the core is not drawn | pulling, schematic core | CI-1 | open |
| logic_bench | 0 failed checks | 0 of 718 | logic, RTL and the real-number model in Icarus | sim-2 | met |
| logic_reset | 0 unknown outputs | 0 | logic, RTL in Icarus | sim-2 | met |
| flow_violations | 0 | 0 | flow, OpenROAD | sim-2 | met |
| flow_setup_slack, flow_hold_slack | at least 0 ns | setup 78.63 ns, hold 0.179 ns (slow and fast Liberty, 5 % derate) | flow, OpenSTA | sim-2 | met |
| model and trim rows | | not built | | | open |

Rows of the project's own:

| Row | Limit | Result | Bench | Run | Status |
|---|---|---|---|---|---|
| release_precharge_temp, _hum | at most 5 mV | 0.85 to 1.57 mV | conv_temp, conv_hum | CI-2 | met |
| release_first_half_temp, _hum | at most 1 % | 0.47 to 0.56 % | conv_temp, conv_hum | CI-2 | met |
| idle_current | at most 25 uA (typ) | 23.49 uA, against 26.67 uA before the comparator gating | idd | sim-1 | met |
| level_shift_delay | at most 20 ns | 3.19 to 4.77 ns | levels | CI-1 | met |
| release_abort_precharge | at most 5 mV (slow_cold) | 0.85 mV | abort, transistors and RTL | sim-2 | met |
| release_abort_first_half | at most 1 % (slow_cold) | 0.48 % | abort, transistors and RTL | sim-2 | met |
| layout_tie_distance | 0 areas | 0 (the array has no active area) | rules, drawn capacitor array | sim-2 | met |
| layout_wide_space | 0 spaces | 0 | rules, drawn capacitor array | sim-2 | met |
| gen_mismatch_ptat_gain | sigma/mean at most 2 % | 5.49 % over 20 samples | gen_mismatch, typ | CI-1 | missed, open |
| gen_mismatch_ratio37 | reported | sigma/mean 6.59 % over 20 samples | gen_mismatch, typ | CI-1 | reported |

The runs:

- CI-1: the clean-clone `.ci/run` of commit e0da2fa, before the comparator gating, the capacitor hold and the new
  solver options. The block benches have not changed since, except that buf_stb now loads its followers with the
  gated comparator, whose inputs are the same.
- sim-1: `signoff sim signoff/trevik.toml supply --corner C` at each corner and `idd --corner typ`, on the present
  circuit and options.
- sim-2: `signoff sim signoff/trevik.toml BENCH` on the present design: abort at slow_cold, logic, flow and rules
  at typ.
- CI-2: the clean-clone `.ci/run` of commit e5b5dc6, on the present circuit and solver options. Its conversions ran
  through at every corner. At fast_hot the post script then stopped on a glitch of run before the reset, so these
  two figures come from the fixed post script run again on that run's own records. The same run lost supply at
  fast_hot to a failed operating point, since mended by the power-up of sim-1.

At 37 C and typ the generators give I_T = 1.000 uA and I_REF = 1.000 uA with 90.8 % CTAT share, and the ladder
gives V_H = 1.300 V and V_L = 0.500 V (gen_temp). The temperature-mode ratio at 37 C is 1.0003 at typ, 0.9892 at
slow_cold and 1.0076 at fast_hot (supply at 3.0 V, sim-1).

Each oscillator's rail-to-rail logic edge is where the solver used to stop: the kit's sg13_hv model keeps its
substrate network on and has no Newton limiting, so a step across a latch edge could leave NaN behind. Every deck
now runs Gear-2 with trtol 0.03, which shortens the steps ahead of each edge. The design failures note has the
cause, the diagnosis and every solver trial.

### CPU time

Each run is one single-thread ngspice process. The times are ngspice's own count of the run's elapsed time, with
up to ten runs at once on 8 cores, so they are close to its CPU time.

| Bench | Runs in CI | Time of one run | Timepoints | CI budget (`minutes`) |
|---|---|---|---|---|
| conv_temp, conv_hum | 6 | 61 to 83 min (typ 62 and 63, slow_cold 75 and 83, fast_hot 67 and 61, temperature mode first) | 432,000 to 518,000, about 370 a decision | 100 |
| supply | 3 | 12.0 to 15.8 min (two 1.14 ms runs, sim-1) | | 60 |
| idd | 1 | 5.6 min (two 0.54 ms runs, sim-1) | | 30 |
| pulling | 3 | stopped by its budget | | 8 |
| gen_temp, startup, buf_stb, levels | 3 each | 1 to 11 s | | 5 to 10 |
| gen_mismatch | 20 samples | 0.6 to 1.0 s | | 5 |
| abort | 1 (slow_cold) | 2.5 min (sim-2) | | 10 |
| logic | 1 | 16 to 22 s (sim-2) | | 3 |
| flow | 1 | 1.8 min on 2 cores, 2.5 CPU-minutes (sim-2) | | 15 |
| rules | 1 | under 2 s with the array's Magic run (sim-2) | | 2 |
| fault startup_kick_source | 3 | about 10 s | | |

CI-2 took 92 minutes on 8 cores, bounded by the slow_cold conversions, which started only after the shorter benches.
The conversions are now listed first in the configuration, so one `.ci/run` should take about 90 minutes, about 550
CPU-minutes in all. This misses the 30-minute aim of CI by three times, and on a 2-core machine it would exceed CI's
120 minutes. A conversion costs about 370 timepoints a decision against the target of 85, because the tight trtol
that keeps the kit's sg13_hv model out of its NaN is what spends them.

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
because they change only while both oscillators idle. In sim-2 the block has 852 cells and routes with no violation.

## Commands

The project needs `signoff`, the sign-off command installed on this machine, beside ngspice 45 with d_cosim, xschem,
Icarus Verilog, Magic, netgen, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads
SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, `signoff run` ends with SIGNOFF OPEN.

One conversion in each mode at typical, which prints the code read on SDO beside the run's own edge count:

    make conversion

The tests (pytest on the measurement package, then `signoff run signoff/trevik.toml`), as CI runs them:

    make test

`.ci/run` installs the Python packages, checks that the tools are there, builds the netlists, symbols and logic from
source, runs `make test` and prints `signoff/pending`. Outside CI, `make crossings` runs the block benches at the
crossings of process, supply and temperature, and `make layout` draws and checks the capacitor array. `make logic`,
`make flow` and `make rules` run the logic bench, the logic flow and the own layout rule counts alone.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and their symbols (the symbols are made from the schematics by `make symbols`) |
| `spice/` | hand-written levels above them: relax_osc, trevik_core, trevik |
| `rtl/` | trevik_ctrl, the conversion control |
| `model/` | the real-number model of the two oscillators |
| `flow/` | the OpenROAD flow settings, constraints and timing script of trevik_ctrl |
| `benches/` | ngspice decks, their Python post scripts, the d_cosim wrapper of the logic and the crossings configuration |
| `measure/` | the measurement package used by the post scripts |
| `layout/` | Magic scripts of the core layout (the capacitor array so far), its LVS netlist and the own rule counts |
| `tests/` | pytest tests of the measurement package (`tests/cases/` holds inputs written here, `tests/faults/` the planted faults) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, crossings and layout notes |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | | 3.0 to 3.6 V |
| VDDD | supply | | 1.2 V, 1.08 to 1.32 V |
| VSS | ground | | one ground for both supplies and the substrate |
| CRH | analog | VDDA | humidity sensor to VSS |
| RST_N | in | VDDD | asynchronous reset, active low |
| START | in | VDDD | high clears the result and precharges both capacitors; the falling edge releases both oscillators |
| MODE | in | VDDD | 0 temperature, 1 humidity, captured when START falls |
| LONG | in | VDDD | 0 for 2^8 reference cycles, 1 for 2^16, captured when START falls |
| SCLK | in | VDDD | serial clock from the host; the first rising edge after DTR loads the result |
| SDO | out | VDDD | result, MSB first, 9 or 17 bits, valid after each rising SCLK edge |
| DTR | out | VDDD | high when the result is ready, low after the last bit |

## Notes

- Every figure above comes from the schematics with estimated wire loads. The drawn capacitor array carries about
  398 fF of wiring on each of cref and ct, against the 40 fF estimate of the schematic core (Layout).
- supply and idd ramp VDDA from 0 V and release the oscillators at 100 us, because the idle circuit's own operating
  point is not robust (design review R14). The conversions reach theirs by dynamic gmin.
- The buffer's loop gain is taken from its closed-loop response, T = H/(1 - H), since the follower is closed inside
  the cell.
- The pulling bench trims C_RH on runs of oscillator B alone until T_B/T_A is 1.001 within 0.005 %, and fails unless
  the 64-cycle single-oscillator ratio is within 0.02 % of 1.001. It has given no figure yet.
- What is not built yet, and every figure still missed, is listed in `signoff/pending`.
