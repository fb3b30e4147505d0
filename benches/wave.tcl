# one enable-step transient after a trim at 27 C, code held at the run's
# temperature: quadrature, distortion, start-up and supply current
source [file join [file dirname [info script]] .. scripts trim.tcl]

lassign [trim::pick 27] model found
set code [dict get $found code]
# KLU on the enable step: on run C8's deck at tt it took 79 s against 113 s
# with the default solver, with the same figures to a 10 ns step
# (doc/trim.rst). It is set after the trim, whose decks are then those of
# the trim bench, so each is simulated once in a signoff run.
set trim::klu 1
set table [trim::simulate wave_$code [trim::deck "enable step at code $code" [list [list 0 $code]] 70u]]
set figures [trim::step_figures $table 1e-6 69.5e-6]

trim::print code $code
foreach name {freq_mhz iq_error_deg i_thd_pct q_thd_pct q_zero_cross_deg t90_us i_amp_ua q_amp_ua idd_ua} {
    trim::print $name [dict get $figures $name]
}
