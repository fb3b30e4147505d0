# drawing helpers for the all-pass core; every length in magic internal
# units (5 nm) unless a name says um

proc u {microns} {
    return [expr {int(round($microns * 200.0))}]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# contact centred on x y, with its two metals
proc via {kind x y} {
    switch $kind {
        li  {set cut viali; set size 34; set below {li 34 34}; set above {m1 58 34}}
        v1  {set cut via1; set size 52; set below {m1 52 64}; set above {m2 64 52}}
        v2  {set cut via2; set size 56; set below {m2 74 56}; set above {m3 66 66}}
        v3  {set cut via3; set size 64; set below {m3 64 76}; set above {m4 66 66}}
    }
    foreach spec [list $below $above] {
        lassign $spec layer w h
        rect $layer [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
    }
    set half [expr {$size / 2}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vertical and horizontal wires of a given width, centred on the line
proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc hwire {layer y x0 x1 width} {
    set half [expr {$width / 2}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# Places a kit device with its lower left corner (of the generator's fixed
# box) at x y and returns the contacts that it drew, read back from the
# saved cell: columns {x ybottom ytop} from left to right, gates {x y}.
proc device {name generator x y parameters} {
    global scratch editcell
    box values $x $y $x $y
    magic::gencell sky130::$generator $name {*}$parameters
    set def [instance list celldef $name]
    cellname filepath $def $scratch
    load $def
    save
    load $editcell

    # with no fixed box, the generator aligns the drawn extent
    set columns {}
    set gates {}
    set layer ""
    set fixed {}
    set extent {}
    set handle [open $scratch/$def.mag]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^string FIXED_BBOX (.*)$} $line -> fixed]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} continue
        if {$layer eq "checkpaint"} continue
        if {$extent eq ""} {set extent [list $a $b $c $d]}
        lassign $extent ea eb ec ed
        set extent [list [expr {min($a,$ea)}] [expr {min($b,$eb)}] [expr {max($c,$ec)}] [expr {max($d,$ed)}]]
        if {$layer ne "viali"} continue
        if {$d - $b > $c - $a + 2} {
            lappend columns [list [expr {($a + $c) / 2}] $b $d]
        } else {
            lappend gates [list [expr {($a + $c) / 2}] [expr {($b + $d) / 2}]]
        }
    }
    close $handle
    if {$fixed eq ""} {set fixed $extent}
    lassign $fixed fx0 fy0 fx1 fy1
    set dx [expr {$x - $fx0}]
    set dy [expr {$y - $fy0}]
    set placed_columns {}
    foreach column $columns {
        lassign $column cx cy0 cy1
        lappend placed_columns [list [expr {$cx + $dx}] [expr {$cy0 + $dy}] [expr {$cy1 + $dy}]]
    }
    set placed_gates {}
    foreach gate $gates {
        lassign $gate gx gy
        lappend placed_gates [list [expr {$gx + $dx}] [expr {$gy + $dy}]]
    }
    return [dict create box [list $x $y [expr {$fx1 - $fx0 + $x}] [expr {$fy1 - $fy0 + $y}]] \
        columns [lsort -integer -index 0 $placed_columns] gates [lsort -integer -index 0 $placed_gates]]
}

# wiring pitch: metal2 tracks, metal1 stubs and edge spines
set track_pitch 96
set track_width 40
set stub_width 52
set spine_pitch 92
set channel_margin 60
set bias_nets {vdd vss ib vbn vcasn vcasp snb mhs pib pnr k}

proc unique {items} {
    set seen {}
    foreach item $items {
        if {$item ni $seen} {lappend seen $item}
    }
    return $seen
}

# Draws one cell from rows of device groups, bottom row first. A group is
# {bulk gap ring devices}; a device is {name generator parameters columns
# gates}. Each row has its source and drain channel below and its gate
# channel above (below too for a device with its gate contacts at the
# bottom). Nets that reach more than one channel are joined by a spine, of
# metal3 near their pins in a cell that ports east, of metal1 at the edge in
# one that ports west; a port ends on metal2 at that edge.
proc draw_cell {name rows ports side} {
    global track_pitch track_width stub_width spine_pitch channel_margin editcell track_x
    array unset track_x
    array unset ::spine_x
    load $name
    set editcell $name
    snap internal
    set tracks [dict create]
    set stubs {}
    set y 0
    set right 0
    foreach row $rows {
        set below {}
        set above {}
        foreach group $row {
            lassign $group bulk gap ring devices
            if {$bulk ne ""} {lappend above $bulk}
            foreach dev $devices {
                lassign $dev dname generator parameters columns gates
                lappend below {*}$columns
                if {[dict get $parameters botc]} {lappend below {*}$gates} else {lappend above {*}$gates}
            }
        }
        # signal nets on the tracks nearest the devices, for short stubs
        set below [unique $below]
        set above [unique $above]
        set far_below {}
        set near_below {}
        foreach net $below {
            if {$net in $::bias_nets} {lappend far_below $net} else {lappend near_below $net}
        }
        set below [concat $far_below $near_below]
        set far_above {}
        set near_above {}
        foreach net $above {
            if {$net in $::bias_nets} {lappend far_above $net} else {lappend near_above $net}
        }
        set above [concat $near_above $far_above]

        # source and drain channel
        set index 0
        foreach net $below {
            dict lappend tracks $net [expr {$y + $channel_margin + $index * $track_pitch}]
            set level($net,down) [expr {$y + $channel_margin + $index * $track_pitch}]
            incr index
        }
        set y [expr {$y + 2 * $channel_margin + [llength $below] * $track_pitch}]

        # devices
        set x 0
        set top $y
        set previous ""
        foreach group $row {
            lassign $group bulk gap ring devices
            if {$previous ne ""} {set x [expr {$x + [u $gap]}]}
            set previous $group
            set start $x
            if {$ring ne "0"} {set x [expr {$x + [u 0.6]}]}
            set ybase [expr {$ring ne "0" ? $y + [u 0.6] : $y}]
            set group_top $y
            foreach dev $devices {
                lassign $dev dname generator parameters columns gates
                set got [device $dname $generator $x $ybase $parameters]
                lassign [dict get $got box] bx0 by0 bx1 by1
                if {[llength [dict get $got columns]] != [llength $columns] || [llength [dict get $got gates]] != [llength $gates]} {
                    error "$name $dname: drawn contacts do not match its nets"
                }
                foreach column [dict get $got columns] net $columns {
                    lassign $column cx cy0 cy1
                    lappend stubs [list $net $cx $cy0 down]
                }
                set direction [expr {[dict get $parameters botc] ? "down" : "up"}]
                foreach gate [dict get $got gates] net $gates {
                    lassign $gate gx gy
                    lappend stubs [list $net $gx $gy $direction]
                }
                if {$ring eq "0" && $bulk ne ""} {
                    lappend stubs [list $bulk [expr {$bx0 + [u 0.3]}] $by1 bulk]
                }
                set top [expr {max($top, $by1)}]
                set group_top [expr {max($group_top, $by1)}]
                set x [expr {$bx1 + ($ring ne "0" ? [u 0.35] : 0)}]
            }
            if {$ring ne "0"} {
                set x [expr {$x - [u 0.35] + [u 0.6]}]
                set rtop [expr {$group_top + [u 0.6]}]
                box values $start $y $x $rtop
                if {$ring eq "mv"} {sky130::mvsubconn_guard_draw} else {sky130::subconn_guard_draw}
                lappend stubs [list $bulk [expr {$start + [u 0.3]}] $rtop bulk]
                set top [expr {max($top, $rtop)}]
            }
        }
        set right [expr {max($right, $x)}]
        puts "row of $name: [expr {$x / 200.0}] um wide, devices [expr {($top - $y) / 200.0}] um"

        # gate channel
        set y [expr {$top + $channel_margin}]
        set index 0
        foreach net $above {
            dict lappend tracks $net [expr {$y + $index * $track_pitch}]
            set level($net,up) [expr {$y + $index * $track_pitch}]
            incr index
        }
        set y [expr {$y + [llength $above] * $track_pitch + $channel_margin}]

        # stubs of this row
        set reach [dict create]
        foreach stub $stubs {
            lassign $stub net sx sy kind
            set half [expr {$stub_width / 2}]
            if {$kind eq "down"} {
                set ty $level($net,down)
                vwire m1 $sx [expr {$ty - $half}] [expr {$sy + $half}] $stub_width
            } else {
                set ty $level($net,up)
                if {$kind eq "bulk"} {via li $sx $sy}
                vwire m1 $sx [expr {$sy - $half}] [expr {$ty + $half}] $stub_width
            }
            via v1 $sx $ty
            dict lappend reach "$net,$ty" $sx
        }
        set stubs {}
        foreach key [dict keys $reach] {
            set track_x($key) [dict get $reach $key]
        }
        array unset level
    }
    set height $y

    # spines
    set shared {}
    foreach net [dict keys $tracks] {
        if {[llength [dict get $tracks $net]] > 1 || $net in $ports} {lappend shared $net}
    }
    if {$side eq "east"} {
        set edge [expr {$right + [u 1.2]}]
        set left 0
        local_spines $shared $tracks $ports $edge
    } else {
        set index 0
        foreach net $shared {
            set levels [lsort -integer [dict get $tracks $net]]
            set sx [expr {- [u 0.8] - $index * $spine_pitch}]
            set spine($net) $sx
            if {[llength $levels] > 1} {
                vwire m1 $sx [expr {[lindex $levels 0] - $stub_width / 2}] [expr {[lindex $levels end] + $stub_width / 2}] $stub_width
                foreach ty $levels {via v1 $sx $ty}
            }
            incr index
        }
        set edge [expr {- [u 1.2] - $index * $spine_pitch}]
        set left $edge
    }
    set pins {}

    # tracks, each from its first stub to its spine or the edge
    foreach key [array names track_x] {
        lassign [split $key ,] net ty
        set xs $track_x($key)
        if {[info exists spine($net)]} {lappend xs $spine($net)}
        if {[info exists ::spine_x($net)]} {lappend xs $::spine_x($net)}
        if {$net in $ports && [lindex [lsort -integer [dict get $tracks $net]] end] == $ty} {
            lappend xs $edge
            lappend pins [list $net $ty]
        }
        set xs [lsort -integer $xs]
        hwire m2 $ty [expr {[lindex $xs 0] - $track_width / 2}] [expr {[lindex $xs end] + $track_width / 2}] $track_width

        # close the notch between near via pads, which are taller than the track
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            if {$xb - $xa < 130} {rect m2 $xa [expr {$ty - 28}] $xb [expr {$ty + 28}]}
        }
    }
    set xmin [expr {$side eq "east" ? 0 : $edge}]
    set xmax [expr {$side eq "east" ? $edge : $right}]
    property FIXED_BBOX "$xmin 0 $xmax $height"
    return [dict create width [expr {$xmax - $xmin}] height $height xmin $xmin pins $pins]
}

# Joins the channels of each shared net by a metal3 spine over the devices,
# as near its pins as a free slot allows, so that every metal2 track stays
# within the span of its own pins. Only cells that C1 does not cover use it.
set slot_pitch 130
proc local_spines {shared tracks ports edge} {
    global track_x slot_pitch
    set taken {}
    foreach net $shared {
        set levels [lsort -integer [dict get $tracks $net]]
        if {[llength $levels] < 2} continue
        set spans {}
        foreach ty $levels {
            set xs [lsort -integer $track_x($net,$ty)]
            set x1 [lindex $xs end]
            if {$net in $ports && $ty == [lindex $levels end]} {set x1 $edge}
            lappend spans [list [lindex $xs 0] $x1]
        }

        # the x that adds the least track, then the nearest free slot
        set best ""
        foreach span $spans {
            foreach candidate $span {
                set cost 0
                foreach other $spans {
                    lassign $other a b
                    if {$candidate < $a} {incr cost [expr {$a - $candidate}]}
                    if {$candidate > $b} {incr cost [expr {$candidate - $b}]}
                }
                if {$best eq "" || $cost < $best_cost} {set best $candidate; set best_cost $cost}
            }
        }
        set y0 [expr {[lindex $levels 0] - 40}]
        set y1 [expr {[lindex $levels end] + 40}]
        set home [expr {int(round(double($best) / $slot_pitch))}]
        for {set step 0} {1} {incr step} {
            set found ""
            foreach slot [list [expr {$home - $step}] [expr {$home + $step}]] {
                if {$slot * $slot_pitch < [u 0.4] || $slot * $slot_pitch > $edge - [u 0.6]} continue
                set free 1
                foreach used $taken {
                    lassign $used s a b
                    if {$s == $slot && $a < $y1 + 80 && $b > $y0 - 80} {set free 0}
                }
                if {$free} {set found $slot; break}
            }
            if {$found ne ""} break
            if {$step > 400} {error "no free spine slot for $net"}
        }
        lappend taken [list $found $y0 $y1]
        set sx [expr {$found * $slot_pitch}]
        set ::spine_x($net) $sx
        vwire m3 $sx $y0 $y1 60
        foreach ty $levels {via v2 $sx $ty}
    }
}
