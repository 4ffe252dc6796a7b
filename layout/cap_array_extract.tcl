cd [file dirname [file dirname [file normalize [info script]]]]/build/layout
# Flatten the units on reading. Extracted by hierarchy, cref and ct came out 25 fF apart
# to the substrate, and flat they agree.
gds flatglob cmim
gds read cap_array.gds
load cap_array
extract all

# LVS NETLIST
ext2spice lvs
ext2spice subcircuit top on
ext2spice -o cap_array_lvs.spice

# CAPACITANCE NETLIST
ext2spice cthresh 0
ext2spice -o cap_array_c.spice
quit -noprompt
