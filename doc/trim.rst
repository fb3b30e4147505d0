Frequency trim
==============

trim_sar (rtl/trim_sar.sv) sets the 5-bit frequency code fcode of the
oscillator by counting rising edges of the comparator output comp against the
20.000 MHz reference clock. A window of 4,000 clock cycles (200 us) holds 400
edges at 2.000 MHz, so one count is 0.25 % of frequency. A higher code gives a
higher frequency. The search runs against the real-number model qosc_model
(model/qosc_model.sv) in Icarus.

The search is the same in both modes of the macro. A part that runs with
agc high is trimmed with agc high (the benches set trim::agc in
scripts/trim.tcl, which drives the agc pin of every deck), because with the
condition code held some parts never start and would end at code 0 with
range_err.

Search
------

comp is asynchronous to the clock and passes through two flip-flops before
its rising edges are counted. After every code change the search waits 400
cycles (20 us) before a window opens. The five bits are decided from the MSB.
Each bit is set, the code settles and is counted, and the bit is kept when
the count lies from 200 to 400.

A count under 200, half the target, means that the loop does not run at that
code (a dead window). It is read as too fast and the bit is dropped, because
a loop that stops does so at the upper codes. A part whose codes 21 to 31 are
dead therefore still reaches a good code 16 to 20, and one that never starts
ends at code 0. The result of the five windows is the largest running code
whose count is at most 400.

Two more windows then measure the result and the code above it. The code
whose count is nearer to 400 is kept, and a tie keeps the lower code. The
upper code is never kept when its own window is dead. When the search ends
at code 31 there is no code above it, so the last window is skipped.

========  ===================================  ======================================
window    code applied                         decision at the end of the window
========  ===================================  ======================================
1 to 5    result so far with the bit under     bit kept when the count lies from 200
          test set, from bit 4 down to bit 0   to 400
6         search result                        count stored
7         search result + 1 (not at code 31)   nearer count kept, ties to the lower
                                               code, a dead window never kept
========  ===================================  ======================================

Range error
-----------

range_err is decided once, at the end of the last window, from the kept code
and its count. It is asserted when any of these holds:

- the count lies outside 388 to 412 (3 % of the target)
- the code is 0 and its count is above 400, or the code is 31 and its count
  is below 400
- in window 6 or 7, comp held a level for fewer than 4 clock samples

The bound covers a dead final code, a loop that never starts, and a part
whose codes near 2 MHz are dead. It also covers a start later than the wait
when the first window sees only part of the oscillation. A typical part that
starts 130 us after osc_en counts 347 at code 16 in the first window, keeps
the MSB and ends at code 16 with 435 counts, which raises the flag. A start
before about 106 us still counts more than 400 there, and one after about
198 us gives a dead first window, so both end at the right code.

A part that can be trimmed ends within half a code step of 2 MHz. Near the
target a step is about 2 % to 3 % (1.6 % at code 24 and 2.8 % at code 5 with
b = 20 and alpha = 0.7), so the kept count lies within six counts of 400,
one more for quantisation, and the bound cannot touch it.

Comparator chatter that adds a fixed share of edges reads as a faster part.
The search then ends at a lower code whose count can lie inside the bound,
so the count alone cannot catch it. The pulse test does. At a code within
3 % of 2 MHz every half period of comp lasts at least 242 ns, which is 4
samples at 20 MHz, while a glitch shorter than 150 ns holds its level for at
most 3. A glitch that falls between two samples is not counted either.

Start-up handshake
------------------

trim_sar owns the oscillator enable. A rising edge on start while busy is low
asserts osc_en, applies code 16 and starts a wait of STARTUP_CYCLES (1,400
cycles, 70 us) followed by the usual 400-cycle settle, so the first window
opens 1,800 cycles after osc_en rises. The oscillator needs up to 50 us to
start, and without the wait the first window could open while comp was still
silent. The low count would keep the MSB, give a wrong code and raise no
flag.

