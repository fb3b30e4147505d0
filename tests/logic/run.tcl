#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] .. ..]]
set build [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : [file join $root build logic]}]
set cases [lsort [glob -nocomplain [file join $root tests cases trim_*.txt]]]
set parameters {f12_hz b alpha tdelay_ns eps amp a0 tstart_us top_code}
set optional {chatter_every}

# trim length from enable to done: 32,207 clock cycles with the upper window,
# 27,806 when the search ends at code 31
set trim_us_full 1610.35
set trim_us_short 1390.30

set failures 0

proc fail {name reason} {
  global failures
  incr failures
  puts "FAIL $name: $reason"
}

proc pass {name} {
  puts "ok   $name"
}

# exit status and merged output of a command, stopped after two minutes
proc run {args} {
  set status 0
  if {[catch {exec timeout 120 {*}$args 2>@1} output options]} {
    set code [dict get $options -errorcode]
    set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
  }
  return [list $status $output]
}

proc compile {name sources} {
  global build
  lassign [run iverilog -g2012 -o [file join $build $name.vvp] {*}$sources] status output
  if {$status != 0} {
    fail "build $name" $output
    return 0
  }
  pass "build $name"
  return 1
}

# case file: one "name = number" a line, # starts a comment
proc read_case {path} {
  global parameters
  set values [dict create]
  set file [open $path]
  set lines [split [read $file] \n]
  close $file
  foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> key value] || ![string is double -strict $value]} {
      error "bad line '$line'"
    }
    dict set values $key $value
  }
  foreach key [concat $parameters expect_code expect_range_err] {
    if {![dict exists $values $key]} {
      error "no value for $key"
    }
  }
  return $values
}

proc plusargs {values {skip ""}} {
  global parameters optional
  set args {}
  foreach name [concat $parameters $optional] {
    if {$name ne $skip && [dict exists $values $name]} {
      lappend args +$name=[dict get $values $name]
    }
  }
  return $args
}

# the four result lines of trim_harness, or an empty dict
proc parse_trim {output} {
  set lines [split [string trim $output] \n]
  if {[llength $lines] != 4} {
    return {}
  }
  set forms {code {^code = (\d+)$} range_err {^range_err = ([01])$} count {^count = (\d+)$} trim_us {^trim_us = (\d+\.\d\d)$}}
  set result [dict create]
  foreach {key form} $forms line $lines {
    if {![regexp $form $line -> value]} {
      return {}
    }
    dict set result $key $value
  }
  return $result
}

# count in one 200 us window from the model equation, 0 above top_code;
# with chatter, the glitches counted as well
proc ideal_count {values code {with_chatter 1}} {
  if {$code > [dict get $values top_code]} {
    return 0.0
  }
  set f [expr {[dict get $values f12_hz] * pow(([dict get $values b] + $code) / ([dict get $values b] + 12.0), [dict get $values alpha])}]
  set count [expr {$f * 200e-6}]
  if {$with_chatter && [dict exists $values chatter_every] && [dict get $values chatter_every] > 0} {
    set count [expr {$count * (1.0 + 1.0 / [dict get $values chatter_every])}]
  }
  return $count
}

