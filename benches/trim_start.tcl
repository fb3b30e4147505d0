# a trim requested together with the enable, on a model that starts 45 us
# late: the search must still find code 12 (review case: the first window
# used to open before the oscillator ran and kept a wrong MSB)
set root [file normalize [file join [file dirname [info script]] ..]]
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build trim_start]}]
file mkdir $dir
set image [file join $dir harness.vvp]

if {[catch {exec iverilog -g2012 -o $image [file join $root rtl trim_sar.sv] \
        [file join $root model qosc_model.sv] [file join $root model trim_harness.sv] 2>@1} message]} {
    puts stderr "trim_start: iverilog failed: $message"
    exit 1
}

set channel [open [file join $root tests cases trim_late_start.txt]]
set args {}
foreach line [split [read $channel] \n] {
    if {[regexp {^(\w+)\s*=\s*(\S+)$} [string trim $line] -> name value]} {
        if {$name eq "expect_code"} {
            set expected $value
        } elseif {$name ne "expect_range_err"} {
            lappend args +$name=$value
        }
    }
}
close $channel

if {[catch {exec vvp -n $image {*}$args 2>@1} output] || ![regexp -line {^code = (\d+)$} $output -> code]} {
    puts stderr "trim_start: the search failed: $output"
    exit 1
}
puts "late_start_code = $code"
puts "late_start_error = [expr {abs($code - $expected)}]"
