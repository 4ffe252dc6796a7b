.include $ROOT/spice/trevik.spice
.include $ROOT/benches/ctrl.inc

* SUPPLIES
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}

* HOST PINS
* Every pin is driven through 1 kohm with 5 ns edges. START rises at 2 us with MODE still at its old value, MODE
* changes at 20 us, and START falls 70 us later, so the newly selected capacitor is precharged too. SCLK waits
* until the control script below has seen DTR.
vrst rst_src 0 pwl(0 {vddd} 0.1u {vddd} 0.105u 0 1u 0 1.005u {vddd})
vstart start_src 0 pwl(0 0 2u 0 2.005u {vddd} 90u {vddd} 90.005u 0)
vmode mode_src 0 pwl(0 {vddd * mode_before} 20u {vddd * mode_before} 20.005u {vddd * mode_after})
vlong long_src 0 dc 0
vsclk sclk_src 0 pulse(0 {vddd} 1 5n 5n 5u 10u 9)
rrst rst_src rst_n 1k
rstart start_src start 1k
rmode mode_src mode 1k
rlong long_src long_count 1k
rsclk sclk_src sclk 1k

* SENSOR AT 50 %RH
csensor crh 0 {25.92p + 0.0133p * 50}

* CIRCUIT
xctrl vddd 0 rst_n start mode long_count sclk osc_a osc_b sdo dtr run amode ctrl_cosim vlogic={vddd}
xdut vdda vddd 0 crh run amode osc_a osc_b trevik

* HOST INPUT LOADS
csdo sdo 0 5f
cdtr dtr 0 5f

.control
set num_threads=1
save v(osc_a) v(osc_b) v(sclk) v(sdo) v(dtr) v(xdut.run_hv) v(xdut.xcore.cref) v(xdut.xcore.ct) v(crh)
+ v(xdut.xcore.vl_a) v(xdut.xcore.vl_b)

* HOST
* The run pauses once DTR rises after the release, SCLK then starts 5 us later with nine pulses of 10 us, and the
* run ends 5 us after the last falling edge. The host's timing lives here rather than as delays in the logic's
* Verilog, since Icarus then runs ahead of a timestep that ngspice takes back and stops on time reversal. 14.1 ms
* is room for the slowest corner's conversion, and a run that reaches it has no DTR, which the post script reports.
let level = @vddd[dc]
let half = level / 2
set level = "$&level"
set half = "$&half"
stop when v(dtr) > $half when time > 90u
tran 200n 14.1m
let ready = time[length(time) - 1]
let seen = v(dtr)[length(time) - 1]
if seen > half
  let first = ready + 5u
  let last = ready + 100u
  set first = "$&first"
  set last = "$&last"
  alter @vsclk[pulse] = [ 0 $level $first 5n 5n 5u 10u 9 ]
  delete all
  stop when time > $last
  resume
end

wrdata conv.dat v(osc_a) v(osc_b) v(sclk) v(sdo) v(dtr) v(xdut.run_hv) v(xdut.xcore.cref) v(xdut.xcore.ct) v(crh)
+ v(xdut.xcore.vl_a) v(xdut.xcore.vl_b)
rusage totalcputime
.endc
