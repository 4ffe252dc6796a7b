set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/leaf.tcl
begin_leaf ls_up

# ROWS AND CHANNELS (um)
# The thin-oxide inverter takes the left column in a vddd well of its own, 1.8 um from the
# vdda well (NW.b1). The latch pairs follow, then the output inverter.
array set a {inb 1.2 x 1.9 xb 2.6 out 3.3}
set pmos_row 4.8
set pmos_top [expr {$pmos_row + 3.35}]
array set t {in 9.5 x 10.2 xb 10.9}
array set b {in -10.2 inb -10.9 xb -11.6}
set vss_via 0.3
set vdda_via [expr {$pmos_row - 0.3}]
set right 19.33

# Tracks are keyed by height, so vddd lands 0.05 um above vdda to keep the two rails apart.
set vddd_via [expr {$pmos_row - 0.25}]

# DEVICES
lv_device MP0 pmos 1 0.13 1 0 $pmos_row n
lv_device MN0 nmos 0.5 0.13 1 0 -1.96 s
device MN1 nmos 8 0.45 1 2.97 -9.35 s
device MN2 nmos 8 0.45 1 6.26 -9.35 s
device MP1 pmos 0.5 3 1 5.31 $pmos_row n
device MP2 pmos 0.5 3 1 11.15 $pmos_row n
device MP3 pmos 2 0.5 1 16.99 $pmos_row n
device MN3 nmos 1 0.5 1 16.99 -2.35 s
rect nwell -0.77 [expr {$pmos_row - 0.77}] 2.74 [expr {$pmos_row + 3.23}]
rect nwell 4.54 [expr {$pmos_row - 0.77}] [expr {$right + 0.77}] [expr {$pmos_top + 0.77}]
rect metal1 0 [expr {$pmos_row - 0.5}] 1.97 [expr {$pmos_row + 0.08}]
rect metal1 5.31 [expr {$pmos_row - 0.5}] $right [expr {$pmos_row + 0.08}]
rect metal1 0 -0.08 $right 0.5

# SUPPLIES
drop [diffusion MP0 0] $vddd_via
foreach name {MP1 MP2 MP3} {
    drop [diffusion $name 0] $vdda_via
}
foreach name {MN0 MN1 MN2 MN3} {
    drop [diffusion $name 0] $vss_via
}

# CHANNELS
foreach {name k net} {MP0 1 inb  MN0 1 inb  MN1 1 xb  MN2 1 x  MP1 1 xb  MP2 1 x  MP3 1 out
                      MN3 1 out} {
    drop [diffusion $name $k] $a($net)
}
foreach {name net} {MP0 in  MP1 x  MP2 xb  MP3 xb} {
    drop [gate $name 0] $t($net)
}
foreach {name net} {MN0 in  MN1 in  MN2 inb  MN3 xb} {
    drop [gate $name 0] $b($net)
}

# RISERS
riser -0.6 $t(in) $b(in)
riser 2.47 $a(inb) $b(inb)
riser 10.65 $t(xb) $a(xb) $b(xb)
riser 16.49 $t(x) $a(x)
tracks

# PINS
pin vdda metal1 5.31 [expr {$pmos_row - 0.5}] 6.31 [expr {$pmos_row + 0.08}]
pin vddd metal1 0 [expr {$pmos_row - 0.5}] 1 [expr {$pmos_row + 0.08}]
pin vss metal1 [expr {$right - 1}] -0.08 $right 0.5
pin in metal2 -0.7 [expr {$a(inb) + 0.25}] -0.5 [expr {$a(inb) + 0.45}]
pin out metal1 18.4 [expr {$a(out) - 0.18}] 18.8 [expr {$a(out) + 0.18}]

end_leaf ls_up
