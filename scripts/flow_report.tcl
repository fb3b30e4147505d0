# figures from the OpenROAD flow's reports on trim_sar
# Every procedure raises an error rather than return a guess.

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]
namespace eval flow_report {}

proc flow_report::read_file {path} {
    return [measure::read_text $path flow_report report]
}

# the per-corner slack report that flow/final_report.tcl writes, one line
# "DERATE CORNER CHECK SLACK" for each; gives {setup NS hold NS}, the worst
# derated slack over the corners listed
proc flow_report::worst_slack {text corners} {
    set found [dict create]
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        if {![regexp {^(derated|underated) (\S+) (setup|hold) (-?\d+(?:\.\d+)?)$} [string trim $line] -> derate corner check slack]} {
            error "flow_report: slack line $number not understood: '$line'"
        }
        if {$corner ni $corners} {
            error "flow_report: slack line $number names an unknown corner $corner"
        }
        if {[dict exists $found $derate $corner $check]} {
            error "flow_report: slack line $number repeats $derate $corner $check"
        }
        dict set found $derate $corner $check $slack
    }

    set worst [dict create]
    foreach check {setup hold} {
        set values {}
        foreach corner $corners {
            if {![dict exists $found derated $corner $check]} {
                error "flow_report: no derated $check slack at corner $corner"
            }
            lappend values [dict get $found derated $corner $check]
        }
        dict set worst $check [tcl::mathfunc::min {*}$values]
    }
    return $worst
}

# violations after detailed routing: the last count in the route log, which
# must agree with the entries of the router's DRC report
proc flow_report::route_violations {log drc} {
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $log]
    if {![llength $counts]} {
        error "flow_report: the route log gives no violation count"
    }
    set count [lindex $counts end]
    set entries [regexp -all -line {^\s*violation type:} $drc]
    if {[string trim $drc] ne "" && !$entries} {
        error "flow_report: the DRC report has text but no violation entries"
    }
    if {$entries != $count} {
        error "flow_report: the route log counts $count violations and the DRC report $entries"
    }
    return $count
}
