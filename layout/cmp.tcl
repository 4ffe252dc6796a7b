set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/leaf.tcl
begin_leaf cmp

# ROWS AND CHANNELS (um)
# PMOS gates rise to channel t, NMOS gates fall to channel b, and every drain and source
# meets in channel a between the two rows.
set pmos_row 6.2
set pmos_top [expr {$pmos_row + 5.35}]
array set a {foot 1.2 out 1.9 second 2.6 first 3.3 mirror 4.0 tail 4.7}
array set t {pbias 13.0 second 13.7 run 14.4}
array set b {mirror -3.2 first -3.9 second -4.6 run -5.3}
set vss_via 0.3
set vdda_via [expr {$pmos_row - 0.3}]
set right 25.28

# PMOS ROW
# The input pair has its bulk on tail, so it sits in a well of its own, 1.8 um from the
# vdda well for NW.b1.
device M2 pmos 4 1 1 0 $pmos_row n
device M3 pmos 4 1 1 3.84 $pmos_row n
device M1 pmos 4 2 1 10.02 $pmos_row n
device M7 pmos 4 2 1 14.86 $pmos_row n
device M8 pmos 1 0.45 1 19.70 $pmos_row n
device M11 pmos 1 0.45 1 22.99 $pmos_row n
rect nwell -0.77 [expr {$pmos_row - 0.77}] 7.45 [expr {$pmos_top + 0.77}]
rect nwell 9.25 [expr {$pmos_row - 0.77}] [expr {$right + 0.77}] [expr {$pmos_top + 0.77}]
rect metal1 0 [expr {$a(tail) - 0.18}] 6.68 [expr {$pmos_row + 0.08}]
rect metal1 10.02 [expr {$pmos_row - 0.5}] $right [expr {$pmos_row + 0.08}]

# NMOS ROW
device M4 nmos 1 1 1 0 -2.35 s
device M5 nmos 1 1 1 3.84 -2.35 s
device M6 nmos 1 1 2 8.62 -2.35 s
device M9 nmos 0.5 0.45 1 19.70 -1.85 s
device M10 nmos 0.5 0.45 1 22.99 -1.85 s
rect metal1 0 -0.08 $right 0.5

# SUPPLIES
foreach name {M1 M7 M8 M11} {
    drop [diffusion $name 1] $vdda_via
}
foreach name {M4 M5 M6 M10} {
    drop [diffusion $name 1] $vss_via
}

# CHANNEL A
drop [diffusion M1 0] $a(tail)
drop [diffusion M2 1] $a(tail)
drop [diffusion M3 1] $a(tail)
drop [diffusion M2 0] $a(mirror)
drop [diffusion M4 0] $a(mirror)
drop [diffusion M3 0] $a(first)
drop [diffusion M5 0] $a(first)
drop [diffusion M7 0] $a(second)
drop [diffusion M6 0] $a(second)
drop [diffusion M6 2] $a(second)
drop [diffusion M8 0] $a(out)
drop [diffusion M11 0] $a(out)
drop [diffusion M9 0] $a(out)
drop [diffusion M9 1] $a(foot)
drop [diffusion M10 0] $a(foot)

# CHANNEL T
drop [gate M1 0] $t(pbias)
drop [gate M7 0] $t(pbias)
drop [gate M8 0] $t(second)
drop [gate M11 0] $t(run)

# CHANNEL B
drop [gate M4 0] $b(mirror)
drop [gate M5 0] $b(mirror)
drop [gate M6 0] $b(first)
drop [gate M6 1] $b(first)
drop [gate M9 0] $b(second)
drop [gate M10 0] $b(run)

# RISERS
riser -0.5 $a(mirror) $b(mirror)
riser 7.18 $a(first) $b(first)
riser 19.20 $t(second) $a(second) $b(second)
riser 25.78 $t(run) $b(run)
tracks

# PINS
pin vdda metal1 10.02 [expr {$pmos_row - 0.5}] 11.02 [expr {$pmos_row + 0.08}]
pin vss metal1 [expr {$right - 1}] -0.08 $right 0.5
pin pbias metal1 12.94 [expr {$t(pbias) - 0.18}] 13.94 [expr {$t(pbias) + 0.18}]
pin out metal1 21.44 [expr {$a(out) - 0.18}] 22.44 [expr {$a(out) + 0.18}]
pin run metal2 25.68 $a(tail) 25.88 [expr {$a(tail) + 0.4}]
foreach {name port} {M2 inp M3 inn} {
    lassign [gate $name 0] x y
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$t(run) + 0.5}]
    pin $port metal2 [expr {$x - 0.1}] [expr {$t(run) + 0.1}] [expr {$x + 0.1}] [expr {$t(run) + 0.5}]
}

end_leaf cmp
