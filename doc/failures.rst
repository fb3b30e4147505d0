Design failures
===============

Each failure below was met while the first cut was designed, in plain
ngspice runs of one block or of the loop with ideal bias sources (scratch
decks, not kept) unless a bench is named. Each gives the cause and the fix
now in the netlists.

X - Y offset of 15 mV in the CCCII
----------------------------------

The native X device first drained into a fold node held near vdd by a
cascode. The short native's output resistance is low (its current nearly
doubled from 0.15 V to 0.6 V of drain voltage), so the diode (drain at one
vgs) and the X device (drain near vdd) carried different currents for the
same gate voltage. The fold node is now held at g1, the diode's own drain,
by a PMOS level shift (mh) and the folding cascode (mfc), which takes the
offset to a few mV (cccii_offset).

Current ratios by device width
------------------------------

A 2/1 NMOS against a 1/1 one gave 20 % more than twice the current, and a
10.8 um PMOS against a 5.4 um one sat 0.17 V off in vsg, because wider
devices fall in other model bins. Every ratio is now a count of identical
unit instances.

Second harmonic of 3.8 % in each CCCII
--------------------------------------

With one 6/0.9 native against a 5/1 LVT PMOS, the native ran at gm/Id near
18 and the PMOS near 10. The two halves of the class-AB stage were unlike,
and a +-30 mV signal came out with 3.8 % second harmonic. Each native is now
two 6/0.9 devices in series against a 7/0.7 PMOS, both near the same gm/Id,
for about 1 % at the same swing.

Input window closed at ss, 1.62 V, -40 C
----------------------------------------

With narrower natives (larger vgs) and cascodes on the g1 sources, the
window needed more than 1.62 V at ss, -40 C. The translinear devices were
widened, and the g1 sources (mb1 and the fold source mf) were made long
(32/6) and left uncascoded; their cascodes had sat in triode there and let Y
draw 5 uA/V. cccii_window holds 40 mV of margin on each side of vcm.

Z offsets from the fold source
------------------------------

mf sits at vdd - g1 while the Z+ sources sat under a vcasp cascode, so the
two 2*IB currents differed by up to 0.5 uA at ff, 105 C. The Z+ source
cascodes and the copy that sets vbn now take their gates from h, which puts
their units at vdd - g1 like mf.

Limiter clipping one side
-------------------------

The loop's DC current (a few tenths of a uA from CCCII and vcm offsets)
reached X1 through the limiter, so the signal sat off centre between its
fixed clamps, clipped one side and ran CCCII4 off centre: 10 % second
harmonic in I. A servo now integrates the limiter's input against its
reference and sinks the DC at fb, so the clamps sit equally either side of
the signal. The servo's sense had to be inverted when the limiter moved to
CCCII4's Z- copy; with the old sense it railed.

Limiter clamps unlike each other
--------------------------------

The lower clamp was a diode cutting off and the upper one a starved node;
the diode's slow turn-on clipped one side later than the other (second
harmonic near 6 % at the limiter output). Both clamps are now starved nodes
and every diode keeps at least ilim.

Bias latched off at enable
--------------------------

vcasp came from a diode fed through cascodes biased by vcasp itself. At
enable, with vcasp near vdd, those cascodes were off and nothing could pull
vcasp down, so the whole macro stayed off. vcasp is now fed from the idac
input through plain diodes.

Mirrors in triode at ff, 105 C
------------------------------

With a quarter-size vcasn diode the signal mirrors sat at 0.15 V of drain
voltage at ff, 105 C, where gds was half of gm; the Z outputs copied 3 % to
5 % high there and 2 % low at ss, -40 C, which spread the excess loop gain
over the corners by 0.4. An eighth-size diode raised vcasn and cut that
spread to about 0.2 (cccii_zplus_gain, cccii_zminus_gain, loop_excess_gain).

Servo start from zero
---------------------

The servo's capacitor first hung from vss, so ctl started at 0 after enable
and the loop sat railed while it charged. It now hangs from a replica of the
servo's sink device carrying ilim, so ctl rises with the bias. The loop
still rails for about 4 us at tt: node 4 starts near 0.1 V with the bias
off, overshoots to 1.3 V as the bias comes up, and the servo then slews back
at its own rate. t90 is 8.5 us at tt (wave bench, run build/wave_tt),
within the 50 us of the startup row, so this part is left as it is.

