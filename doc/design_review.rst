Design review
=============

The plan was reviewed before design, and again later, by reading it against
the specification and working concrete cases through it. The table keeps each
failing case, its severity, the fix or the reason for none, and the test or
run that now covers it. Rows named in the last column are in
signoff/qosc.toml or its locked limits; pending ones are listed in
signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A follower-form CCCII puts X about 0.55 V above Y. At ss, 1.62 V,
       -40 C the X range is empty, and node 4 sits far from vcm so the
       comparator never toggles.
     - blocking
     - The offset-free translinear loop: native and LVT PMOS diodes at Y,
       matching devices at X. The native X device drains into a folded
       branch whose node is held at the diode's own drain voltage, so both
       natives see the same drain voltage. vcm follows a replica of the
       input stage.
     - cccii_window and cccii_offset (benches/cccii_dc.sp) at every corner
   * - R2
     - The class-AB stages expand, so nothing sets the amplitude; behavioural
       loops grew to hundreds of mV at node 4 with 4 % to 9 % THD.
     - blocking
     - A limiter at about 0.7*IB1 on the loop-closing copy of CCCII4, all
       CCCIIs kept linear. The limiter clamps about the signal's mean, and
       the loop's DC reaches X1 through a slow servo instead of through the
       clamps.
     - thd_i, startup, and the amplitudes printed by osc and wave
   * - R3
     - With the Z senses as first drawn the loop gain is -k at w0 and the
       loop latches.
     - serious
     - CCCII3 feeds node 4 and Q from Z- copies; CCCII4 closes the loop from
       a Z- copy.
     - loop_sense and loop_excess_gain (benches/loop_ac.sp), function_typical,
       and the planted fault tests/faults/limiter_zplus.patch
   * - R4
     - A typical part at code 18 leaves a part 20 % slow short of 2 MHz at
       code 31.
     - serious
     - Typical aims at code 12; the function rows run at code 12.
     - freq_trimmed at 1.62 V and 1.98 V, function_typical
   * - R5
     - Native mirror inputs copy 1.2 to 1.65 times their input at ff, 105 C.
     - serious
     - Every mirror and sink is nfet_01v8_lvt; natives only where the gate
       is driven.
     - cccii_zplus_gain and cccii_zminus_gain (benches/cccii_gain.sp)
   * - R6
     - Node 4 against vcm carries about 30 mV of offset at 3 sigma against a
       15 mV to 30 mV signal, so a sample could leave the comparator silent.
     - serious
     - The comparator takes a Z+ and Z- pair of I copies, so its DC error is
       copy mismatch only.
     - comparator_offset and comparator_offset_mismatch, iq_phase_mismatch
       (every sample trims)
   * - R7
     - eps aimed at 0.10 fell to 0.025 at 3 sigma of translinear mismatch.
     - minor
     - eps aimed near 0.12 at typical, over 5 um2 in every translinear
       device.
     - loop_excess_gain, doc/condition_code.rst
   * - R8
     - The impedance of vcm_b was missing from the phase budget.
     - minor
     - vcm_b well under 0.5 % of Rx at 2 MHz.
     - the impedances printed by vcm_loop, iq_phase

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The trimmed-frequency row never runs with the extracted core inside
       the whole circuit. A slow part at code 29 passes on the schematic,
       but 6 % of wiring delay would leave it 4 % low even at code 31.
     - serious
     - The core is drawn, and signoff/qosc.toml gives allpass its layout,
       so the trim bench runs the extracted core inside the whole macro at
       1.62 V, 1.8 V and 1.98 V of every corner at 27 C, held to the
       freq_trimmed limits (doc/layout.rst).
     - freq_trimmed, model_agreement
   * - S2
     - trim_sar's first window could open before the oscillator had started.
       A part whose code is 12, with its first comparator edge at 35 us,
       kept the MSB and trimmed 7.3 % fast with no flag.
     - serious
     - trim_sar owns the enable: it raises osc_en and waits 1,400 cycles
       (70 us) before the first settle and window. The model holds comp low
       for its start-up delay.
     - trim_late_start (benches/trim_start.tcl), and the late-start case of
       tests/logic/run.tcl

