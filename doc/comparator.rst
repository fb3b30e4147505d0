Comparator
==========

The comparator squares the I phase of the oscillator for the trim search. It
takes the difference of two equal and opposite current copies of CCCII4 (a Z+
output on ``inp`` and a Z- output on ``inn``) and drives a kit flip-flop input.
The circuit is in ``spice/comparator.sp`` and is simulated as a schematic with
junction areas and estimated wire loads.

Ports
-----

======== ========= ==========================================================
port     direction description
======== ========= ==========================================================
inp      current   Z+ copy of the I current, positive into the pin
inn      current   Z- copy of the I current, positive into the pin
en       digital   1.8 V logic, 1 runs the block, 0 turns it off with out low
out      digital   high while the current into inp exceeds the current into inn
ibias    current   4 uA nominal (2.5 uA to 7 uA), sunk from the pin by the bias block
vdd, vss supply    1.62 V to 1.98 V
======== ========= ==========================================================

Design
------

Each input node is a class-AB transimpedance. A native NMOS follower
(nfet_03v3_nvt, 40/0.9) sources current into the node and a stack of two LVT
NMOS diodes (16/1 each) sinks it, so a current of either sign only moves the
node by a logarithmic step. The standing current of the node is about ibias/9
(0.42 uA at tt) and the node impedance at the crossing is about 40 kOhm. With
8 uA forced into one input and out of the other the nodes stay between 0.48 V
and 1.23 V at every corner and bias, inside the Z output compliance of
0.35 V to vdd - 0.35 V. At zero input the nodes sit at 0.83 V (tt), 0.99 V
(ss_cold) and 0.65 V (ff_hot).

The follower gate ``vfollow`` comes from a replica of one input (follower and
diode stack) fed with two series PMOS units from the bias input. A
diode-connected native cannot serve as the replica, because at ff_hot its
threshold is below zero, it sits at a few tens of mV of drain voltage, and the
input followers then carry twice its current. The replica follower therefore
keeps its drain at vdd, and an NMOS copy of the stack current (xrm) servoes
``vfollow``. The loop gain is about 25 with a phase margin of about 77 degrees
at 5 MHz at all three corners (plain ngspice AC runs with the loop broken at
the gate of xrm). The follower current then tracks the replica within 1 % at tt, ss_cold
and ff_hot.

The voltage difference of the two nodes drives an NMOS pair (nfet_01v8_lvt, 6/2,
tail 2 ibias) with a PMOS current-mirror load (3/3). The single-ended node
``d2`` drives a self-biased push-pull stage: xm5 pulls ``stage`` up from ``d2``,
and xm6 copies the diode side of the mirror into an NMOS mirror (xm7, xm8) that
pulls ``stage`` down, so the stage takes its bias from the pair currents and
needs no bias line. An inverter and a NOR gate with ``enb`` make ``out``.

Hysteresis is set in the current domain. A sink of about ibias/45 (eleven
series NMOS units, 85 nA at 4 uA) is switched to ``inp`` while out is low and to
``inn`` while out is high, so the trip points sit at plus and minus this
current, independently of the gain of the stages. It scales with ibias, as the
signal amplitude does.

With en low, the bias diode gate is pulled to vdd, the NMOS bias and
``vfollow`` are pulled to vss, ``d2`` is pulled high, ``stage`` low, and the
NOR gate holds out low. With en low, the bias source off and the 3 uA input
present, out stayed below 3 uV and the supply current was 0.6 uA at tt and
1.2 uA at ff_hot (plain ngspice).

Sizes
-----

================== ============================== ===========================================
devices            size (um)                      reason
================== ============================== ===========================================
bias diode, copies pfet_01v8_lvt 4/8, units       matching of every copy of ibias/4
NMOS bias units    nfet_01v8_lvt 2/4              tail, hysteresis sink and reference
followers          nfet_03v3_nvt 40/0.9           vt mismatch under 0.4 mV, L at the top of the bins
diode stacks       nfet_01v8_lvt 16/1             input level low enough for ss_cold compliance
pair               nfet_01v8_lvt 6/2              vt mismatch against input capacitance
mirror load        pfet_01v8_lvt 3/3              mismatch against the mirror pole, headroom at ss_cold
output stage       pfet_01v8_lvt 0.5/1, nfet 2/2  light load on ``d2`` and ``stage``
logic              pfet/nfet_01v8, L = 0.15       drives the flip-flop input and 20 fF
================== ============================== ===========================================

