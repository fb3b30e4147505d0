# supply pushing: a trim at 1.8 V at the run's process and temperature, then
# the code held at the supply limits
source [file join [file dirname [info script]] .. scripts trim.tcl]

set trim::supply 1.8
lassign [trim::pick {}] model found
set code [dict get $found code]

set frequency [dict create]
foreach supply {1.8 1.62 1.98} {
    set trim::supply $supply
    set label [string map {. v} $supply]
    dict set frequency $supply [trim::frequency_at $code {} verify_${code}_$label]
}

trim::print code $code
trim::print freq_1v8_mhz [expr {[dict get $frequency 1.8] / 1e6}]
trim::print freq_1v62_mhz [expr {[dict get $frequency 1.62] / 1e6}]
trim::print freq_1v98_mhz [expr {[dict get $frequency 1.98] / 1e6}]
trim::print pushing_pct [expr {100.0 * ([dict get $frequency 1.98] - [dict get $frequency 1.62]) / [dict get $frequency 1.8]}]
