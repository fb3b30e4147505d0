# comp frequency of the whole macro with the code held from enable
source [file join [file dirname [info script]] .. scripts trim.tcl]

set code [trim::env SIGNOFF_CODE]
if {[string is double -strict $code] && $code == round($code)} {
    set code [expr {int(round($code))}]
}
trim::bits $code

# the servo holds for about 10 us after enable, so the window starts at 20 us
set table [trim::simulate code_$code [trim::deck "frequency at code $code" [list [list 0 $code]] 40u]]
set f [trim::comp_frequency $table 20e-6 39.5e-6]
set early [trim::comp_frequency $table 20e-6 29.75e-6]
set late [trim::comp_frequency $table 29.75e-6 39.5e-6]

trim::print code $code
trim::print freq_mhz [expr {$f / 1e6}]
trim::print settle_pct [expr {100.0 * ($late / $early - 1)}]
