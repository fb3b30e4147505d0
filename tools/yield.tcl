# trim_sar against the model on many parts whose f12 and alpha spread as the
# corner and mismatch runs of the characterisation give; writes
# build/yield/parts.txt and build/yield/table.txt
# usage: tclsh tools/yield.tcl ?parts? ?seed?  (default 1000 parts, seed 1)
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
source [file join $root tools records.tcl]
cd $root

set parts [expr {$argc > 0 ? [lindex $argv 0] : 1000}]
set seed [expr {$argc > 1 ? [lindex $argv 1] : 1}]
set out [file join build yield]
set corner_runs [file join $out corners spec characterise]
set mismatch_runs [file join $out mismatch spec characterise]
set workers 3
set target $trim::target_hz
set b $trim::b

proc stop {message} {
    puts stderr "yield: $message"
    exit 1
}

if {![string is integer -strict $parts] || $parts < 1 || ![string is integer -strict $seed]} {
    stop "usage: tclsh tools/yield.tcl ?parts? ?seed?"
}

# corners and the other model parameters from the typical run
if {[catch {
    foreach corner {tt ss_cold ff_hot} {
        set figures [records::read_figures [file join $corner_runs $corner command.log]]
        foreach name {model_f12_hz model_alpha} {
            dict set corner_value $corner $name [records::figure $figures $name "at $corner in $corner_runs"]
        }
        if {$corner eq "tt"} {
            set fixed [dict create b $b]
            foreach name {tdelay_ns eps amp tstart_us} {
                dict set fixed $name [records::figure $figures model_$name "at tt in $corner_runs"]
            }
            dict set fixed a0 [expr {0.2 * [dict get $fixed amp]}]
        }
    }
} message]} {
    stop $message
}

# mismatch about tt: relative sigma of f12, sigma of alpha and their correlation
set samples [lsort -dictionary [glob -nocomplain -directory $mismatch_runs -type d tt_sample_*]]
if {[llength $samples] < 5} {
    stop "[llength $samples] mismatch samples under $mismatch_runs, at least 5 are needed"
}
set f12s {}
set alphas {}
if {[catch {
    foreach sample $samples {
        set figures [records::read_figures [file join $sample command.log]]
        lappend f12s [records::figure $figures model_f12_hz "in $sample"]
        lappend alphas [records::figure $figures model_alpha "in $sample"]
    }
    set f12_stats [records::stats $f12s]
    set alpha_stats [records::stats $alphas]
    set rho [records::correlation $f12s $alphas]
} message]} {
    stop $message
}
set f12_sigma [expr {[dict get $f12_stats sigma] / [dict get $f12_stats mean]}]
set alpha_sigma [dict get $alpha_stats sigma]

# draw the parts: one process position moves f12 and alpha together between
# the corners, then mismatch with the sampled correlation
records::seed $seed
set drawn {}
for {set part 0} {$part < $parts} {incr part} {
    set z [records::normal]
    set m1 [records::normal]
    set m2 [records::normal]
    set f12 [records::between_corners $z [dict get $corner_value ss_cold model_f12_hz] \
        [dict get $corner_value tt model_f12_hz] [dict get $corner_value ff_hot model_f12_hz]]
    set alpha [records::between_corners $z [dict get $corner_value ss_cold model_alpha] \
        [dict get $corner_value tt model_alpha] [dict get $corner_value ff_hot model_alpha]]
    set f12 [expr {$f12 * (1.0 + $f12_sigma * $m1)}]
    set alpha [expr {$alpha + $alpha_sigma * ($rho * $m1 + sqrt(1.0 - $rho ** 2) * $m2)}]
    lappend drawn [list $part $z $f12 $alpha]
}

file mkdir $out
set image [file join $out harness.vvp]
if {[catch {exec iverilog -g2012 -o $image rtl/trim_sar.sv model/qosc_model.sv model/trim_harness.sv 2>@1} message]} {
    stop "iverilog failed: $message"
}

# one vvp a part, a few at a time
set queue $drawn
set running [dict create]
set results [dict create]
proc start {} {
    global queue running image fixed
    lassign [lindex $queue 0] part z f12 alpha
    set queue [lrange $queue 1 end]
    set args [list +f12_hz=[format %.6g $f12] +alpha=[format %.6g $alpha] +top_code=31]
    foreach name {b tdelay_ns eps amp a0 tstart_us} {
        lappend args +$name=[format %.6g [dict get $fixed $name]]
    }
    set channel [open |[list vvp -n $image {*}$args 2>@1] r]
    fconfigure $channel -blocking 0
    dict set running $channel [list $part {}]
    fileevent $channel readable [list finish $channel]
}

