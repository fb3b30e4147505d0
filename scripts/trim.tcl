# production trim of the qosc macro, shared by the command benches
# A characterisation transient at two codes gives the model's parameters at
# the run's corner, trim_sar searches against the model in Icarus, and the
# transistors are simulated again at the code it picked.

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval trim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # DAC offset in units: idac = iu*(b + fcode)
    variable b 20.0
    # characterisation codes either side of the typical 10 to 14, and the
    # pair used when the search lands on one of them. Codes near 28 stopped
    # the loop at tt, 1.62 V, so the pair stays inside the codes that parts
    # are expected to need.
    variable codes {6 20}
    variable spare_codes {8 18}
    variable target_hz 2.0e6
    # supply of the decks when set, in place of the run's
    variable supply {}
    # agc pin: a level from the start (0 runs the condition code, 1 the
    # amplitude loop), or a list of {time level} steps
    variable agc 0
    # KLU on the deck's transient (the characterisation deck takes it anyway)
    variable klu 0
    # more deck lines, such as .param overrides of the fixture, and more
    # vectors to save
    variable extra {}
    variable save {}
}

proc trim::fail {message} {
    puts stderr "trim: $message"
    exit 1
}

proc trim::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc trim::bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        fail "code '$code' is not 0 to 31"
    }
    set out {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend out [expr {($code >> $bit) & 1}]
    }
    return $out
}

# pwl source of one fcode bit over a list of {time code} steps, 1 ns edges
proc trim::bit_source {name node bit steps} {
    set level [lindex [bits [lindex $steps 0 1]] [expr {4 - $bit}]]
    set points [list "0 {$level*vdd}"]
    foreach step [lrange $steps 1 end] {
        lassign $step time code
        set next [lindex [bits $code] [expr {4 - $bit}]]
        lappend points [format "%.4e {%d*vdd} %.4e {%d*vdd}" $time $level [expr {$time + 1e-9}] $next]
        set level $next
    }
    lappend points "1 {$level*vdd}"
    return "$name $node 0 pwl([join $points { }])"
}

# agc pin source: a level, or {time level} steps with 1 ns edges
proc trim::agc_source {agc} {
    if {[llength $agc] == 1} {
        if {$agc ni {0 1}} {
            fail "agc level '$agc' is not 0 or 1"
        }
        return "vagc agc 0 {$agc*vdd}"
    }
    lassign [lindex $agc 0] time level
    if {$time != 0} {
        set level 0
    } else {
        set agc [lrange $agc 1 end]
    }
    set points [list "0 {$level*vdd}"]
    foreach step $agc {
        lassign $step time next
        if {$next ni {0 1}} {
            fail "agc level '$next' is not 0 or 1"
        }
        lappend points [format "%.4e {%d*vdd} %.4e {%d*vdd}" $time $level [expr {$time + 1e-9}] $next]
        set level $next
    }
    lappend points "1 {$level*vdd}"
    return "vagc agc 0 pwl([join $points { }])"
}

# a deck's first lines: its title, the corner's header and the netlist from
# signoff, and the temperature and supply where the caller sets them
proc trim::head {title temp} {
    variable supply
    set lines [list "* $title" \
        ".include [env SIGNOFF_HEADER]" \
        ".include [env SIGNOFF_NETLIST]"]
    if {$temp ne ""} {
        lappend lines ".temp $temp"
    }
    if {$supply ne ""} {
        lappend lines ".param vdd=$supply"
    }
    return $lines
}

