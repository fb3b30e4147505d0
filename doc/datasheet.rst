qosc datasheet
==============

qosc is a trimmed 2.00 MHz quadrature sine source for SKY130, a hard macro
supplied from 1.62 V to 1.98 V and specified from -40 C to 105 C. It gives
two output currents, I and Q, with Q leading I by 90 degrees, and a digital
comp output that squares the I phase. A 5-bit current DAC sets the
frequency, and trim_sar, a successive-approximation search in logic, picks
the code by counting comp edges against a 20.000 MHz reference.

Every figure names its run and its source. The runs are listed in the
README: C13 is the fresh-clone CI run (``.ci/run``, whose sign-off step is
``signoff run signoff/qosc.toml``) at commit 44b71c5; N3 and O3 are
``signoff sim signoff/qosc.toml noise`` and ``... off_current`` at the three
corners at the same commit; C10 is the same CI run at b23c3e0; S6 is the
whole sign-off at commit eabd6ac; N2 and O2 are the noise and off_current
runs at eabd6ac; S5, N1 and O1
are the same runs at 30ab783, before the amplitude-regulation mode; P2 is
``make pushing`` at 02d442e; LIN1, D1 and Y2 are the record runs of
doc/records.rst. In the macro runs the all-pass core (CCCII1 to CCCII3 and
C1) is its extracted layout (capacitance only) and every other block is a
schematic with junction areas and estimated wire loads; signoff labels
these rows "on the schematic". Figures marked "model" come from the
real-number model, and those marked "block schematic" from a block bench
on its own.

Block diagram
-------------

::

            iref                       fcode[4:0]           ccode[2:0]
             |                            |                    |
        +----v----+   idac   +------------v--------------------v---+
        | trim_dac|--------->| bias: IB (+0.2 %/K), IB1 = IB*(28+c)/32,
        +---------+          | ilim, cascode biases                 |
                             +--+-----+------+------+------+--------+
                                |ib1  |ib2   |ib3   |ib4   |ibvcm, ibcomp
   +---------------------------------------------------------------+
   |  all-pass: CCCII1 (X = loop in) -> v1 -> CCCII2, CCCII3 + C1    |--> iout_q
   |            k*(1 - sC1Rx)/(1 + sC1Rx), Z- copies into node 4    |
   |  integrator: node 4 on C2, CCCII4 -> I copies                   |--> iout_i
   |  soft limiter with DC servo closes the loop into CCCII1's X   |
   +----------------------------------------+-----------------------+
      vcm, vcm_a, vcm_b (window replica,    | Z+/Z- pair of I
      class-AB buffers), vcm_c to agc       v
                                       comparator ----------------> comp

   trim_sar (logic on the 20 MHz reference): comp -> count -> fcode, osc_en -> en

Four translinear class-AB CCCIIs and two 10 pF MIM capacitors form a
first-order all-pass closed around a lossless integrator. The loop
oscillates at f0 = 1/(2 pi C Rx), where Rx, the intrinsic resistance of each
CCCII, falls as its bias current IB rises. The X stages run near an
inversion coefficient of 1. CCCII1 runs at IB1 = IB*(28 + ccode)/32, so its
Rx1 and the loop's excess gain follow a current ratio. A soft limiter on
the loop-closing copy of CCCII4 bounds that copy at +-ilim (ilim = 14/16 of
IB) with smooth knees, which sets the amplitude while every CCCII stays
linear; a slow servo carries the loop's DC current past the knees and is
held at its working level for about 10 us after enable. A triode NMOS
under C2 gives the integrator a small lead against CCCII4's lag.

IB comes from the 5-bit DAC current idac = iref*(20 + fcode)/32 as
IB = idac*(4 + 3*g(T))/13, where g(T), the gain of a mirror from an LVT
diode into a standard-threshold device, is near 0.95 at 27 C and rises about
0.5 %/K. IB therefore rises about 0.2 %/K, which roughly halves the
frequency drift over temperature. en = 0 turns every bias off.

Pins
----

==============  ============  ====================================================
pin             direction     description
==============  ============  ====================================================
vdd, vss        supply        1.62 V to 1.98 V
iref            current in    10 uA reference, sunk by the DAC
en              digital in    1 runs the oscillator, 0 turns every bias off
agc             digital in    1 hands the amplitude to the regulation loop
                              until en falls; an enable with agc low takes
                              ccode (see Amplitude-regulation mode)
fcode[4:0]      digital in    frequency code, from trim_sar
ccode[2:0]      digital in    condition code, static; 5 in every figure here
                              (doc/condition_code.rst)