Review of the first cut
-----------------------

The first cut (run S2, schematic) was run outside CI over the code range,
at the crossings and over mismatch at the slow corner, and its netlists were
read against the plan. The cases below came from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R9
     - At ss and 1.62 V the loop stops at the top of the DAC (no comparator
       edge at codes 20 to 31 at 105 C, at 28 and 31 at -40 C). The PMOS
       bias sources of each CCCII sat at 0.28 V against a vdsat of 0.32 V.
       The window row ran only at the current of code 12.
     - blocking
     - The X stages moved toward weak inversion: two native and two PMOS
       translinear units a position and IB lowered by 10/13, so the native
       drop and every vdsat fell.
     - code_ends rows at 1.62 V, -40 C and 105 C of every corner;
       cccii_window_code31
   * - R10
     - The excess gain eps spreads over the corners and over mismatch so far
       that a part at the slow corner can fail to start while a part at the
       fast corner misses the THD limit.
     - blocking
     - See R13. The mismatch part is not met: eps keeps a sigma of about
       0.06 over 20 samples, set by the mismatch of the four Rx, so mean
       less three sigma stays below 0.03 (signoff/pending).
     - loop_excess_gain, loop_excess_gain_slow_hot,
       loop_excess_gain_mismatch
   * - R11
     - Q carries about 11 % THD and its zero crossings sit about 11 degrees
       from quadrature, because the all-pass passes the limiter's clipped
       current at full gain.
     - serious
     - No limit applies. Q's THD and its zero-crossing phase are printed by
       wave and given in the datasheet. The amplitude loop is the cure.
     - wave.q_thd_pct and wave.q_zero_cross_deg
   * - R12
     - With the code held, the frequency moves several percent between
       1.62 V and 1.98 V.
     - serious
     - No limit applies. The pushing bench gives the figure at each corner
       and the datasheet its cause.
     - make pushing
   * - R13
     - 1 + eps follows the condition code alike at every corner, so the
       spread comes from excess loop lag and from mismatch of the four Rx,
       not from the current ratio.
     - blocking
     - The lag of each block was measured (benches/loop_lag.sp) and the
       largest cut: the limiter is soft, with follower knees and no mirror
       in its path, and a triode NMOS under C2 adds a lead against CCCII4's
       lag. The servo is held after enable so it cannot wind up. ccode is
       chosen again in steps of IB/32 with IB1 = IB*(28 + ccode)/32.
     - loop_excess_gain, the eps rows over 20 samples, thd_i, and a wave
       run at ff_hot at the eps of mean + 3 sigma (doc/condition_code.rst)
   * - R14
     - Widening the translinear devices at the same current raises gm/Id,
       so code 12 would run far above 2 MHz.
     - serious
     - IB was lowered with the widening, by 10/13 rather than the planned
       1.4 to 1.7 times, because gm/Id saturates near weak inversion.
     - function_typical, function_corners, freq_trimmed
   * - R15
     - The drawn core's cells shared cccii.sp with CCCII4 and its wire
       loads, and the trim decks included allpass.sp, so every bench would
       have run the schematic core.
     - serious
     - The drawn cells hold no ideal element; CCCII4 keeps its wire load
       estimate in its own variant. allpass is a leaf cell with its layout,
       and no deck includes its schematic.
     - LVS of the core, and every bench of the whole macro on the extracted
       core
   * - R16
     - A search that reads a dead window as slow ends at a dead code.
     - serious
     - A window under 200 counts drops its bit, a dead upper neighbour is
       never kept, and the flag rises when the final count lies outside 388
       to 412. Added here: steady comparator chatter reads as a fast part
       and can end at a wrong code whose count lies inside that bound, so
       the flag also rises when comp holds a level for fewer than 4 clock
       samples in the last two windows (doc/trim.rst, Range error).
     - logic_bench (cases trim_dead_*, trim_never_starts,
       trim_start_100us, trim_start_130us, trim_chatter,
       trim_chatter_sparse)
   * - R17
     - The kit's Magic generator refuses a MIM unit above 30 um a side, and
       C1 was four 35.2 um units.
     - minor
     - C1 and C2 are six 28.74 um units.
     - LVS of the core