# the whole macro in its bench fixture, fcode stepping as steps gives; the
# kit's standard cells come with the header from the configuration
proc trim::deck {title steps stop {temp {}}} {
    variable root
    variable agc
    variable extra
    variable save
    variable klu
    set lines [head $title $temp]
    foreach level {spice/qosc.sp spice/integrator.sp benches/fixture.sp benches/ccode.sp} {
        lappend lines ".include [file join $root $level]"
    }
    lappend lines {*}$extra
    if {$klu} {
        lappend lines ".option klu"
    }
    lappend lines \
        "vdd vdd 0 {vdd}" \
        "ven en 0 pwl(0 0 1u 0 1.001u {vdd})" \
        [agc_source $agc] \
        [bit_source vf4 f4 4 $steps] \
        [bit_source vf3 f3 3 $steps] \
        [bit_source vf2 f2 2 $steps] \
        [bit_source vf1 f1 1 $steps] \
        [bit_source vf0 f0 0 $steps] \
        "vc2 c2 0 {vdd*ccode2}" \
        "vc1 c1 0 {vdd*ccode1}" \
        "vc0 c0 0 {vdd*ccode0}" \
        "xfix vdd 0 en agc f4 f3 f2 f1 f0 c2 c1 c0 iout_i iout_q comp qosc_fixture" \
        "vmid mid 0 0.9" \
        "vsi iout_i li 0" \
        "ril li mid 5k" \
        "cil li mid 1p" \
        "vsq iout_q lq 0" \
        "rql lq mid 5k" \
        "cql lq mid 1p" \
        ".save v(comp) i(vsi) i(vsq) i(vdd) $save" \
        ".tran 10n $stop" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=8" \
        "run" \
        "wrdata [file join [env SIGNOFF_DIR] wave.txt] v(comp) i(vsi) i(vsq) i(vdd) $save" \
        ".endc" \
        ".end"
    return [join $lines \n]
}

# the files a deck reads, by .include and .lib, followed into those under
# the project or the run folder; the kit's own files by path, size and time
proc trim::deck_inputs {text base {seen {}}} {
    variable root
    set out {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.(include|inc|lib)\s+"?([^\s"]+)"?} $line -> kind path]} {
            continue
        }
        if {[file pathtype $path] ne "absolute"} {
            set path [file join $base $path]
        }
        set path [file normalize $path]
        if {$path in $seen || $path in $out} {
            continue
        }
        if {![file isfile $path]} {
            error "the deck reads $path, which is not a file"
        }
        lappend out $path
        set inside [expr {[string first $root/ $path] == 0 || [string first [file normalize [env SIGNOFF_DIR]]/ $path] == 0}]
        if {$inside} {
            set channel [open $path r]
            set content [read $channel]
            close $channel
            foreach more [deck_inputs $content [file dirname $path] [concat $seen $out]] {
                if {$more ni $out} {
                    lappend out $more
                }
            }
        }
    }
    return $out
}

# the deck's key: SHA-256 of its text with the run folder's own files (the
# corner's header and the netlist) written in place of their .include lines
# less their comment lines, the run folder written as @RUN@, and a single
# .temp, the last one, since ngspice takes the last; then of every other
# file it reads (the project's by content, the kit's by path, size and
# time). A trim at 27 C thus has one key in the trim bench's run at 27 C and
# in the tempco runs, whose header says -40 C or 105 C before the deck's
# own .temp 27.
proc trim::deck_key {text} {
    variable root
    set dir [file normalize [env SIGNOFF_DIR]]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.(include|inc)\s+"?([^\s"]+)"?} $line -> kind path]
                && [string first $dir/ [file normalize $path]] == 0} {
            set channel [open $path r]
            foreach inner [split [read $channel] \n] {
                if {![regexp {^\s*\*} $inner]} {
                    lappend lines $inner
                }
            }
            close $channel
        } else {
            lappend lines $line
        }
    }
    set temp {}
    set kept {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.temp\s+(\S+)} $line -> value]} {
            set temp $value
        } else {
            lappend kept $line
        }
    }
    set flat [string map [list $dir @RUN@] [join $kept \n]]
    set material [list $flat ".temp $temp"]
    foreach path [deck_inputs $flat $dir] {
        if {[string first $root/ $path] == 0} {
            set channel [open $path r]
            fconfigure $channel -translation binary
            lappend material $path [read $channel]
            close $channel
        } else {
            lappend material $path [file size $path] [file mtime $path]
        }
    }
    set scratch [file join $dir deck_key.tmp]
    set channel [open $scratch w]
    fconfigure $channel -translation binary
    puts -nonewline $channel [join $material \x00]
    close $channel
    set sum [lindex [exec sha256sum $scratch] 0]
    file delete $scratch
    return $sum
}

# folder shared by the runs of one signoff run (spec/BENCH/RUN under it),
# where each deck's table and log are kept under its key, or {} when the
# run folder does not sit in that layout
proc trim::deck_store {} {
    set dir [file normalize [env SIGNOFF_DIR]]
    set spec [file dirname [file dirname $dir]]
    if {[file tail $spec] ne "spec"} {
        return {}
    }
    return [file join $spec decks]
}

