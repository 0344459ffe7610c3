# CORNERS
set corners {slow fast}
define_corners {*}$corners
read_liberty -corner slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# BLOCKS UNDER THE TOP LEVEL
read_verilog $::env(CORE_RESULTS)/6_final.v
read_verilog $::env(ON_RESULTS)/6_final.v
read_verilog $::env(TOP_WORK)/sequencer.v
link_design sequencer
read_spef -path core $::env(CORE_RESULTS)/6_final.spef
read_spef -path on $::env(ON_RESULTS)/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# WORST SLACK PER CORNER
set summary $::env(TOP_WORK)/timing.rpt
set paths $::env(TOP_WORK)/timing_paths.rpt
file delete -force $summary $paths
set lines {}
foreach corner $corners {
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack -corner $corner -$min_max]
    lappend lines [format "worst_slack %s %s %.4f" $corner $check $slack]
    report_checks -path_delay $min_max -corner $corner -fields {slew cap} -digits 4 >> $paths
  }
}

# The summary is written whole at the end, so a run that stops early leaves none.
set stream [open $summary.part w]
puts $stream [join $lines "\n"]
close $stream
file rename -force $summary.part $summary
