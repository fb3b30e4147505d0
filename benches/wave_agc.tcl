# the amplitude-regulation mode: a trim at 27 C with agc high, its check at
# 27 C, then one enable step with agc high at the run's temperature and the
# code held: distortion, quadrature, start-up, settling, amplitudes, current
source [file join [file dirname [info script]] .. scripts trim.tcl]

set trim::agc 1
lassign [trim::pick 27] model found
set code [dict get $found code]
set f27 [trim::frequency_at $code 27]

set enable 1e-6
set stop 41e-6
set table [trim::simulate wave_agc_$code [trim::deck "enable step with agc at code $code" [list [list 0 $code]] $stop]]

set t [measure::column $table time]
set i [measure::column $table i(vsi)]
set q [measure::column $table i(vsq)]
set f [trim::comp_frequency $table [expr {$stop - 10e-6}] $stop]
if {[catch {measure::t90 $t $i $f $enable $stop} result]} {
    trim::fail "start-up: $result"
}
lassign $result t90 final
if {[catch {measure::settle_band $t $i $f $enable $stop 0.02 $final} settle]} {
    trim::fail "settling: $settle"
}

# twelve whole cycles before the end
set start [expr {$stop - 12.0 / $f}]
set fi [measure::fourier $t $i $f $start 12 9]
set fq [measure::fourier $t $q $f $start 12 9]
if {[catch {measure::zero_cross_error_deg $t $i $q $f $start $stop} crossing]} {
    trim::fail "zero crossings: $crossing"
}
set idd [measure::mean $t [measure::column $table i(vdd)] $start $stop]

trim::print code $code
trim::print freq27_error_pct [expr {100.0 * ($f27 / $trim::target_hz - 1)}]
trim::print freq_mhz [expr {$f / 1e6}]
trim::print iq_error_deg [measure::quadrature_error_deg [lindex $fi 0 1] [lindex $fq 0 1]]
trim::print i_thd_pct [measure::thd_pct $fi]
trim::print q_thd_pct [measure::thd_pct $fq]
trim::print q_zero_cross_deg [lindex $crossing 0]
trim::print t90_us [expr {1e6 * $t90}]
trim::print settle_us [expr {1e6 * $settle}]
trim::print i_amp_ua [expr {1e6 * [lindex $fi 0 0]}]
trim::print q_amp_ua [expr {1e6 * [lindex $fq 0 0]}]
trim::print q_over_i [expr {[lindex $fq 0 0] / [lindex $fi 0 0]}]
trim::print idd_ua [expr {-1e6 * $idd}]