iout_i, iout_q  current out   I and Q currents into a load near 0.9 V
comp            digital out   squared I phase, to trim_sar
==============  ============  ====================================================

trim_sar (rtl/trim_sar.sv, doc/trim.rst) takes clk (20.000 MHz), rst_n,
start and comp, and gives osc_en (to en), fcode, count[10:0], busy, done and
range_err.

Operating conditions
--------------------

========================  ===================================================
condition                 value
========================  ===================================================
supply vdd                1.62 V to 1.98 V
temperature               -40 C to 105 C
iref                      10 uA
output load (each)        5 kohm in parallel with 1 pF to 0.9 V, as in every
                          macro bench
trim reference clock      20.000 MHz; start synchronous to it
trim temperature          27 C, at the supply of use (see Supply pushing)
ccode                     5
========================  ===================================================

The three corners of every table are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 105 C,
resistors and capacitors low). Trimmed figures are after a trim at 27 C at
each corner's process and supply.

Specification
-------------

The table holds every row of the sign-off, the specification's (locked in
signoff/qosc.limits.toml) and the project's own from the design review,
with its limit, the figure at each corner from run C13 and its source. Where
a row runs at more points than the corner, "at" names them and the cells
list the figures in that order. A row not met stands in signoff/pending with
three recorded attempts; its verdict says so. The trimmed figures, the
drift, the quadrature, the THD, the start-up and the supply current are
from the whole macro at the code that the search picked.

.. include:: tables/spec_rows.rst

C13 took 81.1 min wall (spec 74.7 min, faults 5.8 min) and ended SIGNOFF
OPEN: every row that failed is in signoff/pending, and the four planted
faults each failed their row. Against C10 it has the vcm block's vcm_c
output, which now carries the amplitude block's filter preset and control
pair, and larger capacitors in the vcm and vcm_a buffers (doc/vcm.rst);
vcm_stability is met and every other row holds where it held in C10, with
figures that moved with the loads (trimmed errors by up to 0.12 points, the
amplitude mode's settling from 16.7 us to 26.3 us at tt). C10 took 79.1 min
wall and ended SIGNOFF OPEN (C11, the same run at 4ce96d4, whose commits
after b23c3e0 change no deck, printed every figure as C10 in 52.9 min wall).
C10's figures of the condition-code mode differ
from those of C8 (299feda) where the wave bench's enable step moved to KLU
(I/Q error 1.288 against 1.288 degrees at tt, 0.976 against 0.980 at
ss_cold; doc/trim.rst) and where the comparator delay's window changed
(model agreement -0.344 %, 0.071 %, -0.219 % against -0.343 %, 0.090 %,
-0.275 %; doc/comparator.rst), and C10 reads the wave bench's mismatch
rows, which C8 lost with tt sample 7's trim. Its figures of the
amplitude-regulation mode are C8's to the last digit. S6 took 73.6 min wall (531 CPU min; spec 69.8
min, faults 3.8 min) and ended SIGNOFF FAIL. Besides the pending rows, two items failed that were
mended after it: cccii_zplus_gain read the I output, which is now a copy
at 0.8 of the X current, and reads the comparator's full Z+ copy since
7617227 (0.997 to 1.002 over the corners, ``signoff sim signoff/qosc.toml
cccii_gain`` at that commit); and the planted fault agc_no_zero was not
counted because agc_step stopped with an error at ff_hot, where the faulty
loop lets the oscillation die, which agc_step reads as an amplitude since
0c773a2. An out_of_reach entry on cccii_offset_mismatch that named no
record file was taken off. The other three planted faults of
signoff/qosc.toml each failed their row (limiter_zplus on loop_sense,
dac_bit2_double on function_typical at 2.224 MHz, logic_dead_window on
logic_bench). The layout fault of the core is in signoff/allpass.toml
(doc/layout.rst). In S5 (30ab783), before the mode, the sign-off ended
SIGNOFF OPEN in 30.4 min. The I and Q amplitudes and the THD of Q in the
tables changed with the I output's copy ratio (I was 4.97 uA at tt in S5,
4.01 uA in S6).

Trim procedure
--------------

In use, trim_sar trims the macro on its own comp output. A rising edge on
start raises osc_en with code 16 and waits 1,800 clock cycles for start-up
and settling. It then decides the five bits of fcode from the MSB, one
200 us window of 4,000 cycles a bit, keeping a bit when its window counts
200 to 400 comp rises (400 is 2.000 MHz; one count is 0.25 %). Two more
windows count the result and the code above it, and the nearer count to 400
is kept. A window under 200 counts (a loop that is not running) drops its
bit. range_err rises when the kept count lies outside 388 to 412, when code
0 is still fast or code 31 still slow, or when comp held a level for fewer
than four clock samples in the last two windows (chatter). osc_en stays
high after done, and fcode holds the kept code.