Testbenches
-----------

``benches/comp_start.sp`` steps en through a kit buffer (1 ns edges) at 1.1 us
and switches the 4 uA bias source on at the same time. A 2 MHz differential
input of 3 uA peak is present from the start. The enable step falls where the
input is positive, so the start-up edge is the first edge to check. Each
current source has 10 MOhm and 0.5 pF beside it, the inputs are measured in
0 V sources at the pins, and out is loaded by a dfxtp_1 D input and 20 fF. The
deck prints:

* ``valid_us``, from the enable step to the output edge after which out follows
  the sign of the pin current difference for the rest of the run, allowing
  100 ns after each crossing.
* ``delay_ns``, the mean of the rising and falling delays from the crossing of
  the pin current difference to the 50 % output edge, after 5 us.
* ``idd_ua``, the mean supply current from 5 us to 7 us, bias current included.

``benches/comp_offset.sp`` sweeps the differential current from -0.8 uA to
0.8 uA and back at 0.05 nA/ns and reads the pin current difference 100 ns
ahead of each output edge, before the kickback of the pair and of the
hysteresis switch. It prints ``offset_na`` (the mean of the two trip points) and
``hysteresis_na`` (their difference). Reading ahead of the edge lowers the
hysteresis by about 8 nA at this sweep rate.

Both decks use Gear integration. With the trapezoidal rule the current in the
sense sources next to the 0.5 pF rings by about 1 uA from one step to the
next, which moved the crossing of the pin current by up to 20 ns.

Results
-------

The figures below are from the schematic, made with::

    signoff sim build/helper-comparator.toml comp_start --corner tt,ss_cold,ff_hot -j 2
    signoff sim build/helper-comparator.toml comp_offset --corner tt,ss_cold,ff_hot --samples 0 -j 2
    signoff sim build/helper-comparator.toml comp_offset --samples 20 -j 2

The configuration lists the cell ``comparator`` and both benches. For the
mismatch run it adds two rows on ``comp_offset.offset_na`` (3 sigma within
300 nA) and ``comp_offset.hysteresis_na`` (100 nA to 300 nA) with 20 samples
at tt.

========= ======== ======================= ====== ========= =============
corner    valid_us delay_ns (rise, fall)   idd_ua offset_na hysteresis_na
========= ======== ======================= ====== ========= =============
tt        0.443    22.8 (21.8, 23.9)       21.6   2.4       168.2
ss_cold   0.462    21.8 (22.2, 21.3)       20.4   1.3       169.8
ff_hot    0.446    25.0 (23.0, 26.9)       22.1   5.3       171.2
========= ======== ======================= ====== ========= =============

Over 20 mismatch samples at tt the offset has a sigma of 71 nA, so the mean
plus and minus three sigma spans -197 nA to 229 nA, and the hysteresis ranges
from 158 nA to 175 nA. The same 20 seeds at ss_cold and ff_hot (the same
command with ``--corner ss_cold,ff_hot``) give a sigma of 79 nA and 63 nA.

The crossings ss_cold at 1.98 V and ff_hot at 1.62 V (``--at vdd=1.98,1.62``,
with the resistor and capacitor corners of the named corner) gave valid_us of
0.457 and 0.446, delay_ns of 21.8 and 24.3, offset_na of 2.9 and 4.4 and
hysteresis_na of 171 and 164.

Delay in the trim model
-----------------------

The trim bench reads the model's comparator delay (tdelay_ns) from the
characterisation transient of the whole macro, at the lower of its two codes
(6, or 8 for the spare pair). It is the mean delay from each rising crossing
of the I output current through its mean to the next rising edge of comp
through vdd/2. That transient has a maximum step of 10 ns, which places a
comp edge only to a few nanoseconds, so a dummy source (a piecewise-linear
voltage held at 0 V into 1 kOhm) with a corner every 1.8 ns is added to the
deck from 27 us to 29.5 us. Every corner is a breakpoint, and ngspice then
keeps its step at or under 1 ns in that window, where the delay is read
(three rising edges, which measure::edge_delay needs, down to 1.2 MHz at
code 6; the lowest code-6 frequency of run C8 was 1.49 MHz, but for one
wave_agc sample whose loop had stopped). The rest of the transient keeps its own step. The mean
of I is taken over whole periods, and the delays of the single edges are
averaged as phases of the period, so that readings on both sides of a period
boundary do not average to half a period. An edge that always leads the
crossing reads as the period less its lead, which gives the model the same
edge timing.

