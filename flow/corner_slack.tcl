# Worst setup and hold slack of the routed block at each corner
# The flow's metrics give only the worst over both corners. This reads the same
# database, SDC and extracted parasitics and writes each corner's figures to
# THEMBS_SLACK_JSON.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose

set entries {}
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -max -corner $corner]
  set hold [sta::worst_slack -min -corner $corner]
  puts "corner $corner setup $setup hold $hold"
  lappend entries [format {{"name": "%s", "setup_ns": %.6g, "hold_ns": %.6g}} $corner $setup $hold]
}

set out [open $::env(THEMBS_SLACK_JSON) w]
puts $out "{\"corners\": \[[join $entries {, }]\]}"
close $out