Simulation time of the bench fixture
------------------------------------

A kit flip-flop clocked at 20 MHz on comp made each macro transient about
five times slower. The flip-flop's clock is held low in the fixture; its D
input is still the load.

Loop stopped at the top codes at ss, 1.62 V
-------------------------------------------

At code 31 the CCCII bias current is 51/32 of that at code 12. At ss,
1.62 V and 105 C the native drop put g1 at 1.34 V, so the 32/6 PMOS sources
on g1 and f (mb1, mf and the Z+ sources) had 0.28 V against a vdsat of
0.32 V and sat in triode. The open-loop gain at code 31 fell to 0.80 (eps
-0.20) at 105 C and 0.97 at -40 C, and the loop stopped. The translinear
devices now have two native and two PMOS units a position and IB is
10/13 of its former value. At the same corner the native drop is 0.27 V,
the sources keep 0.29 V against a vdsat of 0.17 V, and eps at code 31 is
+0.08 at -40 C and +0.09 at 105 C (scratch open-loop runs at code 31;
code_ends covers it now). A third native unit gave more room (+0.11 and
+0.15) but a core too large to draw in 200 um by 150 um.

Frequency fell with the widening
--------------------------------

With two units a position and IB at two thirds, code 12 ran at 1.72 MHz
(open-loop zero-phase frequency at tt). A third unit gave only 1.79 MHz,
because gm/Id saturates as the stage nears weak inversion, so the current
and not the width had to move. IB at 10/13 of its former value brings the
zero-phase frequency of code 12 back to 2.05 MHz at tt (schematic).

Mirror lag after the widening
-----------------------------

The wider translinear PMOS and the lower current raised the lag of each
CCCII from Y to its Z- outputs at 2 MHz from 4.3 to 5.2 degrees at tt and
raised eps at code 12 by about 0.04 at every corner. The signal mirrors
moved from L = 1.5 to L = 1 (NMOS 3/1, PMOS 8/1), which brought the Z- lag
to 3.5 degrees and the Z+ lag to 2.2 degrees. It costs about 15 % more
mismatch sigma in eps, which the shorter mirrors' smaller area explains.

Loop railed for tens of microseconds after enable
-------------------------------------------------

