Record runs
===========

The frequency code fcode sets the bias of every CCCII through a 5-bit
current DAC, and the trim assumes that the frequency follows the power law
f(code) = f12 ((20 + code)/32)^alpha fitted from codes 6 and 20. The runs
below compare that law with the transistors at every code, run the search
on 1,000 model parts spread as the corners and mismatch give, and make the
datasheet plots. They stay outside CI. In every transistor run the all-pass
core is its extracted layout (capacitance only) and the other blocks are
schematics, although signoff labels the rows "on the schematic". The
machine was shared with other simulations during every run, so the times
are wall times under load.

=====  ==============================================================  ==========  ==============================
run    command                                                         commit      folder
=====  ==============================================================  ==========  ==============================
LIN1   ``make linearity``                                              54e33be     build/linearity
Y1     the three steps of ``make yield``, see below                    54e33be,    build/yield
                                                                       9e7262a
Y2     step 3 of ``make yield`` again, on the corner and               30ab783     build/yield
       mismatch folders of Y1, with the search of R16
D1     ``signoff sim tools/records.toml code_freq --corner tt          9e7262a     build/signoff/drift
       --at code=12 --at temp=-40,-20,0,27,50,80,105 --samples 0
       -j 1 --out build/signoff/drift``
W1     ``signoff sim signoff/qosc.toml wave --corner tt --samples 0``  c651f50     build/signoff/qosc.sim.wave
A1     ``signoff sim signoff/qosc.toml loop_ac --corner tt             9e7262a     build/signoff/qosc.sim.loop_ac
       --samples 0``
=====  ==============================================================  ==========  ==============================

No design file changed between these commits. tools/linearity.tcl, which
only reads the run folders, was written while LIN1 simulated and is the
one of commit 9e7262a. The corner runs of Y1 were started just before
commit 54e33be with the same tools files.

Frequency against code
----------------------

``make linearity`` runs the trim bench at tt, 1.8 V and 27 C for the model
(two ngspice runs of the code bench go on beside it) and the code_freq
bench of tools/records.toml at every code with ``--at code=0,...,31``. The
code bench holds the code from enable and takes the frequency from the
rising edges of comp between 20 us and 39.5 us, after the servo hold. It
also compares the first half of that window with the second
(settle_pct), which stayed within 0.17 % at every code. tools/linearity.tcl
writes build/linearity/table.txt, and the target draws
doc/plots/freq_code_tt.png.

Run LIN1 took 23.1 min wall (41.8 CPU min) with two code runs at a time.
Every code oscillated. The trim in the same run fitted f12 = 2.01084 MHz
and alpha = 0.92275, chose code 12, and measured 2.0171 MHz there in its
own window of 16 us to 31.5 us, 0.05 % from the code bench's 2.0160 MHz.
The model error is the model's frequency against the transistors'.

======  ==============  =========  =========  ========
code    transistors     model      model      step
        (MHz)           (MHz)      error (%)  (%)
======  ==============  =========  =========  ========
0       1.31751         1.30324    -1.083     -
1       1.36872         1.36326    -0.399     3.887
2       1.42531         1.42305    -0.158     4.135
3       1.47666         1.48264    0.405      3.603
4       1.55285         1.54202    -0.697     5.160
5       1.60495         1.60121    -0.233     3.355
6       1.66032         1.66023    -0.006     3.450
7       1.71046         1.71906    0.503      3.020
8       1.78605         1.77773    -0.466     4.419
9       1.83693         1.83623    -0.038     2.849
10      1.89126         1.89458    0.176      2.958
11      1.94262         1.95278    0.523      2.716
12      2.01601         2.01084    -0.256     3.778
13      2.06754         2.06876    0.059      2.556
14      2.12198         2.12653    0.215      2.633
15      2.17164         2.18418    0.578      2.340
16      2.24431         2.24170    -0.116     3.346
17      2.29416         2.29910    0.215      2.221
18      2.34753         2.35638    0.377      2.326
19      2.39686         2.41354    0.696      2.101
20      2.47009         2.47059    0.020      3.055
21      2.51948         2.52753    0.320      2.000
22      2.57156         2.58436    0.498      2.067
23      2.62151         2.64109    0.747      1.942
24      2.69253         2.69772    0.193      2.709
25      2.74145         2.75424    0.467      1.817
26      2.79529         2.81067    0.550      1.964
27      2.84272         2.86701    0.854      1.697
28      2.91323         2.92325    0.344      2.480
29      2.96073         2.97940    0.631      1.630
30      3.01413         3.03546    0.708      1.804
31      3.05934         3.09144    1.049      1.500
======  ==============  =========  =========  ========

