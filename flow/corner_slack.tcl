# Runs at the end of the flow's final report, with the routed design and its
# extracted parasitics loaded. The flow's own report gives the setup slack
# over all corners only, so each corner is written here on its own line.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $report [format "%s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $report
