set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/leaf.tcl
begin_leaf sr_latch

# ROWS AND CHANNELS (um)
# Columns hold one PMOS over one NMOS. Gates rise to channel t or fall to channel b,
# drains and sources meet in channel a, and risers beyond both row ends join the channels.
# The stack tracks lie above the qb and q tracks, where a PMOS drop and an NMOS drop
# share a column.
set pmos_row 6.9
set pitch 3.29
set right [expr {6 * $pitch + 2.29}]
array set a {stack4 1.2 q 1.9 qb 2.6 run_n 3.3 stack1 4.0 stack2 4.7 stack3 5.4}
array set t {run 12.6 s 13.3 run_n 14.0 q 14.7 qb 15.4 r 16.1}
array set b {run -3.2 s -3.9 run_n -4.6 q -5.3 qb -6.0 r -6.7}
set vss_via 0.3
set vdda_via [expr {$pmos_row - 0.3}]

# DEVICES
set column 0
foreach {pmos w_p nmos w_n} {M1 1 M2 0.5  M3 3 M6 0.5  M4 3 M7 0.5  M5 3 M8 0.5
                             M11 2 M14 0.5  M9 2 M12 1  M10 2 M13 1} {
    set x [expr {$column * $pitch}]
    device $pmos pmos $w_p 0.45 1 $x $pmos_row n
    device $nmos nmos $w_n 0.45 1 $x [expr {-$w_n - 1.35}] s
    incr column
}
set pmos_top [expr {$pmos_row + 4.35}]
rect nwell -0.77 [expr {$pmos_row - 0.77}] [expr {$right + 0.77}] [expr {$pmos_top + 0.77}]
rect metal1 0 [expr {$pmos_row - 0.5}] $right [expr {$pmos_row + 0.08}]
rect metal1 0 -0.08 $right 0.5

# SUPPLIES
foreach name {M1 M3 M9 M10} {
    drop [diffusion $name 1] $vdda_via
}
foreach name {M2 M6 M7 M8 M14 M13} {
    drop [diffusion $name 1] $vss_via
}

# CHANNEL A
foreach {name k net} {M1 0 run_n  M2 0 run_n  M3 0 stack1  M4 1 stack1  M4 0 stack2
                      M5 1 stack2  M5 0 qb  M6 0 qb  M7 0 qb  M8 0 qb  M11 0 q  M14 0 q
                      M12 0 q  M11 1 stack3  M9 0 stack3  M10 0 stack3  M12 1 stack4
                      M13 0 stack4} {
    drop [diffusion $name $k] $a($net)
}

# CHANNELS T AND B
foreach {name net} {M1 run  M3 s  M4 run_n  M5 q  M11 qb  M9 r  M10 run} {
    drop [gate $name 0] $t($net)
}
foreach {name net} {M2 run  M6 s  M7 run_n  M8 q  M14 qb  M12 r  M13 run} {
    drop [gate $name 0] $b($net)
}

# RISERS
riser -0.6 $t(run_n) $a(run_n) $b(run_n)
riser -1.2 $t(run) $b(run)
riser -1.8 $t(s) $b(s)
riser [expr {$right + 0.6}] $t(q) $a(q) $b(q)
riser [expr {$right + 1.2}] $t(qb) $a(qb) $b(qb)
riser [expr {$right + 1.8}] $t(r) $b(r)
tracks

# PINS
pin vdda metal1 0 [expr {$pmos_row - 0.5}] 1 [expr {$pmos_row + 0.08}]
pin vss metal1 [expr {$right - 1}] -0.08 $right 0.5
foreach {name x} [list run -1.2 s -1.8 q [expr {$right + 0.6}] qb [expr {$right + 1.2}] r [expr {$right + 1.8}]] {
    pin $name metal2 [expr {$x - 0.1}] [expr {$a(stack1) + 0.25}] [expr {$x + 0.1}] [expr {$a(stack1) + 0.45}]
}

end_leaf sr_latch