The model holds within 1.1 % at every code, and within 0.7 % from code 1
to code 22. No step falls, so the search sees a monotonic frequency. The
steps are not even, though. The step into every multiple of 4 is larger
than the steps on either side: 5.16 % from code 3 to 4 against 3.60 % and
3.36 % beside it, 4.42 % from 7 to 8, 3.78 % from 11 to 12, and 3.35 %
from 15 to 16 against 2.34 % and 2.22 %. The bit of weight 4 is therefore
about half a step heavier than bits 0 and 1 together plus one unit, while
the carries into bits 3 and 4 (7 to 8, 15 to 16) add no error of their
own beyond that pattern.
The model error follows as a sawtooth of period 4, which the power law
cannot follow. A part that lands midway in the 11 to 12 step can be
1.9 % off after the trim, against the 1.5 % of the model's own step
there, and the 5.16 % step at code 3 would allow 2.6 %. Both stay inside
the 3 % of freq_trimmed, but the yield run below, made on the model, does
not contain this error.

Trim yield on the model
-----------------------

tools/yield.tcl draws model parts, runs the harness of doc/trim.rst
(trim_sar against qosc_model in Icarus) once a part with three vvp runs at
a time, and writes every part to build/yield/parts.txt and the summary to
build/yield/table.txt. The trimmed error is the model's frequency at the
chosen code against 2 MHz. Run Y1 used the first search, in which every
window decided its bit and range_err came only from code 0 or code 31.
Run Y2 repeated step 3 on the same corner and mismatch runs with the search
of doc/trim.rst (dead windows drop their bit, the flag on the final count
and on short comp pulses; R16 of doc/design_review.rst) and every model
part at top_code 31. It took 5.8 min wall. Its build/yield/parts.txt is
byte for byte that of Y1 (compared with cmp), so the summary below holds
for both: no part of this spread has a dead code or a final count outside
388 to 412, so the new search keeps the same codes and raises no flag.

The spread comes from the characterisation transient of the trim (codes 6
and 20, tools/characterise.tcl), run on its own:

==========================  =========  =========  =========  =====================================
quantity                    tt         ss_cold    ff_hot     source
==========================  =========  =========  =========  =====================================
model f12 (MHz)             2.0108     1.8993     2.0322     build/yield/corners, each corner at
                                                             its own supply and temperature
model alpha                 0.9227     0.9763     0.8650     the same runs
osc at code 12 (MHz)        2.017      1.909      2.038      run S4 (README), for comparison
f12 mismatch, sigma         3.79 %                           20 samples at tt, build/yield/mismatch
alpha mismatch, sigma       0.0116                           the same samples
correlation of f12, alpha   -0.788                           the same samples
==========================  =========  =========  =========  =====================================

Each part takes one normal draw for its process. The corners stand at 3
sigma of it, f12 and alpha move together on a straight line from tt to
ss_cold for negative draws and to ff_hot for positive ones, and draws
beyond 3 sigma go past the corner on the same line. Mismatch is then added
as a correlated normal pair with the sigmas and the correlation of the 20
samples, the same at every process point. The other model inputs are those
of the tt corner run (tdelay_ns 25.8, eps 0.883, amp 3.87 uA, a0 0.2 amp,
tstart_us 3.61), with b = 20 and top_code = 31. The seed is 1.

Run Y1 was made by these commands, the same as ``make yield`` but with
fewer simulations at a time while the linearity run shared the machine:

1. ``signoff sim tools/records.toml characterise --corner tt,ss_cold,ff_hot
   --samples 0 -j 2 --out build/yield/corners`` (2.7 min wall)
2. ``signoff sim tools/records.toml characterise --corner tt --samples 20
   -j 1 --out build/yield/mismatch`` (36.6 min wall, one run at a time;
   the row of this run still printed the sigma, which ``make yield`` no
   longer asks for)
3. ``tclsh tools/yield.tcl 1000 1`` (4.7 min wall)

=======================================  ===============================
figure (Y1 and Y2, model, 1,000 parts)   value
=======================================  ===============================
trimmed error, mean (%)                  -0.070
trimmed error, sigma (%)                 0.842
trimmed error, least and greatest (%)    -1.645 and 1.466
parts outside +-3 %                      0
range errors                             0
failed runs                              0
parts not at the nearest code            32
=======================================  ===============================

