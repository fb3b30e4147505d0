Amplitude-regulation mode
=========================

With agc high the amplitude of the loop is set by a regulation loop instead
of by the condition code and the limiter. The block (spice/agc.sp) measures
the amplitude of I from two copies of CCCII4's X current, compares it with a
setpoint taken from iref before the DAC, integrates the error on a loop
filter, and sets CCCII1's bias IB1, which sets k = Rx1/Rx and so the loop's
excess gain eps without moving the frequency. The limiter stays as the clamp
for the start-up overshoot, with its current raised by half of IB while the
loop runs so that its knees stay clear of the regulated amplitude.

=======  ==========  ==========================================================
port     direction   description
=======  ==========  ==========================================================
agc      digital in  1.8 V logic, through a kit buffer like en
en       digital in  1 runs the macro; 0 resets the mode and presets the filter
dp, dm   current in  CCCII4's Z+ and Z- detector copies (x current, both signs)
iset     bias in     iref/32 from the DAC, before its switches
ib1c     bias in     IB*(28 + ccode)/32 from the bias block
ib1      bias out    CCCII1's bias, sunk
ilim     bias out    extra limiter current, sunk while the loop runs
vref     in          vcm_c from the vcm block, the control pair's reference and
                     the preset level
vdd      supply      1.62 V to 1.98 V
vss      supply      ground
=======  ==========  ==========================================================

Modes
-----

