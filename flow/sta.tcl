set results $::env(RESULTS_DIR)
set corner  $::env(STA_CORNER)

# One Liberty corner is loaded in each run, so that no clock latency mixes corners.
read_liberty $::env(STA_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# GRAY CROSSING
# An exception that matches no register would silently drop the crossing's bound.
foreach stage {gray gray_meta} {
  set registers [get_cells -regexp "domain\\\[\\d\\\]\\.${stage}\\\[\\d+\\\].*"]
  if {[llength $registers] != 34} {
    puts stderr "$corner: expected 34 $stage registers, found [llength $registers]"
    exit 1
  }
}

# CELLS
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  if {![[$instance getMaster] isFiller]} {
    incr cells
  }
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 > $::env(STA_REPORTS)/sta_${corner}_setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 > $::env(STA_REPORTS)/sta_${corner}_hold.rpt

# The slack comes back in seconds.
puts "$corner setup_slack_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "$corner hold_slack_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts "$corner cells $cells"
puts "$corner slew_violations [sta::max_slew_violation_count]"
puts "$corner capacitance_violations [sta::max_capacitance_violation_count]"
