# all-pass core of qosc: CCCII1 to CCCII3 and C1, drawn with the kit's
# device generators; run by make layout

# sizes by device class, as in spice/cccii.sp: total width, length and
# fingers; parts of the translinear pmos, series and parallel natives
set size(pbias)   {w 32   l 6    nf 2}      ;# pmos bias units, 17 um tall strips
set size(pcasc)   {w 16   l 1    nf 2}      ;# pmos cascodes
set size(pfold)   {w 5.4  l 0.35 nf 1}      ;# fold and Z+ cascodes on h
set size(ptrans)  {w 20   l 1    nf 2 parts 2}     ;# translinear pmos, 10 um fingers fit the bias row
set size(native)  {w 6    l 0.9  series 2 parallel 2 nf 1}  ;# translinear natives
set size(nbias)   {w 8    l 4    nf 2}      ;# nmos bias units on vbn
set size(nbias2)  {w 7.65 l 4    nf 2}      ;# mb2
set size(ncasc)   {w 8    l 2    nf 2}      ;# nmos cascodes of the bias
set size(nmirror) {w 3    l 1    nf 1}      ;# signal mirrors a and b and their copies
set size(nmircas) {w 4    l 1    nf 1}      ;# their cascodes
set size(pmirror) {w 8    l 1    nf 1}      ;# pmos copies of a and b
set size(nzcasc)  {w 16   l 2    nf 2}      ;# Z- sink cascode
set unit_cap 28.74

# generated device cells are saved here to read their contacts back
set scratch devices
file mkdir $scratch
source [file join [file dirname [info script]] place.tcl]

set pfet sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8_lvt
set nvt sky130_fd_pr__nfet_03v3_nvt

proc fingers {class} {
    if {![dict exists $::size($class) nf]} {return 1}
    return [dict get $::size($class) nf]
}

proc generator_parameters {class count extra} {
    set w [expr {double([dict get $::size($class) w]) / [fingers $class]}]
    return [dict merge [list w $w l [dict get $::size($class) l] nf $count topc 1 botc 0] $extra]
}

# one device of a class, fingers alternating drain and source
proc single {name generator class drain gate source {extra {}}} {
    set nf [fingers $class]
    set columns [list $drain]
    for {set i 0} {$i < $nf} {incr i} {
        lappend columns [expr {$i % 2 ? $drain : $source}]
    }
    return [list $name $generator [generator_parameters $class $nf $extra] $columns [lrepeat $nf $gate]]
}

# devices of one class that share gate and source in one strip
proc strip {name generator class gate source drains {extra {}}} {
    set nf [fingers $class]
    if {$nf % 2} {error "$class: a shared strip needs an even finger count"}
    set columns [list $source]
    foreach drain $drains {
        for {set i 0} {$i < $nf / 2} {incr i} {lappend columns $drain $source}
    }
    set count [expr {$nf * [llength $drains]}]
    return [list $name $generator [generator_parameters $class $count $extra] $columns [lrepeat $count $gate]]
}

# parts of one device, each drawn as fingers of its own with the drain inside
proc parts {name generator class drain gate source {extra {}}} {
    set nf [fingers $class]
    set columns [list $source]
    for {set i 0} {$i < $nf} {incr i} {lappend columns [expr {$i % 2 ? $source : $drain}]}
    set list {}
    for {set i 1} {$i <= [dict get $::size($class) parts]} {incr i} {
        lappend list [list ${name}_$i $generator [generator_parameters $class $nf $extra] $columns [lrepeat $nf $gate]]
    }
    return $list
}

# series natives of the diode and the X device, one chain for each parallel
# pair, all chains on the same inner nodes
proc chain {name tag drain gate source} {
    set count [dict get $::size(native) series]
    set nf [fingers native]
    set nodes [list $drain]
    for {set i 1} {$i < $count} {incr i} {lappend nodes ${name}_$i}
    lappend nodes $source
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        set columns [list [lindex $nodes $i]]
        for {set k 0} {$k < $nf} {incr k} {lappend columns [lindex $nodes [expr {$k % 2 ? $i : $i + 1}]]}
        lappend list [list ${name}_${tag}$i $::nvt [generator_parameters native $nf {guard 0}] $columns [lrepeat $nf $gate]]
    }
    return $list
}

# common centroid: dummy, then diode, X, X, diode for each parallel pair,
# the second pair mirrored, then dummy
set nf [fingers native]
set ndummy [list $nvt [generator_parameters native $nf {guard 0}] [lrepeat [expr {$nf + 1}] vss] [lrepeat $nf vss]]
set natives [list [list ndum1 {*}$ndummy]]
for {set pair 0} {$pair < [dict get $size(native) parallel]} {incr pair} {
    set tag [string index abcdefgh $pair]
    set diode [chain m1 $tag g1 g1 y]
    set xdev [chain m3 $tag f g1 x]
    set half [expr {[llength $diode] / 2}]
    set group [lrange $diode 0 [expr {$half - 1}]]
    lappend group {*}$xdev {*}[lrange $diode $half end]
    if {$pair % 2} {set group [lreverse $group]}
    lappend natives {*}$group
}
lappend natives [list ndum2 {*}$ndummy]

