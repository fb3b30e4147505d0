# table of the transistors' comp frequency at every code beside the model
# fitted by the trim at tt: build/linearity/table.txt
# usage: tclsh tools/linearity.tcl ?folder?  (default build/linearity)
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
source [file join $root tools records.tcl]

set folder [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build linearity]}]]

proc stop {message} {
    puts stderr "linearity: $message"
    exit 1
}

# the model from the trim run at tt
set trims [glob -nocomplain -directory [file join $folder trim spec trim] -type d tt*]
if {[llength $trims] != 1} {
    stop "expected one trim run at tt under $folder/trim/spec/trim, found [llength $trims]"
}
set trim_run [lindex $trims 0]
if {[catch {
    set figures [records::read_figures [file join $trim_run command.log]]
    set model [dict create b $trim::b \
        f12_hz [records::figure $figures model_f12_hz "in $trim_run"] \
        alpha [records::figure $figures model_alpha "in $trim_run"]]
    set trim_code [records::figure $figures code "in $trim_run"]
} message]} {
    stop $message
}

# one run a code; a code whose run printed no frequency is listed as failed
set rows {}
set measured {}
set failed {}
for {set code 0} {$code <= 31} {incr code} {
    set run [file join $folder codes spec code_freq tt_code_$code.0]
    if {[catch {records::run_figure $run freq_mhz} f]} {
        lappend failed $code
        lappend rows [list $code {} [expr {[trim::model_frequency $model $code] / 1e6}] $f]
        continue
    }
    lappend measured $code $f
    lappend rows [list $code $f [expr {[trim::model_frequency $model $code] / 1e6}] {}]
}

set lines {}
lappend lines [format "# model from %s: f12 = %.6g Hz, b = %g, alpha = %.6g; trim code %d" \
    [file tail $trim_run] [dict get $model f12_hz] [dict get $model b] [dict get $model alpha] $trim_code]
lappend lines [format "# %4s  %14s  %10s  %8s  %7s" code transistor_mhz model_mhz error_pct step_pct]
set previous {}
set errors {}
set steps {}
foreach row $rows {
    lassign $row code f model_f reason
    if {$f eq ""} {
        lappend lines [format "  %4d  %14s  %10.5f  %8s  %7s  # %s" $code failed $model_f - - [string map {\n { }} $reason]]
        set previous {}
        continue
    }
    set error [expr {100.0 * ($model_f / $f - 1)}]
    lappend errors $error
    set step -
    if {$previous ne ""} {
        set step [format %7.3f [lindex [records::steps_pct [list $previous $f]] 0]]
        lappend steps $step
    }
    lappend lines [format "  %4d  %14.5f  %10.5f  %8.3f  %7s" $code $f $model_f $error $step]
    set previous $f
}

if {[llength $errors] > 0} {
    set error_stats [records::stats $errors]
    lappend lines [format "# model error: worst %.3f %%, from %.3f %% to %.3f %%" \
        [records::worst $errors] [dict get $error_stats min] [dict get $error_stats max]]
}
if {[llength $steps] > 0} {
    set step_stats [records::stats $steps]
    lappend lines [format "# step: mean %.3f %%, sigma %.3f %%, from %.3f %% to %.3f %%, %d falling" \
        [dict get $step_stats mean] [dict get $step_stats sigma] [dict get $step_stats min] \
        [dict get $step_stats max] [records::count_outside $steps 0.0 Inf]]
}
lappend lines "# failed codes: [expr {[llength $failed] ? [join $failed {, }] : {none}}]"

set table [file join $folder table.txt]
set channel [open $table w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
if {[llength $failed] > 0} {
    exit 1
}
