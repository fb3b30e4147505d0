Common-mode reference and X-return buffers
==========================================

The vcm block (spice/vcm.sp) sets the common-mode level of the CCCII loop.
It derives a reference yr from a replica of the CCCII input stage and copies
it to three outputs through buffers built from one repeated slice. vcm drives
the Y input of CCCII1. vcm_a and vcm_b are the X-terminal returns of CCCII2
and CCCII4, each a separate low-impedance class-AB buffer, so that the two
CCCIIs do not couple through a shared return.

=======  ==========  ==========================================================
port     direction   description
=======  ==========  ==========================================================
ibias    bias in     4 uA nominal (2.5 uA to 7 uA), sunk by the bias block
en       digital in  1.8 V logic, 1 runs the block, 0 turns every branch off
vcm      out         reference for a Y input, DC load up to +-0.5 uA
vcm_a    out         X return of CCCII2, up to +-6 uA of signal
vcm_b    out         X return of CCCII4, up to +-6 uA of signal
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
phase margin. The vcm buffer, with one slice and a Y input for its load, has a
Miller capacitor (8 x 8 um) from e to its output as well. Device choices:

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
vcm_a       3       6.93 x 6.93  14.1 uA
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

When en is low the ibias node is pulled to vdd, vbn and vbfn to vss, each e
to vdd and each f to vss, and the replica chain is opened. The supply current
is then 0.19 uA at tt and 2.2 uA at ff, 1.98 V, 105 C, with the loads of the
testbench still biased.

Results
-------

benches/vcm_loop.sp loads vcm with a cccii_zp Y input (X open) and vcm_a and
vcm_b each with a cccii_zp X terminal whose Y follows vcm. Each load has its
ib from 4 uA with 10 MOhm beside it, the vcasn and vcasp diodes of the bench
and Z+ into 1.0 V. Every output has a 20 fF wire load. en comes through a
sky130_fd_sc_hd__buf_1. The block is simulated twice in the same deck, once as
vcm for the DC figures, the supply current and the start-up, and once as
vcm_core with the sense pins opened for Middlebrook's double injection (a
0 V source and a 0 A source in each loop, one loop excited at a time). The
output impedance is taken from the current-injection run and includes the
8 kOhm to 10 kOhm of the load's Rx in parallel. startup_us is the time from the
enable edge until the last output stays within 2 mV of its final value.

The figures were made with, from the project root,

    signoff sim build/helper-vcm.toml vcm_loop --corner CORNER

and, for the two crossings, with ``--at vdd=1.98`` at ss_cold and
``--at vdd=1.62`` at ff_hot. phase_margin_deg is printed for vcm_a, vcm_b and
vcm, in that order.

==================  ===============  ===============  ===============  ================  ================
figure              tt               ss_cold          ff_hot           ss, 1.98 V, -40C  ff, 1.62 V, 105C
==================  ===============  ===============  ===============  ================  ================
phase margin (deg)  58.0/57.1/58.7   58.5/57.9/54.9   56.7/55.8/60.9   60.1 to 61.1      54.0 to 56.2
zout_a_ohm          32.4             27.7             46.5             23.7              51.4
zout_b_ohm          18.6             15.7             27.6             13.5              30.1
zout10_a_ohm        171              138              210              120               234
zout10_b_ohm        106              83.1             135              72.3              150
vcm_v (V)           1.079            0.994            1.168            1.186             0.971
dvcm_a_mv           -0.002           0.005            -0.004           0.001             0.003
dvcm_b_mv           -0.003           0.001            0.007            -0.001            0.011
idd_ua              57.5             52.7             62.5             56.5              59.1
startup_us          0.79             0.98             0.64             0.96              0.65
==================  ===============  ===============  ===============  ================  ================

Limits: phase margin at least 45 degrees, vcm_a under 80 Ohm and vcm_b under
40 Ohm at 2 MHz, systematic offsets under 1 mV, 60 uA at tt. All are met at
every corner run.

Mismatch at tt, 20 samples, from
``signoff sim build/helper-vcm.toml vcm_loop --corner tt --samples 20``:

=================  ======  ========  ================
figure             sigma   3 sigma   range
=================  ======  ========  ================
dvcm_a_mv          3.13    9.4       -4.4 to 5.4
dvcm_b_mv          3.30    9.9       -5.3 to 8.8
vcm_v (V)          0.0075  0.023     1.066 to 1.091
phase margin       2.4     7.3       51.4 to 67.2
idd_ua             2.1     6.2       54.0 to 61.0
=================  ======  ========  ================

The offset spread comes mostly from the single-slice vcm buffer, whose three
follower units see a pfet_01v8_lvt threshold spread of 3.1 mV. A 3-sigma
offset of 10 mV is a DC current of about 1.2 uA through Rx.

Runs outside signoff
--------------------

These were run once with plain ngspice on copies of benches/vcm_loop.sp with
the kit's model files included by hand. The decks are not kept.

- Crossings with the resistor and MIM corner opposite to the transistors
  (phase margins, then vcm_a and vcm_b at 2 MHz): ss, 1.98 V, -40 C, low gives
  56.4 to 57.3 degrees, 22.8 Ohm and 13.2 Ohm. ff, 1.62 V, 105 C, high gives
  57.6 to 59.6 degrees, 52.2 Ohm and 30.0 Ohm.
- The other 1.62 V corners, with the resistor and MIM corner of the
  transistors: ss, 1.62 V, 105 C gives 55.7 to 56.8 degrees, 43.2 Ohm and
  24.5 Ohm. ff, 1.62 V, -40 C gives 56.0 to 57.1 degrees, 26.3 Ohm and
  15.2 Ohm.
- Bias current, with every 4 uA source of the deck changed together: at
  2.5 uA the phase margins stay above 56.9 degrees and start-up is 1.5 us at
  most, and vcm_a and vcm_b reach 80.5 Ohm and 47.5 Ohm at ff_hot. Rx of
  cccii_zp is then 14.0 kOhm, so these are 0.57 % and 0.34 % of Rx. At 7 uA
  the phase margins are 54.2 degrees or more and the supply current is 95 uA
  at tt.
- Coupling: a current into vcm_b gives 1.6 Ohm of transimpedance at vcm_a and
  at vcm at 2 MHz, against 18.6 Ohm at vcm_b itself (tt).

Unmet and open
--------------

- At 10 MHz vcm_a and vcm_b are 2.0 % and 1.2 % of Rx at tt (Rx is 8.8 kOhm)
  and 2.1 % and 1.3 % at ff_hot (10.1 kOhm), against 1 % and 0.5 %. Only the
  2 MHz figures meet their limits. A loop bandwidth five times higher would
  need more gm in xm3 and the followers than the 60 uA of the block allows.
- At a bias current of 2.5 uA and ff_hot, vcm_a and vcm_b exceed 80 Ohm and
  40 Ohm in absolute terms, although they stay under 1 % and 0.5 % of Rx.
- At a bias current of 7 uA the CCCII window at ss, 1.62 V, -40 C narrows to
  0.925 V to 1.005 V in the sweep above (cascode bias currents scaled too),
  and vcm moves to 1.005 V, on its upper edge. This case has no 40 mV margin.
- The 3-sigma offsets of about 10 mV have no limit yet.
