# tables of the datasheet from one signoff run of signoff/qosc.toml, and
# from the signoff sim runs of the noise and off_current benches, which no
# row uses, so that signoff run leaves them out
# usage: tclsh tools/datasheet_tables.tcl RUN_LABEL RUN_DIR NOISE_LABEL NOISE_DIR OFF_LABEL OFF_DIR
#   e.g. S5 build/signoff/qosc N1 build/signoff/n1 O1 build/signoff/o1
# Writes doc/tables/*.rst, which say that they are generated and from which
# runs; rerun after each run whose figures the datasheet quotes.
package require Tcl 8.6
package require json

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
if {$argc != 6} {
    puts stderr "usage: tclsh tools/datasheet_tables.tcl RUN_LABEL RUN_DIR NOISE_LABEL NOISE_DIR OFF_LABEL OFF_DIR"
    exit 1
}
lassign $argv label runs noise_label noise_runs off_label off_runs
set runs [file normalize $runs]
# run label and folder of each bench of the extras table
set bench_run [dict create wave [list $label $runs] \
    noise [list $noise_label [file normalize $noise_runs]] \
    off_current [list $off_label [file normalize $off_runs]]]
set out [file join $root doc tables]
file mkdir $out

proc fail {message} {
    puts stderr "datasheet_tables: $message"
    exit 1
}

proc slurp {path} {
    if {![file exists $path]} {
        fail "$path is missing; run signoff first"
    }
    return [measure::read_text $path datasheet_tables file]
}

# rows of a configuration: name, figure, about and stretch, in file order
proc spec_rows {path} {
    set rows {}
    set current {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict size $current] > 0} {
                lappend rows $current
            }
            set current [expr {$line eq {[[spec]]} ? [dict create stretch 0] : {}}]
            continue
        }
        if {[dict size $current] == 0} {
            continue
        }
        if {[regexp {^(name|figure|about)\s*=\s*"(.*)"$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^stretch\s*=\s*true$} $line]} {
            dict set current stretch 1
        }
    }
    if {[dict size $current] > 0} {
        lappend rows $current
    }
    return $rows
}

# where the figure comes from, by bench
proc source_of {figure} {
    set bench [lindex [split $figure .] 0]
    switch -- $bench {
        cccii_dc - cccii_gain - comp_offset - comp_start - vcm_start {
            return "block schematic"
        }
        osc - loop_ac - vcm_loop - tempco - wave - code_ends - tuning -
        wave_agc - agc_step - agc_mode - code_ends_agc {
            return "macro, extracted core"
        }
        trim {
            if {$figure eq "trim.model_error_pct"} {
                return "model against macro"
            }
            return "macro, extracted core"
        }
        logic - trim_start {
            return "model, logic simulation"
        }
        flow {
            return "routed logic (OpenROAD)"
        }
    }
    fail "no source known for bench $bench"
}

proc number {value} {
    if {![string is double -strict $value]} {
        fail "'$value' is not a number"
    }
    set magnitude [expr {abs($value)}]
    if {$value == round($value) && $magnitude < 1e6} {
        return [format %.0f $value]
    } elseif {$magnitude >= 100} {
        return [format %.0f $value]
    } elseif {$magnitude >= 10} {
        return [format %.1f $value]
    } elseif {$magnitude >= 0.1} {
        return [format %.2f $value]
    }
    return [format %.3f $value]
}

# one csv line with quoted fields
proc csv_fields {line} {
    set fields {}
    while {$line ne ""} {
        if {[regexp {^"([^"]*)"(,|$)(.*)$} $line -> field -> rest]} {
        } elseif {[regexp {^([^,]*)(,|$)(.*)$} $line -> field -> rest]} {
        } else {
            fail "unparsed csv line '$line'"
        }
        lappend fields $field
        set line $rest
    }
    return $fields
}

# values by row and corner, in the order printed
set values [dict create]
set lines [split [string trim [slurp [file join $runs spec values.csv]]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "values.csv has an unknown header: [lindex $lines 0]"
}
foreach line [lrange $lines 1 end] {
    lassign [csv_fields $line] row where value unit
    set corner [lindex [split $where " ,"] 0]
    set tag [string trim [string range $where [string length $corner] end] " ,"]
    dict lappend values $row [list $corner $tag $value $unit]
}

# limits and verdicts from the report
set report [json::json2dict [slurp [file join $runs report.json]]]
set items [dict create]
foreach item [dict get $report checks spec items] {
    dict set items [dict get $item name] $item
}
set notes [dict get $report checks spec notes]

# rows of the pending list, which a failing row must be on
set pending [dict create]
foreach line [split [slurp [file join $root signoff pending]] \n] {
    if {[regexp {^qosc:spec:(\S+)} $line -> name]} {
        dict set pending $name 1
    }
}

set rows [concat [spec_rows [file join $root signoff qosc.limits.toml]] [spec_rows [file join $root signoff qosc.toml]]]
set table {}
foreach row $rows {
    set name [dict get $row name]
    if {[dict exists $items $name]} {
        set item [dict get $items $name]
        set text [dict get $item text]
        set status [dict get $item status]
    } elseif {[dict get $row stretch] && [set note [lsearch -inline -glob $notes "stretch row $name,*"]] ne ""} {
        set text $note
        set status [expr {[string match "*, met*" $note] ? "stretch, met" : "stretch, missed"}]
    } else {
        fail "the report has no item for row $name"
    }
    set limit ""
    regexp {\((at (?:least|most)[^)]*)\)} $text -> limit
    if {$status eq "fail" && [dict exists $pending $name]} {
        set status "not met, pending"
    }
    set cells [dict create tt "" ss_cold "" ff_hot ""]
    set unit ""
    set at {}
    if {[dict exists $values $name]} {
        foreach entry [dict get $values $name] {
            lassign $entry corner tag value unit
            if {$corner eq [lindex [dict get $values $name] 0 0] && ![string match *3sigma* $tag] && $tag ne ""} {
                lappend at $tag
            }
            if {![dict exists $cells $corner]} {
                fail "row $name has a value at an unknown corner $corner"
            }
            set shown [number $value]
            set old [dict get $cells $corner]
            if {$old eq ""} {
                dict set cells $corner $shown
            } elseif {[string match *3sigma* $tag]} {
                dict set cells $corner "$old to $shown (mean +- 3 sigma)"
            } else {
                dict set cells $corner "$old / $shown"
            }
        }
    } else {
        set limit [expr {$limit eq "" ? "no value" : $limit}]
    }
    if {$unit ne ""} {
        set limit "$limit $unit"
    }
    lappend table [list $name $limit [join $at " / "] [dict get $cells tt] [dict get $cells ss_cold] [dict get $cells ff_hot] \
        [source_of [dict get $row figure]] $status]
}

