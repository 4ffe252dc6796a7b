Trevik datasheet
================

Trevik is the temperature and humidity monitor of an implantable neural-stimulator chip on IHP SG13G2. It resolves
tissue heating to 0.5 C over 30 to 45 C after a one-point trim, and detects moisture entering the hermetic
micro-package. Two relaxation oscillators run side by side and a counter turns their frequency ratio into one code. In
temperature mode oscillator B charges C_T with a PTAT current I_T and oscillator A charges C_REF with a mostly CTAT
reference current I_REF, so the code rises by about 0.57 %/C. In humidity mode both run on I_REF, and oscillator B
charges the external humidity sensor at CRH, so the code follows the sensor's capacitance against C_REF.

Block diagram
-------------

::

    VDDA (3.3 V)                                                                  VDDD (1.2 V)
      |                                                                               |
    ptat_gen ---- I_T ------------+                                          trevik_ctrl
      |  ip, pbias                |                                          (counters, Gray copy,
    ref_gen ----- I_REF (A) ---+  |                                           PISO, START logic)
      |  \------- I_REF (B) -+ |  |                                               |   ^    ^
      |   ladder: V_H, V_L   | |  |                                     run, mode |   |    |
      |        |             | |  |                                    ls_up x 2 <-+   |    |
      |   thr_buf x 4        | |  |                                                    |    |
      |        |             | |  v                                                    |    |
      |        |             | | mode_sw (C_T or CRH) -> osc B: osc_drive, cmp x 2, ---+    |
      |        |             | |                         sr_latch, ls_down -> osc_b       |
      |        |             | v                                                          |
      |        |             | mode_sw (dummy, C_REF) -> osc A: osc_drive, cmp x 2, ------+
      |        |             |                           sr_latch, ls_down -> osc_a
      |        +-------------+----- each oscillator has its own followers of V_H and V_L

Each oscillator has its own input mirror, its own pair of threshold followers and its own comparators, so the two do
not pull each other when their frequencies are close. The unselected capacitor is held at V_L through mode_sw, so
that a mode change finds it precharged.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - VDDA
     - supply
     -
     - analog supply, 3.0 to 3.6 V
   * - VDDD
     - supply
     -
     - logic supply, 1.08 to 1.32 V
   * - VSS
     - ground
     -
     - one ground for both supplies and the substrate
   * - CRH
     - analog
     - VDDA
     - humidity sensor to VSS, taken as a pure capacitance. In temperature mode mode_sw holds CRH on the output of
       osc B's own V_L follower, which is also osc B's lower threshold, so a DC leakage from CRH shifts the
       temperature reading. The trimmed temperature accuracy holds only when CRH has no such leakage.
   * - RST_N
     - in
     - VDDD
     - asynchronous reset, active low
   * - START
     - in
     - VDDD
     - high clears the result and precharges both capacitors, and the falling edge releases both oscillators
   * - MODE
     - in
     - VDDD
     - 0 for temperature, 1 for humidity, captured when START falls
   * - LONG
     - in
     - VDDD
     - 0 for 2^8 reference cycles, 1 for 2^16, captured when START falls
   * - SCLK
     - in
     - VDDD
     - serial clock from the host, at most 10 MHz
   * - SDO
     - out
     - VDDD
     - result, MSB first, 9 or 17 bits, valid after each rising SCLK edge
   * - DTR
     - out
     - VDDD
     - high when the result is ready, low after the last bit

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - Corner of the sign-off runs
   * - VDDA
     - 3.0 to 3.6 V
     - 3.0 V at slow_cold, 3.3 V at typ, 3.6 V at fast_hot
   * - VDDD
     - 1.08 to 1.32 V
     - 1.08, 1.2 and 1.32 V
   * - Temperature
     - -20 to 85 C, with the trimmed reading specified over 30 to 45 C
     - -20, 37 and 85 C
   * - Process
     - tt, ss and ff MOS with typical, worst-case and best-case passives and bipolars
     - ss with wcs at slow_cold, ff with bcs at fast_hot
   * - Humidity sensor at CRH
     - 25.92 pF at 0 %RH, rising by 0.0133 pF/%RH, taken as a pure capacitance. A DC leakage at CRH loads osc B's
       V_L follower in temperature mode and shifts the temperature reading, so the trimmed temperature accuracy
       holds only without it.
     - 50 %RH in the conversions, a capacitor alone

