package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow_report.tcl]

proc input {folder name} {
    flow_report::read_file [file join $::here $folder $name]
}

test slack-run {the slack report of the flow run reads the slow setup and fast hold} -body {
    flow_report::worst_slack [input fixtures flow_corner_slack.rpt] {slow fast}
} -result {setup 4.3919 hold 0.1546}

test slack-swapped {setup worst at fast and hold worst at slow, fast listed first, underated lines ignored} -body {
    flow_report::worst_slack [input cases flow_slack_swapped.rpt] {slow fast}
} -result {setup 1.2500 hold 0.0400}

test slack-negative {a negative slack keeps its sign} -body {
    dict get [flow_report::worst_slack [input cases flow_slack_negative.rpt] {slow fast}] setup
} -result -0.5200

test slack-one-corner {a report without the fast corner fails} -body {
    flow_report::worst_slack [input cases flow_slack_one_corner.rpt] {slow fast}
} -returnCodes error -match glob -result {*no derated setup slack at corner fast*}

test slack-garbled {a line without its number fails} -body {
    flow_report::worst_slack [input cases flow_slack_garbled.rpt] {slow fast}
} -returnCodes error -match glob -result {*line 3 not understood*}

test slack-unknown-corner {a corner that the flow was not given fails} -body {
    flow_report::worst_slack [input fixtures flow_corner_slack.rpt] {slow typical}
} -returnCodes error -match glob -result {*unknown corner fast*}

test slack-empty {an empty report fails} -body {
    flow_report::worst_slack "" {slow fast}
} -returnCodes error -match glob -result {*no derated setup slack at corner slow*}

test slack-missing {a missing report fails} -body {
    input cases flow_slack_absent.rpt
} -returnCodes error -match glob -result {*no report at*}

test route-run {the route log of the flow run ends at 0 violations, with an empty DRC report} -body {
    flow_report::route_violations [input fixtures flow_route.log] ""
} -result 0

test route-last {the last iteration's count is taken, not the first} -body {
    flow_report::route_violations [input cases flow_route_two.log] [input cases flow_drc_two.rpt]
} -result 2

test route-disagree {a DRC report with entries against a clean log fails} -body {
    flow_report::route_violations [input fixtures flow_route.log] [input cases flow_drc_two.rpt]
} -returnCodes error -match glob -result {*counts 0 violations and the DRC report 2*}

test route-cut {a route log cut off before its first count fails} -body {
    flow_report::route_violations [input cases flow_route_cut.log] ""
} -returnCodes error -match glob -result {*no violation count*}

test route-garbled-drc {a DRC report with text but no entries fails} -body {
    flow_report::route_violations [input cases flow_route_two.log] "bbox = ( 1, 2 ) - ( 3, 4 )\n"
} -returnCodes error -match glob -result {*no violation entries*}

cleanupTests