An SR latch holds the mode. en low resets it; agc high with en high sets it.
An enable with agc low therefore takes ccode exactly as before: ib1c passes
to ib1 through one nmos switch and the rest of the block carries no current
into ib1. agc rising latches the regulated mode, in which ib1c only feeds the
range reference. agc falling while the mode is latched holds the filter and
drops half a unit of IB1's base (about 6 % of IB1, +0.05 of eps), so the
amplitude grows into the limiter and a part that needs the loop keeps
running. Only en low leaves the mode. The latch has a stronger pull-up on
the reset side and a weak leak on the mode node, which sets the nominal
operating point with agc low in the condition-code mode, but an operating
point with en high from the start still has a held solution, which gmin
stepping reached in mismatch samples; en must rise from low after
power-up. The opened-loop deck (loop_ac, and the trim's eps) therefore ties
the block's en low, which with agc low only resets the latch.

The filter sits on vref whenever the mode is not latched and for about 5 us
after it latches (a 70 nA copy of the range reference charging 0.4 pF). That
is the preset: with the filter on vref the 1:3 control pair steers a quarter
of its tail to ib1, IB1 = 0.84 of IB, the point of ccode 0 with the hold
unit off. The loop's currents stay off through the preset, which also
outlasts the swing of I to one rail in the first microseconds after enable.

Loop
----

The envelope integrates eps, d(ln A)/dt = eps*w0/2, and the filter
integrates the error, so the loop is of type 2 and its filter needs a zero.

* Detector. Each copy drives a class-AB node: a native follower from vdd
  supplies the half that the copy sinks, and a stack of two lvt diodes takes
  the half that it sources. The node stays between about 0.45 V and 1.1 V,
  inside the Z compliance, and never collapses onto vss. The lower diode of
  each stack is 32 units of 1/4 in parallel and is copied by one such unit
  into the ripple filter, so the two copies together give the full-wave
  rectified current at 1/32 at every corner (copies narrower than the diode
  read 1/46 at ss_cold and 1/25 at ff_hot, since the kit's threshold
  follows W). The followers' gate comes from a replica servoed to one
  setpoint unit of quiescent current.
* Dead zone and dc removal. CCCII4's X current carries a dc in this mode,
  -0.6 uA at tt and up to about -1 uA at ff_hot against an X amplitude near
  2 uA, because the limiter's servo balances against its replica's error
  when the knees are out of reach (scratch traces at 40 us on copies of
  f7199c6). A fixed dead zone then loaded one detector node and emptied the
  other, so the regulated amplitude followed the dc (see doc/failures.rst).
  Each node now sinks the output of a pair under a tail of four range units
  (ib1c/8 each), less one unit sourced back, so at balance each node sinks
  one unit: a dead oscillation reads no amplitude. At half a unit the
  amplitudes of the three corners lay closer (1.48 uA, 1.59 uA and 1.54 uA
  at code 12), but two of the first nine mismatch samples of wave_agc at tt
  stopped and stayed dead. The pair's
  gate is servoed on 2 pF by the difference of the two sourced halves, each
  copied at 1/32, so their means are equal and the dc is taken off both
  nodes, within +-2 units.
* Ripple filter. The rectified current flows into a pmos diode with 0.35 pF
  on its gate, a log-domain pole. The mean passes exactly, since the
  capacitor's current averages to zero, and the 4 MHz ripple is cut by the
  pole of the diode's gm against the capacitor.
* Setpoint. iref/32 from the DAC, taken before its switches so that the
  regulated amplitude does not follow fcode, feeds twelve pmos units of
  26 nA. The loop settles where the filtered mean equals
  about one unit, 0.83 uA of rectified mean past the dead zone, an I
  amplitude of 1.58 uA at tt and 1.70 uA and 1.69 uA at ss_cold and ff_hot
  after a trim (wave_agc on a copy of the tree as committed).
* Proportional path. Fourteen units of the filtered mean against fourteen
  and a half units of the setpoint go straight into ib1. It sets the
  crossover, and with the integrating path it makes the zero.
* Integrating path. A quarter of the mean against a quarter of the setpoint,
  about 6.5 nA per unit of relative error, charges the loop filter
  (5 x 1.67 pF). With a proportional path of half the strength the loop
  damped a setpoint step better (23 % at tt) but crept back from its
  start-up undershoot for 30 us, and at three quarters it took 36 us; the
  full path settles in 16 us at tt, 21 us at ss_cold and 30 us at ff_hot
  (enable steps at code 12 on copies). The filter drives the gate of the narrow device of a 1:3
  nmos pair whose other gate is vref, and the narrow device's drain is on
  ib1.
* Fast path. The excess of the mean over 1.33 setpoint units charges the
  filter one to one, and the shortfall under 0.67 units discharges it four
  to one. The low side is four times faster because
  an amplitude that has collapsed regrows slowly, while a high side that
  drives eps far below zero makes the amplitude collapse (a high side of
  three units relaxed with a period near 10 us at tt and ff_hot). Its
  diodes and outputs are standard-threshold devices, which leak far less
  than lvt at 105 C into a node that integrates a few nA.
* Range. A base of 4.5 units of ib1c/8 plus the half unit that the hold
  removes, and a tail of 8 units, so IB1 spans 0.65 to 1.68 of IB.

Every switch of the loop's currents sits in the sources of its mirror,
off the filter node. The only switch on the filter node is the preset:
four native nmos with their gate at vdd while it presets, since vref sits
near 1 V on a 1.62 V supply at ss_cold, where the first 2/2 full switch of
standard devices barely conducted and left the filter 0.2 V under vref, and
a 2/2 pmos beside them. Off, the natives' gate sits 1 V under both ends.

vref is vcm_c, an open-loop follower copy of the vcm level (doc/vcm.rst),
not vcm itself, so that the filter and the pair stay off the vcm buffer's
loop. Only the
filter against vref enters the regulation, so vcm_c's 15 mV to 21 mV under
vcm does not.

The setpoint step of agc_step (iref up by 8/7 with the code down from 12 to
8, which holds IB and the frequency and raises the setpoint alone by
14.3 %) overshot by 25 % at tt before the dead zone was added, the figure
that a type-2 loop with its zero at about a third of the crossover and its
ripple pole at three times it gives. The dead zone makes the detected mean
rise about 1.5 times faster than the amplitude near the setpoint, which
raises the loop gain by as much, and the overshoot went up with it (see
Results). The step is not clean: it moves the amplitude by itself before
the loop acts (-29 % at tt and +125 % at ss_cold within a microsecond, in
a trial of this cut with a half-unit dead zone), since IB does not hold
through the code change while iref's node slews (0.31 V at ss_cold). In this
cut agc_step reads 281 %, 3743 % and 399 % at tt, ss_cold and ff_hot. With the proportional path at full strength
the recovery from that kick rings with a period near 10 us and about 0.5
of each swing left in the next, and a 10 % step of iref alone with a 2 us
edge overshoots by 45 % at tt. The linear loop, with the crossover near
90 kHz, the zero near 10 kHz and the ripple pole near 360 kHz (estimated
from the unit currents), has about 70 degrees; the lag that the runs show
beyond that was not found (a ripple capacitor of 0.2 pF changed nothing, a
dc servo three times slower made it worse).

Output balance
--------------

Q over I is w*C2*Rx4 whatever the loop gain. The loop's excess lag of about
13 degrees puts w near 0.8 of 1/(C1*Rx), so with equal copies Q/I is about
0.80 in either mode (0.80 with the amplitude loop on at tt, 0.79 with the
condition code). The I output is therefore a Z+ copy at 0.8 of the X current
(cccii_zplus_i, every device at 0.8 of the Z+ widths so the sources still
cancel the sinks' dc). The amplitude loop senses full copies, so the
regulated X amplitude does not move. The mismatch of the four Rx sets the
spread of Q/I, which an amplitude-balance loop on IB4 could hold; that loop
is not built.

Results
-------

Fourth cut: run C8, the fresh-clone CI run at commit 299feda (``.ci/run``
with an empty HOME in a clone in /tmp, 64 min wall, 451 CPU min by the
bench spans), the whole macro with the extracted all-pass core and every
other block a schematic. C8 ended SIGNOFF FAIL on two rows of the
condition-code mode, iq_phase_mismatch and startup_mismatch, whose tt
sample 7 could no longer be trimmed: with the opened-loop deck now
resetting the mode latch, that sample's eps reads at or below zero, and the
search's model refused it. The search's model now takes a floor of 0.01
(commit 306a955); every other failing row of C8 is in signoff/pending.
Run C10, the fresh-clone CI run at b23c3e0 (79.1 min wall, SIGNOFF OPEN),
printed every figure of this mode as C8 did, and trimmed tt sample 7 of the
condition-code mode. The design runs after C10 on the step's kick, the
loop's damping and the settling at ff_hot are in doc/failures.rst; none
changed the circuit. The tables below are from run C13, the fresh-clone CI
run at 44b71c5 (81.1 min wall, SIGNOFF OPEN), where the filter and the pair
take vref from vcm_c and the vcm and vcm_a buffers carry larger
capacitors. Every row holds where it held in C10. The settling moved from
16.7 us to 26.3 us at tt and from 33.4 us to 34.2 us at ff_hot with the
amplitude unchanged to 0.1 %, since it ends where a plateau about 5 % above
the final swing gives way (doc/failures.rst).

================================================  ==========  ==========  ==========
figure (wave_agc: trim at 27 C with agc high)     tt          ss_cold     ff_hot
================================================  ==========  ==========  ==========
code chosen                                       11          14          8
trimmed error at 27 C (%)                         -1.26       -0.96       -1.15
THD of I (%), limit 1                             0.56        0.44        0.71
THD of Q (%), own limit 2                         0.72        0.65        1.40
I/Q phase error (deg)                             1.24        0.98        1.16
start-up to 90 % (us)                             2.53        2.45        3.26
settling to within 2 % (us), own limit 30         26.3        19.6        34.2
I amplitude (uA), own limit 1.42 to 1.74          1.58        1.70        1.50
Q over I, own limit 0.95 to 1.05                  1.028       1.071       0.952
supply current (uA)                               450         434         468
================================================  ==========  ==========  ==========

Over 20 mismatch samples at tt, 19 complete (16 in C8 and C10): THD of I
0.09 % to 1.13 % (mean 0.62 %, mean + 3 sigma 1.40 %), THD of Q 0.43 % to
1.54 %, Q over I 0.96 to 1.12 and trimmed error -1.60 % to 0.84 %. Sample
7 stops in the characterisation, whose comparator does not toggle between
40 us and 54.5 us, since I carries a dc near its swing.

=====================================================  ==========  ==========  ==========
figure (run C13)                                       tt          ss_cold     ff_hot
=====================================================  ==========  ==========  ==========
agc_step: amplitude after the step (uA)                1.75        1.78        2.05
agc_step: overshoot (%), own limit 35                  324         348         293
agc_mode: smallest swing after agc rises / falls       0.97/0.55   0.62/0.68   1.00/0.73
agc_mode: settling after agc rises / falls (us)        19/12       20/4        40/11
code_ends_agc: I amplitude at code 0, -40 C / 105 C    1.48/1.69   1.80/1.92   1.38/1.34
code_ends_agc: I amplitude at code 31, -40 C / 105 C   2.06/4.80   2.14/4.19   2.04/4.75
code_ends_agc: frequency ratio 31/0, -40 C / 105 C     2.41/2.27   2.45/2.24   2.34/2.27
=====================================================  ==========  ==========  ==========

Over five mismatch samples at ss_cold, samples 2 and 5 stop in the
bench's trim with agc low, whose comparator does not toggle between 7 us
and 15 us (in C8 and C10 two samples left a smallest swing of 0.14 and 0.07
after agc rose, and a third did not settle in its window); the other three
keep 0.97 to 1.00 after agc rises and 0.65 to 0.78 after it falls. The
planted fault agc_no_zero failed agc_regulated_amp in C13, as it did in C7
and C8. At code 31 and
105 C the regulated amplitude rises to 4.2 uA to 4.8 uA, since the dead zone
follows IB.

First cut: the tables below are from run S6.

From run S6 (``signoff run signoff/qosc.toml`` at commit eabd6ac,
build/signoff/qosc, 73.6 min wall, 531 CPU min), the whole macro with the
extracted all-pass core and every other block a schematic. The mode's rows
of wave_agc hold at tt and are not measured at ss_cold and ff_hot, so the
locked rows thd_i_agc and thd_i_agc_mismatch stand in signoff/pending.

================================================  ==========  ==========  ==========
figure (wave_agc: trim at 27 C with agc high)     tt          ss_cold     ff_hot
================================================  ==========  ==========  ==========
code chosen                                       11          trim fails  11
trimmed error at 27 C (%)                         -1.35                   not read
THD of I (%), limit 1                             0.84
THD of Q (%)                                      1.12
I/Q phase error (deg)                             1.16
start-up to 90 % (us)                             2.53
settling to within 2 % (us)                       18.2
I and Q amplitudes (uA)                           1.76, 1.81
Q over I                                          1.028
supply current (uA)                               446
================================================  ==========  ==========  ==========

At ss_cold the trim with agc high fails: the loop needs about 35 us to pull
the limiter-held start-up amplitude down at that corner, where the
regulation point lies near the top of the IB1 range, so the
characterisation's swing at code 6 never stays above 90 % of its final value
before 29.5 us. At ff_hot the trim ends at code 11, but the swing of the
enable step is still moving at 41 us. Over 20 mismatch samples at tt, 13
complete: THD of I 0.28 % to 1.33 % (mean 0.84 %), THD of Q 0.53 % to
1.93 %, I/Q error 1.09 to 1.45 degrees, Q over I 0.94 to 1.07, settling
20 us to 34 us and trimmed error -1.65 % to 1.67 %. In five samples the
oscillation stopped after the characterisation's code step from 6 to 20,
and two ran into the end of the record (mended since, at 0c773a2).

=====================================================  ==========  ==========  ==========
figure                                                 tt          ss_cold     ff_hot
=====================================================  ==========  ==========  ==========
agc_step: amplitude after the setpoint step (uA)       1.98        2.59        1.14
agc_step: overshoot (%), own limit 35                  155         108         90
agc_mode: smallest swing after agc rises / falls       0.97/0.61   1.00/0.88   0.99/0.37
agc_mode: settling after agc rises / falls (us)        19/13       36/3        33/26
code_ends_agc: I amplitude at code 0, -40 C / 105 C    2.97/1.68   3.23/2.37   1.94/1.09
code_ends_agc: I amplitude at code 31, -40 C / 105 C   2.43/2.29   3.61/2.52   2.09/1.83
code_ends_agc: frequency ratio 31/0, -40 C / 105 C     2.45/2.27   2.59/2.25   2.37/2.28
=====================================================  ==========  ==========  ==========

Over five mismatch samples at ss_cold, agc rising left a smallest swing of
0.09 and 0.16 of the final in two samples, against 0.3, and one sample
failed to settle in its window; agc falling held 0.62 to 0.90.

With the loop's proportional path tied off (the planted fault
tests/faults/agc_no_zero.patch), agc_step read 4.6 uA at tt and 0.04 uA at
ff_hot on copies of 0c773a2, against the 0.7 uA to 3.2 uA of the
agc_regulated_amp row, and the fresh-clone CI run C7 at 0c773a2 caught it
on that row. In C7, with the record end mended, 14 of the 20 mismatch
samples at tt complete: THD of I 0.28 % to 1.33 % (mean 0.87 %), THD of Q
0.53 % to 1.93 %, I/Q error 1.09 to 1.45 degrees, Q over I 0.94 to 1.07 and
settling 20 us to 34 us; the six others stop after the characterisation's
code step.

What the first cut lacked is in doc/failures.rst. What the fourth cut
still lacks, in signoff/pending: settling at ff_hot (33 us against 30); Q
over I at ss_cold (1.07), which moves with the corner as w*C2*Rx4 does; a
setpoint step without overshoot; four of 20 mismatch samples at tt that
stop or cannot be trimmed, one of them where the X current's dc, which the
limiter's servo leaves in this mode, is near the swing (the others' causes
were not traced); and agc rising at ss_cold over
mismatch, where two of five samples fall under 0.3 of the final swing.
The mode latch is bistable with en high and agc low, so en must go from
low to high after power-up, as trim_sar's osc_en does.
