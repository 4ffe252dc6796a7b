supply: temperature-mode ratio of the whole analog circuit at 3.0 V and 3.6 V
.include $ROOT/spice/trevik.spice

* SUPPLIES
* VDDA rises from 0 V in 10 us, so the run starts from the trivial operating point and the generators come up
* through their start-up. The idle circuit's own operating point at 37 C needs ngspice's transient fallback at ff
* for every VDDA from 3.0 to 3.6 V, and at tt for 3.0 V.
.param vsupply=3.0
vdda vdda 0 pwl(0 0 10u {vsupply})
vddd vddd 0 dc {vddd}

* CONTROL PINS
* run is driven through 1 kohm with 5 ns edges, as the control logic would drive it. It rises once both
* capacitors are precharged to V_L.
vrun run_src 0 pwl(0 0 100u 0 100.005u {vddd})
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

* Four cycles after the first are timed at each supply, and a reference period at 37 C is at most about 55 us, so
* 0.5 ms leaves one period of room.
save v(osc_a) v(osc_b)
tran 200n 0.5m
wrdata supply_30.dat v(osc_a) v(osc_b)
alterparam vsupply=3.6
* reset empties the save list, and a run without one keeps every node in memory, so each run names its vectors
reset
save v(osc_a) v(osc_b)
tran 200n 0.5m
wrdata supply_36.dat v(osc_a) v(osc_b)
rusage totalcputime
.endc
.end
