# Runs after the flow's final report, on the extracted parasitics of the routed design.

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

# SLACK PER CORNER
foreach corner $::env(CORNERS) {
  puts $report [format "setup_%s_ns = %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $report [format "hold_%s_ns = %.4f" $corner [sta::worst_slack -corner $corner -min]]
}

# WITHOUT THE DERATE
# The SDC's derate is lifted for one more pass and put back, so that the report shows what it
# took off the slack.
unset_timing_derate
foreach corner $::env(CORNERS) {
  puts $report [format "setup_%s_no_derate_ns = %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $report [format "hold_%s_no_derate_ns = %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# UNROUTED NETS
# Counted as OpenROAD's design_is_routed finds them: a net that is not special, has two or more
# pins, no wire and no connection by abutment.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] } {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins > 1 && [$net getWire] == "NULL" && ![$net isConnectedByAbutment] } {
    incr unrouted
  }
}
puts $report "unrouted_nets = $unrouted"

close $report