proc check_case {path} {
  global build trim_us_full trim_us_short
  set name [file rootname [file tail $path]]
  if {[catch {read_case $path} values]} {
    fail $name "case file: $values"
    return
  }
  lassign [run vvp -n [file join $build harness.vvp] {*}[plusargs $values]] status output
  set result [parse_trim $output]
  if {$status != 0 || [dict size $result] == 0} {
    fail $name "exit $status, output:\n$output"
    return
  }
  dict with result {}
  set problems {}

  if {$code != [dict get $values expect_code]} {
    lappend problems "code $code, expected [dict get $values expect_code]"
  }
  if {$range_err != [dict get $values expect_range_err]} {
    lappend problems "range_err $range_err, expected [dict get $values expect_range_err]"
  }

  # kept count against the model, to within the one count of quantisation
  # and one more for a glitch at the window's edge
  set expected_count [ideal_count $values $code]
  set slack [expr {[dict exists $values chatter_every] && [dict get $values chatter_every] > 0 ? 2.0 : 1.0}]
  if {abs($count - $expected_count) > $slack} {
    lappend problems [format "count %d, the model gives %.2f at code %d" $count $expected_count $code]
  }

  # From the part's own frequency (no chatter): the nearest running code,
  # ties to the lower, and whether any running code lies within 388 to 412.
  set best -1
  set best_distance 1e9
  set trimmable 0
  for {set candidate 0} {$candidate <= [dict get $values top_code]} {incr candidate} {
    set distance [expr {abs([ideal_count $values $candidate 0] - 400.0)}]
    if {$distance < $best_distance} {
      set best $candidate
      set best_distance $distance
    }
  }
  if {$best >= 0} {
    set best_count [ideal_count $values $best 0]
    set trimmable [expr {$best_count >= 388.0 && $best_count <= 412.0}]
  }
  set low_end [ideal_count $values 0 0]
  set high_end [ideal_count $values 31 0]
  if {$low_end > 400.0 || ([dict get $values top_code] == 31 && $high_end < 400.0)} {
    set trimmable 0
  }
  set near_edge [expr {abs($low_end - 400.0) <= 1.0 || abs($high_end - 400.0) <= 1.0
      || ($best >= 0 && (abs($best_count - 388.0) <= 1.0 || abs($best_count - 412.0) <= 1.0))}]

  # an unflagged code must be the nearest running code (within one count)
  if {!$range_err && $best >= 0} {
    set kept_distance [expr {abs([ideal_count $values $code 0] - 400.0)}]
    if {$code != $best && $kept_distance - $best_distance > 1.0} {
      lappend problems [format "kept code %d (%.2f counts) without range_err, the nearest running code is %d (%.2f counts)" \
          $code [ideal_count $values $code 0] $best $best_count]
    }
  }

  # a part with no running code near 2 MHz must raise the flag
  if {!$trimmable && !$range_err && !$near_edge} {
    lappend problems [format "no range_err, but no running code lies within 388 to 412 counts (nearest %d) or an end of the range is out" $best]
  }

  if {!($trim_us == $trim_us_full || ($code == 31 && $trim_us == $trim_us_short))} {
    lappend problems "trim_us $trim_us, expected $trim_us_full (or $trim_us_short at code 31)"
  }

  if {[llength $problems] > 0} {
    fail $name [join $problems "; "]
  } else {
    pass [format "%s: code %d, range_err %d, count %d, %.2f us" $name $code $range_err $count $trim_us]
  }
}

file mkdir $build
set rtl [file join $root rtl trim_sar.sv]
set model [file join $root model qosc_model.sv]
set harness [file join $root model trim_harness.sv]
set here [file join $root tests logic]

set harness_built [compile harness [list $rtl $model $harness]]
set unfixed_built [compile harness_no_startup [list $rtl $model $harness [file join $here no_startup_wait.sv]]]
set reset_built [compile reset_tb [list $rtl $model [file join $here reset_tb.sv]]]
set model_built [compile model_tb [list $model [file join $here model_tb.sv]]]
set nearer_built [compile nearer_tb [list $rtl [file join $here nearer_tb.sv]]]
set stuck_built [compile harness_done_stuck [list $rtl $model $harness [file join $here done_stuck.sv]]]

# model equations and timing
if {$model_built} {
  lassign [run vvp -n [file join $build model_tb.vvp]] status output
  if {$status == 0 && [regexp -line {^model_failures = 0$} $output]} {
    pass "model known answers"
  } else {
    fail "model known answers" "exit $status, output:\n$output"
  }
}