set channel [open [file join $out spec_rows.rst] w]
puts $channel ".. generated by tools/datasheet_tables.tcl from run $label; do not edit"
puts $channel ""
puts $channel ".. list-table::"
puts $channel "   :header-rows: 1"
puts $channel ""
puts $channel "   * - row"
foreach heading {limit at tt ss_cold ff_hot source verdict} {
    puts $channel "     - $heading"
}
foreach line $table {
    puts $channel "   * - [lindex $line 0]"
    foreach cell [lrange $line 1 end] {
        puts $channel "     - $cell"
    }
}
close $channel

# figures that a bench prints at one corner, from its command or run log
proc bench_figures {runs bench corner} {
    set folder [file join $runs spec $bench $corner]
    foreach log {command.log run.log} {
        set path [file join $folder $log]
        if {[file exists $path]} {
            set figures [dict create]
            foreach line [split [slurp $path] \n] {
                if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
                    dict set figures $name $value
                }
            }
            return $figures
        }
    }
    fail "no log of $bench at $corner under $folder"
}

proc figure {figures name bench corner} {
    if {![dict exists $figures $name]} {
        fail "$bench at $corner printed no $name"
    }
    return [dict get $figures $name]
}

# the model's parameters at each corner, from the trim at 1.8 V and 27 C
# (1.62 V at ss_cold and 1.98 V at ff_hot are the corners' own supplies)
set model_rows {
    model_f12_hz      "f12 (MHz)"              1e-6
    model_alpha       "alpha"                   1
    model_tdelay_ns   "comparator delay (ns)"   1
    model_eps         "opened-loop eps"         1
    model_amp         "amplitude of I (uA)"     1e6
    model_tstart_us   "start-up delay (us)"     1
    code              "code chosen"             1
    count             "count of the chosen code" 1
}
set corners {tt ss_cold ff_hot}
set trims [dict create]
foreach corner $corners {
    dict set trims $corner [bench_figures $runs trim ${corner}_temp_27_vdd_1.8]
}
set channel [open [file join $out model.rst] w]
puts $channel ".. generated by tools/datasheet_tables.tcl from run $label; do not edit"
puts $channel ""
puts $channel "=============================  ==========  ==========  =========="
puts $channel "model parameter (27 C, 1.8 V)  tt          ss          ff"
puts $channel "=============================  ==========  ==========  =========="
foreach {name heading scale} $model_rows {
    set line [format %-31s $heading]
    foreach corner $corners {
        set value [expr {[figure [dict get $trims $corner] $name trim $corner] * $scale}]
        append line [format %-12s [number $value]]
    }
    puts $channel [string trimright $line]
}
puts $channel "=============================  ==========  ==========  =========="
close $channel

# figures with no row
set extra_rows {
    wave        q_thd_pct          "THD of Q (%)"                          1
    wave        q_zero_cross_deg   "zero-crossing error of Q (deg)"         1
    wave        i_amp_ua           "I amplitude (uA)"                       1
    wave        q_amp_ua           "Q amplitude (uA)"                       1
    off_current idd_off_na         "supply current with en low (nA)"        1
    off_current iout_i_off_na      "I output current with en low (nA)"      1
    noise       f0_mhz             "open-loop zero-phase frequency (MHz)"   1
    noise       noise_i_pa_rthz    "open-loop I noise at f0 (pA/rtHz)"      1
    noise       phase_slope_rad_per_mhz "open-loop phase slope at f0 (rad/MHz)" 1
}
set channel [open [file join $out extras.rst] w]
puts $channel ".. generated by tools/datasheet_tables.tcl from runs $label, $noise_label and $off_label; do not edit"
puts $channel ""
puts $channel "==========================================  ==========  ==========  ==========  ======"
puts $channel "figure                                      tt          ss_cold     ff_hot      run"
puts $channel "==========================================  ==========  ==========  ==========  ======"
foreach {bench name heading scale} $extra_rows {
    lassign [dict get $bench_run $bench] bench_label bench_runs
    set line [format %-44s $heading]
    foreach corner $corners {
        set figures [bench_figures $bench_runs $bench $corner]
        append line [format %-12s [number [expr {[figure $figures $name $bench $corner] * $scale}]]]
    }
    append line $bench_label
    puts $channel [string trimright $line]
}
puts $channel "==========================================  ==========  ==========  ==========  ======"
close $channel
puts "datasheet_tables: wrote spec_rows.rst, model.rst and extras.rst in $out"
