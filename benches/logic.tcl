# trim_sar's self-checking bench around the model and its reset test, in
# Icarus; prints failures and reset_unknowns for the logic rows
set root [file normalize [file join [file dirname [info script]] ..]]
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic_bench]}]
file mkdir $dir
set cases [glob -nocomplain [file join $root tests cases trim_*.txt]]

proc stop {message} {
    puts stderr "logic: $message"
    exit 1
}

foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool not found"
    }
}
if {[llength $cases] == 0} {
    stop "no tests/cases/trim_*.txt"
}

# the tests exit 1 on a failed check, which is a result, not a crash
catch {exec tclsh [file join $root tests logic run.tcl] [file join $dir build] 2>@1} output
set log [open [file join $dir logic.log] w]
puts $log $output
close $log

# every check line is ok or FAIL, and every case has one
set checks [regexp -all -line {^(ok  |FAIL) } $output]
set failed [regexp -all -line {^FAIL } $output]
if {$checks == 0} {
    stop "no check ran, see logic.log"
}
foreach path $cases {
    set name [file rootname [file tail $path]]
    if {[regexp -all -line "^(ok   |FAIL )$name\[: \]" $output] != 1} {
        stop "case $name has no single result line, see logic.log"
    }
}
foreach line [split $output \n] {
    if {[regexp {^FAIL (.*)$} $line -> what]} {
        puts stderr "logic: FAIL $what"
    }
}

if {![regexp -line {^failures = (\d+)$} $output -> failures] || $failures != $failed} {
    stop "failure count missing or unlike the FAIL lines, see logic.log"
}
if {![regexp -line {^reset_unknowns = (\d+)$} $output -> reset_unknowns]} {
    stop "the reset test gave no result, see logic.log"
}
puts "failures = $failures"
puts "reset_unknowns = $reset_unknowns"
