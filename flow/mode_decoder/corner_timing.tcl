# LOAD ONE CORNER
foreach liberty $::env(CORNER_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(FINAL_ODB)
read_sdc $::env(DECODER_SDC)
read_spef $::env(FINAL_SPEF)

# REPORT
set report $::env(CORNER_REPORT)
set corner $::env(CORNER_NAME)
set rule [string repeat "=" 74]
set underline [string repeat "-" 74]

proc section { title } {
  upvar report report rule rule underline underline corner corner
  set handle [open $report a]
  puts $handle "\n$rule\n$corner $title\n$underline"
  close $handle
}

close [open $report w]
section "report_parasitic_annotation"
report_parasitic_annotation >> $report
section "report_worst_slack -max"
report_worst_slack -max -digits 4 >> $report
section "report_worst_slack -min"
report_worst_slack -min -digits 4 >> $report
section "report_checks -path_delay max"
report_checks -path_delay max -fields {slew cap} -digits 4 >> $report
section "report_checks -path_delay min"
report_checks -path_delay min -fields {slew cap} -digits 4 >> $report
