levels: propagation delays of ls_up and ls_down, each driven through 1 kohm

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* LOGIC TO ANALOG
vup_source up_source 0 pulse(0 {vddd} 200n 5n 5n 995n 2u)
rup up_source up_in 1k
xup vdda vddd 0 up_in up_out ls_up

* NEXT STAGE ON VDDA
* The run input of osc_drive, with its wire.
xup_load_p up_next up_out vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xup_load_n up_next up_out 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
cup_wire up_out 0 20f

* ANALOG TO LOGIC
* A 1 ns edge stands in for the latch output.
vdown_source down_source 0 pulse(0 {vdd} 200n 1n 1n 999n 2u)
rdown down_source down_in 1k
xdown vdda vddd 0 down_in down_out ls_down

* NEXT STAGE ON VDDD
* A logic input, with its wire.
xdown_load_p down_next down_out vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdown_load_n down_next down_out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
cdown_wire down_out 0 20f

.control
set num_threads=1
tran 0.1n 2.4u 0 0.5n

* MID-RAIL CROSSINGS
* An output that never switches leaves its measure empty, and the let below it then stops the run with an error.
let half_vdda = v(vdda)[0]/2
let half_vddd = v(vddd)[0]/2
meas tran up_rise_s trig v(up_in) val=$&half_vddd rise=1 targ v(up_out) val=$&half_vdda rise=1
meas tran up_fall_s trig v(up_in) val=$&half_vddd fall=1 targ v(up_out) val=$&half_vdda fall=1
meas tran down_rise_s trig v(down_in) val=$&half_vdda rise=1 targ v(down_out) val=$&half_vddd rise=1
meas tran down_fall_s trig v(down_in) val=$&half_vdda fall=1 targ v(down_out) val=$&half_vddd fall=1

let up_rise_ns = up_rise_s*1e9
let up_fall_ns = up_fall_s*1e9
let down_rise_ns = down_rise_s*1e9
let down_fall_ns = down_fall_s*1e9
let slowest_ns = up_rise_ns
if up_fall_ns > slowest_ns
  let slowest_ns = up_fall_ns
end
if down_rise_ns > slowest_ns
  let slowest_ns = down_rise_ns
end
if down_fall_ns > slowest_ns
  let slowest_ns = down_fall_ns
end
print up_rise_ns up_fall_ns down_rise_ns down_fall_ns slowest_ns
rusage totalcputime
.endc
.end
