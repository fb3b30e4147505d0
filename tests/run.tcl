#!/usr/bin/env tclsh
# the project's own tests: measurement code and the trim search
set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0

# name, whether the suite ran cleanly, its passed and failed counts, its text
proc outcome {name clean pass fail text} {
    global passed failed
    incr passed $pass
    incr failed $fail
    if {!$clean} {
        incr failed [expr {$fail == 0}]
        puts "FAIL $name"
        puts $text
    } else {
        puts "ok   $name: $pass passed, $fail failed"
    }
}

# tcltest suites report their own counts; any failure or error fails the file
foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    set status [catch {exec tclsh $file 2>@1} text]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total pass skip fail]} {
        outcome [file tail $file] 0 0 0 "no tcltest summary:\n$text"
        continue
    }
    outcome [file tail $file] [expr {$status == 0 && $fail == 0 && $skip == 0 && $total > 0}] $pass $fail $text
}

set status [catch {exec tclsh [file join $root tests logic run.tcl] 2>@1} text]
if {![regexp -line {^failures = (\d+)$} $text -> count]} {
    outcome logic 0 0 0 "no failure count:\n$text"
} else {
    outcome logic [expr {$status == 0 && $count == 0}] [regexp -all -line {^ok } $text] $count $text
}

puts "$passed passed, $failed failed"
exit [expr {$failed != 0}]
