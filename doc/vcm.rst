Common-mode reference and X-return buffers
==========================================

The vcm block (spice/vcm.sp) sets the common-mode level of the CCCII loop.
It derives a reference yr from a replica of the CCCII input stage and copies
it to three outputs through buffers built from one repeated slice. vcm drives
the Y input of CCCII1 and nothing else. vcm_a and vcm_b are the X-terminal
returns of CCCII2 and CCCII4, each a separate low-impedance class-AB buffer,
so that the two CCCIIs do not couple through a shared return. A fourth
output, vcm_c, is an open-loop copy of the same level for the amplitude
block's control pair and filter preset.

=======  ==========  ==========================================================
port     direction   description
=======  ==========  ==========================================================
ibias    bias in     4 uA nominal (2.5 uA to 7 uA), sunk by the bias block
en       digital in  1.8 V logic, 1 runs the block, 0 turns every branch off
vcm      out         reference for a Y input, DC load up to +-0.5 uA
vcm_a    out         X return of CCCII2, up to +-6 uA of signal
vcm_b    out         X return of CCCII4, up to +-6 uA of signal
vcm_c    out         reference of the amplitude block, open loop, any load
vdd      supply      1.62 V to 1.98 V
vss      supply      ground
=======  ==========  ==========================================================

Reference
---------

The replica is the CCCII input pair in series between the rails: a native
diode (nfet_03v3_nvt 6/0.9) from vdd gives ya = vdd - vgs,n, and an LVT PMOS
(pfet_01v8_lvt 5/1, well at its source) with gate and drain at vss gives
ylo = vsg,p. The two are joined through 22 unit resistors (res_high_po, 1/84,
27 kOhm each), and 14 more units run from the tap yr to vss. The weights are

    yr = 0.66 ya + 0.15 ylo

which holds yr between 0.97 V and 0.99 V at 1.62 V over process and
temperature and lets it rise by about half of any supply above 1.62 V, as the
CCCII window does. The native term drifts up with temperature and the PMOS
term drifts down, and the weights were chosen so that the two drifts cancel.
Only resistor ratios enter, so the resistor corner does not move yr. The chain
draws about 4 uA from vdd, and a PMOS switch at its top opens it when en is
low.

The window edges below are those of the CCCII characterisation, and vcm must
keep 40 mV from each. The window was also swept on cccii_zp alone with X open
(X - Y within 10 mV, Z+ offset within 0.5 uA). That sweep is wider at 1.62 V
(0.90 V to 1.10 V at ss, -40 C), so the characterised edges bind where both
exist.

===================  ======  ===============  =========================
corner               vcm     window           margin low / high (mV)
===================  ======  ===============  =========================
ss, 1.62 V, -40 C    0.994   0.92 to 1.05     74 / 56
ss, 1.62 V, 105 C    0.986   0.92 to 1.05     66 / 64
ff, 1.62 V, -40 C    0.977   0.90 to 1.05     77 / 73
ff, 1.62 V, 105 C    0.971   0.79 to 1.17     181 / 199
tt, 1.8 V, 27 C      1.079   0.85 to 1.25     229 / 171
ff, 1.98 V, 105 C    1.168   0.75 to 1.35     418 / 182
ss, 1.98 V, -40 C    1.186   0.90 to 1.43     286 / 244
===================  ======  ===============  =========================

The window at ff, 1.62 V, 105 C and at ss, 1.98 V, -40 C comes from the sweep
above.

Three xmr units (pfet_01v8_lvt 8/0.5, bulk at vdd), each fed IB/4 by a sink
and returned to yr by a matching PMOS source, hang from yr and give the
follower gate voltage in = yr - vsg. The follower units of every slice run at
the same density with their sources near yr, so each output lands on yr. The
follower vsg moves by about 0.45 V between the cold slow and hot fast corners,
and this copy removes it. What remains is the difference in drain voltage
between xmr and the slice followers, up to +15 mV at ss, -40 C and -23 mV at
ff, 1.98 V, 105 C, and the weights above include it.

Buffers
-------

Each buffer is a folded flipped voltage follower. The follower devices (three
8/0.5 units) take their source from the output and their drain current into
node f, where four IB/4 sinks hold it at 3/4 IB after the fold current of
IB/4. An NMOS cascode (xfn, gate at vbfn) folds any change of the follower
current into the high-impedance node e, which drives the PMOS output device
xm3. The NMOS output device xm2 is driven from f. The gate-source drops of xm2
and xfn form a translinear loop with the two-device stack on vbfn, which sets
the xm2 idle current at about 0.6 uA per slice. A load that sinks current
turns xm3 on through e without limit, and a load that sources current cuts
the fold current, so f rises and turns xm2 on without limit. Both directions
are class AB.

The slices of one buffer share f and e and form one loop. A MIM capacitor from
f to e carries the loop signal past the fold pole, which otherwise sets the
phase margin. The vcm buffer, with one slice, has a Miller capacitor
(16 x 16 um) from e to its output as well. Device choices:

- xm3 is short (2/0.5) for gm over the gate capacitance of e, which sets the
  loop bandwidth and so the impedance at 2 MHz.
