pulling: humidity-mode ratio of the core with C_RH 0.1 % above C_REF, coupled against single-oscillator runs
.include $ROOT/spice/trevik_core.spice

* SUPPLY AND GROUND IMPEDANCE
* The drawn rails give at most 16.3 ohm on VDDA and 17.8 ohm on VSS from a leaf to the core's pins, at the kit's
* high sheet and via resistance (Core layout notes, supply resistance). Neither core netlist holds that resistance,
* so both oscillators return through these values in series with the pins. Shared in this way they overstate the
* coupling, since inside the core each oscillator has a rail of its own. Every run uses the same values.
vdda vdda_src 0 dc {vdd}
rvdda vdda_src vdda 16.3
rvss vss 0 17.8
vddd vddd vss dc {vddd}

* GENERATORS
xptat vdda vss it ip pbias ptat_gen
xref vdda vss ip iref_a iref_b vh vl ref_gen

* CONTROL PINS AT VDDA LEVEL
* enable_a and enable_b keep an oscillator idle in the single-oscillator runs. Every run starts from the DC
* operating point of the idle circuit, so the release can come at 2 us.
.param enable_a=1 enable_b=1
vrun_a run_a_src vss pulse(0 {vdd * enable_a} 2u 5n 5n 1 2)
rrun_a run_a_src run_a 1k
vrun_b run_b_src vss pulse(0 {vdd * enable_b} 2u 5n 5n 1 2)
rrun_b run_b_src run_b 1k
vmode mode_src vss dc {vdd}
rmode mode_src mode 1k

* SENSOR
* The start value is 1.001 times the 16 units of C_REF at this corner's cap_carea. One step on short runs of each
* oscillator alone then sets it, with a secant step where one scaling falls short.
.param crh_start = {1.001 * 16 * (cap_carea * 33.225 * 33.225 + 40e-18 * 4 * 33.225)}
csensor crh vss {crh_start}

xdut vdda vddd vss it iref_a iref_b pbias vh vl run_a run_b mode crh osc_a osc_b trevik_core

* COUNTER INPUT LOADS
cla osc_a vss 5f
clb osc_b vss 5f


.control
set num_threads=1
save v(osc_a) v(osc_b)

* Every run must start from the operating point of the idle circuit. A step size of 0 turns off ngspice's
* transient fallback, which would otherwise hide a failed operating point, and the check after each run stops here.
optran 1 1 1 0 10u 0

* A ALONE
* Six periods after the first one. A noiseless period repeats from the second cycle on.
alterparam enable_b=0
* reset empties the save list, and a run without one keeps every node in memory, so each run names its vectors
reset
save v(osc_a) v(osc_b)
tran 200n 440u
if length(time) > 1
  wrdata pulling_a.dat v(osc_a)
else
  echo Error: no operating point for A alone
  quit
end
meas tran six_a trig v(osc_a) val=0.5 rise=2 targ v(osc_a) val=0.5 rise=8
set period_a = "$&six_a"
rusage totalcputime trantime tranpoints

* B ALONE AT THE START VALUE
let start = @csensor[capacitance]
set crh = "$&start"
let span = 2u + 8.4 * $period_a / 6
set span = "$&span"
alterparam enable_a=0
alterparam enable_b=1
reset
save v(osc_a) v(osc_b)
tran 200n $span
if length(time) > 1
else
  echo Error: no operating point for B alone
  quit
end
meas tran six_b trig v(osc_b) val=0.5 rise=2 targ v(osc_b) val=0.5 rise=8
set six_start = "$&six_b"
set crh_first = $crh
rusage totalcputime trantime tranpoints

* C_RH IN ONE STEP
* The period of B is nearly proportional to C_RH, so one scaling leaves only the overhead's share of the error.
let next = $crh * 1.001 * $period_a / six_b
set crh = "$&next"
let crh_pf = next * 1e12
print crh_pf

* B ALONE, CHECK
alterparam crh_start=$crh
reset
save v(osc_a) v(osc_b)
tran 200n $span
if length(time) > 1
  wrdata pulling_b.dat v(osc_b)
else
  echo Error: no operating point for B alone after the step
  quit
end
meas tran six_check trig v(osc_b) val=0.5 rise=2 targ v(osc_b) val=0.5 rise=8
let check_ratio = six_check / $period_a
print check_ratio
set period_b = "$&six_check"
rusage totalcputime trantime tranpoints

* SECANT STEP
* The sensor pin's wiring and the period overhead do not scale with C_RH, and on the extracted core they left the
* one scaling up to 0.024 % short of 1.001. Where the check is more than 0.005 % off, a secant through the two runs
* of B alone sets C_RH again, and one more run of B alone checks it.
let miss = abs(check_ratio / 1.001 - 1)
if miss > 5e-5
  let slope = ($period_b - $six_start) / ($crh - $crh_first)
  let next = $crh + (1.001 * $period_a - $period_b) / slope
  set crh = "$&next"
  let secant_crh_pf = next * 1e12
  print secant_crh_pf
  alterparam crh_start=$crh
  reset
  save v(osc_a) v(osc_b)
  tran 200n $span
  if length(time) > 1
    wrdata pulling_b.dat v(osc_b)
  else
    echo Error: no operating point for B alone after the secant step
    quit
  end
  meas tran six_secant trig v(osc_b) val=0.5 rise=2 targ v(osc_b) val=0.5 rise=8
  let secant_ratio = six_secant / $period_a
  print secant_ratio
  set period_b = "$&six_secant"
  rusage totalcputime trantime tranpoints
end

* COUPLED
* 64 reference cycles of B after its first edge, and half a period for the last edge of A
let span = 2u + 67.5 * $period_b / 6
set span = "$&span"
alterparam enable_a=1
reset
save v(osc_a) v(osc_b)
tran 200n $span
if length(time) > 1
  wrdata pulling_ab.dat v(osc_a) v(osc_b)
else
  echo Error: no operating point for the coupled run
  quit
end
rusage totalcputime trantime tranpoints
.endc
.end
