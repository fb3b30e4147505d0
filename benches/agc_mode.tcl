# mode changes while the loop runs: code 12 with no trim, an enable with agc
# low, agc up at 15 us and down again at 75 us; each change must keep the
# swing of I above 30 % of its new final value and settle within 2 % of it,
# and each window is 60 us so that a settling time up to 50 us is read
source [file join [file dirname [info script]] .. scripts trim.tcl]

set enable 1e-6
set rise 15e-6
set fall 75e-6
set stop 135e-6
set trim::agc [list [list 0 0] [list $rise 1] [list $fall 0]]
set trim::klu 1
set table [trim::simulate agc_mode [trim::deck "agc up and down at code 12" {{0 12}} $stop]]

set t [measure::column $table time]
set i [measure::column $table i(vsi)]
set f [trim::comp_frequency $table [expr {$rise - 8e-6}] $rise]

foreach {name from to} [list rise $rise $fall fall $fall $stop] {
    if {[catch {
        set final [measure::final_swing $t $i $f $to 8]
        set ratio [measure::min_ratio $t $i $f $from $to $final]
        set settle [measure::settle_band $t $i $f $from $to 0.02 $final]
    } message]} {
        trim::fail "agc $name at [expr {1e6 * $from}] us: $message"
    }
    trim::print ${name}_amp_ua [expr {1e6 * $final}]
    trim::print ${name}_min_ratio $ratio
    trim::print ${name}_settle_us [expr {1e6 * $settle}]
}
trim::print amp_before_ua [expr {1e6 * [measure::final_swing $t $i $f $rise 8]}]
