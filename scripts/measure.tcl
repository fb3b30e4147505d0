# waveform measurements for the qosc benches
# Signals are Tcl lists of equal length: a time list and a value list.
# Every procedure raises an error rather than return a guess.

package require Tcl 8.6
namespace eval measure {}

# whole text of a file; a missing one is an error that names the caller and
# what it looked for
proc measure::read_text {path who what} {
    if {![file exists $path]} {
        error "$who: no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# table written by ngspice's wrdata with wr_singlescale and wr_vecnames:
# one header line of names, then one row of numbers per time point
proc measure::read_table {path} {
    set text [read_text $path measure table]
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "measure: $path has no data rows"
    }
    set names [lindex $lines 0]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "measure: $path has no header of vector names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set count [llength $names]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $count} {
            error "measure: $path line $number has [llength $line] fields, not $count"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "measure: $path line $number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no vector '$name' (have: [dict keys $table])"
    }
    return [dict get $table $name]
}

# times where y crosses level, linearly interpolated; edge is rise or fall
proc measure::crossings {t y level edge {from -Inf} {to Inf}} {
    if {$edge ni {rise fall}} {
        error "measure: edge is rise or fall, not '$edge'"
    }
    if {[llength $t] != [llength $y] || [llength $t] < 2} {
        error "measure: time and value lists differ in length or are empty"
    }
    set found {}
    set previous_t [lindex $t 0]
    set previous_y [lindex $y 0]
    foreach time [lrange $t 1 end] value [lrange $y 1 end] {
        if {$time > $from && $previous_t < $to} {
            set up [expr {$previous_y < $level && $value >= $level}]
            set down [expr {$previous_y > $level && $value <= $level}]
            if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
                set crossing [expr {$previous_t + ($level - $previous_y) * ($time - $previous_t) / ($value - $previous_y)}]
                if {$crossing >= $from && $crossing <= $to} {
                    lappend found $crossing
                }
            }
        }
        set previous_t $time
        set previous_y $value
    }
    return $found
}

# frequency from the rising edges inside the window
proc measure::frequency {t y level from to} {
    set edges [crossings $t $y $level rise $from $to]
    if {[llength $edges] < 3} {
        error "measure: [llength $edges] rising edges through $level between $from and $to, too few for a frequency"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# value at time x, linear between samples
proc measure::sample_at {t y x} {
    set low 0
    set high [expr {[llength $t] - 1}]
    if {$x < [lindex $t 0] || $x > [lindex $t $high]} {
        error "measure: time $x lies outside the record"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $t $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $t $low]
    set t1 [lindex $t $high]
    if {$t1 == $t0} {
        return [lindex $y $low]
    }
    return [expr {[lindex $y $low] + ([lindex $y $high] - [lindex $y $low]) * ($x - $t0) / ($t1 - $t0)}]
}

# uniform resampling of [from, to) at count points
proc measure::resample {t y from to count} {
    set step [expr {($to - $from) / double($count)}]
    set out {}
    set index 0
    set last [expr {[llength $t] - 1}]
    if {$from < [lindex $t 0] || $to > [lindex $t $last]} {
        error "measure: window $from to $to is not inside the record"
    }
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$from + $k * $step}]
        while {$index < $last - 1 && [lindex $t [expr {$index + 1}]] <= $x} {
            incr index
        }
        set t0 [lindex $t $index]
        set t1 [lindex $t [expr {$index + 1}]]
        set y0 [lindex $y $index]
        set y1 [lindex $y [expr {$index + 1}]]
        lappend out [expr {$t1 == $t0 ? $y0 : $y0 + ($y1 - $y0) * ($x - $t0) / ($t1 - $t0)}]
    }
    return $out
}

