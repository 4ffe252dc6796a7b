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
   * - temp_sensitivity
     - at least 0.45 %/C
     - 0.568
     - 0.573
     - 0.576
     - transistors, schematic
     - sim-3
     - met
   * - temp_nonlinearity
     - at most 0.4 C
     - 0.155
     - 0.158
     - 0.16
     - transistors, schematic
     - sim-3
     - met
   * - temp_nonlinearity_stretch
     - at most 0.2 C
     - 0.155
     - 0.158
     - 0.16
     - transistors, schematic
     - sim-3
     - met
   * - supply_sensitivity
     - at most 0.1 %
     - 0.00119
     - 3.11e-05
     - 0.000819
     - transistors, schematic
     - sim-3
     - met
   * - startup_ptat
     - at most 200 us
     - 19.9
     - 17.8
     - 16.2
     - transistors, schematic
     - sim-3
     - met
   * - startup_ref
     - at most 200 us
     - 14.3
     - 13.7
     - 13.3
     - transistors, schematic
     - sim-3
     - met
   * - supply_current
     - at most 40 uA
     - 
     - 20.7
     - 
     - transistors, schematic
     - sim-3
     - met
   * - buffer_phase_margin
     - at least 60 deg
     - 87.7
     - 87.6
     - 87.3
     - transistors, schematic
     - sim-3
     - met
   * - pulling
     - at most 200 ppm
     - not run
     - not run
     - not run
     - extracted core
     - 
     - open
   * - pulling_stretch
     - at most 50 ppm
     - not run
     - not run
     - not run
     - extracted core
     - 
     - open
   * - conversion_temp_typ
     - at most 1 counts
     - 
     - 0
     - 
     - transistors and RTL, schematic
     - sim-3
     - met
   * - conversion_hum_typ
     - at most 1 counts
     - 
     - 0
     - 
     - transistors and RTL, schematic
     - sim-3
     - met
   * - conversion_temp
     - at most 1 counts
     - 0
     - 0
     - 0
     - transistors and RTL, schematic
     - sim-3
     - met
   * - conversion_hum
     - at most 1 counts
     - 0
     - 0
     - 0
     - transistors and RTL, schematic
     - sim-3
     - met
   * - model_code_temp
     - at most 1 counts
     - 0
     - 0
     - 0
     - model, schematic
     - sim-3
     - met
   * - model_code_hum
     - at most 1 counts
     - 0
     - 0
     - 0
     - model, schematic
     - sim-3
     - met
   * - model_ratio_temp
     - at most 0.3 %
     - 0.00258
     - 0.000361
     - 0.00122
     - model, schematic
     - sim-3
     - met
   * - model_ratio_hum
     - at most 0.3 %
     - 0.013
     - 0.000546
     - 0.0412
     - model, schematic
     - sim-3
     - met
   * - rh_monotonic
     - at most 0 steps
     - 0
     - 0
     - 0
     - model, schematic
     - sim-3
     - met
   * - trimmed_error
     - at most 0.5 C, 20 samples
     - 0.162
     - 0.158
     - 0.155
     - model, schematic
     - sim-3
     - met
   * - ratio_sigma
     - reported, 20 samples
     - 4.61 %
     - 4.58 %
     - 4.52 %
     - model, schematic
     - sim-3
     - reported
   * - logic_bench
     - at most 0 checks
     - 
     - 0
     - 
     - RTL
     - sim-3
     - met
   * - logic_reset
     - at most 0 outputs
     - 
     - 0
     - 
     - RTL
     - sim-3
     - met
   * - flow_violations
     - at most 0 violations
     - 
     - 0
     - 
     - OpenROAD flow
     - sim-3
     - met
   * - flow_setup_slack
     - at least 0 ns
     - 
     - 78.6
     - 
     - OpenROAD flow
     - sim-3
     - met
   * - flow_hold_slack
     - at least 0 ns
     - 
     - 0.179
     - 
     - OpenROAD flow
     - sim-3
     - met
   * - trimmed_error_corner
     - at most 0.5 C
     - 0.0782
     - 
     - 0.0484
     - model, schematic
     - sim-3
     - met
   * - idle_op_hold
     - at most 1 mV
     - 1.26e-07
     - 8.31e-07
     - 7.89e-05
     - transistors, schematic
     - sim-3
     - met
   * - idle_op_window
     - at least 0.6 V
     - 0.908
     - 0.8
     - 0.7
     - transistors, schematic
     - sim-3
     - met
   * - release_precharge_temp
     - at most 5 mV
     - 0.85
     - 1.18
     - 1.57
     - transistors, schematic
     - sim-3
     - met
   * - release_precharge_hum
     - at most 5 mV
     - 0.848
     - 1.18
     - 1.57
     - transistors, schematic
     - sim-3
     - met
   * - release_first_half_temp
     - at most 1 %
     - 0.463
     - 0.504
     - 0.563
     - transistors, schematic
     - sim-3
     - met
   * - release_first_half_hum
     - at most 1 %
     - 0.492
     - 0.505
     - 0.544
     - transistors, schematic
     - sim-3
     - met
   * - release_abort_precharge
     - at most 5 mV
     - 0.851
     - 
     - 
     - transistors, schematic
     - sim-3
     - met
   * - release_abort_first_half
     - at most 1 %
     - 0.472
     - 
     - 
     - transistors, schematic
     - sim-3
     - met
   * - gen_mismatch_ratio37
     - reported, 20 samples
     - not run
     - 4.59 %
     - not run
     - transistors, schematic
     - sim-3
     - reported
   * - gen_mismatch_ptat_gain
     - sigma/mean at most 2 %, 20 samples
     - not run
     - 1.42 %
     - not run
     - transistors, schematic
     - sim-3
     - met
   * - idle_current
     - at most 25 uA
     - 
     - 23.5
     - 
     - transistors, schematic
     - sim-3
     - met
   * - level_shift_delay
     - at most 20 ns
     - 4.8
     - 3.74
     - 3.19
     - transistors, schematic
     - sim-3
     - met
   * - layout_tie_distance
     - at most 0 areas
     - 
     - 0
     - 
     - drawn capacitor array
     - sim-3
     - met
   * - layout_wide_space
     - at most 0 spaces
     - 
     - 0
     - 
     - drawn capacitor array
     - sim-3
     - met