Conversion timing
-----------------

START must stay high for at least 70 us, so that each follower can bring its capacitor back to V_L after an abort
near V_H. While START is high the analog mode follows MODE, so the capacitor that the next conversion uses is
precharged too. The falling edge of START captures MODE and LONG and releases both oscillators at once. The
reference counter (osc A in temperature mode, osc B in humidity mode) counts 2^8 or 2^16 cycles, and the measuring
counter, one bit wider, gives

    N = 2^n f_meas / f_ref

It saturates at binary all ones. When the reference counter overflows the result is held, and DTR rises. The host
then clocks 9 or 17 bits out on SDO, and SCLK edges before DTR are ignored. DTR falls after the last bit.

.. list-table::
   :header-rows: 1

   * - Quantity
     - slow_cold
     - typ
     - fast_hot
   * - Reference period, temperature mode (2 C_REF (V_H - V_L) / I_REF and the overhead)
     - 51.2 us
     - 42.8 us
     - 35.0 us
   * - 8-bit conversion, START falling to DTR, temperature mode
     - 13.16 ms
     - 10.99 ms
     - 9.00 ms
   * - 8-bit conversion, humidity mode
     - 12.00 ms
     - 11.00 ms
     - 9.99 ms

A 16-bit conversion takes 256 times as long. The 8-bit conversion times come from the conversion benches of run
CI-13 (transistors and RTL, schematic), the 16-bit ones are scaled from them, and the periods come from the block runs
of the model bench in run sim-3. In the benches the host starts SCLK 5 us after it sees DTR, at 100 kHz.

Resolution by mode
------------------

The two lengths trade resolution against conversion time. At 37 C the temperature-mode code is 256 times a ratio of
0.989 to 1.008 over process (supply bench at 37 C, len-1), and the ratio rises by 0.57 %/C, so one count of the
8-bit code is about 0.68 C. That is coarser than the 0.5 C to be resolved over 30 to 45 C, so the 0.5 C reading
uses the 16-bit mode.

.. list-table::
   :header-rows: 1

   * - Quantity
     - 8-bit (LONG = 0)
     - 16-bit (LONG = 1)
   * - Word on SDO
     - 9 bits
     - 17 bits
   * - Temperature, counts per C at 37 C
     - 1.47
     - 376
   * - Temperature, one count
     - 0.68 C
     - 0.0027 C
   * - Temperature, noise estimate at typ
     - 0.11 counts rms, 0.075 C
     - 43 counts rms, 0.11 C
   * - Humidity, counts per %RH at typ
     - 0.128
     - 32.7
   * - Humidity, noise estimate at typ
     - 0.12 counts rms, 0.9 %RH
     - 45 counts rms, 1.4 %RH
   * - Conversion time, slow_cold to fast_hot
     - 9.0 to 13.2 ms
     - 2.3 to 3.4 s

The counts per C are the nominal code at 37 C, 256 or 65578, times the 0.573 %/C of the nominal curve (gen_temp at
typ, CI-13). The noise figures are the estimate of the Noise section (noise bench, noise-1). The counts per %RH come
from the model's humidity ratio at typ, 1.00097 at 50 %RH for 26.65 pF at the pin (model bench, hum-1), and the
sensor slope.

Results
-------

Every figure in the table below comes from the schematics with estimated wire loads, since the benches of CI
simulate the schematic core. The pulling figures on the extracted core follow the table. A figure marked model comes
from the real-number model with its parameters from block runs at that corner. Each cell is the worst value at that
corner, over the samples where the row has them. The runs are named in the README.

.. include:: rows.rst