# run ngspice on a deck in the run folder; returns the wave table
# A deck identical to one that another run of the same signoff run has
# simulated (the same text, the same corner header, netlist and project
# files), such as the characterisation at 27 C that the trim, tempco and
# wave benches each make at a corner, is not simulated twice: its table and
# log are copied. A run that finds the deck being simulated waits for it.
proc trim::simulate {name text} {
    set dir [env SIGNOFF_DIR]
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    file delete -force [file join $dir wave.txt]
    set start [clock seconds]
    puts stderr "simulation $name started"

    set store [deck_store]
    set owner 0
    if {$store ne ""} {
        file mkdir $store
        set key [deck_key $text]
        set kept [file join $store $key]
        set lock $kept.lock
        while {![file exists $kept.txt]} {
            if {![catch {open $lock {WRONLY CREAT EXCL}} channel]} {
                puts $channel "[pid] $dir"
                close $channel
                set owner 1
                break
            }
            # the owner's process gone without a table leaves the lock
            if {![catch {open $lock r} channel]} {
                set holder [lindex [read $channel] 0]
                close $channel
                if {[string is integer -strict $holder] && ![file exists /proc/$holder]} {
                    file delete -force $lock
                    continue
                }
            }
            after 2000
        }
    }

    if {$store eq "" || $owner} {
        if {[catch {exec ngspice -b $deck >& $log} message]} {
            if {$owner} {file delete -force $lock}
            fail "ngspice failed on $name ($message); see $log"
        }
    } else {
        file copy -force $kept.log $log
        file copy -force $kept.txt [file join $dir wave.txt]
        set channel [open $kept.from r]
        set from [string trim [read $channel]]
        close $channel
        puts stderr "simulation $name: the identical deck of $from was simulated; its table and log are copied"
    }
    puts stderr "simulation $name ended after [expr {[clock seconds] - $start}] s"
    set channel [open $log r]
    set output [read $channel]
    close $channel
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|timestep too small} $line]} {
            if {$owner} {file delete -force $lock}
            fail "ngspice reported '$line' on $name; see $log"
        }
    }
    if {[catch {measure::read_table [file join $dir wave.txt]} table]} {
        if {$owner} {file delete -force $lock}
        fail "$name: $table"
    }
    if {$owner} {
        # the table last, under a temporary name, so a waiting run never
        # reads a part of it
        file copy -force $log $kept.log
        set channel [open $kept.from w]
        puts $channel $deck
        close $channel
        file copy -force [file join $dir wave.txt] $kept.txt.part
        file rename -force $kept.txt.part $kept.txt
        file delete -force $lock
    }
    file rename -force [file join $dir wave.txt] [file join $dir $name.txt]
    return $table
}

proc trim::threshold {} {
    variable supply
    if {$supply ne ""} {
        return [expr {$supply / 2.0}]
    }
    return [expr {[env SIGNOFF_VDD] / 2.0}]
}

proc trim::comp_frequency {table from to} {
    set t [measure::column $table time]
    if {[catch {measure::frequency $t [measure::column $table v(comp)] [threshold] $from $to} f]} {
        fail "the comparator did not toggle between [expr {$from * 1e6}] us and [expr {$to * 1e6}] us ($f)"
    }
    return $f
}

# comp rising edges against the rising mean crossings of I before them
proc trim::comp_delay {table f from to} {
    set t [measure::column $table time]
    if {[catch {measure::edge_delay $t [measure::column $table i(vsi)] [measure::column $table v(comp)] [threshold] $f $from $to} delay]} {
        fail "comparator delay: $delay"
    }
    return $delay
}