Review of the amplitude-regulation mode
---------------------------------------

The mode was reviewed on the plan before it was built, against the landed
design with its extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R18
     - A control started at the high-gain end enables a typical part near
       eps = 0.9, and a linear loop then needs about 80 us to walk eps back
       to zero while the limiter compresses. Left integrating with agc low,
       the filter winds to the low-gain end.
     - blocking
     - The filter is preset to the point of ccode 0 (IB1 about 0.87 of IB)
       on enable and whenever the mode is not latched, and integrates at two
       speeds: a fast path beyond about 30 % of error, the linear loop with
       its zero and ripple pole inside. The run switches sit in the
       sources, off the filter node, and the preset switch is 2 um long.
       IB1 spans 0.65 to 1.68 of IB.
     - thd_i_agc, thd_i_agc_mismatch, agc_settle, agc_mode_* (wave_agc,
       agc_mode)
   * - R19
     - A part at mean - 3 sigma at ss_cold never starts with agc low, so a
       trim with agc low ends at code 0 with range_err, and agc falling
       while such a part runs would stop it.
     - serious
     - The trim runs in the mode the part runs in (wave_agc trims with agc
       high). agc falling holds the control and drops half a unit of IB1's
       base, about +0.05 of eps; only an enable with agc low takes ccode.
     - thd_i_agc_mismatch, agc_mode_fall_ratio_mismatch
   * - R20
     - A trim with agc low leaves the mode's own shift of the frequency in
       the mode's error budget, and a wave run away from 27 C adds drift.
     - serious
     - Trimming with agc high removes the mode's shift; its error is judged
       at 27 C at each corner's process and supply.
     - agc_trimmed (wave_agc.freq27_error_pct)
   * - R21
     - The macro comes to 0.12 to 0.15 mm2 against 0.1 mm2 at the core's
       density.
     - serious
     - Capacitors over active devices, abutted rows where no matching is
       needed, an area row for each drawn leaf.
     - not built yet: the drawing of the remaining blocks (signoff/pending)
   * - R22
     - A second 70 us step in 23 wave runs adds about 6 minutes to CI.
     - budget
     - The mode's step ends 40 us after enable; KLU on the characterisation
       deck and the wave benches' steps; a deck that several runs share is
       simulated once (doc/trim.rst); the CI time is stated in the README,
       and is still over the 45 min aimed at (52.9 min in run C11).
     - the CI run in the README
   * - R23
     - Q over I is w*C2*Rx4, which the amplitude loop does not change: the
       loop's excess lag of about 13 degrees puts w near 0.8 of
       1/(C1*Rx), so Q/I is 0.80 with a mismatch sigma of 4.9 %.
     - serious
     - The I output is a Z+ copy at 0.8 of the X current (cccii_zplus_i);
       the Rx match sets the spread, held to +-15 % at mean +- 3 sigma. An
       amplitude-balance loop on IB4 stays later work.
     - agc_q_over_i, agc_q_over_i_mismatch
   * - R24
     - With agc low the amplitude block's preset held its 8.4 pF filter,
       and its pair's gates, on vcm: 29 degrees of margin in the macro.
     - serious
     - vcm_c, an open follower copy, feeds that block; larger vcm and
       vcm_a capacitors; vcm_loop runs in the macro.
     - vcm_stability (vcm_loop)