The trim rows, trimmed_error and ratio_sigma, leave out the oscillators' own mismatch (One-point trim). The humidity
rows have one sensor value in the conversions, 50 %RH, and the model sweeps the rest. The pulling rows are written for
the extracted core. In the table their figures come from the schematic core. On the capacitance-only extraction of the
drawn core, with the drawn rails' 16.3 ohm in VDDA and 17.8 ohm in VSS shared by both oscillators, ``make extracted``
gives the following (ext-4, extracted core).

.. list-table::
   :header-rows: 1

   * - Pulling, extracted core
     - slow_cold
     - typ
     - fast_hot
   * - Error against the single-oscillator runs
     - 4.4 ppm
     - 13.4 ppm
     - 27.7 ppm
   * - Single-oscillator ratio T_B/T_A after the secant step
     - 1.0009988
     - 1.0010047
     - 1.0010022

Plots
-----

.. figure:: plots/ratio_temperature.png

   Temperature-mode ratio f_B/f_A from 28 to 47 C at each corner's process and supply (sim-3). The model runs on
   DC sweeps of the generators and followers, without the overhead.

.. figure:: plots/humidity_code.png

   8-bit humidity code of the model from 0 to 100 %RH at each corner (sim-3). One count is 7.0 to 8.6 %RH in 8-bit
   mode, and a 16-bit count 0.03 %RH. The offset between the corners is the spread of C_REF, which the sealed
   baseline of the Humidity section removes.

.. figure:: plots/trimmed_error.png

   Error of the trim bench's 20 mismatch samples at typ after the one-point trim at 37 C, read through the nominal
   curve (model, sim-3). The oscillators themselves are not run in these samples.

.. figure:: cap_array.png

   The drawn C_REF and C_T array, 32 units in common centroid with a ring of dummies.

The plots are made by ``doc/plots/make_plots.py`` from the stored runs that each title names.

One-point trim
--------------

Each part is converted once at 37 C in temperature mode, and the difference from the nominal code is stored as
dN = N37 - N37nom. Because a code offset cannot remove a gain error, the offset is applied as a ratio,

    N_trimmed = N N37nom / (N37nom + dN)

and the trimmed code is read through the nominal curve of the typical corner. Over 30 to 45 C the worst error of 20
mismatch samples is 0.16 C at each corner (model, sim-3), and a part at slow_cold or fast_hot trimmed this way and
read through the typical curve is within 0.08 C.

The 0.16 C and the untrimmed ratio sigma, 4.58 % at typ and 37 C (row ratio_sigma, model, CI-13), come from the trim
bench. It runs ptat_gen, ref_gen, the four threshold followers, C_REF and C_T with the kit's mismatch, with I_T and
I_REF into plain diodes. The oscillators' own input mirrors, current source and sink, mode_sw and comparators are not
run in it, so both figures leave out their mismatch, and the reported sigma understates that of the chip's untrimmed
temperature-mode ratio. A range for the stored offset dN, or a screening window, sized from 4.58 % is therefore
too narrow.

A worked example in 16-bit mode:

- The nominal code at 37 C is N37nom = 65578, a ratio of 1.00064.
- A part reads N37 = 68200 at 37 C, so dN = 2622 is stored.
- Later the part reads N = 69500. The trimmed code is 69500 x 65578 / 68200 = 66828, a ratio of 1.01971.
- Near 37 C the nominal curve rises by 0.573 %/C, so the reading is 37 + (1.01971 / 1.00064 - 1) / 0.00573 = 40.3 C.

Humidity
--------

The raw humidity code follows the sensor against the on-chip C_REF, and C_REF moves with the MIM corner while the
sensor does not. At 50 %RH the 8-bit code is 233 at slow_cold, 256 at typ and 284 at fast_hot, while the whole range
from 0 to 100 %RH moves it by 12 to 14 counts (model bench at 30 and 45 C, hum-1). A process corner therefore moves
the raw code by about twice the humidity range, and humidity is read against a code N_seal that the host stores once
the package is sealed, in the same mode and length, at a known humidity h_seal. C_REF, the two currents and the
thresholds are the same in both readings, so they cancel in the ratio N / N_seal, and

    h = h_seal + (N / N_seal - 1) (C_seal + C_pin) / S

