Model bench
===========

The model bench checks the real-number model of the two oscillators against transistors at each corner. Short
block runs at the corner give the model its parameter file. The model is then compared in each mode with a run of
the whole analog circuit over four reference cycles after the first, and finally swept from 0 to 100 %RH.

``benches/model.py`` is a command bench on trevik_core, ptat_gen, ref_gen and ls_up, so its netlist holds every cell
of the analog circuit. The block runs are in ``benches/model_blocks.py``, which the trim and conversion benches can
call on their own:

::

    python3 benches/model_blocks.py PARAMETER_FILE

It runs in ``$SIGNOFF_DIR`` with ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, and prints the block figures.

Block runs
----------

Every block run uses the generators, the two level shifters and trevik_core joined as in trevik
(``benches/model_blocks.inc``), with VDDA rising from 0 V in 10 us and the sensor at 50 %RH on CRH. The generator
outputs and the core inputs are left apart in that file, so each run joins them in its own way.

- Capacitances. Each capacitor node of an unpowered core is fed 1 A of AC at 100 kHz. Every switch is off there, so
  the node holds its capacitor, its wire load and the junctions of its own switches. This gives c_a (cref) and
  c_b_temp (ct). At CRH it gives the core's own pin capacitance, which is added to the sensor for c_b_hum.
- Currents and thresholds. The idle circuit (run low) runs in temperature mode until 100 us and in humidity mode
  until 200 us, with each generator output joined to its core input through a 0 V source. Each value is the mean
  over the last 20 us of a mode: I_T reaching osc B in temperature mode, and I_REF reaching osc A and osc B and the
  four buffer outputs in humidity mode.
- Overhead. Each oscillator runs alone on a test current into its core input, and the generator output that it
  replaces is loaded by a diode of the size of the oscillator's input device. Osc B runs in temperature mode, on
  C_T. The half period is taken from the two periods after the first, which must agree within 50 ppm. The overhead
  is that half period less C (V_H - V_L)/I.

The table rows lie 2 % either side of each operating current: I_REF for osc A, and I_T and I_REF for osc B. Where
the two currents of osc B are within 4 % of each other, one pair of rows spans both.

Two sets of thresholds are in use, and they must not be confused:

.. list-table::
   :header-rows: 1

   * - Thresholds
     - Taken from
     - Used for
   * - vl_a, vh_a, vl_b, vh_b in the parameter file
     - the idle circuit, humidity mode
     - the model's C (V_H - V_L)/I
   * - the window of each overhead run
     - that run's own buffer outputs while it oscillates, averaged over the two timed periods
     - the C (V_H - V_L)/I subtracted from its half period

The bench prints the largest difference of the two as window_shift_a_uv and window_shift_b_uv. It was at most
4.2 uV against a window of 0.7 to 0.9 V, so the idle thresholds serve the model.

The capacitance of osc B's switches and its own input cancels between the two modes, because the ct and CRH paths
of mode_sw are alike. Only the capacitance that differs between C_T and the CRH pin (the 60 fF wire load against
40 fF) enters through c_b_hum.

Transistor runs and model runs
------------------------------

