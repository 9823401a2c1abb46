# Each corner's worst slack and paths, the clocks and the derates, from the final report's timing
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
set corner_file [open $corner_report w]
puts $corner_file "time unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
foreach clock [all_clocks] {
  puts $corner_file "clock [get_full_name $clock] period [sta::format_time [$clock period] 4]"
}
foreach corner $::env(CORNERS) {
  puts $corner_file "corner $corner setup worst slack [format %.4f [worst_slack -max -corner $corner]]"
  puts $corner_file "corner $corner hold worst slack [format %.4f [worst_slack -min -corner $corner]]"
}
close $corner_file

# paths per corner
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -corner $corner -format full_clock_expanded >> $corner_report
  report_checks -path_delay min -corner $corner -format full_clock_expanded >> $corner_report
}

# final constraints with derates
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_corners.sdc
