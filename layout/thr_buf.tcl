set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/leaf.tcl
begin_leaf thr_buf

# Via stack from Metal1 to Metal5 at (x, y), on square pads
proc stack {x y} {
    foreach layer {metal1 metal2 metal3 metal4 metal5} {
        rect $layer [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    }
    foreach via {via1 via2 via3 via4} {
        rect $via [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# ROWS AND CHANNELS (um)
set pmos_row 3.9
set pmos_top [expr {$pmos_row + 11.35}]
array set a {out 1.2 mirror 1.9 tail 2.6}
array set t {out 16.6}
array set b {mirror -3.2}
set vss_via 0.3
set vdda_via [expr {$pmos_row - 0.3}]

# PMOS ROW
# The pair has its bulk on tail, in a well of its own 1.8 um from the vdda well (NW.b1).
device M2 pmos 10 1 1 0 $pmos_row n
device M3 pmos 10 1 1 3.84 $pmos_row n
device M1 pmos 3 2 1 10.02 $pmos_row n
rect nwell -0.77 [expr {$pmos_row - 0.77}] 7.45 [expr {$pmos_top + 0.77}]
rect metal1 0 [expr {$a(tail) - 0.18}] 6.68 [expr {$pmos_row + 0.08}]
rect metal1 10.02 [expr {$pmos_row - 0.5}] 13.86 [expr {$pmos_row + 0.08}]

# NMOS ROW
device M4 nmos 1 4 1 0 -2.35 s            ;# mirror
device M5 nmos 1 4 1 6.84 -2.35 s
rect metal1 0 -0.08 15.45 0.5

# CAPACITOR
# Top plate (TopMetal1) to out through a Metal5 island left of the bottom plate,
# bottom plate (Metal5) to vss through a tab below the island.
set cap_x 17.5
set cap_y -5.0
set plate_stack 15.0
set bottom_stack -3.0
box values [um $cap_x] [um $cap_y] [um $cap_x] [um $cap_y]
magic::gencell sg13g2::cap_cmim C1 w 20 l 20
# Flattened so the MIM contact drawn below merges with the plate (MIM layers may not
# overlap across cells)
select cell C1
flatten -doinplace
select clear
stack $plate_stack $a(out)
rect metal5 [expr {$plate_stack - 1.25}] [expr {$a(out) - 1.25}] [expr {$plate_stack + 1.25}] [expr {$a(out) + 1.25}]
rect m6 [expr {$plate_stack - 1.25}] [expr {$a(out) - 1.25}] [expr {$cap_x + 2.0}] [expr {$a(out) + 1.25}]
# Magic's MIM.e check does not count TopMetal1 painted onto the plate as connected, so the
# 0.2 um MIM band under the tab is drawn as MIM contact for 0.7 um either side of it. The MIM
# outline is unchanged, and the kit's KLayout deck checks the TopVia1 cuts this moves.
rect mimcc [expr {$cap_x + 0.6}] [expr {$a(out) - 1.95}] [expr {$cap_x + 0.8}] [expr {$a(out) + 1.95}]
rect via5 [expr {$plate_stack - 0.5}] [expr {$a(out) - 0.5}] [expr {$plate_stack + 0.5}] [expr {$a(out) + 0.5}]
lappend reach([format %.3f $a(out)]) $plate_stack
stack $plate_stack $bottom_stack
rect metal5 [expr {$plate_stack - 0.45}] [expr {$bottom_stack - 0.45}] [expr {$cap_x + 1.0}] [expr {$bottom_stack + 0.45}]
rect metal1 [expr {$plate_stack - 0.45}] $bottom_stack [expr {$plate_stack + 0.45}] 0.5

# SUPPLIES
drop [diffusion M1 1] $vdda_via
drop [diffusion M4 1] $vss_via
drop [diffusion M5 1] $vss_via

# CHANNEL A
drop [diffusion M1 0] $a(tail)
drop [diffusion M2 1] $a(tail)
drop [diffusion M3 1] $a(tail)
drop [diffusion M2 0] $a(mirror)
drop [diffusion M4 0] $a(mirror)
drop [diffusion M3 0] $a(out)
drop [diffusion M5 0] $a(out)

# CHANNELS T AND B
drop [gate M3 0] $t(out)
drop [gate M4 0] $b(mirror)
drop [gate M5 0] $b(mirror)

# RISERS
riser -0.6 $a(mirror) $b(mirror)
riser 13.55 $t(out) $a(out)
tracks

# PINS
pin vdda metal1 12.86 [expr {$pmos_row - 0.5}] 13.86 [expr {$pmos_row + 0.08}]
pin vss metal1 0 -0.08 1 0.5
pin out metal2 13.45 [expr {$a(tail) + 1.0}] 13.65 [expr {$a(tail) + 1.4}]
foreach {name port} {M2 in M1 pbias} {
    lassign [gate $name 0] x y
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$t(out) + 0.5}]
    pin $port metal2 [expr {$x - 0.1}] [expr {$t(out) + 0.1}] [expr {$x + 0.1}] [expr {$t(out) + 0.5}]
}

end_leaf thr_buf