The transistor runs drive the whole analog circuit (``spice/trevik.spice``, with its cells from the run's netlist)
as the supply bench does, at the corner's VDDA. Run rises through 1 kohm at 100 us, and the sensor is at 50 %RH.
Each run lasts six reference periods and one measuring period after release, with 3 % to spare, as the parameter
file predicts them. The model runs in Icarus under trevik_ctrl (``benches/model_top.sv``), which releases it once
for an 8-bit conversion, logs every rising oscillator edge and reads the code on SDO.

Both ratios are timed from edges in the same way. The window starts at the second reference edge after release
and runs for four reference cycles. In temperature mode the reference is osc A and the ratio is f_B/f_A. In humidity
mode the reference is osc B and the ratio is f_A/f_B.

The sweep writes a parameter file for each step from 0 to 100 %RH, with C_RH = 25.92 pF + 0.0133 pF/%RH plus the
core's own pin capacitance, and reads the 8-bit code on SDO. rh_reversals counts the steps at which the code goes
down.

Results
-------

The figures come from the model bench at each corner on the schematic in CI-13, with the redrawn drive and latch
and the solver options of the sign-off configuration. The overhead of each half period taken from the block runs is
180 and 153 ns at slow_cold, 145 and 145 ns at typ and 118 and 131 ns at fast_hot (osc A and osc B). The ratios
are from transistors (circuit) and from the model, and the codes from the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - typ
     - fast_hot
   * - Temperature ratio, circuit and model
     - 0.71396, 0.71394
     - 1.0006, 1.0006
     - 1.3270, 1.3270
   * - temp_ratio_error_pct
     - 0.0029
     - 0.0016
     - 0.0009
   * - Humidity ratio, circuit and model
     - 0.91136, 0.91125
     - 1.0009, 1.0009
     - 1.1101, 1.1105
   * - hum_ratio_error_pct
     - 0.0119
     - 0.0002
     - 0.0408
   * - Model code, temperature and humidity mode
     - 182, 233
     - 256, 256
     - 339, 284
   * - Code at 0 and 100 %RH, reversals
     - 227, 239, 0
     - 249, 262, 0
     - 277, 291, 0

Every ratio error is under the 0.1 % design target. The conversions print the model's code for their own corner
beside the transistor code (rows model_code_temp and model_code_hum). With sixteen cycles and the former leaves in
sim-3 the ratio errors were 0.0026, 0.0004 and 0.0012 % in temperature mode and 0.0130, 0.0005 and 0.0412 % in
humidity mode.

CPU time
--------

Each ngspice run is one single-thread process. These are the CPU seconds of each child process in len-1, with 5 to 10
processes on the machine.

.. list-table::
   :header-rows: 1

   * - Part
     - slow_cold
     - typ
     - fast_hot
   * - Block runs (capacitances, idle circuit, 6, 4 and 6 overhead runs)
     - 175 s
     - 118 s
     - 164 s
   * - Transistor run, temperature mode
     - 86 s, 13,983 timepoints
     - 77 s, 12,989 timepoints
     - 90 s, 14,381 timepoints
   * - Transistor run, humidity mode
     - 86 s, 14,654 timepoints
     - 81 s, 13,142 timepoints
     - 96 s, 13,765 timepoints
   * - Icarus (two model runs and 101 sweep runs) and Python
     - 2 s
     - 2 s
     - 3 s
   * - Whole bench
     - 6.0 min
     - 4.6 min
     - 5.8 min

An overhead run costs 24 to 32 s of CPU, and 730 to 1,100 of its timepoints fall in the 10 us ramp of VDDA. The block
runs are now about half of the bench (Design failures, model bench above half of its former CPU).

Trim bench
==========

The trim bench (``benches/trim.py``) is a command bench on the same cells. Each mismatch sample is one process. It
sweeps the sample's generators, threshold followers and capacitors at DC from 28 to 47 C in 1 C steps, reads C_REF
and C_T by AC at 37 C, and runs the model at each step. The same sweep without the mismatch sections of the kit
gives the nominal curve. The overhead is left out of both curves, because one overhead run costs about 45 s and the
overhead is 0.7 % of a half period in both oscillators alike.

The samples' curves therefore carry the mismatch of ptat_gen, ref_gen, the four threshold followers, C_REF and C_T, with
I_T and I_REF into plain diodes. The oscillators' own input mirrors, current source and sink, mode_sw and comparators
are not run in this bench, so trimmed_error and ratio_sigma below leave out their mismatch, and ratio_sigma understates
the sigma of the chip's untrimmed temperature-mode ratio.

The trim stores the code offset at 37 C, dN = N37 - N37nom, and applies it as a ratio:

    N_trimmed = N N37nom / (N37nom + dN)

The trimmed ratio is read through the nominal curve, and the error is the temperature read less the true one over
30 to 45 C. With ``--typical-curve`` the bench runs without mismatch at its own corner and reads through the curve
of the typical corner (row trimmed_error_corner, design review R2).

.. list-table::
   :header-rows: 1

   * - Figure (20 samples, schematic, sim-3)
     - slow_cold
     - typ
     - fast_hot
   * - trimmed_error, worst sample
     - 0.162 C
     - 0.158 C
     - 0.155 C
   * - ratio_sigma, sigma over mean at 37 C
     - 4.61 %
     - 4.58 %
     - 4.52 %
   * - trimmed_error_corner, through the typical curve
     - 0.078 C
     -
     - 0.048 C

Before the ptat_gen mirror was lengthened the worst trimmed error was 0.520 C at typ (Design failures, generators).
A sample costs 20 to 30 s of CPU.
