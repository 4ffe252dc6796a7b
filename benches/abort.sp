abort: whole circuit, a temperature conversion aborted by START and released again after the shortest START pulse
.include $ROOT/spice/trevik.spice
.include $ROOT/benches/ctrl.inc

* SUPPLIES
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}

* HOST PINS
* START is high for 70 us, the shortest pulse the host may give, before each release. The second pulse aborts the
* conversion as osc A's capacitor nears V_H at slow_cold, so its V_L buffer must slew the whole window back.
.param abort=96u
vrst rst_src 0 pwl(0 {vddd} 0.1u {vddd} 0.105u 0 1u 0 1.005u {vddd})
vstart start_src 0 pwl(0 0 2u 0 2.005u {vddd} 72u {vddd} 72.005u 0 {abort} 0 {abort + 5n} {vddd}
+ {abort + 70u} {vddd} {abort + 70.005u} 0)
vmode mode_src 0 dc 0
vlong long_src 0 dc 0
vsclk sclk_src 0 dc 0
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
save v(osc_a) v(osc_b) v(start) v(xdut.run_hv) v(xdut.xcore.cref) v(xdut.xcore.ct) v(xdut.xcore.vl_a)
+ v(xdut.xcore.vl_b) v(xdut.xcore.vh_a) v(xdut.xcore.vh_b)
tran 200n 580u
wrdata abort.dat v(osc_a) v(osc_b) v(start) v(xdut.run_hv) v(xdut.xcore.cref) v(xdut.xcore.ct) v(xdut.xcore.vl_a)
+ v(xdut.xcore.vl_b) v(xdut.xcore.vh_a) v(xdut.xcore.vh_b)
rusage totalcputime
.endc
.end