# choice between the search result and its upper neighbour
if {$nearer_built} {
  lassign [run vvp -n [file join $build nearer_tb.vvp]] status output
  if {$status == 0 && [regexp -line {^nearer_wrong = 0$} $output]} {
    pass "nearer of two counts, ties to the lower code"
  } else {
    fail "nearer of two counts" "exit $status, output:\n$output"
  }
}

# trims with known answers
if {$harness_built} {
  if {[llength $cases] == 0} {
    fail "trim cases" "no tests/cases/trim_*.txt"
  }
  foreach path $cases {
    check_case $path
  }
}

# the late-start case must catch a trim without its start-up wait
set late [file join $root tests cases trim_late_start.txt]
if {$unfixed_built} {
  if {[catch {read_case $late} values]} {
    fail "late start without start-up wait" "case file: $values"
  } else {
    lassign [run vvp -n [file join $build harness_no_startup.vvp] {*}[plusargs $values]] status output
    set result [parse_trim $output]
    if {$status == 0 && [dict size $result] > 0 && ([dict get $result code] != [dict get $values expect_code]
        || [dict get $result range_err] != [dict get $values expect_range_err])} {
      pass "late start without start-up wait gives code [dict get $result code], range_err [dict get $result range_err], so the case catches it"
    } else {
      fail "late start without start-up wait" "expected a result other than the case's, exit $status, output:\n$output"
    }
  }
}

# the typical case is the base of the next checks
if {[catch {read_case [file join $root tests cases trim_typical.txt]} typical]} {
  fail "typical case" "case file: $typical"
  set typical ""
}

# a trim that never finishes must stop the run
if {$stuck_built && $typical ne ""} {
  lassign [run vvp -n [file join $build harness_done_stuck.vvp] {*}[plusargs $typical]] status output
  if {$status != 0 && [regexp -line {^error: trim did not finish$} $output] && ![string match "*code =*" $output]} {
    pass "a trim without done stops the run at 3 ms"
  } else {
    fail "a trim without done" "exit $status, output:\n$output"
  }
}

# missing and garbled plusargs must stop the run
if {$harness_built && $typical ne ""} {
  foreach name $parameters {
    lassign [run vvp -n [file join $build harness.vvp] {*}[plusargs $typical $name]] status output
    if {$status != 0 && [string match "*missing plusarg +$name=*" $output] && ![string match "*code =*" $output]} {
      pass "missing +$name stops the run"
    } else {
      fail "missing +$name" "exit $status, output:\n$output"
    }
  }
  set garbled {f12_hz abc alpha 0.7x b {} tdelay_ns 1e400 eps -0.1 amp 0 a0 5 tstart_us -1 f12_hz 2.0e6,
      top_code 32 top_code 1.5 chatter_every x chatter_every -1 chatter_every 2.5}
  foreach {name value} $garbled {
    set args [plusargs $typical $name]
    lappend args +$name=$value
    lassign [run vvp -n [file join $build harness.vvp] {*}$args] status output
    if {$status != 0 && [string match "*plusarg +$name*" $output] && ![string match "*code =*" $output]} {
      pass "+$name=$value stops the run"
    } else {
      fail "+$name=$value" "exit $status, output:\n$output"
    }
  }
}

# unknown outputs after reset
set reset_unknowns ""
if {$reset_built} {
  lassign [run vvp -n [file join $build reset_tb.vvp]] status output
  if {$status == 0 && [regexp -line {^reset_unknowns = (\d+)$} $output -> reset_unknowns]
      && [regexp -line {^reset_wrong_values = (\d+)$} $output -> wrong_values]} {
    if {$reset_unknowns == 0 && $wrong_values == 0} {
      pass "reset: every output known and zero"
    } else {
      fail "reset" $output
    }
  } else {
    fail "reset" "exit $status, output:\n$output"
  }
}

puts "failures = $failures"
if {$reset_unknowns ne ""} {
  puts "reset_unknowns = $reset_unknowns"
}
exit [expr {$failures > 0}]