At enable node 4 starts near 0.1 V to 0.4 V, far from vcm_b, and the loop
slews it for the first 2 us to 4 us. The servo integrated the limiter's
overflow all that time, wound ctl about 1 V below its working level, and
then took 10 us to 25 us to slew back at its own small current while the
loop sat railed. At code 0 at 1.62 V the loop had not started by 30 us.
ctl is now held at its replica vrep while en is low and until a timing node
(a long copy of ilim into 0.25 pF) crosses an inverter threshold, about
10 us after enable. The hold is a full switch: with only the PMOS of the
first cut, ctl and vrep fell below its threshold and it stopped
conducting. Code 0 now starts within 6 us at tt, -40 C and 1.62 V
(scratch start-up trace; code_ends and wave's t90 cover it).

Servo of the soft limiter
-------------------------

A servo that sensed only the overflows had no gain near zero, so a 2 % to
5 % reference error moved the operating point into a knee. A sense stack of
another unit than the pass device drifted with current and drain voltage
and put 12 % centring error and 2.3 % second harmonic on I. A sense on the
lower overflow alone shifted i by its mean. The replica's pass devices ran
near triode at ff_hot (1.6 uA of offset on I, 4.7 % second harmonic), and
follower gates at vss let n2 fall below the fold node there. The servo now
senses linearly by a split of each pass follower's current through the
same 1/1 units, with an equal stack on n2, its replica drains into a copy
of n2, the upper knee is centred by ilim/6 fed back, and the follower gates
sit at vb, one vgs under vcasn (limiter_dc and loop_lag benches).

I/Q phase after the extracted wiring
------------------------------------

With CCCII4's inner nets loaded as the drawn core's are (20 fF to 30 fF on
g1, g2, f, h, ga, gb), its lag from Y to the Z+ copies put I 2.7 to 2.9
degrees behind quadrature, close to the 3 degree limit before mismatch. A
triode NMOS of about 180 ohm under C2 puts a zero near 90 MHz whose lead
cancels most of it; the error is now near 1 degree (wave bench).

Excess gain against the current ratio
-------------------------------------

With ib1 built from fourteen IB/16 units, the open-loop gain showed IB1
about 5 % under its design ratio of (28 + ccode)/32, more at ss_cold than
at ff_hot (make ccode). The condition code absorbs it, and the table of
doc/condition_code.rst is the measured one.

Drawn core
----------

The first drawing read the native class's series count as a finger count
(natives drawn 3/0.9, LVS), named the MIM instance like the first core and
replaced it (LVS), put a port label partly off its metal3 track (LVS), and
met nwell, via, metal spacing and thick-oxide sliver rules (DRC). Each was
mended in the Magic scripts. Its channel routing put 30 fF to 80 fF on the
cores' inner nets and raised eps by 0.07 to 0.10. The redrawn core, at the
new sizes, joins each shared net with a metal3 spine near its pins and runs
metal2 tracks only between their own pins, which cut that capacitance by
40 % to 60 % (doc/layout.rst). Magic also adds a metal4-over-metal3
capacitance under each MIM top plate that the MIM model already holds,
about 436 fF on n2, which lowers f0 and raises eps by about 0.04. It is left
in the extracted netlist, so the figures err on the slow side.

Supply pushing
--------------

With the code held, the frequency rises 4.4 % at tt and 6.0 % at ss_cold
from 1.62 V to 1.98 V (first cut, make pushing). Three current sources
have drains that follow vdd: the DAC units under switches driven to vdd,
the uncascoded temperature branch of the bias (xto, xtq), and the CCCII's
g1 sources (mb1, mf, pnr), which sat only 0.12 V past vdsat at 1.62 V. The
specification sets no limit on it and nothing is changed yet. The datasheet
gives the figure.

Dead windows read as slow
-------------------------

The first search kept a bit on any count of 400 or less, so a window at a
code where the loop does not run (no edges) kept it. A part whose upper
codes are dead climbed to code 31 and raised range_err although a good code
existed. A window under 200 counts now drops its bit, and a dead upper
neighbour is never kept (cases trim_dead_*, trim_never_starts).

Steady comparator chatter
-------------------------

Extra comp edges in a fixed share read as a faster part, so the search
ended at a lower code whose count lay inside 388 to 412 and no flag rose
(code 3 at a glitch after every fourth rise). range_err now also rises when
comp holds a level for fewer than four clock samples in the last two
windows; a half period within 3 % of 2 MHz lasts at least 242 ns, so a good
part cannot trip it. A glitch of 200 ns or more is counted but not flagged.

Late start not flagged
----------------------

An oscillator starting 106 us to 198 us after enable counted under 400 in
the first window, kept a wrong MSB and ended at code 16 with the flag low.
The bound of 388 to 412 on the final count now raises it (case
trim_start_130us).

DAC step at each carry into bit 2
---------------------------------

The transistor frequencies at every code at tt (``make linearity``,
doc/records.rst) show the step into each multiple of 4 about 0.45 of a step
too large (5.2 % at 3 to 4 against a mean of 2.8 %). Bits 0 and 1 are stacks
of four and two units with their bodies on vss, so the upper devices run at
a higher threshold and the two bits give less than their weight. The power
law of the model does not see it, so a trimmed part near code 12 can sit
about 1.9 % off where the model gives 1.5 %. The fix, not made yet, is bits
0 and 1 from units of their own current rather than stacks.

Placement density of the flow
-----------------------------

The flow's first configuration fixed the placement density at 0.55 while the
search needed about 0.51, so a few more states would have stopped global
placement. The density now follows the design's own lower bound plus 0.2.

trim_sar over its cell budget
-----------------------------

The tests of R16 (a window under 200 counts, the bound of 388 to 412 on the
final count, the short-pulse test) took trim_sar from 359 to 442 cells in
the flow's synthesis and from 385 to 467 after routing, against the plan's
400 (run S5). The flow's area-oriented ABC script gave more cells, not
fewer. Not fixed: the row trim_sar_cells is in signoff/pending.

A planted fault that doubled the fault time
-------------------------------------------

The DAC fault first failed model_agreement, which runs the whole trim at
three corners. In run S5 the fault phase took 4.9 minutes and the whole
sign-off 30.4 minutes, against the 30 minutes that CI aims at. The same patch moves the
model's f12 at typical from 2.017 MHz to 2.243 MHz, past the
specification's 2.2 MHz, so it now fails function_typical, one osc run at tt.
In S5 it failed model_agreement at two of the three corners (13.1 % at
ss_cold). In the fresh-clone CI at 19d5cb2 the fault phase took 56 s, and the
whole CI 27.8 minutes.

Amplitude loop: a mode latch that came up set
---------------------------------------------

The first mode latch was a symmetric pair of NOR gates. loop_ac's operating
point, with en high from the start and agc low, settled with the mode set,
so IB1 came from the idle regulation path and eps read 0.79 at tt. The reset
side now pulls up four times harder and the mode node has a weak leak, and
the same bench reads 0.163 (``signoff sim signoff/qosc.toml loop_ac --corner
tt`` on the working tree before commit 73355c7).

Amplitude loop: detector nodes that collapsed onto vss
------------------------------------------------------

The first detector took each half of I into a plain nmos diode on a CCCII4
copy. In the other half the copy's node fell onto vss, its sink devices went
into triode, and the swing coupled into CCCII4's mirror gates. With agc low
the loop ran 4.5 % slower (1.908 against 1.998 MHz at 35 us) and THD of I
rose from 3.0 % to 5.5 %, against the same circuit with the copies held on
fixed sources (agc_step on two copies of the tree at tt with agc low). Each
copy now drives a class-AB node, a native follower for the half that the
copy sinks and two lvt diodes for the half that it sources, and the
condition-code mode reads 3.1 % and 1.995 MHz again.

Amplitude loop: fast paths that collapsed the oscillation
----------------------------------------------------------

With the fast path four units strong both ways and a 7-unit tail, the loop
drove eps well below zero after the start-up overshoot, the oscillation died
within a few microseconds, and the fast path then wound eps far above zero
while the amplitude regrew from almost nothing: a relaxation cycle of about
25 us (agc_step at tt). The high side is now one unit and the low side four,
the proportional path was doubled, and the loop's currents stay off for the
5 us preset, so the first error seen is not the rail of I after enable.

Amplitude loop: limiter knees at the regulated amplitude
--------------------------------------------------------

At a 3.1 uA setpoint the loop held the amplitude, but THD of I was 7 % with
a second harmonic of 6.9 % and then, with the detector mended, 1.3 % with a
second harmonic of 1.2 %, the same as the condition-code mode shows. The
limiter's knees, which are not quite symmetric, were close to the regulated
amplitude. A lower setpoint (2.2 uA) gave 0.8 %, a limiter current raised by
half of IB gave 0.5 % to 0.6 % at the same setpoint (agc_step at tt on
copies). The loop now raises the limiter current while it runs and sets
about 2.5 uA.

Amplitude loop: one detector copy
---------------------------------

Taking both halves from one CCCII4 copy, the sunk half through the
follower's drain, would have given both halves the same delay. The copy's
dc offset then always reached the detector, and at tt a dead oscillation
still read as about the setpoint, so the loop never restarted (agc_step at
tt on a copy). The detector keeps two copies, each passing only its sourced
half.

Amplitude loop: a detector floor at the fast, hot corner
--------------------------------------------------------

At ff_hot the dc offsets of the two detector copies alone read as most of
the setpoint. After the start-up overshoot the loop reduced eps, the
oscillation died, and the filter kept drifting towards low gain, so the part
never restarted (agc_step at ff_hot). Each detector node now also sinks one
range unit (ib1c/8) in the regulated mode, a dead zone that tracks IB as the
offsets do, and the setpoint was rescaled to ten units so the regulated
amplitude stays near 2.5 uA.

Amplitude loop: bench slips found by run S6
-------------------------------------------

Three slips of the new benches showed in run S6 (commit eabd6ac) and were
mended after it. wave_agc read its twelve Fourier cycles up to the last
point of its record, which two mismatch samples could not resample; the
record now runs 0.5 us past the window, as wave's does. agc_step took its
periods from comp, so an oscillation that had stopped gave no amplitude at
all and the planted fault agc_no_zero read as an error at ff_hot instead of
a failing value; it now reads the envelope in 1 us windows. cccii_gain read
the I output's Z+ copy, which is now a 0.8 copy, and failed
cccii_zplus_gain at 0.78 to 0.80; it reads the comparator's full Z+ copy.

Amplitude loop: the X current's dc and the dead zone
----------------------------------------------------

The detector floor of the fast, hot corner (above) was not the copies'
offsets. Scratch traces of the detector's device currents (enable steps at
code 12 with agc high, 40 us, on copies of f7199c6) showed that CCCII4's X
current carries a dc in this mode: -0.6 uA at tt and -0.8 uA to -1.07 uA at
ff_hot, against -0.09 uA and -0.24 uA to -0.57 uA with agc low, and -0.45 uA
to -0.7 uA at ff_hot with the limiter's raise taken off. With its knees out
of reach the limiter's servo balances against its replica's error, which
grows with ilim. The fixed dead zone of one unit per node then met a node
that the dc had already emptied and one that it had filled, so the
regulated I amplitude was 1.80 uA at tt and 0.93 uA at ff_hot, and a dead
oscillation at ff_hot read half the setpoint. Taking the dead zone off left
a floor above the setpoint at ff_hot, where the loop wound to low gain and
the oscillation died. The dead zone is now a pair whose gate a servo sets
so that the two sourced halves have equal means, which takes the dc off
both nodes; the amplitudes became 2.06 uA at tt and 2.01 uA at ff_hot with
the same setpoint.

