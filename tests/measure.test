package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

# non-uniform time grid, as a simulator writes it
proc grid {stop} {
    set t {}
    set time 0.0
    set k 0
    while {$time <= $stop} {
        lappend t $time
        set time [expr {$time + (1.0 + 0.5 * sin($k * 0.37)) * 2e-9}]
        incr k
    }
    return $t
}

proc wave {t script} {
    set y {}
    foreach time $t {
        lappend y [apply [list {time} $script] $time]
    }
    return $y
}

set pi [expr {acos(-1)}]
set t [grid 20e-6]

test frequency-2mhz {a 2 MHz sine reads 2 MHz} -body {
    set y [wave $t {expr {sin(2 * acos(-1) * 2e6 * $time)}}]
    expr {abs([measure::frequency $t $y 0.0 1e-6 19e-6] / 2e6 - 1) < 1e-4}
} -result 1

test frequency-half {a 1 MHz sine reads 1 MHz, not 2} -body {
    set y [wave $t {expr {sin(2 * acos(-1) * 1e6 * $time)}}]
    format %.4f [expr {[measure::frequency $t $y 0.0 1e-6 19e-6] / 1e6}]
} -result 1.0000

test frequency-square {a 50 % square wave at 1.25 MHz through a 0.9 V threshold} -body {
    set y [wave $t {expr {fmod($time, 0.8e-6) < 0.4e-6 ? 1.8 : 0.0}}]
    format %.3f [expr {[measure::frequency $t $y 0.9 0.5e-6 19e-6] / 1e6}]
} -result 1.250

test frequency-flat {a flat signal has no frequency and fails} -body {
    measure::frequency $t [wave $t {expr {0.3}}] 0.9 0 20e-6
} -returnCodes error -match glob -result {*too few*}

test crossings-edges {rise and fall are told apart} -body {
    set tt {0 1 2 3 4}
    set yy {0 2 0 2 0}
    list [measure::crossings $tt $yy 1.0 rise] [measure::crossings $tt $yy 1.0 fall]
} -result {{0.5 2.5} {1.5 3.5}}

test crossings-bad-edge {an unknown edge name fails} -body {
    measure::crossings {0 1} {0 1} 0.5 both
} -returnCodes error -match glob -result {*rise or fall*}

test fourier-phase {cosine, sine and a shifted cosine give 0, -90 and 30 degrees} -body {
    set f 2e6
    set out {}
    foreach script {
        {expr {2.0 * cos(2 * acos(-1) * 2e6 * $time)}}
        {expr {2.0 * sin(2 * acos(-1) * 2e6 * $time)}}
        {expr {2.0 * cos(2 * acos(-1) * 2e6 * $time + acos(-1) / 6)}}
    } {
        set c [lindex [measure::fourier $t [wave $t $script] $f 0 10 1] 0]
        lappend out [format "%.3f %.2f" {*}$c]
    }
    set out
} -result {{2.000 0.00} {2.000 -90.00} {2.000 30.00}}

test fourier-harmonics {harmonic amplitudes and THD of 1 + 3 % H2 + 4 % H3} -body {
    set y [wave $t {expr {sin(2 * acos(-1) * 2e6 * $time) + 0.03 * sin(4 * acos(-1) * 2e6 * $time) + 0.04 * cos(6 * acos(-1) * 2e6 * $time)}}]
    set c [measure::fourier $t $y 2e6 2e-6 10 5]
    list [format %.4f [lindex $c 1 0]] [format %.4f [lindex $c 2 0]] [format %.2f [measure::thd_pct $c]]
} -result {0.0300 0.0400 5.00}

test fourier-dc {a DC offset does not enter the fundamental} -body {
    set y [wave $t {expr {5.0 + sin(2 * acos(-1) * 2e6 * $time)}}]
    format %.3f [lindex [measure::fourier $t $y 2e6 0 10 1] 0 0]
} -result 1.000

test fourier-outside {a window past the record fails} -body {
    measure::fourier $t [wave $t {expr {sin($time)}}] 2e6 15e-6 20 1
} -returnCodes error -match glob -result {*not inside the record*}

test quadrature-ideal {Q leading I by 90 degrees is no error} -body {
    format %.3f [measure::quadrature_error_deg -90.0 0.0]
} -result 0.000

