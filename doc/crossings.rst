Crossings
=========

The locked corners pair process, supply and temperature in one direction only. Slow transistors meet the low
supply and the cold, and fast transistors meet the high supply and the heat. The specification's ranges (VDDA 3.0
to 3.6 V, VDDD 1.08 to 1.32 V, -20 to 85 C) also allow the crossings of these, and we ran the short testbench of
every block once at nine of them, outside CI:

- ss at VDDA 3.0 V and -20 C, once with typical passives and once with wcs resistors, capacitors and HBTs. The
  second is the point of slow_cold, so it can be compared with the CI runs.
- ff at 85 C with VDDA at its low end of 3.0 V, with bcs passives as at fast_hot.
- sf and fs at -20 C and at 85 C, with VDDA 3.6 V and VDDD 1.08 V. This is the widest level gap, and the worst case
  for ls_up and ls_down (Design review, R9).
- bcs and wcs resistors and capacitors against tt transistors at 3.3 V and 37 C. The HBTs stay typical here.

VDDD follows the process where the crossing does not set it, as in the locked corners (1.08 V with ss, 1.32 V with
ff, 1.2 V with tt).

Setup
-----

The nine corners are kept in ``benches/crossings.toml`` beside the testbenches. It lies outside ``signoff/``, so CI
does not run it, and it does not include the locked limits, so ``signoff sim`` judges nothing there. It carries the
same cells and netlists as the sign-off configuration, and the gen_temp, startup and buf_stb benches with their post
scripts and budgets. Each run has its own folder under ``build/crossings``.

The runs below were made with backward Euler at reltol 1e-4, the solver options of the sign-off configuration at the
time, and before the comparator's output stage was cut by run and mode_sw held its unselected capacitor. None of
these benches contains mode_sw, and buf_stb loads each follower with a comparator input, which did not change.

Note that gen_temp sweeps 30 to 45 C itself and reads its figures at 37 C, so the temperature of a crossing does not
bear on it. Its figures at sf_cold and sf_hot are equal, and so are those at fs_cold and fs_hot. startup and buf_stb
run at the corner's temperature. buf_stb biases its followers from ptat_gen.

Level shifters
--------------

ls_up and ls_down had no short testbench, so ``benches/levels.sp`` was added for these runs. It drives ls_up from a
VDDD pulse through 1 kohm with 5 ns edges, and ls_down from a VDDA pulse through 1 kohm with 1 ns edges, which stand
in for the latch output. ls_up is loaded by an sg13_hv inverter of the size of the run input of osc_drive, and ls_down
by an sg13_lv inverter on VDDD, each with 20 fF of wire. The delays run from the mid-rail crossing of the input pin to
that of the output. A shifter that never switches leaves its measure empty, and the run then stops with an ngspice
error. The testbench prints the four delays and their largest, slowest_ns, which a row can bound.

Results
-------

Every figure comes from the schematics, with estimated wire loads. The bars are those of the locked limits
(temp_sensitivity at least 0.45 %/C, temp_nonlinearity at most 0.4 C, startup_ptat and startup_ref at most 200 us,
buffer_phase_margin at least 60 deg). The level shifters have no row yet, and we count them as met when they switch
in well under 100 ns.

