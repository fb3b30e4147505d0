# datasheet plots from signoff run folders, drawn with gnuplot into doc/plots
# usage: tclsh tools/plots.tcl ?-runs DIR? ?-wave DIR? ?-loop DIR?
#            ?-linearity DIR? ?-drift DIR? ?plot ...?
# plots: waveforms startup loop_gain freq_code drift (default all of them)
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools records.tcl]
set out [file join $root doc plots]
set work [file join $root build plots]

set folders [dict create runs [file join $root build signoff qosc] wave {} loop {} \
    linearity [file join $root build linearity] drift [file join $root build signoff drift]]
set all {waveforms startup loop_gain freq_code drift}
set chosen {}
for {set k 0} {$k < $argc} {incr k} {
    set word [lindex $argv $k]
    if {[string index $word 0] eq "-"} {
        set key [string range $word 1 end]
        if {![dict exists $folders $key] || $k + 1 >= $argc} {
            puts stderr "plots: unknown option '$word' or no folder after it"
            exit 2
        }
        incr k
        dict set folders $key [file normalize [lindex $argv $k]]
    } elseif {$word in $all} {
        lappend chosen $word
    } else {
        puts stderr "plots: no plot '$word' (have: $all)"
        exit 2
    }
}
if {$chosen eq ""} {
    set chosen $all
}
foreach key {wave loop} {
    if {[dict get $folders $key] eq ""} {
        dict set folders $key [dict get $folders runs]
    }
}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc need {path how} {
    if {![file exists $path]} {
        fail "$path is missing; $how"
    }
    return $path
}

proc write_data {name rows} {
    global work
    file mkdir $work
    set path [file join $work $name]
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
    return $path
}

# the enable-step record of the trimmed wave run at tt
proc wave_record {} {
    global folders
    set dir [file join [dict get $folders wave] spec wave tt]
    set records [lsort [glob -nocomplain -directory $dir wave_*.txt]]
    if {[llength $records] != 1} {
        fail "expected one wave_CODE.txt under $dir, found [llength $records]; run signoff sim signoff/qosc.toml wave --corner tt --samples 0"
    }
    set path [lindex $records 0]
    set channel [open $path r]
    gets $channel header
    set last {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] ne ""} {
            set last $line
        }
    }
    close $channel
    if {[lrange $header 0 4] ne {time v(comp) i(vsi) i(vsq) i(vdd)} || ![string is double -strict [lindex $last 0]]} {
        fail "$path is not a wave record of time, v(comp), i(vsi), i(vsq) and i(vdd)"
    }
    regexp {wave_(\d+)\.txt$} $path -> code
    return [list $path [lindex $last 0] $code]
}

proc plot_waveforms {} {
    lassign [wave_record] path stop code
    set to [expr {$stop * 1e6}]
    return [string map [list @WAVE@ $path @FROM@ [expr {$to - 5.0}] @TO@ $to @CODE@ $code] {
set output '@OUT@/waveforms_tt.png'
set multiplot layout 2,1 title "I, Q and comp at tt, code @CODE@ after a trim at 27 C"
set xlabel "time (us)"
set ylabel "current (uA)"
set xrange [@FROM@:@TO@]
plot '@WAVE@' skip 1 u ($1*1e6):($3*1e6) w l t 'iout\_i', '' skip 1 u ($1*1e6):($4*1e6) w l t 'iout\_q'
set ylabel "comp (V)"
plot '@WAVE@' skip 1 u ($1*1e6):2 w l t 'comp'
unset multiplot
}]
}

proc plot_startup {} {
    lassign [wave_record] path stop code
    return [string map [list @WAVE@ $path @CODE@ $code] {
set output '@OUT@/startup_tt.png'
set title "I after the enable step at 1 us, tt, code @CODE@"
set xlabel "time (us)"
set ylabel "current (uA)"
set xrange [0:30]
plot '@WAVE@' skip 1 u ($1*1e6):($3*1e6) w l t 'iout\_i'
}]
}

