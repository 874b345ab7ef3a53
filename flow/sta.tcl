# Worst slack of the routed block at each corner, with the project's constraints and derates.
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# The flow extracts one typical set of parasitics, which both corners take.
read_spef $::env(RESULTS_DIR)/6_final.spef

# Max paths include recovery and min paths removal, from rst_n.
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack] 0]
    if { $path == "" } {
      error "no $delay path at $corner"
    }
    puts "slack $corner $check [get_property $path slack]"
    report_checks -path_delay $delay -corner $corner -format full_clock_expanded
  }
}

report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                      + [sta::max_fanout_violation_count]}]
puts "electrical $electrical"
puts "sta finished"