# start-up of I after the enable step and the loop's growth, as the model's
# tstart (the time the swing of I first stays above 20 % of its final
# amplitude, so a0 = 0.2*amp) and eps (sigma = eps*w0/2)
# I rails for a few microseconds after enable and then swings at nearly its
# final amplitude within a period, which leaves no exponential part of the
# envelope to fit. eps is therefore the excess gain of the opened loop at
# code 12 (the wiring of benches/loop_open.sp, as loop_ac) at the same
# corner.
proc trim::startup_model {table f enable stop final temp} {
    variable root
    set t [measure::column $table time]
    set i [measure::column $table i(vsi)]
    if {[catch {measure::settle_time $t $i $f $enable $stop 0.2 $final} t20]} {
        fail "start-up: $t20"
    }

    set lines [head "opened loop at code 12" $temp]
    lappend lines \
        ".include [file join $root benches ccode.sp]" \
        ".include [file join $root benches loop_open.sp]" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=8" \
        "ac dec 50 1k 100meg" \
        "let gain = mag(i(vret))" \
        "let phase = 180/pi*cph(i(vret))" \
        "wrdata [file join [env SIGNOFF_DIR] wave.txt] gain phase" \
        ".endc" \
        ".end"
    set response [simulate loop_gain [join $lines \n]]
    if {[catch {measure::loop_excess_gain [measure::column $response frequency] \
            [measure::column $response gain] [measure::column $response phase]} loop]} {
        fail "loop gain: $loop"
    }
    return [list $t20 [lindex $loop 1]]
}

# one transient: code a from enable, code b from 30 us
proc trim::characterise {codes temp} {
    lassign $codes first second
    set text [deck "characterisation at codes $first and $second" [list [list 0 $first] [list 30e-6 $second]] 55u $temp]

    # fine steps for the comparator delay
    # The 10 ns step of the deck would place the comp edges only to a few
    # ns. A source with a pwl corner every 1.8 ns holds ngspice's step at
    # or under 1 ns from 27 us to 29.5 us, while the rest of the transient
    # keeps its own step. 2.5 us holds the three rising edges that
    # measure::edge_delay needs down to 1.2 MHz at code a.
    set window {27.0e-6 29.5e-6}
    set spacing 1.8e-9
    set added [list "vfine fine 0 pwl(0 0"]
    lassign $window start stop
    for {set k 0} {$start + $k * $spacing <= $stop} {incr k 8} {
        set corners {}
        for {set n $k} {$n < $k + 8 && $start + $n * $spacing <= $stop} {incr n} {
            lappend corners [format "%.7e 0" [expr {$start + $n * $spacing}]]
        }
        lappend added "+ [join $corners]"
    }
    lappend added "+ )" "rfine fine 0 1k"

    # KLU on the characterisation, unless a run sets klu=0
    # The verification deck keeps the default solver, which KLU did not
    # make faster; the wave benches and the amplitude-regulation mode's set
    # trim::klu (doc/trim.rst).
    if {[info exists ::env(SIGNOFF_KLU)] && $::env(SIGNOFF_KLU) == 0} {
        lappend added ".option sparse"
    } else {
        lappend added ".option klu"
    }
    lappend added ".tran "
    if {[string first "\n.tran " $text] < 0} {
        fail "the characterisation deck has no .tran line"
    }
    set text [string map [list "\n.tran " "\n[join $added \n]"] $text]

    set table [simulate characterise_${first}_$second $text]
    set fa [comp_frequency $table 15e-6 29.5e-6]
    set fb [comp_frequency $table 40e-6 54.5e-6]
    set t [measure::column $table time]
    set i [measure::column $table i(vsi)]
    if {[catch {measure::t90 $t $i $fa 1e-6 29.5e-6} result]} {
        fail "start-up at code $first: $result"
    }
    lassign $result t90 amp
    lassign [startup_model $table $fa 1e-6 29.5e-6 $amp $temp] tstart eps
    variable b
    set alpha [expr {log($fb / $fa) / log(($b + $second) / ($b + $first))}]
    set f12 [expr {$fa * (($b + 12.0) / ($b + $first)) ** $alpha}]
    return [dict create \
        f12_hz $f12 b $b alpha $alpha \
        tdelay_ns [expr {1e9 * [comp_delay $table $fa {*}$window]}] \
        eps $eps amp $amp a0 [expr {0.2 * $amp}] tstart_us [expr {1e6 * $tstart}] \
        fa_hz $fa fb_hz $fb codes $codes]
}

proc trim::model_frequency {model code} {
    dict with model {
        return [expr {$f12_hz * (($b + $code) / ($b + 12.0)) ** $alpha}]
    }
}

