# step response of the regulated amplitude: agc high from the start at code
# 12 with no trim, then at 35 us iref up by 8/7 and the code down to 8 at
# once, which keeps IB (20 + code units of iref/32) and the frequency where
# they were and raises the setpoint alone by 14.3 %
source [file join [file dirname [info script]] .. scripts trim.tcl]

set step_at 35e-6
set stop 75e-6
set trim::agc 1
set trim::klu 1
set trim::extra [list ".param iref_step=[expr {8.0 / 7 - 1}] iref_at=$step_at"]
set table [trim::simulate agc_step [trim::deck "amplitude loop setpoint step" [list {0 12} [list $step_at 8]] $stop]]
set t [measure::column $table time]
set i [measure::column $table i(vsi)]

# The envelope is read in 1 us windows, each holding at least 1.8 periods
# over the corners, rather than in periods from comp, so that an
# oscillation that has stopped still gives its amplitude.
set window 1e6
if {[catch {
    set before [measure::final_swing $t $i $window $step_at 8]
    set after [measure::final_swing $t $i $window $stop 8]
} message]} {
    trim::fail "amplitude: $message"
}
trim::print amp_before_ua [expr {1e6 * $before}]
trim::print amp_after_ua [expr {1e6 * $after}]

# a response that cannot be read leaves its two figures out, so their rows
# fail as not measured
if {[catch {measure::step_response $t $i $window $step_at $stop 8 0.2} result]} {
    puts stderr "agc_step: no step response: $result"
} else {
    lassign $result before after overshoot settle
    trim::print overshoot_pct $overshoot
    trim::print settle_us [expr {1e6 * $settle}]
}
