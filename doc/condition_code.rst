Condition code
==============

ccode sets IB1 = IB*(28 + ccode)/32 for CCCII1 in steps of IB/32, so
k = Rx1/Rx and the excess loop gain eps fall as ccode rises. The code is
chosen once at typical and held at every corner. benches/ccode.sp holds it,
and every bench includes that file. ccode = 5 is chosen.

The table comes from ``make ccode``, which runs benches/ccode_sweep.sp (the
open loop of benches/loop_open.sp at code 12) through ``signoff sim
tools/ccode.toml ccode_sweep --corner tt,ss_cold,ff_hot``, into
build/signoff/ccode.sim.ccode_sweep, at commit 85721e5 (run C5). The all-pass
core is the extracted layout and the other blocks are schematic. eps is the
open-loop gain minus one at the zero-phase frequency, 2.05 MHz at tt.

=====  ======  =======  ======
ccode  tt      ss_cold  ff_hot
=====  ======  =======  ======
0      0.353   0.333    0.305
1      0.313   0.292    0.267
2      0.272   0.251    0.227
3      0.237   0.216    0.194
4      0.201   0.181    0.159
5      0.171   0.149    0.130
6      0.139   0.118    0.099
7      0.113   0.091    0.073
=====  ======  =======  ======

ccode = 5 keeps every corner inside 0.04 to 0.20 with the most room at the
low end, where a slow part starts. At ss, 1.62 V and 105 C eps is 0.129
(loop_excess_gain_slow_hot, run S4). The spread over the corners is 0.04,
down from 0.13 in the first cut, because the soft limiter and the lead
under C2 removed most of the excess lag whose poles moved with process.

Over mismatch the spread is far larger. Over 20 samples in run S4 eps has a
mean of 0.146, 0.120 and 0.113 with a sigma of 0.077, 0.104 and 0.061 at
tt, ss_cold and ff_hot, so mean less three sigma lies below zero and the
loop_excess_gain_mismatch row is not met (signoff/pending). The sigma is
set by the mismatch of the four Rx, whose X currents in weak inversion move
by about 3 % per sample, and no condition code removes it. THD of I at the
eps of mean + 3 sigma at ff_hot was shown with one wave run outside CI at
ccode 0, where eps at ff_hot is 0.305 (``signoff sim signoff/qosc.toml wave
loop_ac --corner ff_hot --samples 0`` on a copy of commit 85721e5 whose
benches/ccode.sp holds ccode 0, run R13W): THD of I is 5.62 %, over the
5 % limit, with 2.67 us of start-up and 1.41 degrees of I/Q error. Both ends
of R13 therefore cannot be held by the condition code, and the
amplitude-regulation loop comes forward as the way to set the amplitude.

Excess lag of the loop
----------------------

The loop's excess gain comes from its excess lag. At f_tau = 1/(2 pi C1 Rx)
the ideal loop phase is zero, and lag moves the zero-phase point below
f_tau, where the integrator's gain exceeds one by about the lag in radians.
benches/loop_lag.sp measures the loop phase at f_tau at ccode 0 and code 12
and splits it by block. Its wiring is loop_open.sp's, with zero-volt sources
at the all-pass output and at the limiter input, so every block drives its
own next stage. Rx is the loop input's resistance (Rx1) at 100 kHz and C1
is a copy of the six MIM units at the corner. Each figure is the block's
ideal phase less its measured phase (a positive figure is a lag): the
all-pass against k*(1 - sC1Rx)/(1 + sC1Rx), node 4 against 1/(sC2), vcm_b
as the share of v(n4) that reaches CCCII4's X - Y input, CCCII4 from that
input to its Z- copy, and the limiter from its input to fb. The servo's
share is taken from the current that its output device adds at fb
(gm*v(ctl)). The block figures add up to the loop's own.

The table is schematic, from ``signoff sim tools/lag.toml loop_lag
--corner tt,ss_cold,ff_hot`` with the hard limiter (commit b4310ea, run
build/runs/lag_base) and with the soft limiter (commit e66dc7a, run
build/runs/lag_soft). Figures in degrees.

=======================  =====  =======  ======  =====  =======  ======
block                    hard                    soft
-----------------------  ----------------------  ----------------------
corner                   tt     ss_cold  ff_hot  tt     ss_cold  ff_hot
=======================  =====  =======  ======  =====  =======  ======
f_tau (MHz)              2.859  2.732    3.037   2.859  2.733    3.037
all-pass                 7.64   7.46     9.61    7.64   7.46     9.60
node 4 (C2 and loads)    -0.13  -0.27    -0.08   -0.13  -0.27    -0.08
vcm_b                    0.22   0.19     0.30    0.21   0.18     0.31
CCCII4, X - Y to Z-      6.42   5.38     8.26    6.76   5.74     8.42
limiter, clamp or knees  5.97   5.42     6.66    2.57   2.17     3.00
limiter, servo           0.73   0.75     0.73    -0.04  -0.02    -0.09
loop                     20.85  18.94    25.47   17.01  15.27    21.15
=======================  =====  =======  ======  =====  =======  ======