test quadrature-sign {Q leading by 92 gives +2, by 88 gives -2} -body {
    list [format %.1f [measure::quadrature_error_deg 10.0 102.0]] [format %.1f [measure::quadrature_error_deg 102.0 190.0]]
} -result {2.0 -2.0}

test quadrature-swapped {I and Q swapped read as 180 degrees off} -body {
    format %.1f [measure::quadrature_error_deg 0.0 -90.0]
} -result 180.0

test quadrature-from-waves {a 2 degree lag of I measured from waveforms} -body {
    set i [wave $t {expr {sin(2 * acos(-1) * 2e6 * $time - 2 * acos(-1) / 180)}}]
    set q [wave $t {expr {cos(2 * acos(-1) * 2e6 * $time)}}]
    set pi [lindex [measure::fourier $t $i 2e6 0 10 1] 0 1]
    set pq [lindex [measure::fourier $t $q 2e6 0 10 1] 0 1]
    format %.2f [measure::quadrature_error_deg $pi $pq]
} -result 2.00

# degrees to two places, with no negative zero
proc hundredths {values} {
    lmap value $values {format %.2f [expr {abs($value) < 0.005 ? 0.0 : $value}]}
}

test zero-cross-lead {Q leading I by 93 degrees reads +3 on both edges} -body {
    set i [wave $t {expr {1e-6 * sin(2 * acos(-1) * 2e6 * $time)}}]
    set q [wave $t {expr {0.5e-6 + 1e-6 * cos(2 * acos(-1) * 2e6 * $time + 3 * acos(-1) / 180)}}]
    hundredths [measure::zero_cross_error_deg $t $i $q 2e6 2e-6 8e-6]
} -result {3.00 3.00 3.00}

test zero-cross-lag {Q leading I by 88 degrees reads -2} -body {
    set i [wave $t {expr {sin(2 * acos(-1) * 2e6 * $time)}}]
    set q [wave $t {expr {cos(2 * acos(-1) * 2e6 * $time - 2 * acos(-1) / 180)}}]
    format %.2f [lindex [measure::zero_cross_error_deg $t $i $q 2e6 2e-6 8e-6] 0]
} -result -2.00

test zero-cross-swapped {I and Q swapped read 180 degrees off} -body {
    set i [wave $t {expr {sin(2 * acos(-1) * 2e6 * $time)}}]
    set q [wave $t {expr {cos(2 * acos(-1) * 2e6 * $time)}}]
    format %.1f [expr {abs([lindex [measure::zero_cross_error_deg $t $q $i 2e6 2e-6 8e-6] 0])}]
} -result 180.0

test zero-cross-third {a 5 % third harmonic in Q delays both of its crossings by 2.83 degrees} -body {
    # cos(x) - 0.05*sin(3x) crosses zero 0.04947 rad late at both edges,
    # while its fundamental sits exactly in quadrature
    set i [wave $t {expr {sin(2 * acos(-1) * 2e6 * $time)}}]
    set q [wave $t {expr {cos(2 * acos(-1) * 2e6 * $time) - 0.05 * sin(6 * acos(-1) * 2e6 * $time)}}]
    set fi [lindex [measure::fourier $t $i 2e6 2e-6 12 1] 0 1]
    set fq [lindex [measure::fourier $t $q 2e6 2e-6 12 1] 0 1]
    list [hundredths [measure::quadrature_error_deg $fi $fq]] [hundredths [measure::zero_cross_error_deg $t $i $q 2e6 2e-6 8e-6]]
} -result {0.00 {-2.83 -2.83 -2.83}}

test zero-cross-edges {a second harmonic moves the rising and falling crossings apart} -body {
    # cos(x) + 0.05*cos(2x) rises 2.85 degrees late and falls 2.85 early
    set i [wave $t {expr {sin(2 * acos(-1) * 2e6 * $time)}}]
    set q [wave $t {expr {cos(2 * acos(-1) * 2e6 * $time) + 0.05 * cos(4 * acos(-1) * 2e6 * $time)}}]
    hundredths [measure::zero_cross_error_deg $t $i $q 2e6 2e-6 8e-6]
} -result {0.00 -2.85 2.85}