# trim_sar against the model in Icarus
proc trim::search {model} {
    variable root
    set dir [env SIGNOFF_DIR]
    set image [file join $dir harness.vvp]
    if {![file exists $image]} {
        if {[catch {exec iverilog -g2012 -o $image \
                [file join $root rtl trim_sar.sv] \
                [file join $root model qosc_model.sv] \
                [file join $root model trim_harness.sv] 2>@1} message]} {
            fail "iverilog failed: $message"
        }
    }
    # The opened loop's eps at code 12 can read at or below zero in a
    # mismatch sample whose characterisation has started at both codes all
    # the same (tt sample 7 of run C8). eps shapes only the model's envelope,
    # not its comp edges, which toggle every half cycle from tstart, so the
    # harness gets a floor of 0.01 there; model is this proc's own copy, and
    # the caller's keeps the measured value.
    if {[dict get $model eps] < 0.01} {
        puts stderr "trim: the opened loop's eps reads [format %.4g [dict get $model eps]]; the search's model takes 0.01"
        dict set model eps 0.01
    }
    set args {}
    foreach name {f12_hz b alpha tdelay_ns eps amp a0 tstart_us} {
        lappend args +$name=[format %.6g [dict get $model $name]]
    }
    # the characterisation ran the loop at both codes; the model's dead-code
    # limit is for the logic's own cases
    lappend args +top_code=31
    if {[catch {exec vvp -n $image {*}$args 2>@1} output]} {
        fail "the search did not finish: $output"
    }
    set result [dict create]
    foreach name {code range_err count trim_us} {
        if {![regexp -line "^$name = (\[0-9.\]+)\$" $output -> value]} {
            fail "the search printed no $name: $output"
        }
        dict set result $name $value
    }
    if {[dict get $result range_err]} {
        fail "the search ended in range_err at code [dict get $result code]"
    }
    return $result
}

# characterise, search, and characterise again on a spare pair when the
# code found is one of the characterisation codes
proc trim::pick {temp} {
    variable codes
    variable spare_codes
    set model [characterise $codes $temp]
    set found [search $model]
    if {[dict get $found code] in $codes} {
        set model [characterise $spare_codes $temp]
        set found [search $model]
        if {[dict get $found code] in $spare_codes} {
            fail "the code [dict get $found code] is a characterisation code twice over"
        }
    }
    return [list $model $found]
}

# the transistors at one code
proc trim::frequency_at {code temp {name {}}} {
    if {$name eq ""} {
        set name verify_$code
    }
    set table [simulate $name [deck "verification at code $code" [list [list 0 $code]] 32u $temp]]
    return [comp_frequency $table 16e-6 31.5e-6]
}

# figures of an enable step at the end of its record: frequency from comp
# over the last 24.5 us, start-up from enable, and distortion, quadrature,
# amplitudes and supply current over the twelve whole cycles before stop
proc trim::step_figures {table enable stop} {
    set t [measure::column $table time]
    set i [measure::column $table i(vsi)]
    set q [measure::column $table i(vsq)]
    set f [comp_frequency $table [expr {$stop - 24.5e-6}] $stop]
    if {[catch {measure::t90 $t $i $f $enable $stop} result]} {
        fail "start-up: $result"
    }
    lassign $result t90 final
    set start [expr {$stop - 12.0 / $f}]
    set fi [measure::fourier $t $i $f $start 12 9]
    set fq [measure::fourier $t $q $f $start 12 9]
    if {[catch {measure::zero_cross_error_deg $t $i $q $f $start $stop} crossing]} {
        fail "zero crossings: $crossing"
    }
    set idd [measure::mean $t [measure::column $table i(vdd)] $start $stop]
    return [dict create \
        freq_mhz [expr {$f / 1e6}] \
        iq_error_deg [measure::quadrature_error_deg [lindex $fi 0 1] [lindex $fq 0 1]] \
        i_thd_pct [measure::thd_pct $fi] \
        q_thd_pct [measure::thd_pct $fq] \
        q_zero_cross_deg [lindex $crossing 0] \
        t90_us [expr {1e6 * $t90}] \
        i_amp_ua [expr {1e6 * [lindex $fi 0 0]}] \
        q_amp_ua [expr {1e6 * [lindex $fq 0 0]}] \
        idd_ua [expr {-1e6 * $idd}] \
        final_swing $final freq_hz $f]
}

proc trim::print {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc trim::report_model {model found} {
    foreach name {f12_hz alpha tdelay_ns eps amp tstart_us} {
        print model_$name [dict get $model $name]
    }
    print code [dict get $found code]
    print count [dict get $found count]
}
