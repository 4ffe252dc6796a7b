set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/layout
file mkdir $out
drc off

# UNIT CAPACITOR
# Magic's own cap_cmim generator centres the plate on the 5 nm grid and draws 33.23 um,
# so the unit comes from the kit's KLayout PCell and is kept as read (gds readonly).
set unit_gds $out/cmim_unit.gds
exec -ignorestderr $env(PYTHON_EXE) -c [string map [list @KIT@ $env(PDK_ROOT)/ihp-sg13g2 @GDS@ $unit_gds] {
import sys
import klayout.db as db
sys.path += ["@KIT@/libs.tech/klayout/python", "@KIT@/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib
layout = db.Layout()
layout.create_cell("cmim", "SG13_dev", {"w": 33.225e-6, "l": 33.225e-6})
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write("@GDS@", options)
}]
gds readonly true
gds read $unit_gds
load cap_array

# GRID (nm)
# Every cref or ct wire runs between grounded TopMetal1 rails, so the two nets do not face
# each other. A channel holds rail, track and rail, and keeps 1.5 um from the MIM, which is
# 1.73 um from the unit's own TopMetal1 (TM1.b).
set side 33225
set width 2000               ;# rail, rung, track and bus
set space 1700
set rail_near 1500
set rail_far [expr {$rail_near + $width}]
set track_near [expr {$rail_far + $space}]
set track_far [expr {$track_near + $width}]
set channel [expr {$track_far + $space + $rail_far}]
set middle [expr {2 * ($track_far + $space) + $width}]    ;# two tracks with a rail between
set row_gap [expr {2 * $rail_near + $width}]               ;# one shared rung
set via_near [expr {$rail_near + 400}]    ;# cuts sit 0.5 um inside the rung (TV1.d)
set via_far [expr {$rail_far - 400}]
# Centred features are 4.005 um wide because the unit is an odd number of 5 nm steps,
# and only then does the array turned by 180 degrees land on itself.
set mid_lo 14610
set mid_hi 18615

set x(-1) 0
for {set c 0} {$c <= 8} {incr c} {
    set x($c) [expr {$x([expr {$c - 1}]) + $side + ($c == 4 ? $middle : $channel)}]
}
set y(-1) 0
for {set r 0} {$r <= 4} {incr r} {
    set y($r) [expr {$y([expr {$r - 1}]) + $side + ($r == 0 || $r == 4 ? $channel : $row_gap)}]
}
set left [expr {-$rail_far}]
set right [expr {$x(8) + $side + $rail_far}]
set bottom [expr {-$rail_far}]
set top [expr {$y(4) + $side + $rail_far}]

proc um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc rect {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

# Box beside one edge of the unit at (x, y), from near to far outside the MIM edge
# (negative is inside) and from lo to hi along it.
proc band {x y edge near far lo hi} {
    global side
    switch $edge {
        S {rect [expr {$x + $lo}] [expr {$y - $near}] [expr {$x + $hi}] [expr {$y - $far}]}
        N {rect [expr {$x + $lo}] [expr {$y + $side + $near}] [expr {$x + $hi}] [expr {$y + $side + $far}]}
        W {rect [expr {$x - $near}] [expr {$y + $lo}] [expr {$x - $far}] [expr {$y + $hi}]}
        E {rect [expr {$x + $side + $near}] [expr {$y + $lo}] [expr {$x + $side + $far}] [expr {$y + $hi}]}
    }
}

proc port_label {name x1 y1 x2 y2} {
    rect $x1 $y1 $x2 $y2
    label $name c m6
    select area label
    port make
    select clear
}

# Rows 0 and 3 read AABBAABB and rows 1 and 2 BBAABBAA. Turning the array by 180 degrees
# swaps cref and ct, so both nets share the centroid, every row and column is balanced,
# and the ct routing is the cref routing turned.
proc net {r c} {
    if {$r < 0 || $r > 3 || $c < 0 || $c > 7} {
        return vss
    }
    return [expr {($c / 2 + ($r == 1 || $r == 2)) % 2 ? "ct" : "cref"}]
}

# BOTTOM PLATES
# M5 straps cross every row gap at the column centre, and an M5 line runs under every rung.
for {set c -1} {$c <= 8} {incr c} {
    band $x($c) $y(-1) S 0 $rail_far $mid_lo $mid_hi
    paint m5
    for {set r -1} {$r <= 4} {incr r} {
        band $x($c) $y($r) N 0 [expr {$r < 4 ? $y([expr {$r + 1}]) - $y($r) - $side : $rail_far}] $mid_lo $mid_hi
        paint m5
    }
}
for {set r -1} {$r <= 4} {incr r} {
    foreach edge {S N} {
        band $left $y($r) $edge $rail_near $rail_far 0 [expr {$right - $left}]
        paint m5
    }
}

# GROUNDED LADDERS
# Each column has a rail on both sides and a rung at every row edge, with TopVia1 down to M5.
set rails [list [expr {$x(3) + $side + $track_far + $space}]]
for {set c -1} {$c <= 8} {incr c} {
    lappend rails [expr {$x($c) - $rail_far}] [expr {$x($c) + $side + $rail_near}]
    for {set r -1} {$r <= 4} {incr r} {
        foreach edge {S N} {
            band $x($c) $y($r) $edge $rail_near $rail_far -$rail_far [expr {$side + $rail_far}]
            paint m6
            band $x($c) $y($r) $edge $via_near $via_far $mid_lo $mid_hi
            paint via5
        }
    }
}
# Rails stop at the two bus gaps, where the buses cross.
foreach {first last} {-1 -1 0 3 4 4} {
    foreach rail_x $rails {
        rect $rail_x [expr {$y($first) - $rail_far}] [expr {$rail_x + $width}] [expr {$y($last) + $side + $rail_far}]
        paint m6
    }
}
set middle_rail [lindex $rails 0]
for {set r -1} {$r <= 4} {incr r} {
    foreach edge {S N} {
        band $middle_rail $y($r) $edge $via_near $via_far 400 [expr {$width - 400}]
        paint via5
    }
}

# UNITS AND TOP-PLATE TRACKS
array set count {cref 0 ct 0 vss 0}
array set lo {cref 1e9 ct 1e9}
array set hi {cref -1e9 ct -1e9}
set bus(cref) [expr {$y(0) - $track_far}]
set bus(ct) [expr {$y(3) + $side + $track_far}]
for {set r -1} {$r <= 4} {incr r} {
    for {set c -1} {$c <= 8} {incr c} {
        set n [net $r $c]
        getcell cmim child 0 0 parent [um $x($c)] [um $y($r)]
        identify [expr {$n eq "vss" ? "dummy" : $n}][incr count($n)]
        if {$n eq "vss"} {
            # The dummy's top plate joins the rung below it in the lower half, above it in the upper.
            band $x($c) $y($r) [expr {$r <= 1 ? "S" : "N"}] -1000 $rail_far $mid_lo $mid_hi
            paint m6
            continue
        }
        # Every unit takes the track of its own net on the nearer side, left or right.
        if {($c + ($n eq "ct") + ($c >= 4)) % 2 == 0} {
            set edge W
            set track_x [expr {$x($c) - $track_far}]
        } else {
            set edge E
            set track_x [expr {$x($c) + $side + $track_near}]
        }
        band $x($c) $y($r) $edge $rail_near $rail_far [expr {$mid_lo - $space}] [expr {$mid_hi + $space}]
        erase m6
        band $x($c) $y($r) $edge -1000 $track_far $mid_lo $mid_hi
        paint m6
        rect $track_x $bus($n) [expr {$track_x + $width}] [expr {$y($r) + ($n eq "cref" ? $mid_hi : $mid_lo)}]
        paint m6
        set lo($n) [expr {min($lo($n), $track_x)}]
        set hi($n) [expr {max($hi($n), $track_x + $width)}]
    }
}

# BUSES AND PORTS
# cref collects below row 0 and leaves by the left track of the middle channel,
# ct collects above row 3 and leaves by the right one.
set cref_x [expr {$x(3) + $side + $track_near}]
set ct_x [expr {$x(4) - $track_far}]
rect $lo(cref) $bus(cref) $hi(cref) [expr {$bus(cref) + $width}]
paint m6
rect $lo(ct) [expr {$bus(ct) - $width}] $hi(ct) $bus(ct)
paint m6
rect $cref_x $bottom [expr {$cref_x + $width}] $bus(cref)
paint m6
rect $ct_x $bus(ct) [expr {$ct_x + $width}] $top
paint m6
port_label cref $cref_x $bottom [expr {$cref_x + $width}] [expr {$bottom + 1000}]
port_label ct $ct_x [expr {$top - 1000}] [expr {$ct_x + $width}] $top
port_label vss 0 $bottom $side [expr {$bottom + 1000}]

gds write $out/cap_array.gds
quit -noprompt