# Fourier coefficients of harmonics 1..harmonics over exactly cycles periods
# of frequency f from t0; each is {amplitude phase_deg} of a cosine, so
# a*sin(w t) gives phase -90
proc measure::fourier {t y f t0 cycles harmonics {points_per_cycle 256}} {
    if {$cycles < 1 || $f <= 0} {
        error "measure: fourier needs a positive frequency and at least one cycle"
    }
    set count [expr {$cycles * $points_per_cycle}]
    set values [resample $t $y $t0 [expr {$t0 + $cycles / double($f)}] $count]
    set pi [expr {acos(-1)}]
    set result {}
    for {set h 1} {$h <= $harmonics} {incr h} {
        set re 0.0
        set im 0.0
        set k 0
        foreach value $values {
            set angle [expr {2 * $pi * $h * $k / double($points_per_cycle)}]
            set re [expr {$re + $value * cos($angle)}]
            set im [expr {$im - $value * sin($angle)}]
            incr k
        }
        set re [expr {2 * $re / $count}]
        set im [expr {2 * $im / $count}]
        lappend result [list [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180 / $pi}]]
    }
    return $result
}

proc measure::thd_pct {coefficients} {
    set fundamental [lindex $coefficients 0 0]
    if {$fundamental <= 0} {
        error "measure: no fundamental"
    }
    set sum 0.0
    foreach term [lrange $coefficients 1 end] {
        set sum [expr {$sum + [lindex $term 0] ** 2}]
    }
    return [expr {100 * sqrt($sum) / $fundamental}]
}

# phase error of a quadrature pair, Q leading I by 90 degrees when ideal
proc measure::quadrature_error_deg {phase_i phase_q} {
    set error [expr {$phase_q - $phase_i - 90.0}]
    while {$error > 180.0} {
        set error [expr {$error - 360.0}]
    }
    while {$error <= -180.0} {
        set error [expr {$error + 360.0}]
    }
    return $error
}

# trapezoidal mean over the samples inside [from, to]
proc measure::mean {t y from to} {
    set sum 0.0
    set first {}
    set previous_t {}
    foreach time $t value $y {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$previous_t eq {}} {
            set first $time
        } else {
            set sum [expr {$sum + 0.5 * ($value + $previous_value) * ($time - $previous_t)}]
        }
        set previous_t $time
        set previous_value $value
    }
    if {$first eq {} || $previous_t <= $first} {
        error "measure: too few samples between $from and $to"
    }
    return [expr {$sum / ($previous_t - $first)}]
}

# mean swing of y over the last cycles periods before stop
proc measure::final_swing {t y f stop cycles} {
    set swings [cycle_swings $t $y $f [expr {$stop - $cycles / double($f)}] $stop]
    if {[llength $swings] < $cycles} {
        error "measure: too few periods for a final swing"
    }
    set sum 0.0
    foreach swing $swings {
        set sum [expr {$sum + [lindex $swing 1]}]
    }
    return [expr {$sum / [llength $swings]}]
}

# time from enable to the end of the first period from which the swing of y
# stays at level*final or more
proc measure::settle_time {t y f enable stop level final} {
    set reached {}
    foreach swing [cycle_swings $t $y $f $enable $stop] {
        if {[lindex $swing 1] >= $level * $final} {
            if {$reached eq {}} {
                set reached [lindex $swing 0]
            }
        } else {
            set reached {}
        }
    }
    if {$reached eq {}} {
        error "measure: the swing never stays above [expr {round(100 * $level)}] % of its final value"
    }
    return [expr {$reached - $enable}]
}

# time from the enable step until the swing of y stays at 90 % or more of
# its final value (the mean swing of the last final_cycles); returns
# {t90 final_amplitude}. Swings, not peaks about a centre, so a bias that
# rails for a while does not count as amplitude.
proc measure::t90 {t y f enable stop {final_cycles 10}} {
    if {($stop - $enable) * $f < 2 * $final_cycles} {
        error "measure: the record after the enable step is too short for a final amplitude"
    }
    set final [final_swing $t $y $f $stop $final_cycles]
    if {$final <= 0} {
        error "measure: no final amplitude"
    }
    return [list [settle_time $t $y $f $enable $stop 0.9 $final] $final]
}

