supply: temperature-mode ratio of the whole analog circuit at 3.0 V and 3.6 V
.include $ROOT/spice/trevik.spice

* SUPPLIES
* Each run starts from the idle circuit's DC operating point at its own test voltage, which dynamic gmin stepping
* finds at 37 C for 3.0 V and 3.6 V at every corner, given the configuration's Newton iteration limit and node shunt.
.param vsupply=3.0
vdda vdda 0 dc {vsupply}
vddd vddd 0 dc {vddd}

* CONTROL PINS
* run is driven through 1 kohm with 5 ns edges, as the control logic would drive it. It rises at 20 us.
vrun run_src 0 pwl(0 0 20u 0 20.005u {vddd})
rrun run_src run 1k
vmode mode_src 0 dc 0
rmode mode_src mode 1k

* SENSOR AT 50 %RH
csensor crh 0 26.585p

xdut vdda vddd 0 crh run mode osc_a osc_b trevik

* COUNTER INPUT LOADS
cla osc_a 0 5f
clb osc_b 0 5f


.control
set num_threads=1
save v(osc_a) v(osc_b)

* the post fails the bench if the log shows ngspice's transient fallback for an operating point

* 3.0 V
tran 200n 1.06m
if length(time) > 1
  wrdata supply_30.dat v(osc_a) v(osc_b)
else
  echo Error: no operating point at VDDA 3.0 V
  quit 1
end
destroy all

* 3.6 V
alterparam vsupply=3.6
reset
tran 200n 1.06m
if length(time) > 1
  wrdata supply_36.dat v(osc_a) v(osc_b)
else
  echo Error: no operating point at VDDA 3.6 V
  quit 1
end
rusage totalcputime
.endc
.end