====================================  ===========  ==========
step                                  cycles       time
====================================  ===========  ==========
start-up wait and first settle        1,800        90 us
settle after each later code change   400          20 us
counting window                       4,000        200 us
trim with seven windows               32,207       1,610.35 us
trim ending at code 31 (six windows)  27,806       1,390.30 us
====================================  ===========  ==========

The times follow from the cycle counts of rtl/trim_sar.sv; the logic bench
of run S5 checks the trim time of every case against them.

In simulation the same search is verified against the model at each
corner (scripts/trim.tcl, the trim bench):

1. The macro, on transistors, is enabled at code 6 and switched to code 20
   after 30 us (codes 8 and 18 if the search then lands on 6 or 20).
2. The two frequencies from comp edges give f(code) = f12*((20 +
   code)/32)^alpha; the comparator delay is read from I's rising mean
   crossings to comp's rising edges; the amplitude, the start-up delay and
   a start-up growth rate come from the same run.
3. trim_sar runs against qosc_model (model/qosc_model.sv) in Icarus and
   returns the code; a range error, a silent comparator or a failed
   simulation stops the trim.
4. The transistors are simulated at that code; their frequency is the
   trimmed one, and the model's frequency at the same code is compared with
   it (model_agreement).

A part is trimmed in the mode it runs in. With agc high from enable the
same steps run with the amplitude loop on (wave_agc), since a part whose
excess gain is below zero with the condition code held never starts with
agc low and its search would end at code 0 with range_err. The search and
the model are the same in both modes.

On 1,000 model parts spread as the corner and mismatch runs of this
characterisation give (run Y2, model), the trimmed error has a mean of
-0.07 % and a sigma of 0.84 %, lies from -1.65 % to 1.47 %, and no part
raises range_err or lies outside 3 %. The power law does not follow the
DAC's larger step into each multiple of 4 (run LIN1, -1.08 % to +1.05 %
between model and transistors over the 32 codes), so a real part near such
a step can sit up to about 1.9 % off (doc/records.rst).

Amplitude-regulation mode
-------------------------

With agc high at or after enable, a regulation loop (doc/agc.rst) sets IB1
so that the X current of CCCII4 holds an amplitude set by iref, near
1.6 uA at iout_i, and the limiter only clamps the start-up. The mode stays
latched until en falls; agc falling holds the loop's control with eps
raised by about 0.05. An enable with agc low takes ccode, and every figure
of the tables above is in that mode. en must rise from low after power-up,
because the mode latch is bistable with en high and agc low.