where S = 0.0133 pF/%RH is the slope of the sensor, C_seal its capacitance at h_seal and C_pin = 66 fF the core's own
capacitance at CRH (model block run at typ, hum-1).

A worked example in 16-bit mode at typ:

- The package is sealed dry, so h_seal = 0 %RH and C_seal = 25.92 pF. The stored code is N_seal = 63962, a ratio
  of 0.97599.
- Later the part reads N = 64450, 488 counts above N_seal.
- The reading is (64450 / 63962 - 1) x (25.92 pF + 0.066 pF) / 0.0133 pF = 14.9 %RH.

Moisture is reported when the code rises above N_seal by the detection threshold below. The threshold must stay
above the code's noise and its drift with temperature. Over 30 to 45 C the humidity-mode ratio at 50 %RH moves by
47, 52 and 64 ppm at slow_cold, typ and fast_hot, which is under 0.02 counts of an 8-bit code and 2.8 to 4.7 counts
of a 16-bit code (transistor runs of the model bench at 30 and 45 C, hum-1). The bench's sensor has no temperature
coefficient, so a real sensor's own drift adds to these figures.

.. list-table::
   :header-rows: 1

   * - Detection threshold above N_seal
     - 8-bit
     - 16-bit
   * - Threshold
     - 2 counts
     - 280 counts
   * - Noise estimate and drift over 30 to 45 C
     - 0.12 counts rms, 0.02 counts
     - 45 counts rms, 4.7 counts
   * - Humidity rise detected, slow_cold / typ / fast_hot
     - 17 / 16 / 14 %RH
     - 9.4 / 8.6 / 7.7 %RH

In 8-bit mode a single reading can differ from N_seal by one count of quantization alone, so the threshold is two
counts. In 16-bit mode the threshold is six times the noise estimate plus the drift.

Noise
-----

This is an estimate from ngspice .noise at the operating point (noise bench, noise-1, schematic), not a transient
noise run. The currents I_T and I_REF are taken at the oscillator input diodes, and the followers of osc A's V_H and
V_L at their outputs.

- The currents are averaged over one conversion, so their effect is their Allan deviation over the window, 9 to 13
  ms in 8-bit mode and 2.3 to 3.4 s in 16-bit mode. Over the 8-bit window this gives 58 to 74 ppm for I_T and 168
  ppm for I_REF, taken as independent although they share ip. In humidity mode both oscillators run on copies of
  I_REF, taken as independent too, although they share ref_gen's own noise, so that estimate is high.
- The thresholds count twice. Below one decision rate their Allan deviation scales the window V_H - V_L. Above it
  each decision draws its own error, and the errors add up as a random walk over the 2^(n+1) decisions of the
  window. Osc B's followers are taken to be as noisy as osc A's and independent of them, with the shared ladder
  counted twice.

.. list-table::
   :header-rows: 1

   * - Code noise (rms counts)
     - slow_cold
     - typ
     - fast_hot
   * - 8-bit, temperature, from the currents
     - 0.034
     - 0.046
     - 0.061
   * - 8-bit, temperature, from the thresholds
     - 0.070
     - 0.100
     - 0.133
   * - 8-bit, temperature, total
     - 0.078
     - 0.110
     - 0.146
   * - 8-bit, humidity, total
     - 0.116
     - 0.117
     - 0.117
   * - 16-bit, temperature, total
     - 30
     - 43
     - 57
   * - 16-bit, humidity, total
     - 45
     - 45
     - 45

The quantization noise of one count is 0.29 counts rms, so an 8-bit code is limited by its resolution. Over the
16-bit window the low-frequency noise of the currents and thresholds no longer averages down, and the code noise is
about 650 ppm of the code, 0.11 C at 37 C. The comparators' own input noise is not in the estimate.
