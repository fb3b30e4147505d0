package require tcltest
namespace import ::tcltest::*
set here [file normalize [file join [file dirname [info script]] ..]]
source [file join $here scripts trim.tcl]

# a signoff-like tree: TOP/spec/BENCH/RUN with the run's header and netlist,
# and a project root of one spice file, all in a scratch folder
set top [file normalize [exec mktemp -d]]
set trim::root [file join $top project]
file mkdir [file join $trim::root spice]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

write [file join $trim::root spice block.sp] ".subckt block a b\nr1 a b 1k\n.ends\n"

# a run folder with its header (title, temp, seed) and netlist
proc run {name title temp {seed 1}} {
    global top
    set dir [file join $top spec bench $name]
    write [file join $dir header.spice] "* $title\n.param vdd=1.8\n.option seed=$seed\n.temp $temp\n"
    write [file join $dir cells.spice] "* The cells of bench $name\n.subckt cell a\nr1 a 0 1\n.ends\n"
    return $dir
}

# a deck as trim::deck writes it, with an optional .temp of its own
proc deck {dir {temp {}}} {
    set lines [list "* a deck" ".include [file join $dir header.spice]" \
        ".include [file join $dir cells.spice]"]
    if {$temp ne ""} {
        lappend lines ".temp $temp"
    }
    lappend lines ".include [file join $trim::root spice block.sp]" \
        "x1 n 0 block" "wrdata [file join $dir wave.txt] v(n)" ".end"
    return [join $lines \n]
}

proc key {dir text} {
    set ::env(SIGNOFF_DIR) $dir
    return [trim::deck_key $text]
}

set a [run trim_tt tt 27]
set b [run tempco_cold "tt temp=-40" -40]
set c [run trim_tt_at "tt temp=27 vdd=1.8" 27]
set d [run sample "tt sample 2" 27 2]

test key-same-run {one deck in two run folders that differ only in comments has one key} -body {
    expr {[key $a [deck $a]] eq [key $c [deck $c]]}
} -result 1

test key-last-temp {a header at -40 C with the deck's own .temp 27 reads as 27 C} -body {
    expr {[key $a [deck $a]] eq [key $b [deck $b 27]]}
} -result 1

test key-temp-differs {the header's -40 C with no .temp in the deck is another key} -body {
    expr {[key $a [deck $a]] eq [key $b [deck $b]]}
} -result 0

test key-deck-temp-both-orders {27 C from the header against -40 C from the deck, and the reverse} -body {
    list [expr {[key $a [deck $a -40]] eq [key $b [deck $b]]}] \
        [expr {[key $a [deck $a]] eq [key $b [deck $b -40]]}]
} -result {1 0}

test key-seed {another mismatch seed in the header is another key} -body {
    expr {[key $a [deck $a]] eq [key $d [deck $d]]}
} -result 0

test key-project-file {a changed project file is another key} -body {
    set before [key $a [deck $a]]
    write [file join $trim::root spice block.sp] ".subckt block a b\nr1 a b 2k\n.ends\n"
    set after [key $a [deck $a]]
    write [file join $trim::root spice block.sp] ".subckt block a b\nr1 a b 1k\n.ends\n"
    list [expr {$before eq $after}] [expr {$before eq [key $a [deck $a]]}]
} -result {0 1}

test key-netlist {a changed device in the run's netlist is another key} -body {
    set before [key $a [deck $a]]
    write [file join $a cells.spice] "* The cells of bench trim_tt\n.subckt cell a\nr1 a 0 2\n.ends\n"
    set after [key $a [deck $a]]
    write [file join $a cells.spice] "* The cells of bench trim_tt\n.subckt cell a\nr1 a 0 1\n.ends\n"
    expr {$before eq $after}
} -result 0

test key-missing-file {a deck that reads a missing file fails} -body {
    key $a "* a deck\n.include [file join $trim::root spice none.sp]\n.end"
} -returnCodes error -match glob -result {*not a file*}

test store-layout {the store sits beside the benches of a spec folder, and nowhere else} -body {
    set ::env(SIGNOFF_DIR) $a
    set inside [trim::deck_store]
    set ::env(SIGNOFF_DIR) [file join $top loose]
    list [expr {$inside eq [file join $top spec decks]}] [trim::deck_store]
} -result {1 {}}

test store-copy {a deck kept by another run is copied, not simulated} -body {
    # the ngspice first on the path here only fails, so a simulation would
    set ::env(SIGNOFF_DIR) $c
    set text [deck $c]
    set kept [file join $top spec decks [key $c $text]]
    file mkdir [file dirname $kept]
    write $kept.txt "time v(n)\n0 1\n1e-9 2\n"
    write $kept.log "ngspice log\n"
    write $kept.from "[file join $a run.sp]\n"
    set path $::env(PATH)
    write [file join $top bin ngspice] "#!/bin/sh\nexit 1\n"
    file attributes [file join $top bin ngspice] -permissions 0755
    set ::env(PATH) [file join $top bin]:$path
    set status [catch {trim::simulate run $text} table]
    set ::env(PATH) $path
    if {$status} {return $table}
    list $status [measure::column $table v(n)] [file exists [file join $c run.txt]]
} -result {0 {1 2} 1}

test store-garbled {a kept table that cannot be read fails the run} -body {
    # trim::fail ends its process, so the run is a child tclsh
    set ::env(SIGNOFF_DIR) $d
    set text [deck $d]
    set kept [file join $top spec decks [key $d $text]]
    write $kept.txt "time v(n)\n0 x\n"
    write $kept.log "ngspice log\n"
    write $kept.from "[file join $a run.sp]\n"
    set status [catch {exec tclsh << [string map [list @ROOT@ $here @DIR@ $d @TEXT@ [list $text] @PROJ@ $trim::root] {
        source @ROOT@/scripts/trim.tcl
        set trim::root @PROJ@
        set ::env(SIGNOFF_DIR) @DIR@
        trim::simulate run @TEXT@
    }]} message]
    list $status [string match {*trim: run:*} $message]
} -result {1 1}

file delete -force $top
cleanupTests
