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
set trim::save "v(xfix.xq.xagc.filt) v(xfix.xq.xagc.rip)"
set table [trim::simulate agc_step [trim::deck "amplitude loop setpoint step" [list {0 12} [list $step_at 8]] $stop]]

set t [measure::column $table time]
set i [measure::column $table i(vsi)]
set f [trim::comp_frequency $table [expr {$stop - 10e-6}] $stop]
if {[catch {measure::step_response $t $i $f $step_at $stop 8 0.2} result]} {
    trim::fail "step response: $result"
}
lassign $result before after overshoot settle

trim::print freq_mhz [expr {$f / 1e6}]
trim::print amp_before_ua [expr {1e6 * $before}]
trim::print amp_after_ua [expr {1e6 * $after}]
trim::print overshoot_pct $overshoot
trim::print settle_us [expr {1e6 * $settle}]
