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

Every figure below comes from the schematics, with estimated wire loads, in ngspice 45 through `signoff sim` at
the three corners of the locked limits: typ (tt, 3.3 V, 37 C), slow_cold (ss, 3.0 V, -20 C, wcs passives) and
fast_hot (ff, 3.6 V, 85 C, bcs passives). Nothing is drawn or extracted yet. The range gives the three corners.

| Row | Limit | Result | Bench | Status |
|---|---|---|---|---|
| temp_sensitivity | at least 0.45 %/C | 0.571 to 0.580 %/C | gen_temp, transistors | met |
| temp_nonlinearity | at most 0.4 C (stretch 0.2 C) | 0.157 to 0.162 C | gen_temp, transistors | met, stretch met |
| startup_ptat | at most 200 us | 14.3 to 17.3 us | startup, transistors | met |
| startup_ref | at most 200 us | 12.8 to 13.2 us | startup, transistors | met |
| buffer_phase_margin | at least 60 deg | 87.5 to 87.6 deg | buf_stb, transistors | met |
| supply_sensitivity | at most 0.1 % | 0.0006 to 0.0017 % | supply, whole analog circuit at 37 C | met |
| supply_current | at most 40 uA | 20.72 uA (typ) | idd, whole analog circuit | met |
| conversion_temp_typ, conversion_hum_typ | within 1 count | no full run has finished yet | conv_temp, conv_hum, transistors and RTL | open |
| conversion_temp, conversion_hum | within 1 count, every corner | not run in full | conv_temp, conv_hum | open |
| pulling | at most 200 ppm, extracted core | no figure yet | pulling, schematic core | open |
| model, trim, logic and flow rows | | not built | | open |

At 37 C and typ the generators give I_T = 1.000 uA and I_REF = 1.000 uA with 90.8 % CTAT share, and the ladder
gives V_H = 1.300 V and V_L = 0.500 V (gen_temp). The temperature-mode ratio at 37 C is 1.0004 at typ, 0.9891 at
slow_cold and 1.0076 at fast_hot (supply, at 3.0 V).

### CPU time

Measured from single-thread ngspice runs on this machine with eight runs at once.

| Bench | Runs in CI | CPU time of one run | CI budget (`minutes`) |
|---|---|---|---|
| gen_temp | 3 | 3 s | 5 |
| startup | 3 | 6 s | 10 |
| buf_stb | 3 | under 2 s | 5 |
| idd | 1 | 7 min | 25 |
| supply | 3 | 21 min | 40 |
| conv_temp, conv_hum | 6 | more than 95 min (a run at typ had not finished) | 8, so the run stops early |
| pulling | 3 | not finished yet | 8, so the run stops early |

The whole-circuit transients are slow because every comparator decision needs first-order steps of a few
picoseconds (see the design failures), about 450 timepoints an edge. An 8-bit conversion holds about a thousand
such edges, so conv_temp, conv_hum and pulling do not fit in CI's half hour. CI gives them a budget of 8 minutes
each, which stops them, and their rows stay in `signoff/pending`. `make conversion` and `make pulling` run them in
full at typical.

A whole `.ci/run` on a clean clone took about 28 minutes on 8 cores, 22 of them in `signoff run`, while two other
ngspice runs shared the machine. It ended with SIGNOFF OPEN, every failing row being one of `signoff/pending`.

## Commands

The project needs `signoff`, the sign-off command installed on this machine, beside ngspice 45 with d_cosim, xschem,
Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.
While rows stand in `signoff/pending`, `signoff run` ends with SIGNOFF OPEN.

One conversion at typical, which prints the code read on SDO beside the run's own edge count:

    make conversion

The tests (pytest on the measurement package, then `signoff run signoff/trevik.toml`), as CI runs them:

    make test

`.ci/run` installs the Python packages, checks that the tools are there, builds the netlists and the logic from
source, runs `make test` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: ptat_gen, ref_gen, thr_buf, cmp, sr_latch, osc_drive, ls_down, ls_up, mode_sw |
| `spice/` | hand-written levels above them: relax_osc, trevik_core, trevik |
| `rtl/` | trevik_ctrl, the conversion control |
| `benches/` | ngspice decks, their Python post scripts, and the d_cosim wrapper of the logic |
| `measure/` | the measurement package used by the post scripts |
| `tests/` | pytest tests of the measurement package (`tests/cases/` holds inputs written here) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design failures |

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

- Every figure above comes from the schematics with estimated wire loads; nothing is drawn or extracted yet.
- All transients use first-order integration (see the design failures), which costs about three times the timepoints
  of Gear-2.
- The buffer's loop gain is taken from its closed-loop response, T = H/(1 - H), since the follower is closed inside
  the cell.
- The idd bench reached its operating point only through ngspice's transient fallback, so its first microseconds
  may start from an unsettled node; the current is averaged over whole cycles well after release.
- The pulling bench trims C_RH on runs of oscillator B alone until T_B/T_A is 1.001 within 0.005 %, and fails unless
  the 64-cycle single-oscillator ratio is within 0.02 % of 1.001. Its operating point fails after the first reset,
  so it has given no figure yet.
- What is not built yet, and every figure still missed, is listed in `signoff/pending`.
