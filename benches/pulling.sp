pulling: humidity-mode ratio of the core with C_RH 0.1 % above C_REF, coupled against single-oscillator runs
.include $ROOT/spice/trevik_core.spice

* SUPPLY AND GROUND IMPEDANCE
* Both oscillators return through 10 ohm in VDDA and in VSS, the estimate for the shared rails and the package
* until the drawn core gives its own figure. Every run below uses the same values.
vdda vdda_src 0 dc {vdd}
rvdda vdda_src vdda 10
rvss vss 0 10
vddd vddd vss dc {vddd}

* GENERATORS
xptat vdda vss it ip pbias ptat_gen
xref vdda vss ip iref_a iref_b vh vl ref_gen

* CONTROL PINS AT VDDA LEVEL
* enable_a and enable_b keep an oscillator idle in the single-oscillator runs.
.param enable_a=1 enable_b=1
vrun_a run_a_src vss pulse(0 {vdd * enable_a} 60u 5n 5n 1 2)
rrun_a run_a_src run_a 1k
vrun_b run_b_src vss pulse(0 {vdd * enable_b} 60u 5n 5n 1 2)
rrun_b run_b_src run_b 1k
vmode mode_src vss dc {vdd}
rmode mode_src mode 1k

* SENSOR
* The start value is 1.001 times the 16 units of C_REF at this corner's cap_carea; the search below trims it.
.param crh_start = {1.001 * 16 * (cap_carea * 33.225 * 33.225 + 40e-18 * 4 * 33.225)}
csensor crh vss {crh_start}

xdut vdda vddd vss it iref_a iref_b pbias vh vl run_a run_b mode crh osc_a osc_b trevik_core

* COUNTER INPUT LOADS
cla osc_a vss 5f
clb osc_b vss 5f


.control
set num_threads=1
save v(osc_a) v(osc_b)

* A ALONE
alterparam enable_b=0
reset
tran 200n 3.5m
wrdata pulling_a.dat v(osc_a)
meas tran period_a trig v(osc_a) val=0.5 rise=2 targ v(osc_a) val=0.5 rise=18

* C_RH SEARCH ON B ALONE
* The period of B is nearly proportional to C_RH, so each step scales C_RH by the remaining error. Loop state is
* kept in strings, since every tran opens a new plot and leaves the vectors of the last one behind.
set period_a = "$&period_a"
let start = @csensor[capacitance]
set crh = "$&start"
alterparam enable_a=0
alterparam enable_b=1
repeat 4
  alterparam crh_start=$crh
  reset
  tran 200n 0.95m
  meas tran period_b trig v(osc_b) val=0.5 rise=2 targ v(osc_b) val=0.5 rise=18
  let miss = period_b / $period_a / 1.001 - 1
  if abs(miss) < 5e-5
    break
  end
  let next = $crh / (1 + miss)
  set crh = "$&next"
end
alterparam crh_start=$crh
reset
let crh_pf = $crh * 1e12
print crh_pf

* B ALONE
tran 200n 3.5m
wrdata pulling_b.dat v(osc_b)

* COUPLED
alterparam enable_a=1
reset
tran 200n 3.5m
wrdata pulling_ab.dat v(osc_a) v(osc_b)
rusage totalcputime
.endc
.end