# mean delay from each rising crossing of reference through its mean to the
# next rising edge of signal through threshold
# The mean is taken over whole periods, because a part period left over in
# a short window moves the crossings by nanoseconds. The delays are averaged
# as phases of 1/f, so readings on both sides of a period end do not average
# to half a period, and the mean is returned in [0, 1/f): an edge that leads
# the crossing by x reads as 1/f - x, the same edge timing for a periodic
# signal.
proc measure::edge_delay {t reference signal threshold f from to} {
    if {$f <= 0} {
        error "measure: an edge delay needs a positive frequency"
    }
    set period [expr {1.0 / $f}]
    set cycles [expr {int(floor(($to - $from) * $f))}]
    if {$cycles < 1} {
        error "measure: the window from $from to $to holds no whole period"
    }
    set centre [window_mean $t $reference $from [expr {$from + $cycles * $period}]]
    set zero [crossings $t $reference $centre rise $from $to]
    set edges [crossings $t $signal $threshold rise $from $to]
    set phases {}
    foreach edge $edges {
        set last {}
        foreach crossing $zero {
            if {$crossing <= $edge} {set last $crossing}
        }
        if {$last ne {}} {
            lappend phases [expr {360.0 * ($edge - $last) * $f}]
        }
    }
    if {[llength $phases] < 3} {
        error "measure: too few edges after reference crossings to read a delay"
    }
    set delay [expr {[circular_mean_deg $phases] / 360.0 * $period}]
    if {$delay < 0} {
        set delay [expr {$delay + $period}]
    }
    return $delay
}

# half the peak-to-peak of y over each period 1/f from start, so a DC shift
# reads as no swing; returns a list of {period_end amplitude}
proc measure::cycle_swings {t y f start stop} {
    set period [expr {1.0 / $f}]
    set out {}
    set index 0
    set last [llength $t]
    set count [expr {int(floor(($stop - $start) * $f + 1e-6))}]
    for {set k 0} {$k < $count} {incr k} {
        set begin [expr {$start + $k * $period}]
        set end [expr {$begin + $period}]
        while {$index < $last && [lindex $t $index] < $begin} {
            incr index
        }
        set high -Inf
        set low Inf
        for {set scan $index} {$scan < $last && [lindex $t $scan] < $end} {incr scan} {
            set value [lindex $y $scan]
            if {$value > $high} {set high $value}
            if {$value < $low} {set low $value}
        }
        if {$high == -Inf} {
            error "measure: no samples in the period ending at $end"
        }
        lappend out [list $end [expr {($high - $low) / 2.0}]]
    }
    return $out
}

# phase error of Q's zero crossings against I's, each through its own mean
# over [from, to]: Q's rising crossings against I's rising ones and falling
# against falling, less 90 degrees, positive when Q leads I by more than 90;
# returns {mean rise fall} in degrees
proc measure::zero_cross_error_deg {t i q f from to} {
    if {$f <= 0} {
        error "measure: zero-crossing phase needs a positive frequency"
    }
    set sums {}
    foreach edge {rise fall} {
        set zero_i [crossings $t $i [window_mean $t $i $from $to] $edge $from $to]
        set zero_q [crossings $t $q [window_mean $t $q $from $to] $edge $from $to]
        set errors {}
        foreach crossing $zero_q {
            foreach reference $zero_i {
                if {$reference >= $crossing} {
                    lappend errors [expr {360.0 * ($reference - $crossing) * $f - 90.0}]
                    break
                }
            }
        }
        if {[llength $errors] < 3} {
            error "measure: [llength $errors] $edge crossings of Q before one of I, too few for a phase"
        }
        lappend sums [circular_mean_deg $errors]
    }
    return [list [circular_mean_deg $sums] {*}$sums]
}

# mean of uniform samples over exactly [from, to), so a window of whole
# periods has no end error
proc measure::window_mean {t y from to {count 4096}} {
    set values [resample $t $y $from $to $count]
    return [expr {[tcl::mathop::+ {*}$values] / double($count)}]
}

# mean direction of angles in degrees, in (-180, 180]; errors near 180
# average to 180, not to 0
proc measure::circular_mean_deg {angles} {
    set x 0.0
    set y 0.0
    set pi [expr {acos(-1)}]
    foreach angle $angles {
        set x [expr {$x + cos($angle * $pi / 180)}]
        set y [expr {$y + sin($angle * $pi / 180)}]
    }
    if {hypot($x, $y) < 1e-9 * [llength $angles]} {
        error "measure: the angles have no mean direction"
    }
    return [quadrature_error_deg 0.0 [expr {atan2($y, $x) * 180 / $pi + 90.0}]]
}

