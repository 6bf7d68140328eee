# Logic timing at a crossing

foreach name {LIBERTY NETLIST SDC SPEF TOP} {
  if {![info exists ::env(STA_$name)] || $::env(STA_$name) eq ""} {
    puts "crossing sta failed: STA_$name is not set"
    exit 1
  }
}

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design $::env(STA_TOP)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)

# sign-off derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
# figures in ns from the tool's seconds
puts "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts "setup_tns_ns = [format %.4f [expr {[sta::total_negative_slack_cmd max] * 1e9}]]"
puts "hold_tns_ns = [format %.4f [expr {[sta::total_negative_slack_cmd min] * 1e9}]]"
report_check_types -max_slew -max_capacitance -violators
exit 0