test zero-cross-flat {a Q that never crosses its mean fails} -body {
    set i [wave $t {expr {sin(2 * acos(-1) * 2e6 * $time)}}]
    measure::zero_cross_error_deg $t $i [wave $t {expr {0.2}}] 2e6 2e-6 8e-6
} -returnCodes error -match glob -result {*too few*}

test zero-cross-garbled {a garbled sample fails} -body {
    set i [wave $t {expr {sin(2 * acos(-1) * 2e6 * $time)}}]
    set q [lreplace [wave $t {expr {cos(2 * acos(-1) * 2e6 * $time)}}] 2000 2000 nan(x)]
    measure::zero_cross_error_deg $t $i $q 2e6 2e-6 8e-6
} -returnCodes error -match glob -result {*non-numeric*}

test zero-cross-short {a Q list shorter than the time list fails} -body {
    set i [wave $t {expr {sin(2 * acos(-1) * 2e6 * $time)}}]
    set q [lrange [wave $t {expr {cos(2 * acos(-1) * 2e6 * $time)}}] 0 end-10]
    measure::zero_cross_error_deg $t $i $q 2e6 2e-6 8e-6
} -returnCodes error -match glob -result {*differ in length*}

test mean-known {mean of 0.5 + a whole number of sine cycles} -body {
    set y [wave $t {expr {0.5 + sin(2 * acos(-1) * 2e6 * $time)}}]
    format %.3f [measure::mean $t $y 1e-6 11e-6]
} -result 0.500

test mean-empty {a window with no samples fails} -body {
    measure::mean {0 1 2} {1 1 1} 5 6
} -returnCodes error -match glob -result {*too few samples*}

test t90-known {growth with a 1 us time constant from 1 %, enable at 2 us} -body {
    # amplitude a(t) = 1/(1 + 99*exp(-(t-2us)/1us)), 90 % at 2 us + 1 us*ln(891);
    # a swing is read at the end of its period and lags a fast rise, so the
    # reading may be up to 0.8 us late here, never early
    set y [wave $t {expr {$time < 2e-6 ? 0.0 : sin(2 * acos(-1) * 2e6 * $time) / (1 + 99 * exp(-($time - 2e-6) / 1e-6))}}]
    lassign [measure::t90 $t $y 2e6 2e-6 20e-6] t90 final
    list [expr {$t90 - 1e-6 * log(891) >= 0 && $t90 - 1e-6 * log(891) < 0.8e-6}] [format %.2f $final]
} -result {1 1.00}

test t90-rail {a bias rail before the growth does not count as amplitude} -body {
    set y [wave $t {expr {$time < 2e-6 ? 0.0 : ($time < 6e-6 ? 5.0 : sin(2 * acos(-1) * 2e6 * $time) / (1 + 99 * exp(-($time - 6e-6) / 1e-6)))}}]
    lassign [measure::t90 $t $y 2e6 2e-6 20e-6] t90 final
    set late [expr {$t90 - (4e-6 + 1e-6 * log(891))}]
    expr {$late >= 0 && $late < 0.8e-6}
} -result 1

test t90-short {a record too short for the final window fails} -body {
    set y [wave $t {expr {sin(2 * acos(-1) * 2e6 * $time)}}]
    measure::t90 $t $y 2e6 0 20e-6 25
} -returnCodes error -match glob -result {*too short*}

test cycle-swings {a DC step has no swing, a sine of 2 has a swing of 2} -body {
    set y [wave $t {expr {$time < 5e-6 ? 3.0 : 2.0 * sin(2 * acos(-1) * 2e6 * $time)}}]
    set swings [measure::cycle_swings $t $y 2e6 1e-6 9e-6]
    list [format %.3f [lindex $swings 1 1]] [format %.2f [lindex $swings end 1]] [llength $swings]
} -result {0.000 2.00 16}

test edge-delay {a square wave 20 ns after the rising zero of a sine reads 20 ns} -body {
    set i [wave $t {expr {1e-6 * sin(2 * acos(-1) * 2e6 * $time)}}]
    set comp [wave $t {expr {fmod($time - 20e-9 + 1.0, 0.5e-6) < 0.25e-6 ? 1.8 : 0.0}}]
    expr {abs(1e9 * [measure::edge_delay $t $i $comp 0.9 2e6 2e-6 18e-6] - 20.0) < 1.0}
} -result 1