.. list-table::
   :header-rows: 1
   :widths: 8 5 5 5 6 9 7 24 5 26

   * - Crossing
     - Process
     - VDDA
     - VDDD
     - Temperature
     - Passives
     - Bench
     - Figures
     - Verdict
     - Command
   * - ss_cold
     - ss
     - 3.0 V
     - 1.08 V
     - -20 C
     - tt
     - gen_temp
     - sens_pct_per_c 0.577, nonlin_c 0.160
     - met
     - ``signoff sim benches/crossings.toml gen_temp --corner ss_cold --out build/crossings/gen_temp_ss_cold``
   * - ss_cold
     - ss
     - 3.0 V
     - 1.08 V
     - -20 C
     - tt
     - startup
     - ptat_us 16.6, ref_us 12.8
     - met
     - ``signoff sim benches/crossings.toml startup --corner ss_cold --out build/crossings/startup_ss_cold``
   * - ss_cold
     - ss
     - 3.0 V
     - 1.08 V
     - -20 C
     - tt
     - buf_stb
     - phase_margin_deg 87.4 (V_L 87.6, V_H 87.4)
     - met
     - ``signoff sim benches/crossings.toml buf_stb --corner ss_cold --out build/crossings/buf_stb_ss_cold``
   * - ss_cold
     - ss
     - 3.0 V
     - 1.08 V
     - -20 C
     - tt
     - levels
     - up_rise_ns 2.21, up_fall_ns 4.74, down_rise_ns 0.20, down_fall_ns 0.96
     - met
     - ``signoff sim benches/crossings.toml levels --corner ss_cold --out build/crossings/levels_ss_cold``
   * - ss_cold_wcs
     - ss
     - 3.0 V
     - 1.08 V
     - -20 C
     - wcs (res, cap, hbt)
     - gen_temp
     - sens_pct_per_c 0.571, nonlin_c 0.157
     - met
     - ``signoff sim benches/crossings.toml gen_temp --corner ss_cold_wcs --out build/crossings/gen_temp_ss_cold_wcs``
   * - ss_cold_wcs
     - ss
     - 3.0 V
     - 1.08 V
     - -20 C
     - wcs (res, cap, hbt)
     - startup
     - ptat_us 17.3, ref_us 13.2
     - met
     - ``signoff sim benches/crossings.toml startup --corner ss_cold_wcs --out build/crossings/startup_ss_cold_wcs``
   * - ss_cold_wcs
     - ss
     - 3.0 V
     - 1.08 V
     - -20 C
     - wcs (res, cap, hbt)
     - buf_stb
     - phase_margin_deg 87.7 (V_L 87.9, V_H 87.7)
     - met
     - ``signoff sim benches/crossings.toml buf_stb --corner ss_cold_wcs --out build/crossings/buf_stb_ss_cold_wcs``
   * - ss_cold_wcs
     - ss
     - 3.0 V
     - 1.08 V
     - -20 C
     - wcs (res, cap, hbt)
     - levels
     - up_rise_ns 2.22, up_fall_ns 4.77, down_rise_ns 0.20, down_fall_ns 0.97
     - met
     - ``signoff sim benches/crossings.toml levels --corner ss_cold_wcs --out build/crossings/levels_ss_cold_wcs``
   * - ff_hot_low
     - ff
     - 3.0 V
     - 1.32 V
     - 85 C
     - bcs (res, cap, hbt)
     - gen_temp
     - sens_pct_per_c 0.580, nonlin_c 0.162
     - met
     - ``signoff sim benches/crossings.toml gen_temp --corner ff_hot_low --out build/crossings/gen_temp_ff_hot_low``
   * - ff_hot_low
     - ff
     - 3.0 V
     - 1.32 V
     - 85 C
     - bcs (res, cap, hbt)
     - startup
     - ptat_us 14.1, ref_us 12.6
     - met
     - ``signoff sim benches/crossings.toml startup --corner ff_hot_low --out build/crossings/startup_ff_hot_low``
   * - ff_hot_low
     - ff
     - 3.0 V
     - 1.32 V
     - 85 C
     - bcs (res, cap, hbt)
     - buf_stb
     - phase_margin_deg 87.3 (V_L 87.5, V_H 87.3)
     - met
     - ``signoff sim benches/crossings.toml buf_stb --corner ff_hot_low --out build/crossings/buf_stb_ff_hot_low``
   * - ff_hot_low
     - ff
     - 3.0 V
     - 1.32 V
     - 85 C
     - bcs (res, cap, hbt)
     - levels
     - up_rise_ns 0.76, up_fall_ns 3.81, down_rise_ns 0.09, down_fall_ns 0.57
     - met
     - ``signoff sim benches/crossings.toml levels --corner ff_hot_low --out build/crossings/levels_ff_hot_low``
   * - sf_cold
     - sf
     - 3.6 V
     - 1.08 V
     - -20 C
     - tt
     - gen_temp
     - sens_pct_per_c 0.576, nonlin_c 0.160
     - met
     - ``signoff sim benches/crossings.toml gen_temp --corner sf_cold --out build/crossings/gen_temp_sf_cold``
   * - sf_cold
     - sf
     - 3.6 V
     - 1.08 V
     - -20 C
     - tt
     - startup
     - ptat_us 15.9, ref_us 12.5
     - met
     - ``signoff sim benches/crossings.toml startup --corner sf_cold --out build/crossings/startup_sf_cold``
   * - sf_cold
     - sf
     - 3.6 V
     - 1.08 V
     - -20 C
     - tt
     - buf_stb
     - phase_margin_deg 87.4 (V_L 87.6, V_H 87.4)
     - met
     - ``signoff sim benches/crossings.toml buf_stb --corner sf_cold --out build/crossings/buf_stb_sf_cold``
   * - sf_cold
     - sf
     - 3.6 V
     - 1.08 V
     - -20 C
     - tt
     - levels
     - up_rise_ns 2.07, up_fall_ns 3.35, down_rise_ns 0.07, down_fall_ns 0.81
     - met
     - ``signoff sim benches/crossings.toml levels --corner sf_cold --out build/crossings/levels_sf_cold``
   * - sf_hot
     - sf
     - 3.6 V
     - 1.08 V
     - 85 C
     - tt
     - gen_temp
     - sens_pct_per_c 0.576, nonlin_c 0.160
     - met
     - ``signoff sim benches/crossings.toml gen_temp --corner sf_hot --out build/crossings/gen_temp_sf_hot``
   * - sf_hot
     - sf
     - 3.6 V
     - 1.08 V
     - 85 C
     - tt
     - startup
     - ptat_us 15.2, ref_us 13.4
     - met
     - ``signoff sim benches/crossings.toml startup --corner sf_hot --out build/crossings/startup_sf_hot``
   * - sf_hot
     - sf
     - 3.6 V
     - 1.08 V
     - 85 C
     - tt
     - buf_stb
     - phase_margin_deg 87.6 (V_L 87.9, V_H 87.6)
     - met
     - ``signoff sim benches/crossings.toml buf_stb --corner sf_hot --out build/crossings/buf_stb_sf_hot``
   * - sf_hot
     - sf
     - 3.6 V
     - 1.08 V
     - 85 C
     - tt
     - levels
     - up_rise_ns 1.94, up_fall_ns 3.96, down_rise_ns 0.11, down_fall_ns 0.78
     - met
     - ``signoff sim benches/crossings.toml levels --corner sf_hot --out build/crossings/levels_sf_hot``
   * - fs_cold
     - fs
     - 3.6 V
     - 1.08 V
     - -20 C
     - tt
     - gen_temp
     - sens_pct_per_c 0.577, nonlin_c 0.160
     - met
     - ``signoff sim benches/crossings.toml gen_temp --corner fs_cold --out build/crossings/gen_temp_fs_cold``
   * - fs_cold
     - fs
     - 3.6 V
     - 1.08 V
     - -20 C
     - tt
     - startup
     - ptat_us 15.9, ref_us 12.5
     - met
     - ``signoff sim benches/crossings.toml startup --corner fs_cold --out build/crossings/startup_fs_cold``
   * - fs_cold
     - fs
     - 3.6 V
     - 1.08 V
     - -20 C
     - tt
     - buf_stb
     - phase_margin_deg 87.4 (V_L 87.6, V_H 87.4)
     - met
     - ``signoff sim benches/crossings.toml buf_stb --corner fs_cold --out build/crossings/buf_stb_fs_cold``
   * - fs_cold
     - fs
     - 3.6 V
     - 1.08 V
     - -20 C
     - tt
     - levels
     - up_rise_ns 1.74, up_fall_ns 3.59, down_rise_ns 0.07, down_fall_ns 0.85
     - met
     - ``signoff sim benches/crossings.toml levels --corner fs_cold --out build/crossings/levels_fs_cold``
   * - fs_hot
     - fs
     - 3.6 V
     - 1.08 V
     - 85 C
     - tt
     - gen_temp
     - sens_pct_per_c 0.577, nonlin_c 0.160
     - met
     - ``signoff sim benches/crossings.toml gen_temp --corner fs_hot --out build/crossings/gen_temp_fs_hot``
   * - fs_hot
     - fs
     - 3.6 V
     - 1.08 V
     - 85 C
     - tt
     - startup
     - ptat_us 15.2, ref_us 13.3
     - met
     - ``signoff sim benches/crossings.toml startup --corner fs_hot --out build/crossings/startup_fs_hot``
   * - fs_hot
     - fs
     - 3.6 V
     - 1.08 V
     - 85 C
     - tt
     - buf_stb
     - phase_margin_deg 87.6 (V_L 87.8, V_H 87.6)
     - met
     - ``signoff sim benches/crossings.toml buf_stb --corner fs_hot --out build/crossings/buf_stb_fs_hot``
   * - fs_hot
     - fs
     - 3.6 V
     - 1.08 V
     - 85 C
     - tt
     - levels
     - up_rise_ns 1.61, up_fall_ns 4.21, down_rise_ns 0.11, down_fall_ns 0.80
     - met
     - ``signoff sim benches/crossings.toml levels --corner fs_hot --out build/crossings/levels_fs_hot``
   * - rc_bcs
     - tt
     - 3.3 V
     - 1.2 V
     - 37 C
     - bcs (res, cap)
     - gen_temp
     - sens_pct_per_c 0.574, nonlin_c 0.159
     - met
     - ``signoff sim benches/crossings.toml gen_temp --corner rc_bcs --out build/crossings/gen_temp_rc_bcs``
   * - rc_bcs
     - tt
     - 3.3 V
     - 1.2 V
     - 37 C
     - bcs (res, cap)
     - startup
     - ptat_us 15.0, ref_us 12.5
     - met
     - ``signoff sim benches/crossings.toml startup --corner rc_bcs --out build/crossings/startup_rc_bcs``
   * - rc_bcs
     - tt
     - 3.3 V
     - 1.2 V
     - 37 C
     - bcs (res, cap)
     - buf_stb
     - phase_margin_deg 87.2 (V_L 87.4, V_H 87.2)
     - met
     - ``signoff sim benches/crossings.toml buf_stb --corner rc_bcs --out build/crossings/buf_stb_rc_bcs``
   * - rc_bcs
     - tt
     - 3.3 V
     - 1.2 V
     - 37 C
     - bcs (res, cap)
     - levels
     - up_rise_ns 1.44, up_fall_ns 3.70, down_rise_ns 0.10, down_fall_ns 0.69
     - met
     - ``signoff sim benches/crossings.toml levels --corner rc_bcs --out build/crossings/levels_rc_bcs``
   * - rc_wcs
     - tt
     - 3.3 V
     - 1.2 V
     - 37 C
     - wcs (res, cap)
     - gen_temp
     - sens_pct_per_c 0.579, nonlin_c 0.162
     - met
     - ``signoff sim benches/crossings.toml gen_temp --corner rc_wcs --out build/crossings/gen_temp_rc_wcs``
   * - rc_wcs
     - tt
     - 3.3 V
     - 1.2 V
     - 37 C
     - wcs (res, cap)
     - startup
     - ptat_us 16.2, ref_us 13.3
     - met
     - ``signoff sim benches/crossings.toml startup --corner rc_wcs --out build/crossings/startup_rc_wcs``
   * - rc_wcs
     - tt
     - 3.3 V
     - 1.2 V
     - 37 C
     - wcs (res, cap)
     - buf_stb
     - phase_margin_deg 87.8 (V_L 88.0, V_H 87.8)
     - met
     - ``signoff sim benches/crossings.toml buf_stb --corner rc_wcs --out build/crossings/buf_stb_rc_wcs``
   * - rc_wcs
     - tt
     - 3.3 V
     - 1.2 V
     - 37 C
     - wcs (res, cap)
     - levels
     - up_rise_ns 1.45, up_fall_ns 3.76, down_rise_ns 0.11, down_fall_ns 0.70
     - met
     - ``signoff sim benches/crossings.toml levels --corner rc_wcs --out build/crossings/levels_rc_wcs``

