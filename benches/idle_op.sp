idle_op: DC operating point of the idle whole analog circuit in each mode
.include $ROOT/spice/trevik.spice

* SUPPLIES
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}

* CONTROL PINS
* run low holds both oscillators idle, as START high does
vrun run 0 dc 0
.param humidity=0
vmode mode 0 dc {vddd * humidity}

* SENSOR AT 50 %RH
csensor crh 0 26.585p

xdut vdda vddd 0 crh run mode osc_a osc_b trevik

* COUNTER INPUT LOADS
cla osc_a 0 5f
clb osc_b 0 5f

.control
set num_threads=1
op
let idle_temp_ua = -1e6 * i(vdda)
let window_temp_v = v(xdut.vh) - v(xdut.vl)
let hold_a_temp_mv = 1e3 * abs(v(xdut.xcore.cref) - v(xdut.xcore.vl_a))
let hold_b_temp_mv = 1e3 * abs(v(xdut.xcore.ct) - v(xdut.xcore.vl_b))
let hold_crh_temp_mv = 1e3 * abs(v(crh) - v(xdut.xcore.vl_b))
print idle_temp_ua window_temp_v hold_a_temp_mv hold_b_temp_mv hold_crh_temp_mv

alterparam humidity=1
reset
op
let idle_hum_ua = -1e6 * i(vdda)
let window_hum_v = v(xdut.vh) - v(xdut.vl)
let hold_a_hum_mv = 1e3 * abs(v(xdut.xcore.cref) - v(xdut.xcore.vl_a))
let hold_b_hum_mv = 1e3 * abs(v(crh) - v(xdut.xcore.vl_b))
let hold_ct_hum_mv = 1e3 * abs(v(xdut.xcore.ct) - v(xdut.xcore.vl_b))
print idle_hum_ua window_hum_v hold_a_hum_mv hold_b_hum_mv hold_ct_hum_mv
rusage totalcputime
.endc
.end
