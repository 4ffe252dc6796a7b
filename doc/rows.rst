.. Written by doc/rows.py from the runs it names; edit that script, not this file.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_cold
     - typ
     - fast_hot
     - Source
     - Run
     - Status
   * - conversion_temp_typ
     - at most 1 counts
     - 
     - 0
     - 
     - transistors and RTL, schematic
     - CI-13
     - met
   * - conversion_hum_typ
     - at most 1 counts
     - 
     - 0
     - 
     - transistors and RTL, schematic
     - CI-13
     - met
   * - conversion_temp
     - at most 1 counts
     - 0
     - 0
     - 0
     - transistors and RTL, schematic
     - CI-13
     - met
   * - conversion_hum
     - at most 1 counts
     - 0
     - 0
     - 0
     - transistors and RTL, schematic
     - CI-13
     - met
   * - model_code_temp
     - at most 1 counts
     - 0
     - 0
     - 0
     - model, schematic
     - CI-13
     - met
   * - model_code_hum
     - at most 1 counts
     - 0
     - 0
     - 0
     - model, schematic
     - CI-13
     - met
   * - pulling
     - at most 200 ppm
     - 17.1
     - 27.8
     - 38.8
     - transistors, schematic
     - CI-13
     - met
   * - pulling_stretch
     - at most 50 ppm
     - 17.1
     - 27.8
     - 38.8
     - transistors, schematic
     - CI-13
     - met
   * - supply_sensitivity
     - at most 0.1 %
     - 0.000466
     - 0.000691
     - 0.000504
     - transistors, schematic
     - CI-13
     - met
   * - temp_sensitivity
     - at least 0.45 %/C
     - 0.568
     - 0.573
     - 0.576
     - transistors, schematic
     - CI-13
     - met
   * - temp_nonlinearity
     - at most 0.4 C
     - 0.155
     - 0.158
     - 0.16
     - transistors, schematic
     - CI-13
     - met
   * - temp_nonlinearity_stretch
     - at most 0.2 C
     - 0.155
     - 0.158
     - 0.16
     - transistors, schematic
     - CI-13
     - met
   * - startup_ptat
     - at most 200 us
     - 19.9
     - 17.9
     - 16.2
     - transistors, schematic
     - CI-13
     - met
   * - startup_ref
     - at most 200 us
     - 14.3
     - 13.8
     - 13.4
     - transistors, schematic
     - CI-13
     - met
   * - supply_current
     - at most 40 uA
     - 
     - 20.7
     - 
     - transistors, schematic
     - CI-13
     - met
   * - buffer_phase_margin
     - at least 60 deg
     - 87.7
     - 87.6
     - 87.3
     - transistors, schematic
     - CI-13
     - met
   * - model_ratio_temp
     - at most 0.3 %
     - 0.00286
     - 0.00164
     - 0.000855
     - model, schematic
     - CI-13
     - met
   * - model_ratio_hum
     - at most 0.3 %
     - 0.0119
     - 0.000179
     - 0.0408
     - model, schematic
     - CI-13
     - met
   * - rh_monotonic
     - at most 0 steps
     - 0
     - 0
     - 0
     - model, schematic
     - CI-13
     - met
   * - trimmed_error
     - at most 0.5 C, 20 samples
     - not run
     - 0.158
     - not run
     - model, schematic
     - CI-13
     - met
   * - ratio_sigma
     - reported, 20 samples
     - not run
     - 4.58 %
     - not run
     - model, schematic
     - CI-13
     - reported
   * - logic_bench
     - at most 0 checks
     - 
     - 0
     - 
     - RTL
     - CI-13
     - met
   * - logic_reset
     - at most 0 outputs
     - 
     - 0
     - 
     - RTL
     - CI-13
     - met
   * - flow_violations
     - at most 0 violations
     - 
     - 0
     - 
     - OpenROAD flow
     - CI-13
     - met
   * - flow_setup_slack
     - at least 0 ns
     - 
     - 78.6
     - 
     - OpenROAD flow
     - CI-13
     - met
   * - flow_hold_slack
     - at least 0 ns
     - 
     - 0.179
     - 
     - OpenROAD flow
     - CI-13
     - met
   * - rh_span
     - at least 10 counts
     - 12
     - 13
     - 14
     - model, schematic
     - CI-13
     - met
   * - trimmed_error_corner
     - at most 0.5 C
     - 0.0782
     - 
     - 0.0484
     - model, schematic
     - CI-13
     - met
   * - idle_op_hold
     - at most 1 mV
     - 1.98e-07
     - 8.2e-07
     - 7.88e-05
     - transistors, schematic
     - CI-13
     - met
   * - idle_op_window
     - at least 0.6 V
     - 0.908
     - 0.8
     - 0.7
     - transistors, schematic
     - CI-13
     - met
   * - bias_kick_shift
     - at most 50 ppm
     - 2.25
     - 2.81
     - 2.33
     - transistors, schematic
     - CI-13
     - met
   * - release_precharge_temp
     - at most 5 mV
     - 0.518
     - 0.31
     - 0.348
     - transistors, schematic
     - CI-13
     - met
   * - release_precharge_hum
     - at most 5 mV
     - 0.517
     - 0.308
     - 0.349
     - transistors, schematic
     - CI-13
     - met
   * - release_first_half_temp
     - at most 1 %
     - 0.465
     - 0.526
     - 0.612
     - transistors, schematic
     - CI-13
     - met
   * - release_first_half_hum
     - at most 1 %
     - 0.494
     - 0.527
     - 0.596
     - transistors, schematic
     - CI-13
     - met
   * - release_abort_precharge
     - at most 5 mV
     - 0.526
     - 
     - 
     - transistors, schematic
     - CI-13
     - met
   * - release_abort_first_half
     - at most 1 %
     - 0.475
     - 
     - 
     - transistors, schematic
     - CI-13
     - met
   * - gen_mismatch_ratio37
     - reported, 20 samples
     - not run
     - 4.59 %
     - not run
     - transistors, schematic
     - CI-13
     - reported
   * - gen_mismatch_ptat_gain
     - sigma/mean at most 2 %, 20 samples
     - not run
     - 1.42 %
     - not run
     - transistors, schematic
     - CI-13
     - met
   * - idle_current
     - at most 25 uA
     - 
     - 23.5
     - 
     - transistors, schematic
     - CI-13
     - met
   * - level_shift_delay
     - at most 20 ns
     - 4.8
     - 3.74
     - 3.19
     - transistors, schematic
     - CI-13
     - met
   * - layout_tie_distance
     - at most 0 areas
     - 
     - 0
     - 
     - drawn core
     - CI-13
     - met
   * - layout_wide_space
     - at most 0 spaces
     - 
     - 0
     - 
     - drawn core
     - CI-13
     - met
   * - layout_well_space
     - at most 0 pairs
     - 
     - 0
     - 
     - drawn core
     - CI-13
     - met
   * - leaf_drc
     - at most 0 errors
     - 
     - 0
     - 
     - drawn leaves
     - CI-13
     - met
   * - leaf_lvs
     - at most 0 leaves
     - 
     - 0
     - 
     - drawn leaves
     - CI-13
     - met
   * - leaf_rules
     - at most 0 violations
     - 
     - 0
     - 
     - drawn leaves
     - CI-13
     - met