# time from `from` after which every cycle's swing stays within band
# (a fraction) of final; the swing must enter the band at least once
proc measure::settle_band {t y f from stop band final} {
    if {$final <= 0 || $band <= 0} {
        error "measure: settling needs a positive final swing and band"
    }
    set swings [cycle_swings $t $y $f $from $stop]
    if {[llength $swings] < 2} {
        error "measure: too few periods after [expr {$from * 1e6}] us to settle"
    }
    set last_out $from
    set inside 0
    foreach swing $swings {
        lassign $swing end value
        if {abs($value - $final) > $band * $final} {
            set last_out $end
            set inside 0
        } else {
            set inside 1
        }
    }
    if {!$inside} {
        error "measure: the swing ends outside [expr {100.0 * $band}] % of its final value"
    }
    return [expr {$last_out - $from}]
}

# response of the swing to a step at `at`: the swings before it and at
# the end (each the mean of `cycles` periods), the overshoot past the
# final swing in percent of the change, and the settling to within band
# of the change
proc measure::step_response {t y f at stop cycles band} {
    set before [final_swing $t $y $f $at $cycles]
    set after [final_swing $t $y $f $stop $cycles]
    set change [expr {$after - $before}]
    if {abs($change) < 1e-3 * abs($after) || $after <= 0} {
        error "measure: the swing did not move with the step"
    }
    set peak 0.0
    set last_out $at
    foreach swing [cycle_swings $t $y $f $at $stop] {
        lassign $swing end value
        set past [expr {($value - $after) / $change}]
        if {$past > $peak} {
            set peak $past
        }
        if {abs($value - $after) > $band * abs($change)} {
            set last_out $end
        }
    }
    return [list $before $after [expr {100.0 * $peak}] [expr {$last_out - $at}]]
}

# smallest swing over the periods from `from` to `stop`, over final
proc measure::min_ratio {t y f from stop final} {
    if {$final <= 0} {
        error "measure: the ratio needs a positive final swing"
    }
    set least Inf
    foreach swing [cycle_swings $t $y $f $from $stop] {
        set least [expr {min($least, [lindex $swing 1])}]
    }
    if {$least == Inf} {
        error "measure: no periods between [expr {$from * 1e6}] us and [expr {$stop * 1e6}] us"
    }
    return [expr {$least / $final}]
}

# excess gain of an opened oscillator loop from its AC response: at the last
# fall of the phase through 0 degrees, the gain less one; frequency and gain
# are interpolated linearly between the two points either side. Returns
# {f0 eps}.
proc measure::loop_excess_gain {frequency gain phase} {
    set count [llength $frequency]
    if {$count < 2 || [llength $gain] != $count || [llength $phase] != $count} {
        error "measure: frequency, gain and phase lists differ in length or are empty"
    }
    foreach list [list $frequency $gain $phase] {
        foreach value $list {
            if {![string is double -strict $value] || !($value == $value && abs($value) < Inf)} {
                error "measure: '$value' in the loop response is not a number"
            }
        }
    }
    set found {}
    for {set k 1} {$k < $count} {incr k} {
        set before [lindex $phase [expr {$k - 1}]]
        set after [lindex $phase $k]
        if {$before > 0 && $after <= 0} {
            set w [expr {$before / ($before - $after)}]
            set f0 [expr {[lindex $frequency [expr {$k - 1}]] + $w * ([lindex $frequency $k] - [lindex $frequency [expr {$k - 1}]])}]
            set g0 [expr {[lindex $gain [expr {$k - 1}]] + $w * ([lindex $gain $k] - [lindex $gain [expr {$k - 1}]])}]
            set found [list $f0 [expr {$g0 - 1.0}]]
        }
    }
    if {$found eq {}} {
        error "measure: the loop phase never falls through 0 degrees"
    }
    return $found
}