With the hard limiter the clamp chain was the largest single lag at tt and
ss_cold. Its signal passed two NMOS diodes of 4/2 units and the servo's
2/16 sense gate on the input node, at a few uA. The soft limiter's own lag
is 4.0 to 4.5 degrees lower, and the loop's 3.7 to 4.3 degrees lower,
because CCCII4's figure rises by 0.2 to 0.4 degrees when its Z- copy drives
the follower node instead of a diode. The spread between
ss_cold and ff_hot, about 6 degrees, sits in the CCCIIs: 2.1 degrees in
the all-pass and 2.7 degrees in CCCII4's X - Y to Z- path. Those are the
lags for the CCCII redesign to cut.

Soft limiter
------------

The limiter takes CCCII4's loop-closing Z- copy i and returns to fb a
current bounded to 2*ilim, with soft knees at i = -ilim and i = +ilim.
Every size is set as a count of ilim units and follower units, so the
limiter scales with IB.

lim is a class-AB node: ilim flows in, and a pmos follower (gate at vb,
body on its source) passes i + ilim on to n2, while a native follower
takes the part below zero. The pmos follower runs dry at i = -ilim, which
is the lower knee. n2 sinks 2*ilim (less ilim/6 fed back, which centres the
upper knee), and its native follower carries ilim - i out of fb until it
runs dry at i = +ilim, where n2's pmos follower takes the rest. Each node
is a translinear crossover whose devices idle at ilim/8, set by replicas of
four units of each follower, so the knees are smooth. The signal passes
only followers: no mirror stands in its path, and the gain near zero does
not rest on a mirror ratio.

The servo keeps the loop's DC out of the knees. A stack of eight follower
units beside lim's pmos follower passes about 1/65 of its current to the
servo, and an equal stack beside n2's pmos follower does the same for the
upper overflow. ctl integrates the first against a replica of lim at ilim
plus the second, so it stands still once i averages zero and both knees
are reached alike. ctl drives a pmos source into fb, so the loop's DC
arrives there, not through the knees. The servo capacitor hangs from a
replica of that source at ilim and is tied to it while en is low and for
about 10 us after enable, by a full switch under a timing node charged from
ilim, so ctl starts at its working level and cannot wind up while the loop
slews node 4 at enable. The enable kick on node 4 starts the loop as
before.

The transfer, from benches/limiter_dc.sp (the limiter alone, fb held at
1.1 V, ``signoff sim tools/lag.toml limiter_dc --corner
tt,ss_cold,ff_hot``, commit e66dc7a, run build/runs/lim_dc, schematic):

======================================  =====  =======  ======
figure                                  tt     ss_cold  ff_hot
======================================  =====  =======  ======
ilim at code 12, ccode 3 (uA)           4.48   3.85     5.13
gain near i = 0                         0.939  0.951    0.903
output span over i = -2.2 to 2.2 ilim   1.84   1.87     1.81
centre of symmetry (ilim)               0.000  -0.005   0.030
======================================  =====  =======  ======

The gain near zero falls short of one by the sense share (1.5 %) and by the
crossovers, which are softest at ff_hot. That lowers eps most where it was
highest and narrows its spread over the corners.

The effect on distortion is shown at matched eps with the wave bench
(``signoff sim signoff/qosc.toml wave --corner X``, schematic, figures of
the nominal run after a trim at 27 C). The soft limiter ran at ccode 0 from
a copy of commit e66dc7a whose benches/ccode.sp holds ccode 0; the hard
limiter ran from commit b4310ea at ccode 3 (tt) and from a copy at ccode 5
(ff_hot).

=================  ==============  ==============  ==============  ==============
figure             hard, tt        soft, tt        hard, ff_hot    soft, ff_hot
=================  ==============  ==============  ==============  ==============
ccode, eps         3, 0.130        0, 0.129        5, 0.109        0, 0.130
trimmed code       10              8               8               5
THD of I (%)       3.46            2.25            3.57            1.76
THD of Q (%)       10.54           6.45            8.92            3.84
I/Q phase (deg)    2.15            2.25            2.37            2.50
start-up t90 (us)  13.6            16.0            22.0            17.2
I amplitude (uA)   5.52            4.14            5.58            3.36
supply (uA)        499             443             530             442
=================  ==============  ==============  ==============  ==============

THD of I falls by a third at tt and by half at ff_hot, and THD of Q by 39 %
to 57 %. The trimmed code falls by two to three steps, because the shorter
lag raises the untrimmed frequency (f0 of loop_ac at code 12 moves from
2.16 MHz to 2.26 MHz at tt). At ccode 0 the comparator frequency at code 12
is 2.223 MHz at tt (``signoff sim signoff/qosc.toml osc --corner tt --at
ccode1=0 --at ccode0=0``, run build/runs/osc_c0), above the 2.2 MHz of
function_typical, so the CCCII redesign must lower the frequency at code 12
by 1 % to 2 % (a larger Rx at the same code).