=====  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===
code   8    9    10   11   12   13   14   15   16   17
=====  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===
parts  1    27   83   235  262  227  115  43   6    1
=====  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===

The 32 parts off the nearest code lie where both candidates are within
one count of the same distance from 400. Thirty kept a code that counted
394 or 395 against about 406 for the code above, and two kept a code that
counted 405. Whole counts and the tie to the lower code then keep a code
whose frequency is up to 0.2 % farther from 2 MHz. The worst error,
-1.645 %, is such a part. The corners and mismatch keep every part between codes 8
and 17, far from both ends of the range. The spread of run X1
(doc/crossings.rst), 1.72 MHz to 2.33 MHz at code 12, is wider than the
three corners. It would put a part without mismatch at about code 18 and
code 7, and 3 sigma of mismatch adds about four codes either way, still
inside the range.

The characterisation also showed two readings that do not bear on the
yield. Its comparator delay (tdelay_ns) runs from 5 ns to 278 ns over the
mismatch samples, probably because a comp edge that falls close to the
mean crossing of I is averaged modulo the period (measure::edge_delay).
Its start-up growth rate (eps) reads 0.88 at tt and 0.02 to 0.03 at ss_cold and ff_hot, because I
rails for a few microseconds after enable (doc/plots/startup_tt.png). The
search counts only whole periods, so neither moves a code.

Drift against temperature
-------------------------

Run D1 holds code 12 at tt, 1.8 V, and moves the temperature of the code
bench. It took 9.0 min wall, one run at a time.

===================  =======  =======  =======  =======  =======  =======  =======
temperature (C)      -40      -20      0        27       50       80       105
===================  =======  =======  =======  =======  =======  =======  =======
frequency (MHz)      2.1142   2.0754   2.0456   2.0160   1.9986   1.9777   1.9512
drift from 27 C (%)  4.87     2.94     1.47     0        -0.87    -1.90    -3.21
===================  =======  =======  =======  =======  =======  =======  =======

The ends agree with the tempco bench of run S4 at tt (4.8 % and -3.3 %).

Plots
-----

tools/plots.tcl draws the PNGs in doc/plots with gnuplot (the Debian
package gnuplot-nox) from signoff run folders and stops with the missing
path and the command that makes it when an input is absent or garbled.
By default it reads the wave and loop_ac runs of a whole sign-off
(build/signoff/qosc), the linearity table (build/linearity) and the drift
sweep (build/signoff/drift); ``-wave``, ``-loop``, ``-linearity`` and
``-drift`` name other folders, and plot names choose some of the plots.
``make plots PLOT_ARGS="..."`` passes them on. The committed waveform,
start-up and loop-gain plots were made by ``tclsh tools/plots.tcl
waveforms startup loop_gain`` from the whole sign-off run S5 of the
README, the others from the record runs above:

=========================  ======================================  ====
plot                       input                                   run
=========================  ======================================  ====
waveforms_tt.png           spec/wave/tt/wave_12.txt, last 5 us     S5
startup_tt.png             spec/wave/tt/wave_12.txt, 0 to 30 us    S5
loop_gain_tt.png           spec/loop_ac/tt/loop_ac.txt             S5
freq_code_tt.png           build/linearity/table.txt               LIN1
drift_tt.png               spec/code_freq/tt_code_12.0_temp_*      D1
allpass_layout.png         build/layout/allpass.gds                ``make plots``
=========================  ======================================  ====

Before S5, the first three were drawn from runs W1 and A1. Run W1 gave
the figures of run S4 at tt again: code 12, 2.0169 MHz, I/Q phase error
1.10 degrees, THD of I 2.95 %, t90 2.97 us and 394 uA, in 3.4 min wall.
Run A1 gave eps 0.171 at 2.052 MHz and took 19 s.

Run times
---------

=====================================================  ==================================
what                                                   wall time (shared machine)
=====================================================  ==================================
``make linearity``, two code runs at a time (LIN1)     23.1 min
``make yield``: corner runs, -j 2 (Y1)                 2.7 min
``make yield``: 20 mismatch samples, -j 1 (Y1)         36.6 min (-j 3 not timed)      
``make yield``: 1,000 parts, three vvp at a time (Y1)  4.7 min
temperature sweep, 7 runs, -j 1 (D1)                   9.0 min
``tclsh tools/plots.tcl``                              a few seconds
=====================================================  ==================================
