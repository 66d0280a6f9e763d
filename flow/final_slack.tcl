# After the flow's final report, on the routed design with its extracted
# parasitics: worst setup and hold slack at each corner, for flow/run.sh.
set rpt [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup -max hold -min} {
    puts $rpt [format "%s %s %.4f" $check $corner [sta::worst_slack $side -corner $corner]]
  }
}
close $rpt
