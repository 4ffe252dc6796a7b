proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# DEVICES (um)
# Each transistor comes from the kit's generator inside its own guard ring, with the gate
# contact on one side only (n or s) so drain and source leave on Metal2 from the other.
# (x, y) is the lower left corner of the ring centre line.
# The generator's ring spacing leaves 0.25 um from HV diffusion to tap on the side without
# a gate contact, so the two spacings are raised to give the 0.43 um of pSD.i1 and pSD.j1.
# The offsets below are the generator's at those settings.
proc device {name type w l nf x y side} {
    global devices
    box values [um $x] [um $y] [um $x] [um $y]
    set top [expr {$side eq "n"}]
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf guard 1 topc $top botc [expr {!$top}] \
        diff_tap_space 0.43 diff_gate_space 0.25
    set pitch [expr {$l + 0.38}]
    set half_width [expr {$nf * $pitch / 2 + 0.73}]
    set half_height [expr {$w / 2.0 + 0.675}]
    set devices($name) [dict create x [expr {$x + $half_width}] y [expr {$y + $half_height}] \
        pitch $pitch nf $nf w $w sign [expr {$top ? 1 : -1}]]
}

# Thin-oxide devices take the same ring spacings. Their gate contact is moved out to
# gate_to_polycont 0.33 so its Metal2 clears the drain and source vias by 0.21 um (M2.b),
# which makes the ring 0.11 um taller. The centre and width kept for diffusion and gate are
# shifted by that amount so both land on this generator's contacts.
proc lv_device {name type w l nf x y side} {
    global devices
    box values [um $x] [um $y] [um $x] [um $y]
    set top [expr {$side eq "n"}]
    set sign [expr {$top ? 1 : -1}]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 1 topc $top botc [expr {!$top}] \
        diff_tap_space 0.43 diff_gate_space 0.25 gate_to_polycont 0.33
    set pitch [expr {$l + 0.38}]
    set half_width [expr {$nf * $pitch / 2 + 0.73}]
    set half_height [expr {$w / 2.0 + 0.73}]
    set devices($name) [dict create x [expr {$x + $half_width}] y [expr {$y + $half_height - $sign * 0.055}] \
        pitch $pitch nf $nf w [expr {$w + 0.22}] sign $sign]
}

# Centre of the k-th drain or source strip, counted from the left
proc diffusion {name k} {
    global devices
    dict with devices($name) {
        return [list [expr {$x + ($k - $nf / 2.0) * $pitch}] [expr {$y - $sign * 0.095}]]
    }
}

# Centre of the k-th gate contact
proc gate {name k} {
    global devices
    dict with devices($name) {
        return [list [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}] [expr {$y + $sign * ($w / 2.0 + 0.125)}]]
    }
}

# WIRING
# Terminals drop on Metal2 to a Metal1 track at height level, with a via there. Each track
# is drawn once at the end, across every drop made to it.
proc drop {point level} {
    global reach
    lassign $point x y
    set end [expr {$level + ($level > $y ? 0.2 : -0.2)}]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $end
    rect via1 [expr {$x - 0.1}] [expr {$level - 0.1}] [expr {$x + 0.1}] [expr {$level + 0.1}]
    lappend reach([format %.3f $level]) $x
}

# A Metal2 riser at x joining the tracks at the given levels
proc riser {x args} {
    global reach
    set levels [lsort -real $args]
    rect metal2 [expr {$x - 0.1}] [expr {[lindex $levels 0] - 0.2}] [expr {$x + 0.1}] [expr {[lindex $levels end] + 0.2}]
    foreach level $levels {
        rect via1 [expr {$x - 0.1}] [expr {$level - 0.1}] [expr {$x + 0.1}] [expr {$level + 0.1}]
        lappend reach([format %.3f $level]) $x
    }
}

proc tracks {} {
    global reach
    foreach level [array names reach] {
        set xs [lsort -real $reach($level)]
        rect metal1 [expr {[lindex $xs 0] - 0.2}] [expr {$level - 0.18}] [expr {[lindex $xs end] + 0.2}] [expr {$level + 0.18}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Each leaf is drawn afresh in a folder of its own, so no earlier database is loaded
proc begin_leaf {name} {
    global root
    file delete -force $root/build/layout/$name
    file mkdir $root/build/layout/$name
    cd $root/build/layout/$name
    drc off
    load $name
}

proc end_leaf {name} {
    gds write ../$name.gds
    writeall force
    quit -noprompt
}