test edge-delay-inverted {a comparator in anti-phase reads half a period more} -body {
    set i [wave $t {expr {1e-6 * sin(2 * acos(-1) * 2e6 * $time)}}]
    set comp [wave $t {expr {fmod($time - 20e-9 + 1.0, 0.5e-6) < 0.25e-6 ? 0.0 : 1.8}}]
    expr {abs(1e9 * [measure::edge_delay $t $i $comp 0.9 2e6 2e-6 18e-6] - 270.0) < 1.0}
} -result 1

test edge-delay-leading {an edge 20 ns ahead of the crossing reads one period less 20 ns} -body {
    set i [wave $t {expr {1e-6 * sin(2 * acos(-1) * 2e6 * $time)}}]
    set comp [wave $t {expr {fmod($time + 20e-9 + 1.0, 0.5e-6) < 0.25e-6 ? 1.8 : 0.0}}]
    expr {abs(1e9 * [measure::edge_delay $t $i $comp 0.9 2e6 2e-6 18e-6] - 480.0) < 1.0}
} -result 1

test edge-delay-silent {a comparator that never toggles fails} -body {
    set i [wave $t {expr {sin(2 * acos(-1) * 2e6 * $time)}}]
    measure::edge_delay $t $i [wave $t {expr {0.0}}] 0.9 2e6 2e-6 18e-6
} -returnCodes error -match glob -result {*too few edges*}

# comp high for half of each period of 1/f from k/f + the k-th of offsets,
# taken in turn
proc square {t f offsets} {
    set period [expr {1.0 / $f}]
    set count [llength $offsets]
    set y {}
    foreach time $t {
        set n [expr {int(floor($time * $f))}]
        set level 0.0
        foreach k [list [expr {$n - 1}] $n [expr {$n + 1}]] {
            set start [expr {$k * $period + [lindex $offsets [expr {$k % $count}]]}]
            if {$time >= $start && $time < $start + $period / 2} {
                set level 1.8
            }
        }
        lappend y $level
    }
    return $y
}

test edge-delay-straddle {edges 8 ns after and 4 ns ahead of the crossing in turn read 2 ns, not half a period} -body {
    set i [wave $t {expr {1e-6 * sin(2 * acos(-1) * 2e6 * $time)}}]
    set comp [square $t 2e6 {8e-9 -4e-9}]
    format %.1f [expr {1e9 * [measure::edge_delay $t $i $comp 0.9 2e6 2e-6 18e-6]}]
} -result 2.0

test edge-delay-short-window {a window of 3.5 periods with an offset on I still reads 20 ns} -body {
    # the mean over the whole window sits 0.09 uA above the offset, which
    # would move every crossing by 7 ns
    set i [wave $t {expr {2e-6 + 1e-6 * sin(2 * acos(-1) * 2e6 * $time)}}]
    set comp [square $t 2e6 {20e-9}]
    expr {abs(1e9 * [measure::edge_delay $t $i $comp 0.9 2e6 3.99e-6 5.74e-6] - 20.0) < 1.5}
} -result 1

test edge-delay-no-period {a window shorter than one period fails} -body {
    set i [wave $t {expr {sin(2 * acos(-1) * 2e6 * $time)}}]
    measure::edge_delay $t $i [square $t 2e6 {20e-9}] 0.9 2e6 2e-6 2.4e-6
} -returnCodes error -match glob -result {*no whole period*}

test settle-levels {20 % and 80 % of a 1 us growth from 1 % at 2 us} -body {
    set y [wave $t {expr {$time < 2e-6 ? 0.0 : sin(2 * acos(-1) * 2e6 * $time) / (1 + 99 * exp(-($time - 2e-6) / 1e-6))}}]
    set t20 [measure::settle_time $t $y 2e6 2e-6 20e-6 0.2 1.0]
    set t80 [measure::settle_time $t $y 2e6 2e-6 20e-6 0.8 1.0]
    # 1 us*ln(99/4) and 1 us*ln(99*4); readings lag by under 0.8 us
    list [expr {$t20 - 1e-6 * log(99 / 4.0) >= 0 && $t20 - 1e-6 * log(99 / 4.0) < 0.8e-6}] [expr {$t80 - 1e-6 * log(396.0) >= 0 && $t80 - 1e-6 * log(396.0) < 0.8e-6}]
} -result {1 1}

