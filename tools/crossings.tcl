# each block's shortest bench once at every crossing, two runs at a time,
# and one table of the figures: build/crossings/table.txt
# usage: tclsh tools/crossings.tcl ?crossing ...?  (default: all of them)
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

fconfigure stdout -buffering line
set config tools/crossings.toml
set out [file join build crossings]
set parallel 6
set benches {cccii_dc cccii_gain vcm_loop vcm_start comp_start comp_offset loop_ac osc code_ends}

# name, corner, temperature, supply
set crossings {
    {ss_1v98_cold ss_cold -40 1.98}
    {ss_1v62_hot ss_cold 105 1.62}
    {ff_1v62_hot ff_hot 105 1.62}
    {ff_1v98_cold ff_hot -40 1.98}
    {sf_1v62_cold sf_cold -40 1.62}
    {fs_1v62_cold fs_cold -40 1.62}
    {ss_rc_low ss_rc_low -40 1.62}
    {ff_rc_high ff_rc_high 105 1.98}
}

set chosen $crossings
if {$argc > 0} {
    set chosen {}
    foreach name $argv {
        set index [lsearch -index 0 $crossings $name]
        if {$index < 0} {
            puts stderr "crossings: no crossing '$name' (have: [lmap c $crossings {lindex $c 0}])"
            exit 2
        }
        lappend chosen [lindex $crossings $index]
    }
}

file mkdir [file join $out logs]
set queue {}
foreach crossing $chosen {
    foreach bench $benches {
        lappend queue [list $crossing $bench]
    }
}

# start the next queued run, reading its output as it comes
proc start {} {
    global queue running out config
    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]
    lassign $job crossing bench
    lassign $crossing name corner temp vdd
    set command [list signoff sim $config $bench --corner $corner --at temp=$temp --at vdd=$vdd \
        --samples 0 -j 1 --out [file join $out runs $name $bench]]
    puts "start $name $bench"
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    dict set running $channel [list $name $bench {}]
    fileevent $channel readable [list finish $channel]
}

# signoff sim exits non-zero when a row misses, so a run counts as failed
# only when it printed no figures
proc finish {channel} {
    global running results failed done out
    lassign [dict get $running $channel] name bench text
    append text [read $channel]
    if {![eof $channel]} {
        dict set running $channel [list $name $bench $text]
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    dict unset running $channel
    set log [file join $out logs ${name}_$bench.txt]
    set file [open $log w]
    puts -nonewline $file $text
    close $file
    set figures [figures [file join $out runs $name $bench] $bench]
    if {[dict size $figures] == 0} {
        puts "FAIL $name $bench: no figures, see $log"
        incr failed
    } else {
        puts "done $name $bench"
    }
    dict set results $name $bench $figures
    set done 1
}

# "name = value" lines of the run's ngspice log; a name printed more than
# once shows as its least and greatest value
proc figures {run bench} {
    set figures [dict create]
    foreach log [glob -nocomplain [file join $run spec $bench * run.log]] {
        set file [open $log r]
        foreach line [split [read $file] \n] {
            if {[regexp {^([a-z_]\w*)\s*=\s*(\S+)} $line -> key value] && [string is double -strict $value]} {
                dict lappend figures $key $value
            }
        }
        close $file
    }
    dict for {key values} $figures {
        set values [lmap value [lsort -real -unique $values] {format %.5g $value}]
        dict set figures $key [expr {[llength $values] == 1 ? [lindex $values 0] : "[lindex $values 0]..[lindex $values end]"}]
    }
    return $figures
}

set running [dict create]
set results [dict create]
set failed 0
while {[llength $queue] > 0 || [dict size $running] > 0} {
    while {[llength $queue] > 0 && [dict size $running] < $parallel} {
        start
    }
    vwait done
}

# table: one row per bench figure, one column per crossing
set names [lmap crossing $chosen {lindex $crossing 0}]
set rows {}
foreach bench $benches {
    set keys {}
    foreach name $names {
        if {[dict exists $results $name $bench]} {
            foreach key [dict keys [dict get $results $name $bench]] {
                if {$key ni $keys} {
                    lappend keys $key
                }
            }
        }
    }
    foreach key $keys {
        set row [list $bench.$key]
        foreach name $names {
            if {[dict exists $results $name $bench $key]} {
                lappend row [dict get $results $name $bench $key]
            } else {
                lappend row -
            }
        }
        lappend rows $row
    }
}
set header [list figure {*}$names]
set widths {}
for {set column 0} {$column < [llength $header]} {incr column} {
    set width 0
    foreach row [list $header {*}$rows] {
        set width [expr {max($width, [string length [lindex $row $column]])}]
    }
    lappend widths $width
}
set file [open [file join $out table.txt] w]
puts $file "schematic figures, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, config $config"
puts $file "crossings: [join [lmap crossing $chosen {format {%s = %s at %s C, %s V} {*}$crossing}] {; }]"
puts $file ""
foreach row [list $header {*}$rows] {
    set cells {}
    foreach cell $row width $widths {
        lappend cells [format %-*s $width $cell]
    }
    puts $file [string trimright [join $cells "  "]]
}
close $file
puts "table in [file join $out table.txt]; $failed runs without figures"
exit [expr {$failed != 0}]
