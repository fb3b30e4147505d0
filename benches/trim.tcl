# trimmed frequency and model agreement at the run's own temperature
source [file join [file dirname [info script]] .. scripts trim.tcl]

lassign [trim::pick {}] model found
set code [dict get $found code]
set f [trim::frequency_at $code {}]
set predicted [trim::model_frequency $model $code]

trim::report_model $model $found
trim::print freq_mhz [expr {$f / 1e6}]
trim::print freq_error_pct [expr {100.0 * ($f / $trim::target_hz - 1)}]
trim::print model_error_pct [expr {100.0 * ($predicted / $f - 1)}]
