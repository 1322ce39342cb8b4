# Worst slack at each corner and the count of unrouted nets, for flow/trim_flow.py
set report $::env(REPORTS_DIR)/6_trim_signoff.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach side {max min} {
    set file [open $report a]
    puts $file "corner $corner $side"
    close $file
    report_checks -path_delay $side -scenes $corner -format slack_only -digits 4 >> $report
    report_checks -path_delay $side -scenes $corner -format end -digits 4 >> $report
  }
}

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
set file [open $report a]
puts $file "unrouted nets $unrouted"
close $file