osc_en stays high after done, so the oscillator keeps running at the kept
code. Only rst_n clears it. A new start edge while busy is low repeats the
whole trim, including the start-up wait. start is sampled on the clock
without a synchroniser, so it must come from logic on the reference clock.

Timing
------

All times are at the 20.000 MHz clock, and the trim time runs from the rise of
osc_en to the rise of done.

======================================  ===========  ==========
step                                    cycles       time
======================================  ===========  ==========
start-up wait and first settle          1,800        90 us
settle after each later code change     400          20 us
counting window                         4,000        200 us
decision after each window              1            0.05 us
trim with seven windows                 32,207       1,610.35 us
trim ending at code 31 (six windows)    27,806       1,390.30 us
======================================  ===========  ==========

Ports
-----

=========  =====  =======================================================
port       dir    description
=========  =====  =======================================================
clk        in     20.000 MHz reference clock
rst_n      in     asynchronous reset, active low
start      in     trim request on its rising edge, synchronous to clk
comp       in     comparator output, asynchronous
osc_en     out    oscillator enable, to the macro's en
fcode      out    frequency code [4:0], the trial code while busy, the
                  kept code after done
count      out    count [10:0] of the kept code, valid while done is high
busy       out    trim in progress
done       out    trim finished, held until the next start edge
range_err  out    range error of the last trim, valid while done is high
=========  =====  =======================================================

Every output is 0 right after rst_n falls, with or without a clock.

Synthesis
---------

Run from the project root::

    yosys -p "read_slang rtl/trim_sar.sv; synth -top trim_sar; stat"

gives 424 generic cells, 57 of them flip-flops. Mapped to the PDK's
sky130_fd_sc_hd cells at tt, 25 C and 1.80 V (dfflibmap and abc with that
liberty file, then stat) it gives 378 cells and 3,279 um2, 57 of them
sky130_fd_sc_hd__dfrtp_1. The budget is 400 cells. Both counts were run at
commit 30ab783; the routed count is under Implementation.

Implementation
--------------

trim_sar is placed and routed by the PDK's stock OpenROAD flow for
sky130hd. ``make flow`` runs flow/run.sh, which takes rtl/trim_sar.sv as it
stands through flow/config.mk and flow/trim_sar.sdc into build/flow. The
flow bench of signoff/qosc.toml runs the same script. Setup and hold are
timed and repaired at two corners at once, slow (ss, 1.60 V, 100 C) and fast
(ff, 1.95 V, -40 C), with a derate of 0.95 early and 1.05 late on every delay.
Timing repair runs after the clock tree, once the input and output delays
have been set again against the tree's mean clock arrival, with a hold margin
of 0.1 ns.

The constraints treat the block as a neighbour of the analog macro on the
reference clock.

=================  ==========================================================
port               constraint
=================  ==========================================================
clk                20.000 MHz (50 ns), uncertainty 0.2 ns setup, 0.05 ns hold
start, rst_n       input delay 0 to 20 ns (40 % of the period)
comp               at most 5 ns to the synchroniser's first flip-flop, no
                   hold check
every output       output delay 0 to 20 ns, load 0.02 pF
=================  ==========================================================

comp is asynchronous to the clock, so only the delay of its path to the
first synchroniser stage is bounded. That bound is also the block's tightest
setup path.

The die is 100 um by 100 um with a core of 90 um by 90 um. The figures below
come from the flow bench of the whole sign-off run S5 (README) at commit
30ab783, with the search of R16 (folder build/flow, its
reports/sky130hd/trim_sar/base and logs). They are taken from the routed
layout with the flow's own extraction (OpenRCX with the platform's rules),
which gives one set of parasitics to both corners.

=========================================  ===================================
figure (run S5)                            value
=========================================  ===================================
cells after synthesis (synth_stat.txt)     442, 3,930 um2, 57 flip-flops
cells after routing, tap cells aside       467 (plan: 400, not met)
clock tree cells among them                9 buffers, 7 inverters
timing repair buffers among them           31: 23 port buffers, 1 hold
                                           buffer, 7 others