# open-loop response of a band-pass loop at 50 points a decade from 1 kHz
# to 100 MHz: gain 1 + eps and phase 0 at f0, +90 below and -90 above
proc loop_response {eps f0 {shift 0.0}} {
    set out {{} {} {}}
    for {set k 0} {$k <= 250} {incr k} {
        set f [expr {1e3 * 10 ** ($k / 50.0)}]
        set x [expr {$f / $f0}]
        lset out 0 end+1 $f
        lset out 1 end+1 [expr {(1 + $eps) * $x / hypot(1 - $x * $x, $x)}]
        lset out 2 end+1 [expr {90.0 - atan2($x, 1 - $x * $x) * 180 / acos(-1) + $shift}]
    }
    return $out
}

test loop-gain-known {a loop with an excess gain of 0.12 at 2 MHz reads 0.120 at 2.000 MHz} -body {
    lassign [measure::loop_excess_gain {*}[loop_response 0.12 2e6]] f0 eps
    list [format %.3f [expr {$f0 / 1e6}]] [format %.3f $eps]
} -result {2.000 0.120}

test loop-gain-order {a larger excess gain reads larger, in either order} -body {
    set out {}
    foreach pair {{0.05 0.2} {0.2 0.05}} {
        lassign $pair first second
        set a [lindex [measure::loop_excess_gain {*}[loop_response $first 2e6]] 1]
        set b [lindex [measure::loop_excess_gain {*}[loop_response $second 2e6]] 1]
        lappend out [expr {($b - $a) * ($second - $first) > 0 && abs($a - $first) < 0.005 && abs($b - $second) < 0.005}]
    }
    set out
} -result {1 1}

test loop-gain-wrong-sense {a loop whose phase never falls through 0 fails} -body {
    measure::loop_excess_gain {*}[loop_response 0.12 2e6 -180.0]
} -returnCodes error -match glob -result {*never falls through 0*}

test loop-gain-garbled {a nan in the gain fails} -body {
    lassign [loop_response 0.12 2e6] f g p
    measure::loop_excess_gain $f [lreplace $g 150 150 nan] $p
} -returnCodes error -match glob -result {*not a number*}

test loop-gain-missing {an empty or short phase list fails} -body {
    lassign [loop_response 0.12 2e6] f g p
    list [catch {measure::loop_excess_gain $f $g {}}] [catch {measure::loop_excess_gain $f $g [lrange $p 0 end-1]} message] $message
} -result {1 1 {measure: frequency, gain and phase lists differ in length or are empty}}

proc write_file {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test table-read {a wrdata table reads by vector name} -body {
    set path [write_file good.txt " time v(comp) i(vi)\n 0 0.1 1e-6\n 1e-9 0.2 2e-6\n 2e-9 0.3 3e-6\n"]
    set table [measure::read_table $path]
    list [measure::column $table v(comp)] [measure::column $table i(vi)]
} -result {{0.1 0.2 0.3} {1e-6 2e-6 3e-6}}

test table-missing {a missing file fails} -body {
    measure::read_table [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*no table*}

test table-garbled {a garbled number fails} -body {
    measure::read_table [write_file bad.txt " time v(a)\n 0 0.1\n 1e-9 nan(x)\n 2e-9 0.3\n"]
} -returnCodes error -match glob -result {*not a number*}

test table-short {a short row fails} -body {
    measure::read_table [write_file short.txt " time v(a)\n 0 0.1\n 1e-9\n 2e-9 0.3\n"]
} -returnCodes error -match glob -result {*fields*}

test table-header {a table without vector names fails} -body {
    measure::read_table [write_file noheader.txt " 0 0.1\n 1e-9 0.2\n 2e-9 0.3\n"]
} -returnCodes error -match glob -result {*header*}

test table-column {asking for an absent vector fails} -body {
    measure::column [measure::read_table [write_file good2.txt " time v(a)\n 0 1\n 1 2\n 2 3\n"]] v(b)
} -returnCodes error -match glob -result {*no vector*}

removeFile good.txt
removeFile bad.txt
removeFile short.txt
removeFile noheader.txt
removeFile good2.txt
cleanupTests
