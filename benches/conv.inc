.include $ROOT/spice/trevik.spice
.include $ROOT/benches/ctrl.inc

* SUPPLIES
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}

* HOST PINS
* Every pin is driven through 1 kohm, with 5 ns edges from these sources and 2 ns edges from the host in the
* logic's wrapper, which clocks SCLK once DTR rises. START rises at 2 us with MODE still at its old value, MODE
* changes at 20 us, and START falls 70 us later, so the newly selected capacitor is precharged too.
vrst rst_src 0 pwl(0 {vddd} 0.1u {vddd} 0.105u 0 1u 0 1.005u {vddd})
vstart start_src 0 pwl(0 0 2u 0 2.005u {vddd} 90u {vddd} 90.005u 0)
vmode mode_src 0 pwl(0 {vddd * mode_before} 20u {vddd * mode_before} 20.005u {vddd * mode_after})
vlong long_src 0 dc 0
rrst rst_src rst_n 1k
rstart start_src start 1k
rmode mode_src mode 1k
rlong long_src long_count 1k

* SENSOR AT 50 %RH
csensor crh 0 {25.92p + 0.0133p * 50}

* CIRCUIT
xctrl vddd 0 rst_n start mode long_count sclk osc_a osc_b sdo dtr run amode readout_done ctrl_cosim vlogic={vddd}
xdut vdda vddd 0 crh run amode osc_a osc_b trevik

* HOST INPUT LOADS
csdo sdo 0 5f
cdtr dtr 0 5f

.control
set num_threads=1
save v(osc_a) v(osc_b) v(sclk) v(sdo) v(dtr) v(xdut.run_hv) v(xdut.xcore.cref) v(xdut.xcore.ct) v(crh)
+ v(xdut.xcore.vl_a) v(xdut.xcore.vl_b) v(readout_done)

* The run ends once the host has read the result, 0.1 ms after DTR. 14.1 ms is room for the slowest corner's
* conversion, and a run that reaches it has no DTR, which the post script reports.
stop when v(readout_done) > 0.5
tran 200n 14.1m
wrdata conv.dat v(osc_a) v(osc_b) v(sclk) v(sdo) v(dtr) v(xdut.run_hv) v(xdut.xcore.cref) v(xdut.xcore.ct) v(crh)
+ v(xdut.xcore.vl_a) v(xdut.xcore.vl_b)
rusage totalcputime
.endc
