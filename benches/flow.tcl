# trim_sar through the stock flow, then its violations and worst slack
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_report.tcl]

if {![info exists ::env(NUM_CORES)]} {
    set ::env(NUM_CORES) 2
}
if {[catch {exec sh [file join $root flow run.sh] >@stdout 2>@stderr} message]} {
    puts stderr "flow: the flow failed: $message"
    exit 1
}

set base [file join $root build flow]
set reports [file join $base reports sky130hd trim_sar base]
set logs [file join $base logs sky130hd trim_sar base]
if {[catch {
    set violations [flow_report::route_violations \
        [flow_report::read_file [file join $logs 5_2_route.log]] \
        [flow_report::read_file [file join $reports 5_route_drc.rpt]]]
    set slack [flow_report::worst_slack \
        [flow_report::read_file [file join $reports 6_corner_slack.rpt]] {slow fast}]
} message]} {
    puts stderr "flow: $message"
    exit 1
}

puts "route_violations = $violations"
puts "setup_slack_ns = [dict get $slack setup]"
puts "hold_slack_ns = [dict get $slack hold]"
