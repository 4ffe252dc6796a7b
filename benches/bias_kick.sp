bias_kick: disturbance of the shared bias and of the idle oscillator's current at the other oscillator's decisions
.include $ROOT/spice/trevik_core.spice

* SUPPLIES
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}

* GENERATORS
* each core current input runs through a 0 V source, so its current is read directly
xptat vdda 0 it_gen ip pbias ptat_gen
xref vdda 0 ip iref_a_gen iref_b_gen vh vl ref_gen
vit it_gen it 0
vira iref_a_gen iref_a 0
virb iref_b_gen iref_b 0

* CONTROL PINS AT VDDA LEVEL
* A is released 2 us after the idle operating point, B stays idle throughout.
vrun_a run_a_src 0 pwl(0 0 2u 0 2.005u {vdd})
rrun_a run_a_src run_a 1k
rrun_b run_b 0 1k
.param humidity=0
vmode mode_src 0 dc {vdd * humidity}
rmode mode_src mode 1k

* SENSOR AT 50 %RH
csensor crh 0 26.585p

xdut vdda vddd 0 it iref_a iref_b pbias vh vl run_a run_b mode crh osc_a osc_b trevik_core

* COUNTER INPUT LOADS
cla osc_a 0 5f
clb osc_b 0 5f

.control
set num_threads=1
save v(osc_a) v(pbias) i(vit) i(vira) i(virb)
tran 20n 160u
wrdata bias_kick_temp.dat v(osc_a) v(pbias) i(vit) i(vira) i(virb)
alterparam humidity=1
* reset empties the save list, and a run without one keeps every node in memory, so each run names its vectors
reset
save v(osc_a) v(pbias) i(vit) i(vira) i(virb)
tran 20n 160u
wrdata bias_kick_hum.dat v(osc_a) v(pbias) i(vit) i(vira) i(virb)
rusage totalcputime
.endc
.end