- The fold source xt and all PMOS mirror units are 8/4, which keeps xt
  saturated with the 0.33 V left above e at ff, 1.98 V, 105 C.
- The follower units are 8/0.5 in weak inversion. A 3/0.5 unit gave about
  3 degrees more phase margin and 1.5 times the offset spread.
- Every current ratio is made of repeated unit devices (PMOS 8/4, NMOS 2/2 at
  IB/4).

==========  ======  ===========  ===================================
output      slices  f-e MIM, um  supply current at tt
==========  ======  ===========  ===================================
vcm         1       4 x 4        4.7 uA
vcm_a       3       9.8 x 9.8    14.1 uA
vcm_b       5       8.94 x 8.94  23.5 uA
==========  ======  ===========  ===================================

The ibias input, the vbn and vbfn references, the replica chain and the xmr
branch take the remaining 14 uA. The vbn reference runs at two units, and vbfn
has a 15 x 15 um MIM capacitor to vss. Together they bring the sinks up before
the fold cascodes at enable. Without them the fold cascodes came up first and
pulled f high while xm3 was still off, and the outputs dipped to ground for
about 0.2 us.

The sense pins of vcm_core are the follower sources of the three buffers.
vcm joins them to the outputs. The testbench opens them to inject into each
loop, so vcm_core must keep these pins.

Amplitude block reference
-------------------------