Amplitude loop: copies narrower than their diode
------------------------------------------------

The 1/32 copies of the detector were stacks of four 0.5 um wide devices
under a wider diode (4 um, then a stack of four 16 um devices in a trial).
The kit's threshold follows W through a corner term, so the copy read 1/32
at tt, 1/25 at ff_hot under the first diode and 1/46 at ss_cold under the
second (mean currents of diode and copy in the same traces), and the
regulated amplitude moved by as much: 2.56 uA at ss_cold against 2.03 uA at
tt. The lower diode
is now 32 units of 1/4 and each copy one such unit; the amplitudes at a
half-unit dead zone became 1.48 uA, 1.59 uA and 1.54 uA at tt, ss_cold and
ff_hot.

Amplitude loop: a preset that did not reach vcm
-----------------------------------------------

The preset's 2/2 full switch of standard devices hardly conducted at
ss_cold, where vcm sits near 1 V on 1.62 V: the nmos has about 0.6 V of
gate drive against a threshold raised by the body, the pmos under 1 V
against 1.15 V. While vcm rose after enable the filter stayed behind, 0.78 V
against 0.995 V when the preset ended, so the loop started near its
highest gain, the limiter held the amplitude near 5.8 uA and the filter took
35 us to walk up: the trim with agc high failed at ss_cold in run S6. A
20/1 switch of the same devices still left it 0.1 V short. Four natives with
their gate at vdd reach vcm, and the trim at ss_cold passes (wave_agc at
ss_cold on a copy).

