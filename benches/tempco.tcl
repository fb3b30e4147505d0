# drift from 27 C with the code trimmed at 27 C held
source [file join [file dirname [info script]] .. scripts trim.tcl]

lassign [trim::pick 27] model found
set code [dict get $found code]
set f27 [trim::frequency_at $code 27]
set f [trim::frequency_at $code {}]

trim::print code $code
trim::print freq27_mhz [expr {$f27 / 1e6}]
trim::print freq_mhz [expr {$f / 1e6}]
trim::print freq_drift_pct [expr {100.0 * ($f / $f27 - 1)}]