vcm_c is two pfet_01v8_lvt 8/0.5 followers with their gate on in, their
source on vcm_c and their drain at vss, each fed IB/4 by an 8/4 source unit
from vdd. They run at the density of xmr, so vcm_c sits on yr less the
effect of their 1 V of drain voltage, 15 mV to 21 mV under vcm. The amplitude
block only compares its filter with vcm_c, so this offset does not enter the
regulation. The follower has no loop, so it is stable with any load, and
the filter preset (8.4 pF through the block's native switches) and the
three gates of the control pair never load the vcm buffer. It sinks without
limit and sources IB/2, which brings the preset filter up at enable in
2.0 us to 3.4 us (to 2 mV), inside the block's 5 us preset. It adds 2 uA at
tt.

When en is low the ibias node is pulled to vdd, vbn and vbfn to vss, each e
to vdd and each f to vss, and the replica chain is opened. The supply current
is then 0.19 uA at tt and 2.2 uA at ff, 1.98 V, 105 C, with the loads of the
testbench still biased.

Results
-------

benches/vcm_loop.sp measures the three loops in the macro. It takes the
wiring of benches/loop_open.sp: the oscillator loop opened at fb (the
limiter output held at AC ground through 1 F and fed to CCCII1's X through
1 MH), fcode 12, ccode 5, agc low and the amplitude block's en low, which is
the state that an enable with agc low leaves. There vcm_core stands in for
vcm, with a 0 V source and a 0 A source at each sense pin, zero unless one
loop is excited (Middlebrook's double injection), and the outputs carry the
20 fF route estimates of spice/qosc.sp. The all-pass core is the extracted
layout, so vcm carries CCCII1's Y input and the core's 45 fF of wiring on
that net, and vcm_a and vcm_b the X terminals of CCCII2 and CCCII4 as they
run in the loop. The output impedance comes from the current-injection runs
and includes those loads.

benches/vcm_start.sp simulates the block alone for the DC figures, the
supply current and the start-up. It loads vcm with a cccii_zp Y input (X
open), vcm_a and vcm_b each with a cccii_zp X terminal whose Y follows vcm,
and vcm_c with the amplitude block in the specified mode (agc low), whose
preset puts the 8.4 pF filter on vcm_c and which passes the Y load's IB
through to it as IB1. Each CCCII load has its ib from 4 uA with 10 MOhm
beside it, the vcasn and vcasp diodes of the bench and Z+ into 1.0 V, and
every buffer output has a 20 fF wire load. en comes through a
sky130_fd_sc_hd__buf_1. startup_us is the time from the enable edge until
the last of vcm, vcm_a and vcm_b stays within 2 mV of its final value, and
startup_c_us the same for vcm_c with the filter on it.

The figures were made with ``signoff sim tools/crossings.toml BENCH``
at each corner, with ``--at temp=-40 --at vdd=1.98`` at ss_cold and
``--at temp=105 --at vdd=1.62`` at ff_hot for the two crossings (run V1
at 44b71c5). phase_margin_deg is printed for vcm_a, vcm_b and vcm, in that
order.

==================  ================  ================  ================  ================  ================
figure              tt                ss_cold           ff_hot            ss, 1.98 V, -40C  ff, 1.62 V, 105C
==================  ================  ================  ================  ================  ================
phase margin (deg)  56.9/51.4/67.3    58.6/52.5/64.6    54.8/50.0/68.7    59.0/54.2/68.6    54.2/48.4/65.9
vcm unity gain      7.5 MHz           7.1 MHz           8.2 MHz           7.6 MHz           7.9 MHz
zout_a_ohm          30.0              29.2              36.9              24.1              41.0
zout_b_ohm          14.3              13.7              19.4              11.3              21.4
zout10_a_ohm        160               152               167               125               192
zout10_b_ohm        78.4              71.3              86.9              58.9              99.1
vcm_v (V)           1.079             0.994             1.168             1.187             0.971
dvcm_a_mv           -0.004            0.001             -0.009            -0.001            -0.006
dvcm_b_mv           -0.004            -0.002            0.005             -0.002            0.005
dvcm_c_mv           -18.1             -21.3             -15.1             -19.3             -16.1
idd_ua              59.9              55.1              65.0              58.9              61.6
startup_us          0.84              1.03              0.68              1.01              0.69
startup_c_us        2.00              3.03              3.39              3.23              2.95
==================  ================  ================  ================  ================  ================

At the other crossings of doc/crossings.rst (run V1) the worst loop is
vcm_b every time: 50.5 degrees at ss, 1.62 V, 105 C, 52.6 at ff, 1.98 V,
-40 C, 50.7 at sf and 52.7 at fs (1.62 V, -40 C), 48.3 at ss, 1.62 V, -40 C
with R and C low and 53.4 at ff, 1.98 V, 105 C with R and C high. vcm_a
reads 55.2 and 57.3 degrees at the last two, and the vcm loop 62.3 and 70.8.

Limits: phase margin at least 45 degrees, vcm_a under 80 Ohm and vcm_b under
40 Ohm at 2 MHz, systematic offsets of vcm_a and vcm_b under 1 mV, 60 uA at
tt. All are met at every corner run.

Phase margin over mismatch, from ``signoff sim signoff/qosc.toml vcm_loop
--corner CORNER --samples N`` (run V1), in degrees:

==========  =======  ============  ============  ============
corner      samples  vcm_a         vcm_b         vcm
==========  =======  ============  ============  ============
tt          20       56.1 to 58.7  49.2 to 52.9  57.4 to 73.4
ss_cold     10       57.6 to 60.7  50.8 to 53.9  54.8 to 67.9
ff_hot      10       54.0 to 55.9  48.7 to 50.7  59.5 to 71.8
==========  =======  ============  ============  ============

The vcm loop spreads most (sigma 3.5 to 3.9 degrees against 0.6 to 1.0 for
the others), since its one slice sets the output stage's idle current
through its own offset. At mean - 3 sigma it keeps 54.7, 51.2 and 56.3
degrees at tt, ss_cold and ff_hot.

DC figures over 20 samples at tt, from ``signoff sim signoff/qosc.toml
vcm_start --corner tt --samples 20`` (run V1):

=================  ======  ========  ==================
figure             sigma   3 sigma   range
=================  ======  ========  ==================
dvcm_a_mv          2.66    8.0       -3.7 to 8.2
dvcm_b_mv          2.73    8.2       -6.7 to 4.0
dvcm_c_mv          4.45    13.4      -26.9 to -11.4
vcm_v (V)          0.0069  0.021     1.064 to 1.092
idd_ua             1.71    5.1       57.0 to 63.4
startup_c_us       0.049   0.15      1.94 to 2.11
=================  ======  ========  ==================

The offset spread comes mostly from the single-slice vcm buffer, whose
three follower units see a pfet_01v8_lvt threshold spread of 3.1 mV. A
3-sigma offset of 8 mV is a DC current of about 1 uA through Rx. vcm_c's
spread does not enter the amplitude loop, which compares its filter with
vcm_c alone.

Runs outside signoff
--------------------

These were run once with plain ngspice on copies of the block-alone bench
of the time, before vcm_c was added and the vcm and vcm_a capacitors were
enlarged, with the kit's model files included by hand. The decks are not
kept, and their impedances would now read about 20 % higher for vcm_a.

- Bias current, with every 4 uA source of the deck changed together: at
  2.5 uA start-up is 1.5 us at most, and vcm_a and vcm_b reach 80.5 Ohm and
  47.5 Ohm at ff_hot. Rx of cccii_zp is then 14.0 kOhm, so these are 0.57 %
  and 0.34 % of Rx. At 7 uA the supply current is 95 uA at tt.
- Coupling: a current into vcm_b gives 1.6 Ohm of transimpedance at vcm_a and
  at vcm at 2 MHz, against 18.6 Ohm at vcm_b itself (tt).

Unmet and open
--------------

- At 10 MHz vcm_a and vcm_b are 1.8 % and 0.9 % of Rx at tt (Rx is 8.8 kOhm)
  and 1.7 % and 0.9 % at ff_hot (10.1 kOhm), against 1 % and 0.5 %. Only the
  2 MHz figures meet their limits. A loop bandwidth five times higher would
  need more gm in xm3 and the followers than the 60 uA of the block allows.
- At a bias current of 2.5 uA and ff_hot, vcm_a and vcm_b exceed 80 Ohm and
  40 Ohm in absolute terms, although they stay under 1 % and 0.5 % of Rx.
- At a bias current of 7 uA the CCCII window at ss, 1.62 V, -40 C narrows to
  0.925 V to 1.005 V in the sweep above (cascode bias currents scaled too),
  and vcm moves to 1.005 V, on its upper edge. This case has no 40 mV margin.
- The 3-sigma offsets of about 10 mV have no limit yet.
