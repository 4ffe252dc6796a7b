set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/leaf.tcl
begin_leaf mode_sw

# ROWS AND CHANNELS (um)
# Each column holds one transmission gate, its PMOS over its NMOS, so both halves drop on
# the same x to the same track. The mode inverter starts the row, the dump load sits alone
# between the current switches and the capacitor switches.
array set a {modeb 1.2 it 1.9 iout 2.6 iref 3.3 dump 4.0 cdrv 4.7 ct 5.4 crh 6.1 csense 6.8
             vl 7.5}
set pmos_row 9.0
set pmos_top [expr {$pmos_row + 5.35}]
array set t {mode 15.7 modeb 16.4}
array set b {mode -4.2 modeb -4.9 dump -5.6}
set vss_via 0.3
set vdda_via [expr {$pmos_row - 0.3}]
set pitch 3.34
set load 16.7
set right 42.58

# DEVICES
proc pair {x pmos w_p nmos w_n} {
    global pmos_row
    device $pmos pmos $w_p 0.5 1 $x $pmos_row n
    device $nmos nmos $w_n 0.5 1 $x [expr {-$w_n - 1.35}] s
}
set column 0
foreach {pmos w_p nmos w_n} {MP0 2 MN0 1  MP1 1 MN1 1  MP3 1 MN3 1  MP2 1 MN2 1  MP4 1 MN4 1} {
    pair [expr {$column * $pitch}] $pmos $w_p $nmos $w_n
    incr column
}
device MN5 nmos 2 4 1 $load -3.35 s
set column 0
foreach {pmos w_p nmos w_n} {MP6 4 MN6 2  MP7 4 MN7 2  MP8 1 MN8 1  MP9 1 MN9 1  MP10 1 MN10 1
                             MP11 1 MN11 1} {
    pair [expr {$load + 6.84 + $column * $pitch}] $pmos $w_p $nmos $w_n
    incr column
}
rect nwell -0.77 [expr {$pmos_row - 0.77}] [expr {$right + 0.77}] [expr {$pmos_top + 0.77}]
rect metal1 0 [expr {$pmos_row - 0.5}] $right [expr {$pmos_row + 0.08}]
rect metal1 0 -0.08 $right 0.5

# SUPPLIES
drop [diffusion MP0 0] $vdda_via
drop [diffusion MN0 0] $vss_via
drop [diffusion MN5 1] $vss_via

# CHANNEL A
foreach {pmos nmos net0 net1} {MP0 MN0 {} modeb  MP1 MN1 it iout  MP3 MN3 iref iout
                               MP2 MN2 it dump  MP4 MN4 iref dump  MP6 MN6 cdrv ct
                               MP7 MN7 cdrv crh  MP8 MN8 csense ct  MP9 MN9 csense crh
                               MP10 MN10 ct vl  MP11 MN11 crh vl} {
    foreach name [list $pmos $nmos] {
        if {$net0 ne ""} {
            drop [diffusion $name 0] $a($net0)
        }
        drop [diffusion $name 1] $a($net1)
    }
}
drop [diffusion MN5 0] $a(dump)

# CHANNELS T AND B
foreach {name net} {MP0 mode  MP1 mode  MP3 modeb  MP2 modeb  MP4 mode  MP6 mode  MP7 modeb
                    MP8 mode  MP9 modeb  MP10 modeb  MP11 mode} {
    drop [gate $name 0] $t($net)
}
foreach {name net} {MN0 mode  MN1 modeb  MN3 mode  MN2 mode  MN4 modeb  MN5 dump  MN6 modeb
                    MN7 mode  MN8 modeb  MN9 mode  MN10 mode  MN11 modeb} {
    drop [gate $name 0] $b($net)
}

# RISERS
riser -0.6 $t(mode) $b(mode)
riser 2.84 $t(modeb) $a(modeb) $b(modeb)
riser [expr {$load - 0.5}] $a(dump) $b(dump)
tracks

# PINS
pin vdda metal1 0 [expr {$pmos_row - 0.5}] 1 [expr {$pmos_row + 0.08}]
pin vss metal1 [expr {$right - 1}] -0.08 $right 0.5
pin mode metal2 -0.7 [expr {$a(modeb) + 0.25}] -0.5 [expr {$a(modeb) + 0.45}]
foreach {name device k} {it MN1 0  iout MN1 1  iref MN3 0  cdrv MN6 0  ct MN6 1  crh MN7 1
                         csense MN8 0  vl MN10 1} {
    set x [lindex [diffusion $device $k] 0]
    pin $name metal1 [expr {$x - 0.2}] [expr {$a($name) - 0.18}] [expr {$x + 0.2}] [expr {$a($name) + 0.18}]
}

end_leaf mode_sw
