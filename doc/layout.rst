Drawn all-pass core
===================

The all-pass core (spice/allpass.sp: CCCII1 to CCCII3 and C1) is drawn in
Magic by layout/allpass.tcl, which `make layout` runs into build/layout. The
transistors and the MIM units come from the kit's device generators
(`magic::gencell`), and every wire is placed by the script along fixed
channels, with no router. Magic writes build/layout/allpass.gds, which
signoff/allpass.toml judges and which every bench of signoff/qosc.toml
simulates as the extracted core.

.. image:: plots/allpass_layout.png

Floorplan
---------

The core measures 199.6 um by 148.5 um. One CCCII core cell is drawn once and
placed three times in a column on the left. The output cells, also drawn
once each, stand in a column on the right, and C1 lies above them.

============== ================ ========================== =====================
cell           size (um)        contents                   placed as
============== ================ ========================== =====================
cccii_core     109.7 x 49.2     the 25 devices of the      xc1, xc2, xc3 at
                                core, with the native      x = 0, y = 0, 49.7
                                dummies                    and 99.4
cccii_zplus    35.6 x 31.7      Z+ output of CCCII2        xzp
cccii_pmirror  19.5 x 25.6      pmos copies of mirrors a   xpm (CCCII3)
                                and b
cccii_zminus   29.4 x 27.7      Z- output                  xzm1 (out) and xzm2
                                                           (q) of CCCII3
C1             66 x 94          six 28.74 um MIM units,    over xpm and xzp
                                2 columns of 3, with
                                dummy strips
============== ================ ========================== =====================

Each transistor cell has two rows of devices, each row with a source and
drain channel below it and a gate channel above it. A channel holds one
metal2 track for each net of its row. Every drain, source and gate contact
of a device reaches its track by a straight metal1 stub, and every device's
own tap ring reaches its bulk track the same way. A net that appears in more
than one channel, or is a port of the cell, is joined by a metal1 spine at
the cell's side (east for the core, west for the output cells), where its
port leaves on metal2.

Two vertical metal3 channels join the cells. The cores' ports run east into
the first and the output cells' ports run west into the second, and metal4
links at the top join the nets that both channels carry. The ports of
allpass are labelled on these metal3 tracks in the top cell. C1's bottom
plate is one metal3 plate on vss, joined to the vss track of the second
channel, and its top plates are joined by a metal4 comb above the array into
the n2 track. The plate covers xpm, xzp and the top of xzm2, which hold only
metal1 and metal2 there.

Device sizes are set once at the top of layout/allpass.tcl, a line for each
device class of spice/cccii.sp (width, length and finger, part or series
count), so a resize is an edit of those lines and a new `make layout`. The
cell and channel sizes and the floorplan follow from them, and the script
stops without the `allpass:` line, so `make layout` fails, if the core
outgrows 200 um by 150 um.

Matching
--------

