# datasheet plots from signoff run folders, drawn with gnuplot
# usage: tclsh tools/plots.tcl ?run_root?  (default build/signoff/qosc)
# The PNGs in doc/plots are made by this script; rerun it after a signoff run.
set root [file normalize [file join [file dirname [info script]] ..]]
set runs [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : [file join $root build signoff qosc]}]
set out [file join $root doc plots]
file mkdir $out

proc need {path} {
    if {![file exists $path]} {
        puts stderr "plots: $path is missing; run signoff first"
        exit 1
    }
    return $path
}

set wave [lindex [lsort [glob -nocomplain [file join $runs spec wave tt wave_*.txt]]] 0]
if {$wave eq ""} {
    puts stderr "plots: no wave run at tt under $runs"
    exit 1
}
set loop [need [file join $runs spec loop_ac tt loop_ac.txt]]

set script [string map [list @OUT@ $out @WAVE@ $wave @LOOP@ $loop] {
set terminal pngcairo size 720,420 font ",9"
set grid
set output '@OUT@/waveforms_tt.png'
set multiplot layout 2,1 title "I, Q and comp at tt after a trim at 27 C (schematic)"
set xlabel "time (us)"
set ylabel "current (uA)"
set xrange [90:95]
plot '@WAVE@' u ($1*1e6):($3*1e6) w l t 'iout\_i', '' u ($1*1e6):($4*1e6) w l t 'iout\_q'
set ylabel "comp (V)"
plot '@WAVE@' u ($1*1e6):2 w l t 'comp'
unset multiplot

set output '@OUT@/startup_tt.png'
set title "enable step at 1 us, tt (schematic)"
set xrange [0:30]
set ylabel "current (uA)"
plot '@WAVE@' u ($1*1e6):($3*1e6) w l t 'iout\_i'

set output '@OUT@/loop_gain_tt.png'
set multiplot layout 2,1 title "open-loop gain of the oscillator loop at tt, code 12 (schematic)"
set logscale x
set xrange [1e3:1e8]
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
unset title
plot '@LOOP@' u 1:2 w l t 'gain'
set ylabel "phase (deg)"
plot '@LOOP@' u 1:3 w l t 'phase'
unset multiplot
}]
set channel [open "|gnuplot" w]
puts $channel $script
if {[catch {close $channel} message]} {
    puts stderr "plots: gnuplot failed: $message"
    exit 1
}
puts "plots written to $out"
