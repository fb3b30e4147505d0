# top cell

load allpass
set editcell allpass
snap internal

set top_edge [u 150]
set vpitch [u 0.64]
set vwidth [u 0.3]
set gap [u 0.5]

# metal3 channels: one takes the cores' ports from the west, two the output
# cells' ports from the east. vss must stay last in channel two, because
# C1's bottom plate reaches it on metal3 from the east.
set channel1 {vcm in ib1 vcm_a ib2 h2 ga2 gb2 n2 ib3 vbn3 ga3 gb3 vcasn vcasp vdd vss}
set channel2 {out q pa3 pb3 n2 ib2 h2 ga2 gb2 vbn3 ga3 gb3 vcasn vcasp vdd vss}
set ports {in q out vcm vcm_a ib1 ib2 ib3 vcasn vcasp vdd vss}

# the fixed box's lower left corner lands on x y; a flipped cell is
# mirrored top to bottom first
proc place {cell instance x y {flip 0}} {
    box values $x $y $x $y
    getcell $cell
    identify $instance
    if {$flip} {upsidedown}
    lassign [instance list abutment $instance] ax ay
    move [expr {$x - $ax}]i [expr {$y - $ay}]i
}

set core_w 0
set core_h 0
foreach variant [array names core] {
    set core_w [expr {max($core_w, [dict get $core($variant) width])}]
    set core_h [expr {max($core_h, [dict get $core($variant) height])}]
}
set x1 [expr {$core_w + [u 0.8]}]
set index 0
foreach net $channel1 {
    set vx1($net) [expr {$x1 + $index * $vpitch}]
    incr index
}
set x2 [expr {$x1 + $index * $vpitch + [u 0.3]}]
set index 0
foreach net $channel2 {
    set vx2($net) [expr {$x2 + $index * $vpitch}]
    incr index
}
set right_x [expr {$x2 + ($index - 1) * $vpitch + [u 0.7]}]

# pins reached by each channel track: net -> list of y
array set reach1 {}
array set reach2 {}

# CCCII3 at the bottom beside its output cells, CCCII2 at the top beside
# its Z+ cell
set maps {
    xc3 zm2 {y in x n2 ib ib3 vbn vbn3 ga ga3 gb gb3 vcasn vcasn vcasp vcasp vdd vdd vss vss}
    xc1 z0 {y vcm x in ib ib1 vcasn vcasn vcasp vcasp vdd vdd vss vss}
    xc2 zp {y in x vcm_a ib ib2 h h2 ga ga2 gb gb2 vcasn vcasn vcasp vcasp vdd vdd vss vss}
}
set y 0
foreach {instance variant map} $maps {
    set core_y($instance) $y
    place cccii_core_$variant $instance 0 $y
    foreach pin [dict get $core($variant) pins] {
        lassign $pin net py
        set top [dict get $map $net]
        set py [expr {$py + $y}]
        hwire m2 $py [expr {$core_w - [u 0.2]}] [expr {$vx1($top) + [u 0.2]}] $::track_width
        via v2 $vx1($top) $py
        lappend reach1($top) $py
    }
    set y [expr {$y + $core_h + $gap}]
}

set right_maps [list \
    xzm1 cccii_zminus $zminus {z out vbn vbn3 pa pa3 pb pb3 vcasn vcasn vcasp vcasp vdd vdd vss vss} \
    xpm cccii_pmirror $pmirror {pa pa3 pb pb3 ga ga3 gb gb3 vcasn vcasn vcasp vcasp vdd vdd vss vss} \
    xzm2 cccii_zminus_flip $zminus {z q vbn vbn3 pa pa3 pb pb3 vcasn vcasn vcasp vcasp vdd vdd vss vss} \
    xzp cccii_zplus $zplus {z n2 ib ib2 h h2 ga ga2 gb gb2 vcasn vcasn vdd vdd vss vss}]
set y 0
foreach {instance cell info map} $right_maps {
    if {$instance eq "xzp"} {set y [expr {max($y, $core_y(xc2) + [u 8])}]}
    set flip [string match *_flip $cell]
    place [string map {_flip {}} $cell] $instance [expr {$right_x}] $y $flip
    foreach pin [dict get $info pins] {
        lassign $pin net py
        if {$flip} {set py [expr {[dict get $info height] - $py}]}
        set top [dict get $map $net]
        set py [expr {$py + $y}]
        hwire m2 $py [expr {$vx2($top) - [u 0.2]}] [expr {$right_x + [u 0.2]}] $::track_width
        via v2 $vx2($top) $py
        lappend reach2($top) $py
    }
    set y [expr {$y + [dict get $info height] + $gap}]
}
set right_top $y

