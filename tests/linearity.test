package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]

# a run folder as make linearity leaves it: the trim at tt and one run a code
proc fake_runs {folder f12 alpha frequencies} {
    file delete -force $folder
    set trim [file join $folder trim spec trim tt_temp_27.0_vdd_1.8]
    file mkdir $trim
    set channel [open [file join $trim command.log] w]
    puts $channel "model_f12_hz = $f12\nmodel_alpha = $alpha\ncode = 12"
    close $channel
    set code 0
    foreach f $frequencies {
        set run [file join $folder codes spec code_freq tt_code_$code.0]
        file mkdir $run
        if {$f ne ""} {
            set channel [open [file join $run command.log] w]
            puts $channel "code = $code\nfreq_mhz = $f"
            close $channel
        }
        incr code
    }
}

proc table_row {folder code} {
    set channel [open [file join $folder table.txt] r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $code} {
            return [lrange $line 0 4]
        }
    }
    return {}
}

set folder [file join [temporaryDirectory] linearity]

test linearity-known {a power law read back: zero error, the step from code 11 to 12 and the sign of an error} -body {
    set frequencies {}
    for {set code 0} {$code <= 31} {incr code} {
        lappend frequencies [format %.6f [expr {2.0 * ((20.0 + $code) / 32.0) ** 0.9}]]
    }
    # code 20 reads 1 % below the model
    lset frequencies 20 [format %.6f [expr {[lindex $frequencies 20] / 1.01}]]
    fake_runs $folder 2.0e6 0.9 $frequencies
    exec tclsh [file join $root tools linearity.tcl] $folder
    list [table_row $folder 12] [lindex [table_row $folder 20] 3]
} -result {{12 2.00000 2.00000 0.000 2.899} 1.000}

test linearity-missing-code {a code with no frequency is listed as failed and the run fails} -body {
    set frequencies {}
    for {set code 0} {$code <= 31} {incr code} {
        lappend frequencies [expr {$code == 7 ? "" : 1.5 + 0.03 * $code}]
    }
    fake_runs $folder 2.0e6 0.9 $frequencies
    set status [catch {exec tclsh [file join $root tools linearity.tcl] $folder} message]
    list $status [lindex [table_row $folder 7] 1] [string match "*failed codes: 7*" $message]
} -result {1 failed 1}

test linearity-no-trim {no trim run stops with a message} -body {
    fake_runs $folder 2.0e6 0.9 {1.5 1.6}
    file delete -force [file join $folder trim]
    exec tclsh [file join $root tools linearity.tcl] $folder
} -returnCodes error -match glob -result {*one trim run at tt*}

test linearity-garbled-trim {a trim log whose alpha is not a number stops} -body {
    fake_runs $folder 2.0e6 garbage {1.5 1.6}
    exec tclsh [file join $root tools linearity.tcl] $folder
} -returnCodes error -match glob -result {*model_alpha*not a number*}

test plots-missing {a plot whose run folder is missing fails and names the path} -body {
    exec tclsh [file join $root tools plots.tcl] -drift [file join [temporaryDirectory] none] drift
} -returnCodes error -match glob -result {*0 runs under*none*}

test plots-garbled-table {a linearity table with a garbled row fails} -body {
    file mkdir $folder
    set channel [open [file join $folder table.txt] w]
    puts $channel "# code\n  0  1.3  1.31  x  -\n  1  1.3  oops  0.1  -"
    close $channel
    exec tclsh [file join $root tools plots.tcl] -linearity $folder freq_code
} -returnCodes error -match glob -result {*is not a row*}

file delete -force $folder
cleanupTests
