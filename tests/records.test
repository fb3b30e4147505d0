package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tools records.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

makeFile "model_f12_hz = 2.01e+06\nrow freq, met: 3 %\nmodel_alpha = 0.71\n" good.log
makeFile "model_f12_hz = 2.01e+06\nmodel_alpha = nan(ind)\n" garbled.log

test figures-read {numbers are read by name and other lines are skipped} -body {
    set figures [records::read_figures [file join [temporaryDirectory] good.log]]
    list [dict get $figures model_f12_hz] [dict get $figures model_alpha] [dict size $figures]
} -result {2.01e+06 0.71 2}

test figures-missing-file {a missing run log fails} -body {
    records::read_figures [file join [temporaryDirectory] none.log]
} -returnCodes error -match glob -result {*no run log*}

test figures-garbled {a value that is not a number fails} -body {
    records::read_figures [file join [temporaryDirectory] garbled.log]
} -returnCodes error -match glob -result {*model_alpha*not a number*}

test figures-missing-name {a figure that the run did not print fails} -body {
    records::figure [records::read_figures [file join [temporaryDirectory] good.log]] freq_mhz
} -returnCodes error -match glob -result {*no figure freq_mhz*}

test stats-known {mean, sample sigma and ends of 1 to 4} -body {
    set s [records::stats {4 1 3 2}]
    list [dict get $s count] [dict get $s mean] [format %.6f [dict get $s sigma]] [dict get $s min] [dict get $s max]
} -result {4 2.5 1.290994 1 4}

test stats-ends-order {least and greatest do not depend on the order} -body {
    set a [records::stats {-2.5 7.0}]
    set b [records::stats {7.0 -2.5}]
    list [dict get $a min] [dict get $a max] [dict get $b min] [dict get $b max]
} -result {-2.5 7.0 -2.5 7.0}

test stats-empty {no values fails} -body {
    records::stats {}
} -returnCodes error -match glob -result {*no values*}

test stats-garbled {a word among the values fails} -body {
    records::stats {1.0 x 2.0}
} -returnCodes error -match glob -result {*not a number*}

test worst-both-orders {the largest magnitude keeps its sign in either order} -body {
    list [records::worst {-3.0 2.0}] [records::worst {2.0 -3.0}] [records::worst {3.0 -2.0}] [records::worst {-2.0 3.0}]
} -result {-3.0 -3.0 3.0 3.0}

test outside-count {values beyond either bound are counted} -body {
    records::count_outside {-3.5 -3.0 0.0 2.9 3.1} -3.0 3.0
} -result 2

test steps-sign {a rise is positive and a fall negative} -body {
    lmap step [records::steps_pct {2.0 2.1 2.0}] {format %.4f $step}
} -result {5.0000 -4.7619}

test steps-zero {a step from zero fails} -body {
    records::steps_pct {0.0 1.0}
} -returnCodes error -match glob -result {*from zero*}

test power-law-known {code 12 gives f12 and code 20 the power of 40/32} -body {
    list [records::power_law 2e6 20 0.7 12] [format %.1f [records::power_law 2e6 20 0.7 20]] \
        [format %.1f [records::power_law 2e6 20 0.7 4]]
} -result {2000000.0 2338121.1 1635207.5}

test power-law-bad {a zero exponent fails} -body {
    records::power_law 2e6 20 0 12
} -returnCodes error -match glob -result {*above 0*}

test correlation-signs {a straight rise gives 1 and a straight fall -1} -body {
    list [format %.6f [records::correlation {1 2 3 4} {3 5 7 9}]] [format %.6f [records::correlation {1 2 3 4} {9 7 5 3}]]
} -result {1.000000 -1.000000}

test correlation-constant {a constant list fails} -body {
    records::correlation {1 2 3} {5 5 5}
} -returnCodes error -match glob -result {*constant*}

test normal-moments {20,000 seeded deviates have mean 0 and sigma 1} -body {
    records::seed 7
    set values {}
    for {set k 0} {$k < 20000} {incr k} {
        lappend values [records::normal]
    }
    set s [records::stats $values]
    list [near [dict get $s mean] 0.0 0.03] [near [dict get $s sigma] 1.0 0.03]
} -result {1 1}

test normal-seeded {the same seed gives the same draws} -body {
    records::seed 11
    set first [list [records::normal] [records::normal]]
    records::seed 11
    expr {$first eq [list [records::normal] [records::normal]]}
} -result 1

test corners-ends {three sigma reaches each corner on its own side} -body {
    list [records::between_corners -3 1.9 2.0 2.3] [records::between_corners 3 1.9 2.0 2.3] \
        [records::between_corners 0 1.9 2.0 2.3] [format %.3f [records::between_corners 1.5 1.9 2.0 2.3]] \
        [format %.3f [records::between_corners -1.5 1.9 2.0 2.3]]
} -result {1.9 2.3 2.0 2.150 1.950}

test nearest-code-cases {the trim cases' codes, fast and slow} -body {
    list [records::nearest_code 2.0e6 20 0.7 2e6] [records::nearest_code 2.4e6 20 0.7 2e6] \
        [records::nearest_code 1.6e6 20 0.7 2e6] [records::nearest_code 3.0e6 20 0.7 2e6] \
        [records::nearest_code 1.3e6 20 0.7 2e6]
} -result {12 5 24 0 31}

removeFile good.log
removeFile garbled.log
cleanupTests