* The translinear natives of each core (the diode m1a, m1b and the X device
  m3a, m3b, each two 6/0.9 devices in series) stand in one row in the order
  dummy, m1a, m3a, m3b, m1b, dummy, inside one thick-oxide p-tap ring (the
  kit's `mvsubconn_guard_draw`), which separates them from every other
  device. The dummies have gate, source and drain on vss.
* The LVT PMOS diode m2 and X device m4 are each drawn as two 10/1 parts, in
  the order dummy, m2, m4, m4, m2, dummy. Each part has its own n-well on its
  source, as the schematic's body ties need, 1.9 um from the next well.
* The six pmos bias units of a core (32/6 each, in 16 um fingers) share one
  strip with their gate on ib and their sources on vdd, as do the two of the
  Z+ output.
* The signal mirrors a and b (ain, bin and their cascodes ac, bc) and every
  copy of them in the output cells are single-finger devices side by side,
  all in one orientation.
* C1 is a 2 x 3 array of equal units. A 1.2 um dummy MIM strip runs along
  each side of the array, 0.9 um from the units, with both plates on vss, so
  the edge units see the same neighbours as the inner ones; LVS drops these
  shorted dummies.

Results
-------

The figures below are from run L1: `signoff run signoff/allpass.toml` at
commit 4d4eda4 (folder build/signoff/allpass), which ended in SIGNOFF PASS.
DRC found no error in the kit's KLayout deck or in Magic's full rules,
netgen matched the layout to the schematic, and the planted layout fault
(tests/faults/core_mirror_drain.patch, a mirror cascode drained into the
wrong net) was caught by LVS.

=================================================== ==============
figure                                              value
=================================================== ==============
allpass.area_um2                                    29651
allpass.wiring_fF (every net, capacitance only)     2998
=================================================== ==============

Of the wiring capacitance, 1765 fF is on vss and 1125 fF on vdd. n2 carries
537 fF, of which about 436 fF is the metal4-over-metal3 overlap that Magic's
extraction adds under the six top plates (about 73 fF a unit) although the
MIM model already covers the unit. The core's inner nets carry 30 fF to
55 fF each (g1 54 fF, g2 48 fF, h 40 fF, f 37 fF, ga 36 fF, gb 30 fF in xc1),
and those of CCCII2 that also reach the Z+ cell carry up to 79 fF (h of xc2).
The schematic of CCCII4 estimates 2 fF to 4 fF for the same nets.

The core's row (benches/allpass_ac.sp) reads the frequency at which the out
current lags the loop current into in by 90 degrees, on the macro's own DAC,
bias and vcm at code 12, with out and q held at vcm.

================ ============ ============= ============= ==========
netlist          tt           ss_cold       ff_hot        limit
================ ============ ============= ============= ==========
extracted (L1)   2.310 MHz    2.220 MHz     2.358 MHz     1.55 to 2.9
schematic (L2)   2.544 MHz    2.428 MHz     2.620 MHz
================ ============ ============= ============= ==========

Run L2 is `signoff sim signoff/allpass.toml allpass_ac --corner CORNER
--schematic` at the same commit, once for each corner (folders
build/signoff/ap_sch_CORNER). The drawn core is 9 % to 10 % slower than its
schematic, which has no wire loads.

Inside the macro
----------------

signoff/qosc.toml gives allpass its layout, so every bench of the macro
simulates the extracted core with the other blocks as schematics. The runs
below were made at commit 95557c5, whose extracted core is the same netlist
as that of L1, one bench and one corner at a time with
`signoff sim signoff/qosc.toml BENCH --corner CORNER`; S2 is the schematic
run of the README.

========================================= ================= ================= ================= ===========
figure                                    tt                ss_cold           ff_hot            limit
========================================= ================= ================= ================= ===========
osc.freq_mhz, code 12 (M1)                1.930 (S2 2.090)                                      1.8 to 2.2
loop_ac.eps, code 12 (M2)                 0.225 (S2 0.139)  0.146 (S2 0.071)  0.295 (S2 0.197)  0.04 to 0.20
trim code at 1.62 / 1.8 / 1.98 V (M3)     15 / 14 / 13      17 / 16 / 15      13 / 12 / 11
trim.freq_error_pct (M3)                  0.39 / 0.88 /     -0.89 / 0.55 /    0.67 / 1.03 /     +-3
                                          0.50              0.21              -1.10
wave.i_thd_pct (M4)                       4.67 (S2 3.60)                      5.71 (S2 4.71)    5
wave.iq_error_deg (M4)                    1.87 (S2 2.12)                      2.12 (S2 2.34)    +-3
wave.t90_us (M4)                          10.4 (S2 12.9)                      16.8 (S2 19.7)    50
wave.idd_ua (M4)                          579 (S2 516)                        584 (S2 526)      700 at tt
========================================= ================= ================= ================= ===========

M1 ran in build/signoff/qosc.sim.osc, M2 in build/signoff/qosc.sim.loop_ac,
build/signoff/loop_ss and build/signoff/loop_ff, M3 in
build/signoff/qosc.sim.trim, build/signoff/trim_ss and build/signoff/trim_ff,
and M4 (with `--samples 0`) in build/signoff/wave_tt and build/signoff/wave_ff.
The trim still lands within 1.1 % of 2.00 MHz at every process and supply,
at codes two to five steps above those of S2. The excess loop gain, however,
rises by 0.07 to 0.10 and leaves the row at tt and ff_hot, because the wiring
of the core adds lag to the loop and the overlap on n2 makes C1 about 4 %
larger than C2. THD of I follows it and exceeds 5 % at ff_hot. Both rows
stand in signoff/pending until the lag budget and the condition code are
redone on the extracted core.

What was not run
----------------

Resistance was not extracted (capacitance only, the default). Antenna and
density rules were not run. Mismatch was not simulated on the drawn core.
The layout has no LEF, since the core is not handed to a flow.
