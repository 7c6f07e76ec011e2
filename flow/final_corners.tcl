# Slack at each corner

foreach corner $::env(CORNERS) {
  set path $::env(REPORTS_DIR)/6_final_$corner.rpt
  puts "writing [file tail $path]"

  # worst slack
  set file [open $path w]
  puts $file "corner $corner"
  puts $file "worst setup slack [format %.4f [worst_slack -max -corner $corner]]"
  puts $file "worst hold slack [format %.4f [worst_slack -min -corner $corner]]"
  close $file

  # worst paths
  report_checks -corner $corner -path_delay max -format full_clock_expanded >> $path
  report_checks -corner $corner -path_delay min -format full_clock_expanded >> $path
}