Reading
-------

Every block meets its bars at all nine crossings, with wide margins.

- temp_sensitivity stays between 0.571 %/C (ss_cold_wcs) and 0.580 %/C (ff_hot_low), and temp_nonlinearity between
  0.157 and 0.162 C.
- ptat_gen settles in 14.1 to 17.3 us and ref_gen in 12.5 to 13.4 us. The slowest start is at ss_cold_wcs, which is
  the slow_cold point, so no crossing starts slower than the locked corners.
- The followers keep 87.2 to 87.8 deg of phase margin while their unity-gain frequency moves from 1.61 MHz
  (ss_cold_wcs) to 2.31 MHz (rc_bcs) with the bias current.
- Every shifter edge switches within 4.8 ns. The slowest is the falling edge of ls_up at ss with VDDA 3.0 V, where
  xb is pulled up through the 0.5 by 3 um sg13_hv_pmos of the cross-coupled pair with the least drive. The sf and
  fs crossings with the widest level gap are faster, and at sf_cold ls_up switches in 2.07 ns and 3.35 ns.
- The rising delay of ls_down stays below 0.21 ns because its sg13_hv input inverter, supplied from VDDD, trips
  well below mid-VDDA and so early in the input edge.

At sf_cold, sf_hot and rc_wcs the rppd model warns that a voltage on the 800 um resistor of ptat_gen exceeds
its vmax. The warnings come only from the first Newton attempt at gen_temp's operating point, before gmin
stepping, and no point of the sweep repeats them.

Run time
--------

The runs were made three at a time with one thread each. By ngspice's own time report a run took 2.0 to 3.2 s for
gen_temp, 4.9 to 6.5 s for startup, 0.6 to 0.9 s for buf_stb and 1.4 to 1.9 s for levels, well inside the
budgets of the sign-off configuration.