tap cells                                  102
cell area, tap cells included              4,539 um2
utilisation of the core                    58 %
violations after detailed routing          0
=========================================  ===================================

=======  ================  ===============  ===================
corner   check             slack (ns)       slack without the
                                            derate (ns)
=======  ================  ===============  ===================
slow     setup             4.380            4.397
slow     hold              0.404            0.500
fast     setup             4.808            4.814
fast     hold              0.105            0.142
=======  ================  ===============  ===================

The worst hold path is the synchroniser's own stage from comp_meta to
comp_sync at the fast corner. flow/final_report.tcl writes the slack of each
corner, with and without the derate, to 6_corner_slack.rpt. The flow took
4.7 min wall with NUM_CORES = 2, which the bench sets, while the rest of
the sign-off shared the machine (1.9 min alone at ce4be6c).

The routed block is over the plan's 400 cells. Before R16 the same flow
gave 359 cells after synthesis and 385 after routing (run at ce4be6c); the
dead-window test, the final-count bound and the short-pulse test of R16 add
83 cells to the synthesis. The mapped count of Synthesis above, 378, is
under the budget; the flow's speed-oriented ABC script, its clock tree and
its port buffers add the rest. The flow's area-oriented script
(ABC_AREA = 1, tried on a copy at 30ab783) gave 490 cells after synthesis
and 530 after routing, more rather than fewer. The row stands in
signoff/pending as trim_sar_cells.

Oscillator model
----------------

qosc_model is a behavioural model of the macro for Icarus. Its parameters are
real input ports, set once at time 0 and held, because they come from a
transistor characterisation at the run's corner.

=================  ===========================================================
quantity           model
=================  ===========================================================
frequency          f(code) = f12_hz ((b + code) / (b + 12)) ^ alpha
growth rate        sigma = eps 2 pi f / 2
amplitude          A = a0 exp(integral of sigma dt) from the kick, held at amp
phase              phi = 2 pi integral of f dt from the kick
outputs            i_out = A sin(phi), q_out = A cos(phi), so Q leads I by 90
                   degrees
comparator         comp = (i_out > 0), delayed by tdelay_ns
running            only while en is high and fcode <= top_code
chatter            comp falls 60 ns after every chatter_every-th rise and
                   rises 60 ns later (none when chatter_every is 0)
=================  ===========================================================

The kick comes tstart_us after en rises. Before it i_out and q_out are 0 and
comp is low. A change of fcode changes f at once and keeps the phase
continuous. When en falls, i_out and q_out return to 0 and comp goes low
tdelay_ns later. A code above top_code stops the loop in the same way, and a
return to a running code starts it again after tstart_us from a new kick, so
top_code = 31 is a sound part, a lower value a part whose upper codes are
dead, and -1 a part that never starts. Each chatter glitch is longer than one
50 ns clock period, so the synchroniser sees one extra rise for it. comp edges are exact to the 1 ps time precision, while
i_out and q_out are updated on a 10 ns grid.

=============  ========  =================================================
port           dir       description
=============  ========  =================================================
en             in        oscillator enable
fcode          in        frequency code [4:0]
f12_hz         in real   frequency at code 12 (Hz)
b              in real   DAC offset in units of one code step
alpha          in real   exponent of frequency against DAC current
tdelay_ns      in real   comparator delay (ns)
eps            in real   excess loop gain
amp            in real   final amplitude, in the unit of i_out and q_out
a0             in real   start kick, in the same unit
tstart_us      in real   start-up delay from en to the kick (us)
top_code       in int    highest code at which the loop runs, -1 for none
chatter_every  in int    a comp glitch after every Nth rise, 0 for none
comp           out       squared I phase
i_out          out real  I phase
q_out          out real  Q phase
=============  ========  =================================================

The trim bench (benches/trim.tcl with scripts/trim.tcl) sets these
parameters from the transistors at its own corner. The characterisation
transient gives f12_hz, alpha, tdelay_ns (doc/comparator.rst), amp and
tstart_us, the time from en until the swing of I stays above 20 % of amp,
with a0 = 0.2 amp.