The mode is not signed off. In run C13 (the fresh-clone CI run at commit
44b71c5, the loop's fourth cut, whole macro with the extracted core), after
a trim with agc high, THD of I is 0.56 %, 0.44 % and 0.71 % at tt, ss_cold
and ff_hot (limit 1 %), THD of Q 0.65 % to 1.40 %, I/Q error 0.98 to 1.24
degrees, start-up 2.4 us to 3.3 us, I amplitude 1.50 uA to 1.70 uA, Q over
I 0.952 to 1.071, trimmed error -1.26 % to -0.96 % at 27 C and 450 uA of
supply current at tt. Settling at ff_hot (34.2 us) and Q over I at ss_cold
miss their own rows, the setpoint step overshoots, and 1 of 20 mismatch
samples at tt does not complete; the 19 that do give THD of I from 0.09 %
to 1.13 %. Codes 0 and 31 run with agc high at 1.62 V, -40 C and 105 C at
every corner (1.34 uA to 4.80 uA of I, frequency ratio 2.24 to 2.45).
doc/agc.rst gives every figure and what the mode still lacks; the tables
above hold its rows with the rest.

Model
-----

qosc_model gives f(code) = f12 ((b + code)/(b + 12))^alpha with b = 20, a
comparator delay, an exponential start-up from a kick at a0 = 0.2 amp with
growth rate eps 2 pi f / 2 up to the amplitude amp, and I = A sin(phi),
Q = A cos(phi) as real outputs (doc/trim.rst). Its parameters at each
corner, from the characterisation of the trim at 27 C and 1.8 V (run C13,
the trim runs of freq_trimmed at 1.8 V):

.. include:: tables/model.rst

eps is the excess gain of the opened loop at code 12, from an AC run of the
same corner inside the trim bench (doc/trim.rst); a fit to the start-up
rise read a floor of half a period there, since I rails for a few
microseconds after enable. The comparator delay is read from comp edges
simulated at steps under 1 ns (doc/comparator.rst). The search counts only
whole periods in windows that open 90 us after enable, so neither eps nor
the start-up delay moves a code.

Other characteristics
---------------------

Block figures from run S5 (block schematics for the CCCII, vcm and the
comparator; the extracted core in the macro for the loop):

======================================  ========  ========  ========
block figure (run S5)                   tt        ss_cold   ff_hot
======================================  ========  ========  ========
vcm (V)                                 1.080     0.995     1.168
CCCII input window, low edge (V)        0.666     0.763     0.637
CCCII input window, high edge (V)       1.361     1.177     1.521
CCCII X - Y offset at vcm (mV)          0.1       3.5       -4.9
Z+ / Z- to X current gain               1.000     0.997     1.001
                                        1.000     0.995     1.002
excess loop gain eps at code 12         0.171     0.149     0.130
loop zero-phase frequency (MHz)         2.05      1.94      2.08
comparator offset (nA)                  2.4       1.3       5.3
======================================  ========  ========  ========

Q has more distortion than I, because the all-pass passes the limiter's
knees to Q at full gain while the integrator divides each harmonic by its
order on its way to I. The zero-crossing error of Q is that of its mean
crossings against quadrature, which the harmonics move although the
fundamental stays in quadrature (the iq_phase row). The current with en low
is the mean supply current and I output current over a transient with en
held low. All of these are from the whole macro with the extracted core:

.. include:: tables/extras.rst

With en low, the supply current is leakage: 22 nA at tt and 3.4 uA at
ff_hot, at 105 C (run O3).

Supply pushing
--------------

With the trim code held, the frequency follows the supply. Trimmed at
1.8 V, it rises 5.0 % at tt, 7.3 % at ss_cold and 5.0 % at ff_hot from
1.62 V to 1.98 V (run P2, whole macro with the extracted core, ``make pushing`` at commit 02d442e; on the first
cut, run P1, it was 4.4 %, 6.0 % and 5.0 %). Three current sources cause
it, each with a drain that follows vdd: the DAC units under switches driven
to vdd, the uncascoded temperature branch of the bias, and the CCCII's g1
sources. A part trimmed at one supply keeps its 3 % only if its supply stays
within about 0.1 V of the trim supply. The freq_trimmed row trims and
measures at the same supply.

Noise (estimate)
----------------

ngspice has no periodic noise analysis, so the phase noise below is an
estimate from a linear .noise of the opened loop, not a measurement of the
running oscillator. The noise bench (benches/noise.sp, run N3) opens the
loop as loop_ac does and gives the current noise in into the I load at f0,
the loop's zero-phase frequency, and the slope of the loop phase there.
Near the carrier the closed loop turns a phase disturbance into a frequency
offset through that slope, which gives, for an I amplitude A,

    L(df) = in^2 / (A^2 (dphi/df)^2 df^2)

At tt, in = 39.2 pA/rtHz, dphi/df = 0.59 rad/MHz (run N3) and A = 3.98 uA
(run C13), so L is about -55.5 dBc/Hz at 10 kHz and -75.5 dBc/Hz at
100 kHz. With the same reading it is -76.4 dBc/Hz at ss_cold and
-73.5 dBc/Hz at ff_hot at 100 kHz. These are in the condition-code mode.
The estimate counts all of the I noise as circulating, so it errs high; it
holds no flicker upconversion through the limiter and no noise of the
switching comparator, so below a few kHz it is not a bound either.

Plots
-----

I, Q and comp at tt, code 12, the last 5 us of the enable step (run S5):

.. image:: plots/waveforms_tt.png

I after the enable step at 1 us, tt, code 12 (run S5):

.. image:: plots/startup_tt.png

Open-loop gain and phase of the oscillator loop at tt, code 12 (run S5):

.. image:: plots/loop_gain_tt.png

Frequency against code at tt, transistors and the model fitted by the trim
(run LIN1):

.. image:: plots/freq_code_tt.png

Drift against temperature at tt, code 12 held (run D1):

.. image:: plots/drift_tt.png

The drawn all-pass core, 198.1 um by 148.2 um (doc/layout.rst):

.. image:: plots/allpass_layout.png

The plots are drawn by tools/plots.tcl from the run folders and by
tools/layout_plot.py from the core's GDS (doc/records.rst).
