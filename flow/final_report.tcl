# ------------------------------------------------------------------------------
# final_report.tcl    Worst slack and paths of each corner
# ------------------------------------------------------------------------------

# The stock metrics give the worst slack over both corners only
foreach corner $::env(CORNERS) {
    utl::metric_float "timing__setup__ws__corner:$corner" [worst_slack -corner $corner -max]
    utl::metric_float "timing__hold__ws__corner:$corner"  [worst_slack -corner $corner -min]

    set report [file join $::env(REPORTS_DIR) "6_worst_$corner.rpt"]
    report_checks -corner $corner -path_delay max -group_path_count 5 \
        -fields {slew cap fanout} -digits 3 > $report
    report_checks -corner $corner -path_delay min -group_path_count 5 \
        -fields {slew cap fanout} -digits 3 >> $report
}
