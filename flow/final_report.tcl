# worst slack at each corner, with the derate and without it
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach derate {derated underated} {
    if {$derate eq "underated"} {
        unset_timing_derate
    }
    foreach corner $::env(CORNERS) {
        foreach {check side} {setup -max hold -min} {
            puts $report [format "%s %s %s %.4f" $derate $corner $check [sta::worst_slack -scene $corner $side]]
        }
    }
}
close $report
