# SLACK AT EACH LIBRARY CORNER
# The SDC's derate holds here too, and the flow's own corners are the slow and fast libraries.
set report [open $::env(REPORTS_DIR)/decim_final.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "setup_slack $corner [format %.4f [worst_slack -corner $corner -max]]"
  puts $report "hold_slack $corner [format %.4f [worst_slack -corner $corner -min]]"
}

# ANTENNAS AND UNROUTED NETS
puts $report "antenna_nets [check_antennas]"

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts $report "unrouted_nets $unrouted"
close $report
