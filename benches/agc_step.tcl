# step response of the regulated amplitude: code 12 with no trim, agc high
# from the start, iref up by 10 % at 35 us, which raises the setpoint
source [file join [file dirname [info script]] .. scripts trim.tcl]

set step_at 35e-6
set stop 75e-6
set trim::agc 1
set trim::extra [list ".param iref_step=0.1 iref_at=$step_at"]
set trim::save "v(xfix.xq.xagc.filt) v(xfix.xq.vcm) v(xfix.xq.xagc.preset) @m.xfix.xq.xagc.xpa.msky130_fd_pr__nfet_01v8_lvt\[id\]"
set table [trim::simulate agc_step [trim::deck "amplitude loop step at code 12" {{0 12}} $stop]]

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
