set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/leaf.tcl
set top trevik_core
set leaves {thr_buf cmp sr_latch osc_drive ls_down mode_sw}

# NETLIST
# Leaf instances and their nets are read from the schematic, with each relax_osc opened
# into its own leaves. Its inner nets take the instance name as prefix (xosc_a_s).
proc subckts {} {
    global root
    set text ""
    foreach name {relax_osc trevik_core} {
        set file [open $root/spice/$name.spice]
        append text [read $file]
        close $file
    }
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set cell [lindex $words 1]
                dict set body $cell ports [lrange $words 2 end]
                dict set body $cell parts {}
            }
            x* {
                dict with body $cell {lappend parts $words}
            }
        }
    }
    return $body
}

proc parts {body cell {prefix ""} {outer {}}} {
    global leaves
    set result {}
    foreach part [dict get $body $cell parts] {
        set nets {}
        foreach word [lrange $part 1 end] {
            if {[string match *=* $word]} break
            lappend nets $word
        }
        set kind [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        set mapped {}
        foreach net $nets {
            lappend mapped [expr {[dict exists $outer $net] ? [dict get $outer $net] : "$prefix$net"}]
        }
        if {$kind in $leaves} {
            dict set result $prefix[lindex $part 0] [list $kind $mapped]
        } elseif {$kind eq "relax_osc"} {
            set inner {}
            foreach port [dict get $body relax_osc ports] net $mapped {
                dict set inner $port $net
            }
            set result [dict merge $result [parts $body relax_osc $prefix[lindex $part 0]_ $inner]]
        }
    }
    return $result
}

# LEAF VIEWS
# Bounding box and port rectangles come from each leaf's own database.
foreach leaf $leaves {
    addpath $root/build/layout/$leaf
    load $leaf
    select top cell
    expand
    set bbox($leaf) [box values]
    set ports($leaf) {}
    for {set index [port first]} {$index <= [port last]} {incr index} {
        if {![catch {port $index name} name]} {
            findlabel $name
            lappend ports($leaf) $name [box values]
        }
    }
    dict set order $leaf [lrange [regexp -all -inline {\S+} [exec grep -i "^.subckt $leaf " $root/build/cells/$leaf.spice]] 2 end]
}

set body [subckts]
set instances [parts $body $top]
file delete -force $root/build/layout/$top
file mkdir $root/build/layout/$top
cd $root/build/layout/$top
load $top

# ROUTING GRID (um)
set gap 3.0                 ;# between leaves, beyond their risers and wells
set pitch 0.8               ;# channel tracks
set wire 0.3
set rail 8.0                ;# vdda and vss in the channel
set supplies {vdda vss}

# PLACEMENT
# Oscillator A fills the row left of the centre line and B the row right of it, both in
# the same order outward from the buffers and with their bottom rails on y = 0.
# A pin on Metal1 runs out along its own track to a stack beside the leaf, and a pin on
# Metal2 takes a Via2 where it is. Supply rails leave to the right, where every leaf's
# rails end.
proc cut {via x y {half 0.1}} {
    rect $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc row_of {prefix} {
    set osc xosc_${prefix}_
    return [list xbuf_h$prefix xbuf_l$prefix xsw_$prefix ${osc}xdrive ${osc}xhigh ${osc}xlow ${osc}xlatch ${osc}xshift]
}

proc stacks {leaf} {
    global ports
    lassign $::bbox($leaf) left bottom right
    set sides {}
    foreach {name box} $ports($leaf) {
        lassign $box x1 y1 x2 y2
        if {$x2 - $x1 < 0.21} {
            lappend sides $name pin
        } elseif {$name in $::supplies || $name eq "vddd" || $right - $x2 < $x1 - $left} {
            lappend sides $name right
        } else {
            lappend sides $name left
        }
    }
    return $sides
}

proc place_row {names start direction} {
    global instances bbox ports order gap wire supplies drops
    set x $start
    foreach name $names {
        lassign [dict get $instances $name] leaf nets
        lassign $bbox($leaf) left bottom right
        set sides [stacks $leaf]
        array set extent {left 0 right 0 pin 0}
        foreach {port box} $ports($leaf) {
            set net [lindex $nets [lsearch [dict get $order $leaf] $port]]
            set side [dict get $sides $port]
            set size($port) [expr {$side ne "pin" && $net in $supplies ? 1.2 : $wire}]
            set extent($side) [expr {$extent($side) + $size($port) + 0.5}]
        }
        set width [expr {$right - $left + $extent(left) + $extent(right) + 2 * ($gap + 1.0)}]
        set origin [expr {$direction > 0 ? $x : $x - $width}]
        set dx [expr {round(($origin + $gap + 1.0 + $extent(left) - $left) * 100) / 100.0}]
        box values [um $dx] 0um [um $dx] 0um
        getcell $leaf child 0 0 parent [um $dx] 0um
        identify $name
        # Supply stacks are the outermost, so no other pin's track passes their wider pads.
        array set used {left 0 right 0}
        set thin {}
        set wide {}
        foreach {port box} $ports($leaf) {
            if {$size($port) > $wire} {
                lappend wide $port $box
            } else {
                lappend thin $port $box
            }
        }
        foreach {port box} [concat $thin $wide] {
            set net [lindex $nets [lsearch [dict get $order $leaf] $port]]
            set half [expr {$size($port) / 2}]
            lassign $box x1 y1 x2 y2
            set y [expr {($y1 + $y2) / 2}]
            switch [dict get $sides $port] {
                pin {
                    set sx [expr {$dx + ($x1 + $x2) / 2}]
                    cut via2 $sx $y
                }
                left {
                    set sx [expr {$dx + $left - 1.0 - $used(left) - $half}]
                    set used(left) [expr {$used(left) + $size($port) + 0.5}]
                    rect metal1 [expr {$sx - $half}] $y1 [expr {$dx + $x1}] $y2
                }
                right {
                    set sx [expr {$dx + $right + 1.0 + $used(right) + $half}]
                    set used(right) [expr {$used(right) + $size($port) + 0.5}]
                    rect metal1 [expr {$dx + $x2}] $y1 [expr {$sx + $half}] $y2
                }
            }
            if {[dict get $sides $port] ne "pin"} {
                rect metal2 [expr {$sx - $half - 0.05}] [expr {$y - $half - 0.05}] [expr {$sx + $half + 0.05}] [expr {$y + $half + 0.05}]
                set pad [expr {max($half - 0.1, 0.1)}]
                if {$half > $wire / 2} {
                    rect metal1 [expr {$sx - $half - 0.05}] [expr {$y - $half - 0.05}] [expr {$sx + $half + 0.05}] [expr {$y + $half + 0.05}]
                }
                cut via1 $sx $y $pad
                cut via2 $sx $y [expr {$half - 0.05}]
            }
            lappend drops($net) [list $sx $y $half]
        }
        set x [expr {$x + $direction * $width}]
    }
}

# ROWS
# The array is read as GDS and written out as read. The rows keep clear of the aisle
# under its middle channel, where its cref, ct and vss stacks come down.
gds readonly true
gds read $root/build/layout/cap_array.gds
load cap_array
select top cell
lassign [box values] left bottom right upper
foreach name {cref ct vss} {
    findlabel $name
    set label($name) [box values]
}
load $top
set shift [expr {round(-($left + $right) / 2 * 100) / 100.0}]
set aisle 0
foreach name {cref ct} {
    lassign $label($name) x1 y1 x2
    set aisle [expr {max($aisle, abs($shift + $x2), abs($shift + $x1))}]
}
set aisle [expr {$aisle + $gap}]
place_row [row_of a] -$aisle -1
place_row [row_of b] $aisle 1

# CHANNEL
# Every net has one Metal2 track above the rows, the two supplies wide ones at its foot.
# Metal3 runs from each stack to its own net's track and stops there with a Via2.
set ceiling 0
foreach name [dict keys $instances] {
    set ceiling [expr {max($ceiling, [lindex $bbox([lindex [dict get $instances $name] 0]) 3])}]
}
set level [expr {$ceiling + 3.0}]
set nets $supplies
foreach net [lsort [array names drops]] {
    if {$net ni $supplies} {
        lappend nets $net
    }
}
foreach net $nets {
    set half [expr {$net in $supplies ? $rail / 2 : $wire / 2}]
    set track($net) [expr {$level + $half}]
    set half_width($net) $half
    set level [expr {$level + 2 * $half + $pitch - $wire}]
}
set channel_top $level

# CAPACITOR ARRAY
# cref leaves by its TopMetal1 bus below the array and ct by the one above it, each down
# a stack to Metal3. The bottom plates are taken from the Metal5 line under the lowest
# rung, between the two.
proc stack_down {x y {top 1}} {
    if {$top} {
        rect m6 [expr {$x - 1.25}] [expr {$y - 1.25}] [expr {$x + 1.25}] [expr {$y + 1.25}]
        rect m5 [expr {$x - 1.25}] [expr {$y - 1.25}] [expr {$x + 1.25}] [expr {$y + 1.25}]
    }
    foreach layer {metal3 metal4} {
        rect $layer [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    }
    if {$top} {
        cut via5 $x $y 0.5
    }
    cut via4 $x $y 0.25
    cut via3 $x $y 0.25
}

set lift [expr {round(($channel_top + 12.0 - $bottom) * 100) / 100.0}]
box values [um $shift] [um $lift] [um $shift] [um $lift]
getcell cap_array child 0 0 parent [um $shift] [um $lift]
identify xarray
lassign $label(cref) x1 y1 x2
set x [expr {$shift + ($x1 + $x2) / 2}]
rect m6 [expr {$x - 1.0}] [expr {$lift + $bottom - 4.0}] [expr {$x + 1.0}] [expr {$lift + $y1}]
stack_down $x [expr {$lift + $bottom - 4.0}]
# An open Metal3 stub as long as the ct riser runs up under the array, so that cref
# and ct carry the same wiring.
rect metal3 [expr {$x - $wire / 2}] [expr {$lift + $bottom - 4.0}] [expr {$x + $wire / 2}] [expr {$lift + $upper + 4.0}]
lappend drops(cref) [list $x [expr {$lift + $bottom - 4.0}] 0.15]
lassign $label(ct) x1 y1 x2 y2
set x [expr {$shift + ($x1 + $x2) / 2}]
rect m6 [expr {$x - 1.0}] [expr {$lift + $y2}] [expr {$x + 1.0}] [expr {$lift + $upper + 4.0}]
stack_down $x [expr {$lift + $upper + 4.0}]
lappend drops(ct) [list $x [expr {$lift + $upper + 4.0}] 0.15]
foreach x {-1.2 0 1.2} {
    set y [expr {$lift + $bottom + 1.0}]
    stack_down $x $y 0
    lappend drops(vss) [list $x $y 0.15]
}

# ROUTES
foreach net $nets {
    set xs {}
    foreach drop $drops($net) {
        lassign $drop x y half
        set reach [expr {min($half_width($net), $half + 0.05) - 0.05}]
        set end [expr {$track($net) + ($y < $track($net) ? $reach + 0.05 : -$reach - 0.05)}]
        rect metal3 [expr {$x - $half}] [expr {$y + ($y < $end ? -$half - 0.05 : $half + 0.05)}] [expr {$x + $half}] $end
        rect via2 [expr {$x - $half + 0.05}] [expr {$track($net) - $reach}] [expr {$x + $half - 0.05}] [expr {$track($net) + $reach}]
        lappend xs [expr {$x - $half}] [expr {$x + $half}]
    }
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.35}] [expr {$track($net) - $half_width($net)}] \
        [expr {[lindex $xs end] + 0.35}] [expr {$track($net) + $half_width($net)}]
}

# GUARD RING
# A substrate tie all round the core, with the vss rail carried out to it at both ends
select top cell
lassign [box values] left bottom right upper
set inner 3.0
set outer [expr {$inner + 1.0}]
foreach {layer near far} {psubdiff 0 1.0  metal1 0.1 0.9  psubdiffcont 0.25 0.75  metal2 0.1 0.9} {
    set x1 [expr {$left - $outer + $near}]
    set y1 [expr {$bottom - $outer + $near}]
    set x2 [expr {$right + $outer - $near}]
    set y2 [expr {$upper + $outer - $near}]
    set w [expr {$far - $near}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}]  $x1 [expr {$y2 - $w}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $w}] $y2  [expr {$x2 - $w}] $y1 $x2 $y2] {
        if {$layer ne "metal2" || $c - $a < $d - $b} {
            rect $layer $a $b $c $d
        }
    }
}
foreach x [list [expr {$left - $outer + 0.5}] [expr {$right + $outer - 0.5}]] {
    rect via1 [expr {$x - 0.2}] [expr {$bottom - $outer + 1.0}] [expr {$x + 0.2}] [expr {$upper + $outer - 1.0}]
}
rect metal2 [expr {$left - $outer + 0.1}] [expr {$track(vss) - $half_width(vss)}] [expr {$right + $outer - 0.1}] [expr {$track(vss) + $half_width(vss)}]

# PORTS
# The supplies are labelled on the centre line of the core, so both oscillators see the
# same length of rail.
foreach net [dict get $body $top ports] {
    set x [expr {[lindex [lsort -real [lmap drop $drops($net) {lindex $drop 0}]] 0] - 0.3}]
    if {$net in $supplies} {
        set x 0.0
    }
    pin $net metal2 [expr {$x - 0.15}] [expr {$track($net) - $half_width($net)}] [expr {$x + 0.15}] [expr {$track($net) + $half_width($net)}]
}

gds write ../$top.gds
save $top
quit -noprompt
