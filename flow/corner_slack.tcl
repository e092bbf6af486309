# Worst slacks at each corner of CORNERS, on the final extracted parasitics: every path (setup_ws,
# hold_ws, the flow's own figure), register to register (r2r_setup_ws, r2r_hold_ws), and the
# asynchronous SLEEP -> EN path: its delay from the SLEEP pin (its arrival less SLEEP's input
# delay) and its slack against the SDC's max-delay.  A corner with no such path prints "none".
proc worst_path_slack {corner kind args} {
  set paths [find_timing_paths {*}$args -path_delay $kind -corner $corner]
  if {[llength $paths] == 0} { return none }
  return [get_property [lindex $paths 0] slack]
}

set fp [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $fp "corner $corner setup_ws [worst_slack -corner $corner -max]"
  puts $fp "corner $corner hold_ws [worst_slack -corner $corner -min]"
  set regs [list -from [all_registers -clock_pins] -to [all_registers -data_pins]]
  puts $fp "corner $corner r2r_setup_ws [worst_path_slack $corner max {*}$regs]"
  puts $fp "corner $corner r2r_hold_ws [worst_path_slack $corner min {*}$regs]"
  set p [find_timing_paths -from [get_ports SLEEP] -to [get_ports EN] -path_delay max -corner $corner]
  if {[llength $p] == 0} {
    puts $fp "corner $corner sleep_en_delay none"
    puts $fp "corner $corner sleep_en_slack none"
  } else {
    set pts [get_property [lindex $p 0] points]
    set a0 [get_property [lindex $pts 0] arrival]
    set a1 [get_property [lindex $pts end] arrival]
    puts $fp "corner $corner sleep_en_delay [expr {$a1 - $a0}]"
    puts $fp "corner $corner sleep_en_slack [get_property [lindex $p 0] slack]"
  }
}
close $fp
