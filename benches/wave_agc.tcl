# the amplitude-regulation mode: a trim at 27 C with agc high and its check
# at 27 C, then one enable step with agc high at the run's temperature and
# the code held, ending once twelve settled cycles are in
source [file join [file dirname [info script]] .. scripts trim.tcl]

set trim::agc 1
set trim::klu 1
lassign [trim::pick 27] model found
set code [dict get $found code]

set enable 1e-6
set stop 41.5e-6
set window 41e-6
set table [trim::simulate wave_agc_$code [trim::deck "enable step with agc at code $code" [list [list 0 $code]] $stop]]
set figures [trim::step_figures $table $enable $window]

# check at 27 C: a run at 27 C has just made it with its enable step
if {[trim::env SIGNOFF_TEMP] == 27} {
    set f27 [dict get $figures freq_hz]
} else {
    set f27 [trim::frequency_at $code 27]
}
set t [measure::column $table time]
set i [measure::column $table i(vsi)]
# a swing still outside 2 % of its final value at the window's end leaves
# settle_us out, so its row fails as not measured, and the other figures,
# read from the same twelve cycles, still print
if {[catch {measure::settle_band $t $i [dict get $figures freq_hz] $enable $window 0.02 [dict get $figures final_swing]} settle]} {
    puts stderr "wave_agc: no settling time: $settle"
    set settle {}
}

trim::print code $code
trim::print freq27_error_pct [expr {100.0 * ($f27 / $trim::target_hz - 1)}]
foreach name {freq_mhz iq_error_deg i_thd_pct q_thd_pct q_zero_cross_deg t90_us} {
    trim::print $name [dict get $figures $name]
}
if {$settle ne ""} {
    trim::print settle_us [expr {1e6 * $settle}]
}
foreach name {i_amp_ua q_amp_ua idd_ua} {
    trim::print $name [dict get $figures $name]
}
trim::print q_over_i [expr {[dict get $figures q_amp_ua] / [dict get $figures i_amp_ua]}]
