set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/leaf.tcl
begin_leaf osc_drive

# ROWS AND CHANNELS (um)
# The mirrors and switches sit left and the run inverter right, in a column of one PMOS
# over one NMOS. Risers stand in the 1 um gaps between rings, which are clear in both rows.
# Where a PMOS drop and an NMOS drop share an x, the PMOS net's track lies higher.
array set a {sink_sw 1.2 iin 1.9 sink 2.6 sink_dump 3.3 cap 4.0 vl 4.7 source_sw 5.4 source 6.1
             source_dump 6.8 run_n 7.5 pgate 8.2}
set pmos_row 9.7
set pmos_top [expr {$pmos_row + 3.35}]
array set t {pgate 14.4 run 15.1}
array set b {iin -4.2 pgate -4.9 q -5.6 qb -6.3 run -7.0 run_n -7.7 source_dump -8.4}
set vss_via 0.3
set vdda_via [expr {$pmos_row - 0.3}]
set inverter 76.81
set right [expr {$inverter + 2.29}]

# MIRRORS AND SWITCHES
foreach {name w l x} {M3 2 8 0  M1 2 8 10.84  M2 2 8 21.68  M11 2 1 32.52  M19 0.5 0.45 36.36
                      M9 1 0.45 39.65  M17 1 0.45 42.94  M8 1 0.45 46.23  M12 1 0.45 49.52
                      M6 1 0.45 52.81  M16 1 0.45 56.10  M7 1 0.45 59.39  M18 0.5 0.45 62.68
                      M10 2 8 65.97} {
    device $name nmos $w $l 1 $x [expr {-$w - 1.35}] s
}
device M4 pmos 2 8 1 0 $pmos_row n
device M5 pmos 2 8 1 10.84 $pmos_row n
device M13 pmos 1 0.45 1 49.52 $pmos_row n

# RUN INVERTER
device M14 pmos 1 0.45 1 $inverter $pmos_row n
device M15 nmos 0.5 0.45 1 $inverter -1.85 s
rect nwell -0.77 [expr {$pmos_row - 0.77}] [expr {$right + 0.77}] [expr {$pmos_top + 0.77}]
rect metal1 0 [expr {$pmos_row - 0.5}] $right [expr {$pmos_row + 0.08}]
rect metal1 0 -0.08 $right 0.5

# SUPPLIES
foreach name {M4 M5 M14 M11} {
    drop [diffusion $name 0] $vdda_via
}
foreach {name k} {M3 0  M1 0  M2 0  M10 1  M15 1} {
    drop [diffusion $name $k] $vss_via
}

# CHANNEL A
foreach {name k net} {M3 1 pgate  M4 1 pgate  M1 1 iin  M5 1 source  M2 1 sink  M11 1 sink_dump
                      M19 0 sink_dump  M19 1 sink_sw  M9 0 sink_dump  M9 1 sink  M17 0 sink
                      M17 1 sink_sw  M8 0 sink_sw  M8 1 cap  M12 0 cap  M13 0 cap  M12 1 vl
                      M13 1 vl  M6 0 cap  M6 1 source_sw  M16 0 source_sw  M16 1 source
                      M7 0 source  M7 1 source_dump  M18 0 source  M18 1 source_dump
                      M10 0 source_dump  M14 1 run_n  M15 0 run_n} {
    drop [diffusion $name $k] $a($net)
}

# CHANNELS T AND B
foreach {name net} {M4 pgate  M5 pgate  M13 run  M14 run} {
    drop [gate $name 0] $t($net)
}
foreach {name net} {M3 iin  M1 iin  M2 iin  M11 pgate  M19 run_n  M9 q  M17 run  M8 qb  M12 run_n
                    M6 q  M16 run  M7 qb  M18 run_n  M10 source_dump  M15 run} {
    drop [gate $name 0] $b($net)
}

# RISERS
# q and qb have no track in channel a, and their risers end 0.2 um above the pins. The core
# puts a Via2 on each pin, which needs a Metal2 endcap there (V2.c1).
set pin_low [expr {$a(sink_sw) + 0.25}]
set pin_high [expr {$a(sink_sw) + 0.45}]
riser 10.34 $t(pgate) $a(pgate) $b(pgate)
riser 21.18 $a(iin) $b(iin)
riser 55.60 $t(run) $b(run)
riser 65.47 $a(source_dump) $b(source_dump)
riser [expr {$inverter - 0.5}] $a(run_n) $b(run_n)
foreach {net x} {q 45.73  qb 52.31} {
    riser $x $b($net)
    rect metal2 [expr {$x - 0.1}] $b($net) [expr {$x + 0.1}] [expr {$pin_high + 0.2}]
}
tracks

# PINS
pin vdda metal1 0 [expr {$pmos_row - 0.5}] 1 [expr {$pmos_row + 0.08}]
pin vss metal1 [expr {$right - 1}] -0.08 $right 0.5
pin cap metal1 52.74 [expr {$a(cap) - 0.18}] 53.74 [expr {$a(cap) + 0.18}]
pin vl metal1 50.88 [expr {$a(vl) - 0.18}] 51.28 [expr {$a(vl) + 0.18}]
foreach {name x} {iin 21.18  q 45.73  qb 52.31  run 55.60} {
    pin $name metal2 [expr {$x - 0.1}] $pin_low [expr {$x + 0.1}] $pin_high
}

end_leaf osc_drive