eps is the excess gain of the opened loop at code 12, taken from an AC run
of the wiring of benches/loop_open.sp (as in the loop_ac bench) inside the
same command bench, as the gain less one where the phase last falls through
0 degrees. Before, eps was fitted to the rise of the I swing from 20 to 80 %
of amp, with a floor of half a period on that span. At tt the current rails
for about 3 us after en and then swings at 4.5 uA in its first whole period
and 3.9 uA after it (characterise_6_20.txt of run trim_base below), so the
rise was shorter than the floor and the fit returned the floor's figure. No
exponential part of the envelope is left to fit at that corner, which is why
the loop gain is used. The model now reaches amp about ln(5)/sigma after its
kick (about 1.5 us at tt), where the transistors take under one period, but
the search waits 70 us before its first window, so the code is not affected.
Where the opened loop reads eps under 0.01 in a part whose characterisation
started at both codes (tt sample 7 of the wave bench in run C8, once the
opened-loop deck reset the amplitude block's mode latch), the search's
model takes 0.01 and the reported model keeps the measured figure, since
eps shapes only the model's envelope and not its comp edges, which toggle
every half cycle from tstart; the harness refuses an eps at or below zero.

=============================  ============  ============  ===========
figure at tt, 27 C, 1.8 V      trim_base     trim_delay    trim_eps
=============================  ============  ============  ===========
commit                         61f34b1       3f9e9af       fb63248
model_eps                      0.8825        0.8825        0.1710
model_tdelay_ns                25.84         27.64         27.64
model_amp (uA)                 3.870         3.857         3.857
model_f12_hz (MHz)             2.0108        2.0105        2.0105
code, count                    12, 402       12, 402       12, 402
freq_mhz                       2.0171        2.0171        2.0171
model_error_pct                -0.311        -0.326        -0.326
wall time (s)                  150           209           208
=============================  ============  ============  ===========

Each run is ``signoff sim signoff/qosc.toml trim --corner tt --at temp=27
--at vdd=1.8 --samples 0 --out build/runs/NAME`` at the commit given. The
``--at`` options keep the single run at the corner's own temperature and
supply, where the bench would otherwise add the three supplies of the
freq_trimmed row. amp, the mean swing of the last ten periods before 29.5
us, moved by 0.3 % from trim_base to trim_delay because half of those
periods now fall in the window of fine steps. The loop_ac bench at tt at
61f34b1 (folder build/runs/loop_ac_base) printed eps = 0.1710 as well.
ss_cold and ff_hot were not run again.

Transient solver
----------------

The characterisation deck of the trim procedure runs with ngspice's KLU
solver (``.option klu``), and so do the enable steps of the wave benches and
the amplitude-regulation mode's decks; the verification deck keeps the
default solver, Sparse 1.3. A run with ``--at klu=0`` sets the default
solver on the characterisation deck too, so that both can be compared at one
commit. No .noise deck uses KLU.

The two solvers were first compared with KLU on every transient deck that
trim::deck writes (scripts of 1bfa5c6), on the trim bench at tt, 27 C, 1.8 V
and on the wave bench at tt. The wave pair ran at the same time, and the
trim pair overlapped for half of its time, with other simulations on the
machine. The times of single decks are from the file times of each deck and
of its output, and like the wall times they are good to about 20 % (the same
characterisation deck with KLU took 109 s in one run and 127 s in another).

=============================  ============  ============
trim bench, tt                 default       KLU
=============================  ============  ============
run                            trim_sparse   trim_klu
model_f12_hz (MHz)             2.0105        2.0104
model_alpha                    0.92176       0.92363
model_tdelay_ns                27.644        27.630
model_eps                      0.17104       0.17104
model_amp (uA)                 3.8565        3.8402
model_tstart_us                3.6138        3.6155
code, count                    12, 402       12, 402
freq_mhz                       2.0171        2.0166
freq_error_pct                 0.8554        0.8325
model_error_pct                -0.3261       -0.3115
characterisation deck (s)      170           109
verification deck (s)          55            48
whole bench, wall (s)          243           178
=============================  ============  ============

=============================  ============  ============
wave bench, tt                 default       KLU
=============================  ============  ============
run                            wave_sparse   wave_klu
code                           12            12
freq_mhz                       2.0169        2.0168
iq_error_deg                   1.0968        1.1002
i_thd_pct                      2.9499        2.9493
q_thd_pct                      8.8923        8.8948
q_zero_cross_deg               7.7083        7.3915
t90_us                         2.9748        2.9750
i_amp_ua                       4.9693        4.9694
q_amp_ua                       3.9599        3.9598
idd_ua                         394.43        394.09
characterisation deck (s)      132           100
wave deck (s)                  90            87
whole bench, wall (s)          242           208
=============================  ============  ============

The code, the frequencies (within 0.03 %), the delay, THD and the I/Q phase
error of the fundamental (within 0.004) agree. eps comes from the AC deck,
which ran with the default solver in both. amp moved by 0.4 %, about as much
as it moved between the runs trim_base and trim_delay with one solver when
only the steps changed, and alpha by 0.2 %, which is a change of 0.1 % in
the ratio of the two frequencies it comes from. q_zero_cross_deg moved by
0.32 degrees, far more than the other phase figure. Read again from
wave_12.txt of each run, the 12 rising crossings of Q read from 8.47 to 8.56
degrees with the default solver and from 7.77 to 8.51 degrees with KLU. A
step of 10 ns is 7.3 degrees at 2 MHz, so a crossing read between two steps
of a distorted Q depends on where the steps fall. They fall at the same
places in every cycle with the default solver and drift with KLU. The wave
deck therefore keeps the default solver. The verification deck gained
little, so KLU is kept on the characterisation deck alone.

With that arrangement (0af3910) the pair trim_final (KLU) and
trim_final_sparse (``--at klu=0``), run at the same time, gave the model of
trim_klu and trim_sparse above, code 12 with 402 counts and 2.0171 MHz in
both, and a model_error_pct of -0.3342 and -0.3261. The characterisation
deck took 127 s and 157 s, and the whole bench 198 s and 224 s. The wave
bench in that arrangement (run wave_final, scripts of 0af3910 at 1dff5a3)
printed every figure exactly as wave_sparse. Its characterisation deck took
127 s and its whole run 254 s, the wave deck 110 s against 90 s before,
which shows the spread that the load on the machine gives.

Each run was made with ``signoff sim signoff/qosc.toml BENCH --corner tt
--samples 0 --out build/runs/NAME``, with ``--at temp=27 --at vdd=1.8`` for
the trim bench and ``--at klu=0`` for the default solver. The wave pair ran
at 403ccf8, whose scripts differ from those of 1bfa5c6 only in a comment.

The wave bench's enable step (70 us, condition-code mode) moved to KLU for
the run time of CI. Its deck from run C8 at tt (wave_12.sp, code 12) was
run by ngspice with each solver at the same time, on files outside the
project, and read with trim::step_figures:

=============================  ============  ============
wave deck of run C8, tt        default       KLU
=============================  ============  ============
freq_mhz                       1.9978        1.9986
iq_error_deg                   1.294         1.284
i_thd_pct                      3.129         3.094
q_thd_pct                      9.387         9.380
q_zero_cross_deg               8.300         8.337
t90_us                         3.003         3.002
i_amp_ua, q_amp_ua             4.008, 3.995  4.008, 3.994
idd_ua                         416.24        416.26
steps                          7,315         7,327
wall time (s)                  113           79
=============================  ============  ============

The frequency moved by 0.04 %, one 10 ns step over the 24.5 us that it is
read from, the phase error by 0.01 degree and THD of I by 0.035 of a point
(1.1 % of itself), as the step placement moves them; the limits of those
rows are 3 degrees and 5 %. The verification deck of run C8's trim bench
at tt took 79 s with the default solver and 76 s with KLU in the same way,
and reads 1.99824 MHz and 1.99848 MHz; it keeps the default solver.

Decks simulated once
--------------------

Several runs of one signoff run simulate the same deck: the trim at 27 C
at a corner's own supply is made by the trim bench's run at that supply,
by the two tempco runs of the corner and by the wave bench's run at the
corner, and the trim bench's runs at tt and at tt, 27 C, 1.8 V are the same
run. Of the 64 characterisation tables of run C8, 13 fell in three groups
of identical files. trim::simulate therefore keeps each deck's table and
log in a folder beside the benches' run folders (spec/decks), under a key
of the deck: SHA-256 of its text with the run folder's header and netlist
written in, less their comment lines, a single .temp (the last, which is
the one ngspice takes), and the content of every project file that it
reads (the kit's files by path, size and time). A run whose deck has a key
already kept copies the table and log, and says so on stderr; a run that
finds the deck being simulated waits for it, and takes over a lock whose
process has gone. ``signoff run`` empties build/signoff/NAME, and the
folder with it, at each run; a table kept from an earlier ``signoff sim``
into the same folder is taken only under the same key. A
deck that differs in any way, a mismatch sample's seed, another
temperature or supply, a changed netlist or project file, has another key
and is simulated. tests/deck_key.test checks the key and the copy.

Testbench
---------

model/trim_harness.sv runs trim_sar against qosc_model with a 20.000 MHz
clock, a reset, and one start request after the reset. osc_en drives the
model's en, fcode drives its fcode, and comp returns. From the project root::

    mkdir -p build/logic
    iverilog -g2012 -o build/logic/harness.vvp rtl/trim_sar.sv model/qosc_model.sv model/trim_harness.sv
    vvp -n build/logic/harness.vvp +f12_hz=2.0e6 +b=20 +alpha=0.7 +tdelay_ns=20 +eps=0.12 +amp=4 +a0=0.2 +tstart_us=5 +top_code=31

When done rises it prints these four lines and ends with exit status 0::

    code = 12
    range_err = 0
    count = 400
    trim_us = 1610.35

Every model parameter but chatter_every must be given; chatter_every is 0
when left out. A missing plusarg, a value that is not a
plain number, or one outside the range below stops the run with $fatal and a
non-zero exit status. If done has not risen 3 ms after time 0 the harness
prints ``error: trim did not finish`` and stops the same way.

===============  ============================
plusarg          allowed values
===============  ============================
+f12_hz          above 0
+b               above 0
+alpha           above 0
+tdelay_ns       0 or above
+eps             above 0
+amp             above 0
+a0              above 0, at most amp
+tstart_us       0 or above
+top_code        an integer from -1 to 31
+chatter_every   optional, an integer from 0
                 to 1000
===============  ============================

Tests
-----

``tclsh tests/logic/run.tcl`` builds every testbench under build/logic,
prints one line for each check, then ``failures = N`` and
``reset_unknowns = N``, and exits with a non-zero status on any failure. A
check that cannot be built or run counts as a failure.

=============================  ===============================================
check                          pass condition
=============================  ===============================================
model known answers            tests/logic/model_tb.sv: first comp rise at
                               tstart + tdelay, 100 periods at code 12 within
                               0.01 ns, high time of half a period, amplitude
                               a0 exp(2 us sigma) 2 us after the kick and amp
                               10 us after it, q_out at its peak where i_out
                               crosses zero upwards, phase continuity across a
                               code change, comp low after en falls
nearer of two counts           tests/logic/nearer_tb.sv: the choice between
                               window 6 and window 7 matches the distance rule
                               for count pairs in both orders
trim cases                     every tests/cases/trim_*.txt gives its written
                               code and range_err; the kept count is within
                               one count of f(code) 200 us from the model
                               equation (two with chatter, whose glitches are
                               counted too); a code kept without range_err is
                               the nearest running code by that equation
                               (within one count); range_err is set when no
                               running code lies within 388 to 412 counts or
                               an end of the range is out (unless within one
                               count of a bound); and trim_us matches the
                               timing table
late start, no start-up wait   trim_late_start.txt with STARTUP_CYCLES = 0
                               gives a code or a range_err other than the
                               case's, which shows that the case catches the
                               fault (at 9b86802: code 16, range_err 1,
                               count 434, since the final-count bound of R16
                               now flags the wrong MSB)
done never rises               done held low (tests/logic/done_stuck.sv):
                               the harness prints the error line and exits
                               non-zero
missing or garbled plusargs    each of the nine required ones left out, and
                               14 malformed or out-of-range values (five of
                               them of top_code and chatter_every), each
                               exits non-zero without a result
reset                          tests/logic/reset_tb.sv: every trim_sar output
                               is 0 right after rst_n falls with no clock, in
                               reset with a clock, when idle after release,
                               and after a reset in the middle of a window,
                               and never x or z on any clock cycle of a whole
                               trim
=============================  ===============================================

The cases in tests/cases use the model equation with the values in each file.
Every case has tdelay_ns 20, eps 0.12, amp 4 and a0 0.2 except trim_curve_high
(tdelay_ns 5, eps 0.2) and trim_too_fast (tdelay_ns 60, eps 0.04, amp 10,
a0 0.5). tstart_us is 5 unless the table gives it, top_code is 31 unless the
table gives it, and chatter_every is left out unless the table gives it.

=====================  ========  ======  =====  =============  ====  =========
case                   f12_hz    b       alpha  other          code  range_err
=====================  ========  ======  =====  =============  ====  =========
trim_typical           2.000e6   20      0.7                   12    0
trim_slow (-20 %)      1.600e6   20      0.7                   24    0
trim_fast (+20 %)      2.400e6   20      0.7                   5     0
trim_too_slow          1.300e6   20      0.7                   31    1
trim_too_fast          3.000e6   20      0.7                   0     1
trim_curve_low         2.150e6   18      0.6                   9     0
trim_curve_high        1.750e6   22      0.8                   18    0
trim_tie               1.980e6   22.50   0.7                   12    0
trim_late_start        2.000e6   20      0.7    tstart 45      12    0
trim_start_100us       2.000e6   20      0.7    tstart 100     12    0
trim_start_130us       2.000e6   20      0.7    tstart 130     16    1
trim_dead_above_20     2.000e6   20      0.7    top_code 20    12    0
trim_dead_msb          2.000e6   20      0.7    top_code 15    12    0
trim_dead_above_8      2.000e6   20      0.7    top_code 8     8     1
trim_dead_24           1.800e6   20      0.7    top_code 20    17    0
trim_dead_neighbour    1.800e6   20      0.7    top_code 17    17    0
trim_never_starts      2.000e6   20      0.7    top_code -1    0     1
trim_chatter           2.000e6   20      0.7    chatter 1      0     1
trim_chatter_sparse    2.000e6   20      0.7    chatter 4      3     1
=====================  ========  ======  =====  =============  ====  =========

In trim_fast and trim_curve_low the code above the search result is nearer,
and in trim_slow and trim_curve_high the search result itself is nearer.
trim_tie gives exactly 396 counts at code 12 and 404 at code 13. In
trim_late_start the oscillator starts 45 us after osc_en, inside the
start-up wait. In trim_start_100us it starts 10 us into the first window,
which still counts more than 400 at code 16, and in trim_start_130us 40 us
into it, which keeps the MSB on a short count and ends at code 16 with 435
counts, so the flag rises (see Range error). In trim_dead_msb the first
window (code 16) is dead and drops its bit; in trim_dead_24 and
trim_dead_neighbour the slow part's upper codes are dead, and in the second
the upper neighbour of the search result is dead, so it is not kept. In the
two chatter cases the glitches make the part read fast; the code found has a
count inside 388 to 412 in trim_chatter_sparse, and only the pulse test
raises the flag.

The model parameters of these cases are typed into the case files. The
model fitted to the transistors at each corner is in doc/records.rst and the
datasheet.
