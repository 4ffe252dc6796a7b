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
   Every transient of the whole circuit stopped with 'timestep too small' at a comparator decision, after some
   tens to hundreds of microseconds, at any step cap from 200 ns down to 50 ns, with Gear-2 and with the
   trapezoidal rule. After the stop the device currents read NaN, so a PSP evaluation across a large step is the
   likely cause. First-order steps (maxord=1) came through every run, at about three times the number of timepoints.
   The cause inside the model was not found.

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

Operating point of the pulling bench
   The pulling bench, whose core returns through 10 ohm in VDDA and in VSS, fails its operating point after the first
   reset (alterparam and reset before the run of oscillator A alone) at every corner, in gmin and source stepping
   alike. The cause was not found in this round, and the bench has given no figure yet.