proc finish {channel} {
    global running results queue done
    lassign [dict get $running $channel] part text
    append text [read $channel]
    if {![eof $channel]} {
        dict set running $channel [list $part $text]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    dict unset running $channel
    set result [dict create]
    foreach name {code range_err count} {
        if {[regexp -line "^$name = (\\d+)\$" $text -> value]} {
            dict set result $name $value
        }
    }
    if {$status || [dict size $result] != 3} {
        dict set result failed [string map {\n { }} [string trim $text]]
    }
    dict set results $part $result
    if {[llength $queue] > 0} {
        start
    } elseif {[dict size $running] == 0} {
        set done 1
    }
}

set clock_start [clock milliseconds]
for {set k 0} {$k < $workers && [llength $queue] > 0} {incr k} {
    start
}
vwait done
set seconds [expr {([clock milliseconds] - $clock_start) / 1000.0}]

# per-part rows and the distribution of the trimmed error
set lines [list [format "# %5s  %7s  %12s  %8s  %4s  %5s  %9s  %7s  %4s" part z f12_hz alpha code count error_pct range nearest]]
set errors {}
set codes [dict create]
set range_errors 0
set failed 0
set off_nearest 0
foreach item $drawn {
    lassign $item part z f12 alpha
    set result [dict get $results $part]
    if {[dict exists $result failed]} {
        incr failed
        lappend lines [format "  %5d  %7.3f  %12.6g  %8.5f  failed: %s" $part $z $f12 $alpha [dict get $result failed]]
        continue
    }
    set code [dict get $result code]
    set error [expr {100.0 * ([records::power_law $f12 $b $alpha $code] / $target - 1)}]
    set nearest [records::nearest_code $f12 $b $alpha $target]
    lappend errors $error
    dict incr codes $code
    incr range_errors [dict get $result range_err]
    if {$code != $nearest} {
        incr off_nearest
    }
    lappend lines [format "  %5d  %7.3f  %12.6g  %8.5f  %4d  %5d  %9.3f  %7d  %4d" $part $z $f12 $alpha \
        $code [dict get $result count] $error [dict get $result range_err] $nearest]
}
set channel [open [file join $out parts.txt] w]
puts $channel [join $lines \n]
close $channel

set summary {}
lappend summary [format "parts %d, seed %d, %d vvp runs at a time, %.0f s" $parts $seed $workers $seconds]
lappend summary [format "corners (model_f12_hz, model_alpha): tt %.6g Hz %.5f, ss_cold %.6g Hz %.5f, ff_hot %.6g Hz %.5f" \
    [dict get $corner_value tt model_f12_hz] [dict get $corner_value tt model_alpha] \
    [dict get $corner_value ss_cold model_f12_hz] [dict get $corner_value ss_cold model_alpha] \
    [dict get $corner_value ff_hot model_f12_hz] [dict get $corner_value ff_hot model_alpha]]
lappend summary [format "mismatch at tt over %d samples: f12 sigma %.3f %%, alpha sigma %.4f, correlation %.3f" \
    [llength $samples] [expr {100 * $f12_sigma}] $alpha_sigma $rho]
if {[llength $errors] > 0} {
    set stats [records::stats $errors]
    lappend summary [format "trimmed error (model at the chosen code against 2 MHz, %%): mean %.3f, sigma %.3f, min %.3f, max %.3f, %d outside +-3 %%" \
        [dict get $stats mean] [dict get $stats sigma] [dict get $stats min] [dict get $stats max] \
        [records::count_outside $errors -3.0 3.0]]
}
lappend summary "range errors $range_errors, parts off the nearest code $off_nearest, failed runs $failed"
set histogram {}
foreach code [lsort -integer [dict keys $codes]] {
    lappend histogram "$code: [dict get $codes $code]"
}
lappend summary "codes chosen (code: parts): [join $histogram {, }]"

set channel [open [file join $out table.txt] w]
puts $channel [join $summary \n]
close $channel
puts [join $summary \n]
exit [expr {$failed > 0}]
