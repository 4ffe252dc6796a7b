set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/leaf.tcl
begin_leaf osc_drive

# ROWS AND CHANNELS (um)
# The mirrors and switches sit left, the two gate drivers right in columns of one PMOS over
# one NMOS. Risers stand in the 1 um gaps between rings, which are clear in both rows.
# Where a PMOS drop and an NMOS drop share an x, the PMOS net's track lies higher.
array set a {stack1 1.2 stack2 1.9 iin 2.6 sink 3.3 sink_dump 4.0 cap 4.7 vl 5.4 source 6.1
             pgate 6.8 source_dump 7.5 run_n 8.2 charge_n 8.9 charge 9.6 discharge_n 10.3
             discharge 11.0}
set pmos_row 12.5
set pmos_top [expr {$pmos_row + 3.35}]
array set t {pgate 17.2 run 17.9 q 18.6 qb 19.3 charge_n 20.0 discharge_n 20.7}
array set b {pgate -4.2 iin -4.9 discharge_n -5.6 discharge -6.3 run_n -7.0 charge -7.7
             charge_n -8.4 source_dump -9.1 run -9.8 q -10.5 qb -11.2}
set vss_via 0.3
set vdda_via [expr {$pmos_row - 0.3}]
set logic 63.65
set pitch 3.29
set right [expr {$logic + 6 * $pitch + 2.29}]

# MIRRORS AND SWITCHES
foreach {name w l x} {M3 2 8 0  M1 2 8 10.84  M2 2 8 21.68  M11 2 1 32.52  M9 1 0.45 36.36
                      M8 1 0.45 39.65  M12 1 0.45 42.94  M6 1 0.45 46.23  M7 1 0.45 49.52
                      M10 2 8 52.81} {
    device $name nmos $w $l 1 $x [expr {-$w - 1.35}] s
}
device M4 pmos 2 8 1 0 $pmos_row n
device M5 pmos 2 8 1 10.84 $pmos_row n
device M13 pmos 1 0.45 1 42.94 $pmos_row n

# GATE DRIVERS
set column 0
foreach {pmos nmos w_n} {M14 M15 0.5  M16 M18 1  M17 M19 1  M20 M21 0.5  M22 M24 1  M23 M25 1
                         M26 M27 0.5} {
    set x [expr {$logic + $column * $pitch}]
    device $pmos pmos 1 0.45 1 $x $pmos_row n
    device $nmos nmos $w_n 0.45 1 $x [expr {-$w_n - 1.35}] s
    incr column
}
rect nwell -0.77 [expr {$pmos_row - 0.77}] [expr {$right + 0.77}] [expr {$pmos_top + 0.77}]
rect metal1 0 [expr {$pmos_row - 0.5}] $right [expr {$pmos_row + 0.08}]
rect metal1 0 -0.08 $right 0.5

# SUPPLIES
foreach name {M4 M5 M14 M16 M17 M20 M22 M23 M26} {
    drop [diffusion $name 0] $vdda_via
}
drop [diffusion M11 0] $vdda_via
foreach {name k} {M3 0  M1 0  M2 0  M10 1  M15 1  M19 1  M21 1  M25 1  M27 1} {
    drop [diffusion $name $k] $vss_via
}

# CHANNEL A
foreach {name k net} {M3 1 pgate  M4 1 pgate  M1 1 iin  M5 1 source  M2 1 sink  M11 1 sink_dump
                      M9 0 sink_dump  M9 1 sink  M8 0 sink  M8 1 cap  M12 0 cap  M13 0 cap
                      M12 1 vl  M13 1 vl  M6 0 cap  M6 1 source  M7 0 source  M7 1 source_dump
                      M10 0 source_dump  M14 1 run_n  M15 0 run_n  M16 1 charge_n  M18 0 charge_n
                      M17 1 charge_n  M18 1 stack1  M19 0 stack1  M20 1 charge  M21 0 charge
                      M22 1 discharge_n  M24 0 discharge_n  M23 1 discharge_n  M24 1 stack2
                      M25 0 stack2  M26 1 discharge  M27 0 discharge} {
    drop [diffusion $name $k] $a($net)
}

# CHANNELS T AND B
foreach {name net} {M4 pgate  M5 pgate  M13 run  M14 run  M16 q  M17 run  M20 charge_n  M22 qb
                    M23 run  M26 discharge_n} {
    drop [gate $name 0] $t($net)
}
foreach {name net} {M3 iin  M1 iin  M2 iin  M11 pgate  M9 discharge_n  M8 discharge  M12 run_n
                    M6 charge  M7 charge_n  M10 source_dump  M15 run  M18 q  M19 run  M21 charge_n
                    M24 qb  M25 run  M27 discharge_n} {
    drop [gate $name 0] $b($net)
}

# RISERS
proc gap {column} {
    global logic pitch
    return [expr {$logic + $column * $pitch - 0.5}]
}
riser 10.34 $t(pgate) $a(pgate) $b(pgate)
riser 21.18 $a(iin) $b(iin)
riser 52.31 $a(source_dump) $b(source_dump)
riser [gap 0] $a(run_n) $b(run_n)
riser [gap 1] $t(run) $b(run)
riser [gap 2] $t(charge_n) $a(charge_n) $b(charge_n)
riser [gap 3] $a(charge) $b(charge)
riser [gap 4] $t(q) $b(q)
riser [gap 5] $t(discharge_n) $a(discharge_n) $b(discharge_n)
riser [gap 6] $a(discharge) $b(discharge)
riser [gap 7] $t(qb) $b(qb)
tracks

# PINS
pin vdda metal1 0 [expr {$pmos_row - 0.5}] 1 [expr {$pmos_row + 0.08}]
pin vss metal1 [expr {$right - 1}] -0.08 $right 0.5
pin cap metal1 41.01 [expr {$a(cap) - 0.18}] 42.01 [expr {$a(cap) + 0.18}]
pin vl metal1 44.3 [expr {$a(vl) - 0.18}] 44.7 [expr {$a(vl) + 0.18}]
foreach {name x} [list iin 21.18 run [gap 1] q [gap 4] qb [gap 7]] {
    pin $name metal2 [expr {$x - 0.1}] [expr {$a(stack1) + 0.25}] [expr {$x + 0.1}] [expr {$a(stack1) + 0.45}]
}

end_leaf osc_drive
