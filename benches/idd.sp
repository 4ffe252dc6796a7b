idd: analog supply current of the whole circuit while converting, in each mode
.include $ROOT/spice/trevik.spice

* SUPPLIES
* VDDA rises from 0 V in 10 us, so the run needs no operating point of the idle circuit.
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 dc {vddd}

* CONTROL PINS
vrun run_src 0 pwl(0 0 100u 0 100.005u {vddd})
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
tran 200n 540u
wrdata idd_temp.dat v(osc_a) i(vdda)
alterparam humidity=1
reset
tran 200n 540u
wrdata idd_hum.dat v(osc_a) i(vdda)
rusage totalcputime
.endc
.end