proc plot_loop_gain {} {
    global folders
    set path [need [file join [dict get $folders loop] spec loop_ac tt loop_ac.txt] \
        "run signoff sim signoff/qosc.toml loop_ac --corner tt --samples 0"]
    set channel [open $path r]
    set rows 0
    while {[gets $channel line] >= 0} {
        if {[llength $line] >= 3 && [string is double -strict [lindex $line 0]] && [string is double -strict [lindex $line 2]]} {
            incr rows
        }
    }
    close $channel
    if {$rows < 10} {
        fail "$path has $rows rows of frequency, gain and phase"
    }
    return [string map [list @LOOP@ $path] {
set output '@OUT@/loop_gain_tt.png'
set multiplot layout 2,1 title "open-loop gain of the oscillator loop at tt, code 12"
set logscale x
set xrange [1e3:1e8]
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
plot '@LOOP@' u 1:2 w l t 'gain'
set ylabel "phase (deg)"
plot '@LOOP@' u 1:3 w l t 'phase'
unset multiplot
unset logscale x
}]
}

# the table of make linearity: code, transistor MHz, model MHz, error %
proc plot_freq_code {} {
    global folders
    set path [need [file join [dict get $folders linearity] table.txt] "run make linearity"]
    set channel [open $path r]
    set rows {}
    set model {}
    while {[gets $channel line] >= 0} {
        if {[string index [string trim $line] 0] eq "#" || [string trim $line] eq ""} {
            continue
        }
        set fields [lrange $line 0 3]
        lassign $fields code f model_f error
        if {![string is integer -strict $code] || ![string is double -strict $model_f]} {
            fail "$path: '$line' is not a row of code, transistor MHz, model MHz and error"
        }
        lappend model "$code $model_f"
        if {[string is double -strict $f]} {
            lappend rows "$code $f $error"
        }
    }
    close $channel
    if {[llength $model] != 32 || [llength $rows] < 2} {
        fail "$path has [llength $model] codes and [llength $rows] measured ones, not 32"
    }
    set measured [write_data freq_code_measured.dat $rows]
    set fitted [write_data freq_code_model.dat $model]
    return [string map [list @MEASURED@ $measured @MODEL@ $fitted] {
set output '@OUT@/freq_code_tt.png'
set multiplot layout 2,1 title "frequency against code at tt, transistors (comp) and the model of the trim"
set xlabel "fcode"
set xrange [-0.5:31.5]
set ylabel "frequency (MHz)"
plot '@MEASURED@' u 1:2 w p pt 7 ps 0.8 t 'transistors', '@MODEL@' u 1:2 w l t 'model'
set ylabel "model error (%)"
unset key
plot '@MEASURED@' u 1:3 w lp pt 7 ps 0.6
unset multiplot
}]
}

# the temperature sweep at code 12: freq_mhz of each run against its .temp
proc plot_drift {} {
    global folders
    set dir [file join [dict get $folders drift] spec code_freq]
    set runs [glob -nocomplain -directory $dir -type d tt_*]
    if {[llength $runs] < 3} {
        fail "[llength $runs] runs under $dir, at least 3 are needed; run signoff sim tools/records.toml code_freq --corner tt --at code=12 --at temp=-40,-20,0,27,50,80,105 --samples 0 -j 2 --out build/signoff/drift"
    }
    set points {}
    foreach run $runs {
        set header [need [file join $run header.spice] "the run $run is incomplete"]
        set channel [open $header r]
        set text [read $channel]
        close $channel
        if {![regexp -line {^\.temp\s+(\S+)} $text -> temp] || ![string is double -strict $temp]} {
            fail "$header gives no .temp"
        }
        if {[catch {records::run_figure $run freq_mhz} f]} {
            fail $f
        }
        lappend points [list $temp $f]
    }
    set points [lsort -real -index 0 $points]
    set reference [lsearch -inline -real -index 0 $points 27.0]
    if {$reference eq ""} {
        fail "no run at 27 C under $dir"
    }
    set rows {}
    foreach point $points {
        lassign $point temp f
        lappend rows "$temp $f [expr {100.0 * ($f / [lindex $reference 1] - 1)}]"
    }
    set data [write_data drift_tt.dat $rows]
    return [string map [list @DATA@ $data] {
set output '@OUT@/drift_tt.png'
set title "frequency drift from 27 C at tt, code 12 held"
set xlabel "temperature (C)"
set ylabel "drift (%)"
set xrange [-45:110]
unset key
plot '@DATA@' u 1:3 w lp pt 7 ps 0.8
}]
}

set script "set terminal pngcairo size 720,420 font \",9\"\nset grid\nset key outside right\n"
foreach plot $chosen {
    append script [string map [list @OUT@ $out] [plot_$plot]] "\nreset\nset grid\nset key outside right\n"
}
file mkdir $out
if {[catch {exec gnuplot << $script 2>@1} message]} {
    fail "gnuplot failed: $message"
}
puts "plots written to $out: $chosen"
