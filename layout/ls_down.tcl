set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/leaf.tcl
begin_leaf ls_down

# ROWS AND CHANNELS (um)
# The thick-oxide inverter takes the left column, the thin-oxide inverter the right one.
# Both PMOS sit on vddd, so they share one well.
array set a {mid 1.2 out 1.9}
set pmos_row 3.4
set pmos_top [expr {$pmos_row + 5.35}]
array set t {in 10.1 mid 10.8}
array set b {in -2.9 mid -3.6}
set vss_via 0.3
set vddd_via [expr {$pmos_row - 0.3}]
set right [expr {3.29 + 1.97}]

# DEVICES
device M1 pmos 4 0.45 1 0 $pmos_row n
device M2 nmos 0.5 0.45 1 0 -1.85 s
lv_device M3 pmos 1 0.13 1 3.29 $pmos_row n
lv_device M4 nmos 0.5 0.13 1 3.29 -1.96 s
rect nwell -0.77 [expr {$pmos_row - 0.77}] [expr {$right + 0.77}] [expr {$pmos_top + 0.77}]
rect metal1 0 [expr {$pmos_row - 0.5}] $right [expr {$pmos_row + 0.08}]
rect metal1 0 -0.08 $right 0.5

# SUPPLIES
drop [diffusion M1 0] $vddd_via
drop [diffusion M3 0] $vddd_via
drop [diffusion M2 0] $vss_via
drop [diffusion M4 0] $vss_via

# CHANNELS
foreach {name k net} {M1 1 mid  M2 1 mid  M3 1 out  M4 1 out} {
    drop [diffusion $name $k] $a($net)
}
drop [gate M1 0] $t(in)
drop [gate M3 0] $t(mid)
drop [gate M2 0] $b(in)
drop [gate M4 0] $b(mid)

# RISERS
riser -0.6 $t(in) $b(in)
riser 2.79 $t(mid) $a(mid) $b(mid)
tracks

# PINS
# No device here uses vdda, so it only crosses the cell on a rail above the gate channel.
set vdda_rail [expr {$t(mid) + 0.9}]
pin vdda metal1 -0.6 [expr {$vdda_rail - 0.25}] $right [expr {$vdda_rail + 0.25}]
pin vddd metal1 0 [expr {$pmos_row - 0.5}] 1 [expr {$pmos_row + 0.08}]
pin vss metal1 [expr {$right - 1}] -0.08 $right 0.5
pin in metal2 -0.7 [expr {$a(mid) + 0.25}] -0.5 [expr {$a(mid) + 0.45}]
pin out metal1 4.33 [expr {$a(out) - 0.18}] 4.73 [expr {$a(out) + 0.18}]

end_leaf ls_down
