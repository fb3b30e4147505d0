package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

# uniform 2 ns grid and a 2 MHz carrier under an envelope given in us
proc carrier {stop envelope} {
    set t {}
    set y {}
    for {set k 0} {$k * 2e-9 <= $stop} {incr k} {
        set time [expr {$k * 2e-9}]
        set x [expr {$time * 1e6}]
        lappend t $time
        lappend y [expr {[apply [list {x} $envelope] $x] * sin(2 * acos(-1) * 2e6 * $time)}]
    }
    return [list $t $y]
}

test settle-band-decay {an excess decaying with 2 us from 2 us is within 2 % after 2 us*ln(50)} -body {
    lassign [carrier 30e-6 {expr {$x < 2 ? 2.0 : 1.0 + exp(-($x - 2) / 2.0)}}] t y
    set settle [measure::settle_band $t $y 2e6 2e-6 30e-6 0.02 1.0]
    # a swing spans one period, so the reading may sit up to one period off
    expr {abs($settle - 2e-6 * log(50)) <= 0.5e-6}
} -result 1

test settle-band-growth {a shortfall recovering with 2 us settles alike from below} -body {
    lassign [carrier 30e-6 {expr {$x < 2 ? 0.0 : 1.0 - exp(-($x - 2) / 2.0)}}] t y
    set settle [measure::settle_band $t $y 2e6 2e-6 30e-6 0.02 1.0]
    expr {abs($settle - 2e-6 * log(50)) <= 0.5e-6}
} -result 1

test settle-band-wide {a band of 10 % settles sooner than one of 2 %} -body {
    lassign [carrier 30e-6 {expr {$x < 2 ? 2.0 : 1.0 + exp(-($x - 2) / 2.0)}}] t y
    set settle [measure::settle_band $t $y 2e6 2e-6 30e-6 0.1 1.0]
    expr {abs($settle - 2e-6 * log(10)) <= 0.5e-6}
} -result 1

test settle-band-outside {a swing that ends away from the final value fails} -body {
    lassign [carrier 20e-6 {expr {1.5}}] t y
    measure::settle_band $t $y 2e6 2e-6 20e-6 0.02 1.0
} -returnCodes error -match glob -result {*ends outside*}

test settle-band-zero {a zero final swing fails} -body {
    lassign [carrier 20e-6 {expr {1.0}}] t y
    measure::settle_band $t $y 2e6 2e-6 20e-6 0.02 0.0
} -returnCodes error -match glob -result {*positive final*}

# second-order step of the envelope at 10 us: decay 2 us, ringing period
# 8 us. The first peak, where tan(pi x/4) = -2/pi, is 16.4 % of the step;
# the deviation stays under 20 % of the step from x = 1.5 us on.
proc ringing {from to} {
    set step [expr {$to - $from}]
    return [carrier 50e-6 [format {expr {$x < 10 ? %s : %s - %s * exp(-($x - 10) / 2.0) * cos(2 * acos(-1) * ($x - 10) / 8.0)}} $from $to $step]]
}

set peak [expr {100 * exp(-(4 - 4 / acos(-1) * atan(2 / acos(-1))) / 2) * -cos(acos(-1) - atan(2 / acos(-1)))}]

test step-up {a step from 1 to 1.1 with 16.4 % of overshoot} -body {
    lassign [ringing 1.0 1.1] t y
    lassign [measure::step_response $t $y 2e6 10e-6 50e-6 8 0.2] before after overshoot settle
    list [format %.3f $before] [format %.3f $after] [expr {abs($overshoot - $::peak) < 1.0}] [expr {$settle > 1.0e-6 && $settle < 2.0e-6}]
} -result {1.000 1.100 1 1}

test step-down {the same step downwards reads the same overshoot} -body {
    lassign [ringing 1.1 1.0] t y
    lassign [measure::step_response $t $y 2e6 10e-6 50e-6 8 0.2] before after overshoot settle
    list [format %.3f $before] [format %.3f $after] [expr {abs($overshoot - $::peak) < 1.0}]
} -result {1.100 1.000 1}

test step-none {a swing that does not move fails} -body {
    lassign [carrier 50e-6 {expr {1.0}}] t y
    measure::step_response $t $y 2e6 10e-6 50e-6 8 0.2
} -returnCodes error -match glob -result {*did not move*}

test min-ratio-dip {a dip to 0.3 of the final swing, wherever it falls} -body {
    lassign [carrier 30e-6 {expr {$x > 8 && $x < 10 ? 0.3 : 1.0}}] t y
    set early [measure::min_ratio $t $y 2e6 2e-6 30e-6 1.0]
    lassign [carrier 30e-6 {expr {$x > 20 && $x < 22 ? 0.3 : 1.0}}] t y
    set late [measure::min_ratio $t $y 2e6 2e-6 30e-6 1.0]
    list [format %.2f $early] [format %.2f $late]
} -result {0.30 0.30}

test min-ratio-final {the ratio is to the final swing given, not to the largest} -body {
    lassign [carrier 30e-6 {expr {$x < 10 ? 2.0 : 1.0}}] t y
    format %.2f [measure::min_ratio $t $y 2e6 2e-6 30e-6 2.0]
} -result 0.50

test min-ratio-empty {a window with no whole period fails} -body {
    lassign [carrier 30e-6 {expr {1.0}}] t y
    measure::min_ratio $t $y 2e6 2e-6 2.2e-6 1.0
} -returnCodes error -match glob -result {*no periods*}

cleanupTests
