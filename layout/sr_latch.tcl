set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/leaf.tcl
begin_leaf sr_latch

# ROWS AND CHANNELS (um)
# Columns hold one PMOS over one NMOS with a common gate net. Gates rise to channel t or
# fall to channel b, drains and sources meet in channel a, and each column's gate riser
# stands in the 1 um gap to its left, which is clear in both rows.
# The stack tracks lie above the qb and q tracks, where a PMOS drop and an NMOS drop
# share a column.
set pmos_row 5.5
set pitch 3.29
set right [expr {4 * $pitch + 2.29}]
array set a {stack4 1.2 q 1.9 qb 2.6 stack1 3.3 stack3 4.0}
array set t {run 10.2 s 10.9 q 11.6 qb 12.3 r 13.0}
array set b {run -3.2 s -3.9 q -4.6 qb -5.3 r -6.0}
set vss_via 0.3
set vdda_via [expr {$pmos_row - 0.3}]

# DEVICES
set column 0
foreach {pmos nmos w_n} {M3 M6 0.5  M5 M8 0.5  M11 M14 0.5  M9 M12 1  M10 M13 1} {
    set x [expr {$column * $pitch}]
    device $pmos pmos 2 0.45 1 $x $pmos_row n
    device $nmos nmos $w_n 0.45 1 $x [expr {-$w_n - 1.35}] s
    incr column
}
set pmos_top [expr {$pmos_row + 3.35}]
rect nwell -0.77 [expr {$pmos_row - 0.77}] [expr {$right + 0.77}] [expr {$pmos_top + 0.77}]
rect metal1 0 [expr {$pmos_row - 0.5}] $right [expr {$pmos_row + 0.08}]
rect metal1 0 -0.08 $right 0.5

# SUPPLIES
foreach name {M3 M9 M10} {
    drop [diffusion $name 1] $vdda_via
}
foreach name {M6 M8 M14 M13} {
    drop [diffusion $name 1] $vss_via
}

# CHANNEL A
foreach {name k net} {M3 0 stack1  M5 1 stack1  M5 0 qb  M6 0 qb  M8 0 qb  M11 0 q  M14 0 q
                      M12 0 q  M11 1 stack3  M9 0 stack3  M10 0 stack3  M12 1 stack4
                      M13 0 stack4} {
    drop [diffusion $name $k] $a($net)
}

# GATES AND RISERS
proc gap {column} {
    global pitch
    return [expr {$column * $pitch - 0.5}]
}
set column 0
foreach {pmos nmos net} {M3 M6 s  M5 M8 q  M11 M14 qb  M9 M12 r  M10 M13 run} {
    drop [gate $pmos 0] $t($net)
    drop [gate $nmos 0] $b($net)
    set levels [list $t($net) $b($net)]
    if {[info exists a($net)]} {
        lappend levels $a($net)
    }
    riser [gap $column] {*}$levels
    incr column
}
tracks

# PINS
pin vdda metal1 0 [expr {$pmos_row - 0.5}] 1 [expr {$pmos_row + 0.08}]
pin vss metal1 [expr {$right - 1}] -0.08 $right 0.5
foreach {name column} {s 0 q 1 qb 2 r 3 run 4} {
    set x [gap $column]
    pin $name metal2 [expr {$x - 0.1}] [expr {$a(stack1) + 0.25}] [expr {$x + 0.1}] [expr {$a(stack1) + 0.45}]
}

end_leaf sr_latch