The trim bench at tt, 27 C, 1.8 V was run at commit 3f9e9af with::

    signoff sim signoff/qosc.toml trim --corner tt --at temp=27 --at vdd=1.8 --samples 0 --out build/runs/trim_delay

It read 27.64 ns, with the five edges of the window between 27.57 ns and
27.70 ns. The same bench at 61f34b1 (folder build/runs/trim_base), with the
delay read from the 10 ns samples from 15 us to 29.5 us, gave 25.84 ns. The
code (12, 402 counts) and the trimmed frequency (2.0171 MHz) are unchanged.
The characterisation transient took 139 s in place of 83 s, and the whole
bench 209 s in place of 150 s, both with the default solver (the
characterisation deck has since moved to KLU, doc/trim.rst). This delay is
measured in the macro, from the I output to comp, so it differs from
delay_ns of comp_start. ss_cold and ff_hot were not run again.

The window was first a corner every 1.5 ns from 26.5 us to 29.5 us, which
held the step under 0.8 ns but made 8,837 of the 14,273 steps of the
characterisation transient. The characterisation deck of run C8's wave
bench at tt (KLU) was run again by ngspice with each window, on files
outside the project: 1.5 ns over 3 us read 27.96 ns in 141 s and no window
(5,745 steps) 28.10 ns in 82 s, those two beside two other decks; 2 ns over
3 us read 27.90 ns in 108 s, beside one other deck, but let one step reach
1.06 ns; 1.8 ns over 2.5 us, alone, read 27.85 ns with 11,773 steps, the
largest in the window 0.96 ns. The last is the window now. A change of
0.1 ns in the delay moves the model's comp edges by 0.02 % of a period.

Bias range and input errors
---------------------------

These runs are plain ngspice runs of copies of the two decks with the bias
source or an added source changed, not signoff runs.

========== ========= ======== ====== ========= =============
ibias (uA) corner    delay_ns idd_ua offset_na hysteresis_na
========== ========= ======== ====== ========= =============
2.5        tt        29.3     14.6   2.1       110
2.5        ss_cold   27.6     14.0   1.6       111
2.5        ff_hot    31.5     14.9   3.9       110
7          tt        17.5     35.1   3.4       287
7          ss_cold   16.7     33.8   2.4       291
7          ff_hot    18.8     34.5   6.0       282
========== ========= ======== ====== ========= =============

valid_us stays between 0.25 and 0.66 over the bias range. A common DC error of
plus or minus 0.5 uA on both inputs moves the offset by less than 3 nA at tt and
ff_hot.

Unmet target
------------

The delay target of about 20 ns is missed by 2 ns to 5 ns with a 3 uA input,
and the smallest input (2 uA peak at 1.5 MHz) gives 24 ns to 31 ns in plain
ngspice runs of the same circuit. Most of
the delay is the input node, whose impedance at the crossing (about 40 kOhm)
and capacitance (about 160 fF, half of it the pair gate) set the rate at which
the pair sees the crossing. A lower impedance or a smaller pair shortens the
delay only by raising the offset, because every voltage mismatch reaches the
input multiplied by the node transconductance. Replacing the 0.5 pF of the
bench sources by 20 fF shortens the delay by only 1.4 ns to 2 ns (plain
ngspice).

Attempts, each with the 0.5 pF bench sources at tt:

1. PMOS current source and a two-diode stack on each input, 1 uA standing
   current, pair 10/3, mirror 4/2: about 64 ns, offset sigma 45 nA.
2. Class-AB inputs with native followers, pair 10/3, mirror 4/8: 54 ns to
   69 ns, offset sigma about 60 nA (from gate-offset sensitivities).
3. Pair 6/2, mirror 2/2, tail 2 ibias and a higher standing current: 24 ns to
   30 ns, offset sigma 65 nA to 91 nA.

These three figures were measured with trapezoidal integration and read the
crossing early, so they overstate the delay, by up to 20 ns in one case. A diode-loaded pair
with a mirrored output stage (50 ns to 60 ns) and a clamp on ``d2`` (25 ns, but
an offset sigma of 166 nA) were also tried. The present design gives the
figures in the results table.

Not run
-------

No layout exists, so nothing here is extracted. Mismatch was run with 20
samples, not more. The block has not been simulated with the CCCII outputs as
its source.