# C1: six units in two columns of three, bottom plates joined on metal3
set cap_x [expr {$right_x + [u 0.5]}]
box values $cap_x 0 $cap_x 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcap1 w $unit_cap l $unit_cap nx 2 ny 3
set def [instance list celldef xcap1]
cellname filepath $def $scratch
load $def
save
load allpass
set plates {}
set mimcap {}
set layer ""
set extent {}
set handle [open $scratch/$def.mag]
foreach line [split [read $handle] \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} continue
    if {$layer eq "checkpaint"} continue
    if {$extent eq ""} {set extent [list $a $b $c $d]}
    lassign $extent ea eb ec ed
    set extent [list [expr {min($a,$ea)}] [expr {min($b,$eb)}] [expr {max($c,$ec)}] [expr {max($d,$ed)}]]
    if {$layer eq "metal4" && $c - $a > [u 20]} {lappend plates [list $a $b $c $d]}
    if {$layer eq "mimcap"} {lappend mimcap [list $a $b $c $d]}
}
close $handle
lassign $extent ex0 ey0 ex1 ey1
set capm {}
foreach rect $mimcap {
    lassign $rect a b c d
    if {$capm eq ""} {set capm $rect}
    lassign $capm ca cb cc cd
    set capm [list [expr {min($a,$ca)}] [expr {min($b,$cb)}] [expr {max($c,$cc)}] [expr {max($d,$cd)}]]
}

# narrow dummy strips round the array, each a MIM with both plates on the
# bottom plate, so LVS drops it; the array sits under the top edge with room
# for the comb, and may overlap the output cells, which hold no metal3
set strip [u 1.2]
set space [u 0.9]
set left_margin [expr {[u 3.0] - ($capm ne "" ? [lindex $capm 0] - $ex0 : 0)}]
set cap_y [expr {$top_edge - [u 4.6] - ($ey1 - $ey0)}]
select cell xcap1
lassign [box values] bx by
move [expr {$cap_x + $left_margin - $bx}]i [expr {$cap_y - $by}]i
select clear
set dx [expr {$cap_x + $left_margin - $ex0}]
set dy [expr {$cap_y - $ey0}]
lassign $capm ca cb cc cd
set cx0 [expr {$ca + $dx}]
set cy0 [expr {$cb + $dy}]
set cx1 [expr {$cc + $dx}]
set cy1 [expr {$cd + $dy}]
set px1 [expr {$ex1 + $dx + $space + $strip + [u 0.2]}]
set cap_top [expr {$cy1 + $space + $strip + [u 0.2]}]
rect m3 $cap_x [expr {$cy0 - $space - $strip - [u 0.2]}] $px1 $cap_top

# left strip, tied by a via down to the plate
rect mimcap [expr {$cx0 - $space - $strip}] $cy0 [expr {$cx0 - $space}] $cy1
set my [expr {($cy0 + $cy1) / 2}]
rect mimcc [expr {$cx0 - $space - $strip / 2 - 32}] [expr {$my - 32}] [expr {$cx0 - $space - $strip / 2 + 32}] [expr {$my + 32}]
rect m4 [expr {$cap_x + [u 0.2]}] [expr {$my - 40}] [expr {$cx0 - $space - $strip / 2 + 34}] [expr {$my + 40}]
via v3 [expr {$cap_x + [u 0.45]}] $my

# right, top and bottom strips, tied to the metal4 of the bottom plate
# contacts at the right of the array
set rx0 [expr {$ex1 + $dx + $space - [u 0.4]}]
rect mimcap $rx0 $cy0 [expr {$rx0 + $strip}] $cy1
rect mimcc [expr {$rx0 + $strip / 2 - 32}] [expr {$my - 32}] [expr {$rx0 + $strip / 2 + 32}] [expr {$my + 32}]
rect m4 [expr {$ex1 + $dx - [u 0.3]}] [expr {$my - 40}] [expr {$rx0 + $strip / 2 + 34}] [expr {$my + 40}]
foreach {y0 y1} [list [expr {$cy1 + $space}] [expr {$cy1 + $space + $strip}] [expr {$cy0 - $space - $strip}] [expr {$cy0 - $space}]] {
    rect mimcap $cx0 $y0 $cx1 $y1
    set ym [expr {($y0 + $y1) / 2}]
    rect mimcc [expr {$cx1 - [u 0.5]}] [expr {$ym - 32}] [expr {$cx1 - [u 0.5] + 64}] [expr {$ym + 32}]
    if {$y0 > $cy1} {
        rect m4 [expr {$cx1 - [u 0.6]}] [expr {$cy1 + [u 0.5]}] [expr {$ex1 + $dx}] [expr {$ym + 40}]
    } else {
        rect m4 [expr {$cx1 - [u 0.6]}] [expr {$ym - 40}] [expr {$ex1 + $dx}] [expr {$cy0 - [u 0.5]}]
    }
}

