# the trimmed macro at typical in each mode: one trim with its check at the
# code, then one enable step at that code; a line goes to stderr as each
# simulation starts and ends
source [file join [file dirname [info script]] .. scripts trim.tcl]

# each record runs 0.5 us past its window, as wave's does
foreach {mode agc stop window} {ccode 0 70e-6 69.5e-6 agc 1 41.5e-6 41e-6} {
    set trim::agc $agc
    set trim::klu $agc
    lassign [trim::pick {}] model found
    set code [dict get $found code]
    set f [trim::frequency_at $code {} verify_${mode}_$code]
    set table [trim::simulate step_${mode}_$code [trim::deck "enable step at code $code, agc $agc" [list [list 0 $code]] $stop]]
    set figures [trim::step_figures $table 1e-6 $window]

    trim::print ${mode}_code $code
    trim::print ${mode}_freq_error_pct [expr {100.0 * ($f / $trim::target_hz - 1)}]
    trim::print ${mode}_model_error_pct [expr {100.0 * ([trim::model_frequency $model $code] / $f - 1)}]
    foreach name {iq_error_deg i_thd_pct q_thd_pct t90_us i_amp_ua q_amp_ua idd_ua} {
        trim::print ${mode}_$name [dict get $figures $name]
    }
}
