set leaf $env(LEAF)
cd [file dirname [file dirname [file normalize [info script]]]]/build/layout/$leaf
# Checked on the drawn database. Read back from GDS, the kit's own cap_cmim fails MIM.e all
# round its plate, because TopMetal1 comes back as plain metal and not as the MIM contact.
if {![file exists $leaf.mag]} {
    puts "no database $leaf.mag"
    exit 1
}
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
ext2spice -o ../${leaf}_lvs.spice
quit -noprompt
