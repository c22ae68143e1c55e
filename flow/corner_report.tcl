# worst paths of each corner on their own, for the flow bench
foreach corner $::env(CORNERS) {
    set path $::env(REPORTS_DIR)/6_timing_$corner.rpt
    report_checks -path_delay max -scenes $corner -digits 3 > $path
    report_checks -path_delay min -scenes $corner -digits 3 >> $path
}
