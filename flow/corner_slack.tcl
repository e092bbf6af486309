# Worst setup and hold slack at each corner of CORNERS, on the final extracted parasitics
set fp [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $fp "corner $corner setup_ws [worst_slack -corner $corner -max]"
  puts $fp "corner $corner hold_ws [worst_slack -corner $corner -min]"
}
close $fp
