cd [file dirname [file dirname [file normalize [info script]]]]/build/layout
set leaf $env(LEAF)
gds read $leaf.gds
load $leaf

# DRC
drc style drc(full)
select top cell
drc check
drc catchup
set count [drc list count total]
puts "drc_errors = $count"
foreach {why boxes} [drc listall why] {
    puts "$why: [llength $boxes]"
    foreach area [lrange $boxes 0 19] {
        puts "    $area"
    }
}

# LVS NETLIST
flatten ${leaf}_flat
load ${leaf}_flat
extract do local
extract all
ext2spice lvs
ext2spice subcircuit top on
ext2spice -o ${leaf}_lvs.spice
quit -noprompt