# translinear pmos, each part in its own well on its source, interleaved
# as dummy, diode, X, diode, dummy. Gate contacts at the bottom join g2 in
# the drain channel, and a narrow gate via keeps them clear of the drain
# and source stubs that pass them.
set pdiode [parts m2 $pfet ptrans g2 g2 y {topc 0 botc 1 viagate 30}]
set pxdev [parts m4 $pfet ptrans ga g2 x {topc 0 botc 1 viagate 30}]
set half [expr {[llength $pdiode] / 2}]
set pdummy [list $pfet [generator_parameters ptrans 1 {}] {vdd vdd} {vdd}]
set pgroups [list [list vdd 0.45 0 [list [list pdum1 {*}$pdummy]]]]
foreach part [lrange $pdiode 0 [expr {$half - 1}]] {lappend pgroups [list y 1.9 0 [list $part]]}
foreach part $pxdev {lappend pgroups [list x 1.9 0 [list $part]]}
foreach part [lrange $pdiode $half end] {lappend pgroups [list y 1.9 0 [list $part]]}
lappend pgroups [list vdd 1.9 0 [list [list pdum2 {*}$pdummy]]]

# CCCII core
set core_rows [list \
    [list \
        [list vss 0.5 0 [list [strip nvbn $nfet nbias vbn vss {snb mhs}]]] \
        [list vss 0.5 0 [list [single nbc $nfet ncasc vbn vcasn snb]]] \
        [list vss 6 mv $natives] \
        [list vdd 6 0 [list [single mh $pfet pfold h h g1]]] \
        [list vdd 0.45 0 [list [single mfc $pfet pfold gb h f]]] \
        [list vdd 0.45 0 [list [single pnrc $pfet pfold vbn h pnr]]] \
        [list vdd 0.45 0 [list [single pibc $pfet pcasc ib vcasp pib]]] \
        [list vss 1.4 0 [list [single mhc $nfet ncasc h vcasn mhs]]] \
        [list vss 0.5 0 [list [single bc $nfet nmircas gb vcasn sb]]] \
        [list vss 0.5 0 [list [single ac $nfet nmircas ga vcasn sa]]] \
        [list vss 0.5 0 [list [single bin $nfet nmirror sb gb vss]]] \
        [list vss 0.5 0 [list [single ain $nfet nmirror sa ga vss]]] \
        [list vss 0.5 0 [list [single mb2 $nfet nbias2 g2 vbn vss]]] \
    ] \
    [list \
        [list vdd 0.5 0 [list [strip pbias $pfet pbias ib vdd {pib pnr g1 g1 f f}]]] \
        {*}$pgroups \
    ] \
]

# one core cell for each position, with only the ports that its outputs
# need, so an unused port takes no track to the edge
foreach {variant ports} {
    z0 {y x ib vcasn vcasp vdd vss}
    zp {y x ib vcasn vcasp h ga gb vdd vss}
    zm2 {y x ib vcasn vcasp vbn ga gb vdd vss}
} {
    set core($variant) [draw_cell cccii_core_$variant $core_rows $ports east]
    save cccii_core_$variant
}

# Z+ output of CCCII2
set zplus_rows [list \
    [list \
        [list vss 0.5 0 [list [single ka $nfet nmirror ka ga vss]]] \
        [list vss 0.5 0 [list [single kb $nfet nmirror kb gb vss]]] \
        [list vss 0.5 0 [list [single kac $nfet nmircas z vcasn ka]]] \
        [list vss 0.5 0 [list [single kbc $nfet nmircas z vcasn kb]]] \
    ] \
    [list \
        [list vdd 0.5 0 [list [single sca $pfet pfold z h s]]] \
        [list vdd 0.45 0 [list [single scb $pfet pfold z h s]]] \
        [list vdd 0.45 0 [list [strip sab $pfet pbias ib vdd {s s}]]] \
    ] \
]
set zplus [draw_cell cccii_zplus $zplus_rows {z ib h ga gb vcasn vdd vss} west]
save cccii_zplus

# pmos copies of mirrors a and b, shared by the Z- outputs of CCCII3
set pmirror_rows [list \
    [list \
        [list vss 0.5 0 [list [single na $nfet nmirror na ga vss]]] \
        [list vss 0.5 0 [list [single nb $nfet nmirror nb gb vss]]] \
        [list vss 0.5 0 [list [single nac $nfet nmircas pa vcasn na]]] \
        [list vss 0.5 0 [list [single nbc $nfet nmircas pb vcasn nb]]] \
    ] \
    [list \
        [list vdd 0.5 0 [list [single pa $pfet pmirror spa pa vdd]]] \
        [list vdd 0.45 0 [list [single pb $pfet pmirror spb pb vdd]]] \
        [list vdd 0.45 0 [list [single pac $pfet pcasc pa vcasp spa]]] \
        [list vdd 0.45 0 [list [single pbc $pfet pcasc pb vcasp spb]]] \
    ] \
]
set pmirror [draw_cell cccii_pmirror $pmirror_rows {pa pb ga gb vcasn vcasp vdd vss} west]
save cccii_pmirror

# Z- output, placed twice in CCCII3
set zminus_rows [list \
    [list \
        [list vss 0.5 0 [list [strip ka $nfet nbias vbn vss {k k}]]] \
        [list vss 0.5 0 [list [single kc $nfet nzcasc z vcasn k]]] \
    ] \
    [list \
        [list vdd 0.5 0 [list [single sa $pfet pmirror sa pa vdd]]] \
        [list vdd 0.45 0 [list [single sb $pfet pmirror sb pb vdd]]] \
        [list vdd 0.45 0 [list [single sac $pfet pcasc z vcasp sa]]] \
        [list vdd 0.45 0 [list [single sbc $pfet pcasc z vcasp sb]]] \
    ] \
]
set zminus [draw_cell cccii_zminus $zminus_rows {z vbn pa pb vcasn vcasp vdd vss} west]
save cccii_zminus
foreach {cell info} [list core_z0 $core(z0) core_zp $core(zp) core_zm2 $core(zm2) zplus $zplus pmirror $pmirror zminus $zminus] {
    puts "$cell: [expr {[dict get $info width] / 200.0}] x [expr {[dict get $info height] / 200.0}] um"
}

source [file join [file dirname [info script]] top.tcl]
quit -noprompt
