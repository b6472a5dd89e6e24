# Worst setup and hold slack of each corner, on the routed layout's extracted parasitics

set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set out [open $report w]
foreach corner $::env(CORNERS) {
  puts $out [format "%s setup %.4f" $corner [worst_slack -corner $corner -max]]
  puts $out [format "%s hold %.4f" $corner [worst_slack -corner $corner -min]]
}
close $out