Amplitude loop: the loop's speeds
---------------------------------

A fast high side of three units relaxed with a period near 10 us at tt and
ff_hot, between collapse and the limiter. A setpoint of 14 units (a lower
amplitude at a full-unit dead zone) relaxed with a period near 28 us at tt,
since the detector's gain rises as the amplitude nears the dead zone. The
proportional path at half strength (7 units) gave 23 % on agc_step at tt,
but the start-up undershoot then crept back for about 30 us; at a quarter
the loop relaxed; at three quarters it settled in 36 us. The full path with
a half-unit dead zone settles in 16 us to 21 us at the three corners, and
agc_step then reads 28 % at ff_hot, 204 % at tt and 2500 % at ss_cold,
where the step itself moves the amplitude by -29 % and +125 % before the
loop acts (see doc/agc.rst). A step of iref alone by 10 %, with a 2 us edge
and no code change, kicked the amplitude up by 45 % at tt. All of these are
enable or step runs at code 12 on copies of the tree.

Amplitude loop: a half-unit dead zone
-------------------------------------

With the dc removed, half a unit of dead zone per node gave the closest
amplitudes over the corners and THD of I of 0.55 %, 0.53 % and 0.79 % at
tt, ss_cold and ff_hot after a trim (wave_agc on a copy). Over mismatch at
tt, two of the first nine samples to finish stopped and stayed dead: one
regulated at 0.58 uA at code 6 in the characterisation and died after the
step to code 20, the other died in its check at the chosen code (the run
was stopped there). A dead part that still reads the setpoint has no path
back, since the fast low path needs the reading under 0.67 of it. The dead
zone went back to one unit and the setpoint to twelve units, which gives
0.58 %, 0.54 % and 0.94 % and amplitudes within 7.5 % of tt.