rect m3 [expr {$vx2(vss) - $vwidth / 2}] [expr {$cy0 + [u 2]}] [expr {$cap_x + [u 0.2]}] [expr {$cy0 + [u 4]}]
lappend reach2(vss) [expr {$cy0 + [u 3]}]

# top plates: a metal4 comb above the array, into the n2 track
set comb [expr {$cap_top + [u 0.9]}]
set columns {}
foreach plate $plates {
    lassign $plate a b c d
    set key [expr {$a + $dx}]
    if {![info exists column_top($key)] || $d + $dy > $column_top($key)} {
        set column_top($key) [expr {$d + $dy}]
        set column_right($key) [expr {$c + $dx}]
    }
}
foreach key [array names column_top] {
    rect m4 $key [expr {$column_top($key) - [u 1]}] [expr {$key + [u 3]}] [expr {$comb + [u 0.5]}]
}
set far [lindex [lsort -integer [array names column_top]] end]
rect m4 [expr {$vx2(n2) - [u 0.3]}] [expr {$comb - [u 0.5]}] [expr {$far + [u 3]}] [expr {$comb + [u 0.5]}]
via v3 $vx2(n2) $comb
lappend reach2(n2) $comb

# links between the channels on metal4, each where the pins of its net
# on the two sides come closest, so neither metal3 track runs further
set shared {}
foreach net $channel1 {
    if {$net in $channel2} {lappend shared $net}
}
set link_pitch [u 0.7]
set taken {}
foreach net $shared {
    set levels1 [lsort -integer $reach1($net)]
    set levels2 [lsort -integer $reach2($net)]
    set low [expr {max([lindex $levels1 0], [lindex $levels2 0])}]
    set high [expr {min([lindex $levels1 end], [lindex $levels2 end])}]
    if {$low > $high} {lassign [list $high $low] low high}
    set wanted [expr {($low + $high) / 2}]
    set best ""
    foreach candidate [lsort -unique -integer [concat $levels1 $levels2 $wanted]] {
        if {$candidate < $low || $candidate > $high} continue
        if {$best eq "" || abs($candidate - $wanted) < abs($best - $wanted)} {set best $candidate}
    }
    for {set step 0} {1} {incr step} {
        set found ""
        foreach ly [list [expr {$best - $step * [u 0.05]}] [expr {$best + $step * [u 0.05]}]] {
            if {$ly > $comb - [u 1.2] || $ly < [u 0.5]} continue
            set free 1
            foreach other $taken {
                if {abs($other - $ly) < $link_pitch} {set free 0}
            }
            if {$free} {set found $ly; break}
        }
        if {$found ne ""} break
        if {$step > 2000} {error "no room for the link of $net"}
    }
    lappend taken $found
    hwire m4 $found [expr {$vx1($net) - [u 0.2]}] [expr {$vx2($net) + [u 0.2]}] [u 0.3]
    via v3 $vx1($net) $found
    via v3 $vx2($net) $found
    lappend reach1($net) $found
    lappend reach2($net) $found
}

# channel tracks, each over the span of its pins
foreach channel {1 2} {
    foreach net [array names reach$channel] {
        set levels [lsort -integer [set reach${channel}($net)]]
        set tx [set vx${channel}($net)]
        vwire m3 $tx [expr {[lindex $levels 0] - [u 0.5]}] [expr {[lindex $levels end] + [u 0.5]}] $vwidth

        # close the notch between near via pads, which are wider than the track
        foreach ya [lrange $levels 0 end-1] yb [lrange $levels 1 end] {
            if {$yb - $ya < [u 0.8]} {rect m3 [expr {$tx - 33}] $ya [expr {$tx + 33}] $yb}
        }
        set track_end($net) [list $tx [lindex $levels end]]
    }
}

# port labels on the channel tracks
foreach net $ports {
    lassign $track_end($net) tx ty
    box values [expr {$tx - [u 0.1]}] [expr {$ty - [u 0.1]}] [expr {$tx + [u 0.1]}] [expr {$ty + [u 0.1]}]
    label $net c metal3
    port make
}

select top cell
lassign [box values] bx0 by0 bx1 by1
set width [expr {($bx1 - $bx0) / 200.0}]
set height [expr {($by1 - $by0) / 200.0}]
save allpass
gds write allpass.gds
if {$width > 200 || $height > 150} {
    puts "too large: the core is $width x $height um, more than 200 x 150 um"
} else {
    puts "allpass: $width x $height um"
}
