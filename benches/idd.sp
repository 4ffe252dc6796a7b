idd: analog supply current of the whole circuit while converting, in each mode
.include $ROOT/spice/trevik.spice

* SUPPLIES
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}

* CONTROL PINS
* run is low at the operating point, as with START high, and rises at 1 us
vrun run_src 0 pwl(0 0 1u 0 1.005u {vddd})
rrun run_src run 1k
* humidity selects the mode for the second run
.param humidity=0
vmode mode_src 0 dc {vddd * humidity}
rmode mode_src mode 1k

* SENSOR AT 50 %RH
csensor crh 0 26.585p

xdut vdda vddd 0 crh run mode osc_a osc_b trevik

* COUNTER INPUT LOADS
cla osc_a 0 5f
clb osc_b 0 5f


.control
set num_threads=1
save v(osc_a) i(vdda)

* the post fails the bench if the log shows ngspice's transient fallback for an operating point

* TEMPERATURE MODE
tran 200n 441u
if length(time) > 1
  wrdata idd_temp.dat v(osc_a) i(vdda)
else
  echo Error: no operating point in temperature mode
  quit 1
end
destroy all

* HUMIDITY MODE
alterparam humidity=1
* reset empties the save list, and a run without one keeps every node in memory, so each run names its vectors
reset
save v(osc_a) i(vdda)
tran 200n 441u
if length(time) > 1
  wrdata idd_hum.dat v(osc_a) i(vdda)
else
  echo Error: no operating point in humidity mode
  quit 1
end
rusage totalcputime
.endc
.end
