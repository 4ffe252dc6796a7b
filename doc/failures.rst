Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that went in.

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
