source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# WORST SLACK PER CORNER
set summary $::env(REPORTS_DIR)/7_timing.rpt
set paths $::env(REPORTS_DIR)/7_timing_paths.rpt
file delete -force $summary $paths
set lines {}
foreach corner $::env(CORNERS) {
  foreach {check min_max path_delay} {setup -max max hold -min min} {
    set slack [sta::worst_slack -corner $corner $min_max]
    lappend lines [format "worst_slack %s %s %.4f" $corner $check $slack]
    report_checks -path_delay $path_delay -scenes $corner -fields {slew cap} -digits 4 >> $paths
  }
}

# The summary is written whole at the end, so a session that stops early leaves none.
set stream [open $summary.part w]
puts $stream [join $lines "\n"]
close $stream
file rename -force $summary.part $summary
