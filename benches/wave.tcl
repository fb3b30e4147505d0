# one enable-step transient after a trim at 27 C, code held at the run's
# temperature: quadrature, distortion, start-up and supply current
source [file join [file dirname [info script]] .. scripts trim.tcl]

lassign [trim::pick 27] model found
set code [dict get $found code]
set table [trim::simulate wave_$code [trim::deck "enable step at code $code" [list [list 0 $code]] 70u]]

set t [measure::column $table time]
set i [measure::column $table i(vsi)]
set q [measure::column $table i(vsq)]
set f [trim::comp_frequency $table 45e-6 69.5e-6]
if {[catch {measure::t90 $t $i $f 1e-6 69.5e-6} result]} {
    trim::fail "start-up: $result"
}
lassign $result t90 amplitude

# twelve whole cycles before the end
set start [expr {69.5e-6 - 12.0 / $f}]
set fi [measure::fourier $t $i $f $start 12 9]
set fq [measure::fourier $t $q $f $start 12 9]
set stop [expr {$start + 12.0 / $f}]
if {[catch {measure::zero_cross_error_deg $t $i $q $f $start $stop} crossing]} {
    trim::fail "zero crossings: $crossing"
}
set idd [measure::mean $t [measure::column $table i(vdd)] $start $stop]

trim::print code $code
trim::print freq_mhz [expr {$f / 1e6}]
trim::print iq_error_deg [measure::quadrature_error_deg [lindex $fi 0 1] [lindex $fq 0 1]]
trim::print i_thd_pct [measure::thd_pct $fi]
trim::print q_thd_pct [measure::thd_pct $fq]
trim::print q_zero_cross_deg [lindex $crossing 0]
trim::print t90_us [expr {1e6 * $t90}]
trim::print i_amp_ua [expr {1e6 * [lindex $fi 0 0]}]
trim::print q_amp_ua [expr {1e6 * [lindex $fq 0 0]}]
trim::print idd_ua [expr {-1e6 * $idd}]