Amplitude loop: a nodeset on the mode latch
-------------------------------------------

A nodeset on the latch's two nodes in the opened-loop deck (and in
supply_op) did not hold: in 6 of 20 mismatch samples of loop_ac at ff_hot
the operating point still came up held, eps 0.63 to 0.98, since gmin
stepping lands there. An operating point with en low and then an altered en
gave the same. The nodeset was not kept. The opened-loop deck now ties the
amplitude block's en low: with agc low the block uses en only for the
latch's reset, so this is the state that en rising after power-up leaves.
loop_ac at ff_hot over 20 samples then read eps 0.035 to 0.256, sigma
0.060, mean - 3 sigma -0.023 (``signoff sim signoff/qosc.toml loop_ac
--corner ff_hot --samples 20`` on the working tree before the commit that
made the change). The latch itself is unchanged: a part still needs en low
after power-up.

Amplitude loop: open at the end of the first cut
------------------------------------------------

Not mended in the first cut (run S6): at ss_cold the loop took about 35 us
to settle, so the trim with agc high failed; at ff_hot the enable step had
not settled by 41 us; five of 20 mismatch samples at tt stopped after the
characterisation's code step from 6 to 20; the dead zone raised the
detector's gain by about 1.5, and the setpoint step overshot by 90 % to
155 % where it overshot 25 % without it; and the mode latch could come up
held with en high and agc low over mismatch (loop_ac's samples in S6). The
preset, the X current's dc and the copy ratios above were the causes of
the first two; the opened-loop deck now resets the latch.

Amplitude loop: open at the end of the fourth cut
-------------------------------------------------

The X current's dc is taken off the detector but not off the oscillator:
I still carries up to about -0.9 uA of dc on 1.2 uA of swing in a mismatch
sample at tt, where the trim cannot read the comparator's delay. Its cause
is the limiter's servo, which balances against its replica's error once
the knees are out of reach; a servo driven in this mode by the detector's
balance, filtered ahead of ctl, was the mend that this cut did not try;
tried later on copies, it left the dc where it was (see "settling at
ff_hot" below). The
setpoint step still overshoots (the loop rings after the step's own kick);
settling at ff_hot takes about 33 us against 30; Q over I moves with the
corner (1.07 at ss_cold), which only an amplitude-balance loop would hold.
Amplitude loop: the step's kick and the loop's damping
------------------------------------------------------

Design runs on copies of b23c3e0 (whole macro, the all-pass core extracted
and every other block a schematic, as in the sign-off) at tt, code 12, agc
high from the start, with iref up by 10 % at 35 us (the fixture's
iref_step, no code change) and the I envelope read in 0.5 us windows
(``signoff sim`` of a scratch copy of agc_step with the loop filter, dcs,
rip and bias nodes saved; 75 us each).

* With iref's 10 ns edge the I amplitude went from 1.62 uA to 3.67 uA
  within a microsecond, then rang with a period near 13 us (0.98, 2.18,
  1.58, 1.82 uA) to 1.81 uA. With a 1 us edge the first peak was 2.40 uA
  (300 % of the 0.20 uA change) and the rest rang less.
* The proportional path at half, one and a half and twice its strength
  made the ringing worse in all three; at one and a half and twice it did
  not settle in 40 us (swings between 0.6 uA and 4.4 uA). At half strength
  the loop relaxed with a period near 15 us. The crossover sits between the
  filter's zero and a lag above it, with little room either way; that lag
  is still not found (the dc servo's capacitor at a quarter, 0.5 pF, left
  the ringing as it was).
* The integrating path at a half, a quarter and an eighth (1 us edge) left
  the first peak where it was (2.37 uA, 2.34 uA, 2.24 uA), and the
  undershoot after it fell from 0.4 of the peak's excess to 0.28 and 0.09,
  while the amplitude crept to its final value for tens of microseconds
  (1.59 uA and still moving at 74 us with an eighth).
* In the 1 us edge the gate of CCCII1's bias (ib1) moved 1.3 mV to 1.6 mV
  less than those of IB2 and IB4 while the filter's node stood still, so
  IB1 rose by roughly 1 % to 4 % less than the other biases (the gates'
  slope in mV per per cent was not measured). The ripple node said that
  the detected mean first fell: the dead zone and the detector's quiescent
  current scale with iref and the swing does not yet, so the detector,
  whose gain the dead zone raises about 2.5 times near the setpoint, reads
  an error of about 25 % for a change of the regulated amplitude of 12 %.
  The first peak followed the proportional path's strength (3.38 uA,
  3.67 uA, 3.81 uA and 4.36 uA at half, one, one and a half and twice, 10 ns
  edge).

None of these was kept: the first peak decides agc_step's overshoot, and
no change of the filter's two paths moved it down. What the runs point to,
not yet tried: a detector whose gain near the setpoint is not raised by the
dead zone (a dead zone well under the swing's mean), so that the loop sees
the error that the amplitude has, and then the filter's zero placed once
the lag above the crossover is found.

Amplitude loop: settling at ff_hot
----------------------------------

Design runs on copies of b23c3e0 (whole macro, the all-pass core extracted
and every other block a schematic; enable step with agc high at a fixed
code, 41.5 us, the trimmed codes of run C8: 11 at tt, 14 at ss_cold, 9 at
ff_hot; ``signoff sim`` of a scratch bench that saves the loop's nodes)
read settling times of 16.7 us, 19.0 us and 33.4 us, as wave_agc did in C8.
At ff_hot the loop filter's node stood still from 20 us, but the gate of
the detector's dc servo (dcs, on 2 pF) was still moving at 40 us (0.66 V
at 10 us, 0.724 V at 40 us, about 100 mV from its partner's gate zr): the
servo's few nA slew it across the imbalance that the X current's dc of
about -0.6 uA asks for, and the amplitude creeps with it.

* The integrating path at twice its strength: 32.9 us at ff_hot, and tt
  went from 16.7 us to 23.3 us.
* The fast high path's threshold at 1.5 setpoint units in place of 1.33:
  32.9 us at ff_hot, 21.8 us at tt.
* The fast low path's threshold at 0.83 units in place of 0.67: no change.
* The dc servo's capacitor at 1 pF and 0.5 pF: 31.8 us and 30.3 us at
  ff_hot, but the amplitude it settled to rose to 1.76 uA and 1.78 uA
  against 1.58 uA and 1.57 uA at tt, outside agc_i_amp's 10 %; the 1.70 uA
  that C8 reads at ff_hot is a value still creeping at 41 us.
* The limiter's servo held at its replica throughout (ctl tied to vrep):
  the I current's dc became +0.8 uA at tt, +2.2 uA at ss_cold and
  -0.6 uA at ff_hot, and the ss_cold swing collapsed to 0.74 uA by 41 us;
  the servo takes off part of the dc, so holding it is no mend.

* The limiter's ctl driven from the detector's balance in place of its own
  sense (copies of the two sourced halves, the same as the dc servo's, into
  ctl through a new net, with the servo's own sense devices off), in either
  sign: ctl moved by 0.4 V and more, and I's dc stayed where it was with
  the servo held (+0.75 uA at tt, -0.83 uA at ff_hot), against -0.32 uA and
  -0.58 uA with the limiter's servo as built. The settling read 23.4 us and
  18.5 us to 19.0 us, at an amplitude of 1.49 uA at ff_hot.

None was kept. The settling at ff_hot is the dc servo's, and its cause the
X current's dc. The source that ctl sets at fb does not reach I's dc in
this mode, so a limiter servo driven from the detector is not the mend
that the fourth cut's notes took it for; the path by which the limiter's
own servo moves I's dc (by 1.1 uA at tt between held and running) is still
to be found.

vcm buffer loaded by the amplitude block's filter
-------------------------------------------------

With agc low the amplitude block's mode latch is reset, so its preset held
the 8.4 pF loop filter on vcm through four natives for as long as the part
ran in the specified mode, and the three reference gates of its control
pair hung on vcm as well. The one-slice vcm buffer had its Miller capacitor
sized on the block bench, which loaded vcm with one schematic Y input and
20 fF and never saw the filter. Measured in the macro (vcm_loop on the
macro with the oscillator loop opened at fb, commit ede02d1), the vcm loop
had 29.0, 30.2 and 29.8 degrees of phase margin at tt, ss_cold and ff_hot,
crossing unity near 7 MHz.

Design runs with ``signoff sim`` of that bench on copies of ede02d1:

* The amplitude block's vcm pin fed from an open-loop follower copy of the
  level (now vcm_c): 45.1, 44.5 and 44.7 degrees, crossing near 26 MHz.
  The extracted core's Y input and wiring (45 fF on vcm) and the macro's
  route are heavier than the block bench's load.
* The vcm Miller capacitor at twice its area (11.3 x 11.3 um): 58.9
  degrees at tt. The f-e capacitor at twice its area instead gave 46.4.
* vcm_a then missed at ss, 1.62 V, -40 C with R and C low (44.1 degrees)
  and read 44.6 at ff, 1.62 V, 105 C. Its f-e capacitor at twice the area
  gave 55.2 and 54.2 with 27 Ohm and 41 Ohm at 2 MHz; a Miller capacitor of
  8 x 8 um from e to vcm_a gave 62.5 degrees but 75 Ohm and 99 Ohm at
  2 MHz, and one of 4 x 4 um 50.3 degrees and 35 Ohm.
* Over ten mismatch samples at ss_cold the vcm loop read 46.7 to 60.7
  degrees with the 11.3 um Miller capacitor. In the worst sample a
  14 x 14 um one gave 52.4 and a 16 x 16 um one 54.8.

Kept: vcm_c feeds the amplitude block, the vcm Miller capacitor is
16 x 16 um and vcm_a's f-e capacitor 9.8 x 9.8 um (doc/vcm.rst).

Run C13 (the fresh-clone CI at 44b71c5) then read the amplitude mode's
settling at 26.3 us at tt and 34.2 us at ff_hot, against 16.7 us and
33.4 us in C10, with every verdict as before. The envelope of I shows the
cause of the spread: from about 18 us the amplitude sits on a plateau near
1.67 uA, about 5 % over the final 1.58 uA, and the settling time is the
end of that plateau. wave_agc at tt on copies of 44b71c5 (``signoff sim``,
nominal) read:

* as committed: 26.3 us; the commit before the change (1d5886f): 16.7 us;
* the amplitude block on vcm itself, the new capacitors kept: 21.8 us
  (33.1 us at ff_hot);
* the amplitude block on an ideal copy of vcm: 24.8 us (34.2 us at ff_hot);
* vcm_c with four source and four follower units (IB, 4 uA): 16.7 us
  (34.4 us at ff_hot).

At tt the final amplitude agrees within 0.1 % and the frequency within
0.06 % in all of them, and THD of I reads 0.53 % to 0.59 %. The four-unit follower was not kept: it puts the vcm block at
62 uA against the plan's 60 uA and gains nothing at ff_hot, whose settling
is the dc servo's creep described above.
