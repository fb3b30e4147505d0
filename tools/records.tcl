# figures from signoff run folders and the statistics of the record runs
package require Tcl 8.6
source [file join [file dirname [info script]] .. scripts measure.tcl]
namespace eval records {}

# "name = number" lines that a command bench printed into its command.log
proc records::read_figures {path} {
    set text [measure::read_text $path records "run log"]
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "records: $path gives $name as '$value', not a number"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc records::figure {figures name {where {}}} {
    if {![dict exists $figures $name]} {
        error "records: no figure $name $where"
    }
    return [dict get $figures $name]
}

proc records::run_figure {folder name} {
    return [figure [read_figures [file join $folder command.log]] $name "in $folder"]
}

proc records::check_numbers {values} {
    if {[llength $values] == 0} {
        error "records: no values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "records: '$value' is not a number"
        }
    }
}

# mean, sample sigma (n - 1), least and greatest
proc records::stats {values} {
    check_numbers $values
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ 0.0 {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($sum / ($count - 1)) : 0.0}]
    return [dict create count $count mean $mean sigma $sigma \
        min [tcl::mathfunc::min {*}$values] max [tcl::mathfunc::max {*}$values]]
}

# correlation coefficient of two lists of equal length
proc records::correlation {xs ys} {
    check_numbers $xs
    check_numbers $ys
    if {[llength $xs] != [llength $ys] || [llength $xs] < 3} {
        error "records: a correlation needs two lists of the same length, three values or more"
    }
    set mx [dict get [stats $xs] mean]
    set my [dict get [stats $ys] mean]
    set sxy 0.0
    set sxx 0.0
    set syy 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set syy [expr {$syy + ($y - $my) ** 2}]
    }
    if {$sxx == 0 || $syy == 0} {
        error "records: a constant list has no correlation"
    }
    return [expr {$sxy / sqrt($sxx * $syy)}]
}

proc records::count_outside {values low high} {
    check_numbers $values
    set count 0
    foreach value $values {
        if {$value < $low || $value > $high} {
            incr count
        }
    }
    return $count
}

# the value of largest magnitude, with its sign
proc records::worst {values} {
    check_numbers $values
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# percent change from each value to the next
proc records::steps_pct {values} {
    check_numbers $values
    set out {}
    foreach previous [lrange $values 0 end-1] value [lrange $values 1 end] {
        if {$previous == 0} {
            error "records: a step from zero has no percentage"
        }
        lappend out [expr {100.0 * ($value / $previous - 1)}]
    }
    return $out
}

# the model's power law f12*((b + code)/(b + 12))^alpha
proc records::power_law {f12 b alpha code} {
    if {$f12 <= 0 || $b <= 0 || $alpha <= 0} {
        error "records: the power law needs f12, b and alpha above 0"
    }
    return [expr {$f12 * (($b + $code) / ($b + 12.0)) ** $alpha}]
}

# seeded normal deviates (Box-Muller on Tcl's own generator)
proc records::seed {value} {
    expr {srand($value)}
    return
}

proc records::normal {} {
    set u [expr {rand()}]
    while {$u == 0.0} {
        set u [expr {rand()}]
    }
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * rand())}]
}

# a point between the typical value and a corner: z = -3 reaches low, z = 3
# reaches high, so the corners stand at three sigma
proc records::between_corners {z low typical high} {
    if {$z < 0} {
        return [expr {$typical + (-$z / 3.0) * ($low - $typical)}]
    }
    return [expr {$typical + ($z / 3.0) * ($high - $typical)}]
}

# the code whose power-law frequency is nearest to target, the lower on a tie
proc records::nearest_code {f12 b alpha target} {
    set best 0
    set distance Inf
    for {set code 0} {$code <= 31} {incr code} {
        set gap [expr {abs([power_law $f12 $b $alpha $code] - $target)}]
        if {$gap < $distance} {
            set best $code
            set distance $gap
        }
    }
    return $best
}
