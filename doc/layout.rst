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

The core measures 198.1 um by 148.2 um. The CCCII core is drawn as three
cells from the same rows of devices, one for each position, which differ
only in the ports that they bring to their east edge. They stand in a column
on the left with CCCII3 at the bottom and CCCII2 at the top. The output cells
stand in a column on the right, each beside the core that feeds it, and C1
lies over the upper part of that column.

============== ================ ========================== =====================
cell           size (um)        contents                   placed as
============== ================ ========================== =====================
cccii_core_zm2 107.5 x 48.7     the 31 devices of the      xc3 at y = 0
                                core with the native and
                                pmos dummies; ports vbn,
                                ga and gb for the outputs
cccii_core_z0  107.5 x 48.7     the same, no output ports  xc1 at y = 49.2
cccii_core_zp  107.5 x 48.7     the same, ports h, ga and  xc2 at y = 98.4
                                gb
cccii_zminus   29.4 x 27.7      Z- output                  xzm1 (out) at y = 0,
                                                           xzm2 (q) at y = 54.3,
                                                           mirrored top to bottom
cccii_pmirror  18.5 x 25.6      pmos copies of mirrors a   xpm (CCCII3) at
                                and b                      y = 28.2
cccii_zplus    35.6 x 31.7      Z+ output of CCCII2        xzp at y = 106.4, 8 um
                                                           over xc2 to meet its
                                                           pins
C1             66.0 x 93.6      six 28.74 um MIM units,    over xzp, xzm2 and
                                2 columns of 3, with       the top edge of xpm
                                dummy strips
============== ================ ========================== =====================

Each transistor cell has two rows of devices, each row with a source and
drain channel below it and a gate channel above it. A channel holds one
metal2 track for each net of its row. Every drain, source and gate contact
of a device reaches its track by a straight metal1 stub, and every device's
own tap ring reaches its bulk track the same way. Signal nets take the
tracks nearest the devices and the supply and bias nets the far ones, so
the stubs of the signal nets are short. The translinear pmos have their gate
contacts at the bottom, so g2 needs no track in their gate channel.

In the core cells a net that appears in more than one channel is joined by
a vertical metal3 spine over the devices, placed in the free slot nearest to
its pins, and every metal2 track spans only its own pins and spine. Only a
port's top track runs on to the east edge. The output cells lie under C1,
where only metal1 and metal2 may run, so their shared nets are joined by
metal1 spines at the west edge, where their ports leave on metal2.

Two vertical metal3 channels join the cells. The cores' ports run east into
the first and the output cells' ports run west into the second. A net on
both channels is linked on metal4 at the height where its pins on the two
sides come closest, so neither metal3 track runs past its pins. The ports of
allpass are labelled on the metal3 tracks in the top cell. C1's bottom plate
is one metal3 plate on vss, joined to the vss track of the second channel,
and its top plates are joined by a metal4 comb above the array into the n2
track.

Device sizes are set once at the top of layout/allpass.tcl, a line for each
device class of spice/cccii.sp (width, length, fingers and the part, series
or parallel count), so a resize is an edit of those lines and a new
`make layout`. The cell and channel sizes and the floorplan follow from
them, and the script stops without the `allpass:` line, so `make layout`
fails, if the core outgrows 200 um by 150 um.

Matching
--------

* The eight translinear natives of each core (the diode m1a to m1d and the
  X device m3a to m3d, each 6/0.9) stand in one row in the common-centroid
  order dummy, m1a, m3a, m3b, m1b, m1d, m3d, m3c, m1c, dummy, inside one
  thick-oxide p-tap ring (the kit's `mvsubconn_guard_draw`), which separates
  them from every other device. m1a and m1c, m1b and m1d, m3a and m3c, m3b
  and m3d share a centroid, and both series positions share the centre of
  the row. The dummies have gate, source and drain on vss.
* The LVT PMOS diode m2a, m2b and X device m4a, m4b are 20/1 each, drawn as
  two 10 um fingers with the drain between the sources, in the order dummy,
  m2a, m4a, m4b, m2b, dummy. Each has its own n-well on its source, as the
  schematic's body ties need, 1.9 um from the next well.
* The six pmos bias units of a core (32/6 each, in 16 um fingers) share one
  strip with their gate on ib and their sources on vdd, as do the two of the
  Z+ output.
* The signal mirrors a and b (bc, ac, bin, ain) and every copy of them in
  the output cells are single-finger devices side by side, all in one
  orientation.
* C1 is a 2 x 3 array of equal units. A 1.2 um dummy MIM strip runs along
  each side of the array, 0.9 um from the units, with both plates on vss, so
  the edge units see the same neighbours as the inner ones. LVS drops these
  shorted dummies.

Results
-------

The figures below are from run L3: `signoff run signoff/allpass.toml` with
the layout scripts of commit e7bade1 (folder build/signoff/allpass), which
ended in SIGNOFF PASS. DRC found no error in the kit's KLayout deck or in
Magic's full rules, netgen matched the layout to the schematic, and the
planted layout fault (tests/faults/core_mirror_drain.patch, a mirror cascode
drained into the wrong net) was caught by LVS.

=================================================== ==============
figure                                              value
=================================================== ==============
allpass.area_um2                                    29372
allpass.wiring_fF (every net, capacitance only)     2583
=================================================== ==============

Of the wiring capacitance, 1775 fF is on vss and 1057 fF on vdd. n2 carries
539 fF, of which about 436 fF is the metal4-over-metal3 overlap that Magic's
extraction adds under the six top plates (about 73 fF a unit) although the
MIM model already covers the unit.

The capacitance of the signal nets, summed over every capacitor of the net
in the extracted netlist (build/signoff/allpass/netlists/allpass.spice), is
given below in fF. Run L0 is the first drawing, made by the layout scripts
of commit 4b3c647 at the former sizes (one series pair of 6/0.9 natives and
one 20/1 pmos a position, signal mirrors at L = 1.5) and extracted with
`signoff extract` against its own schematic (spice/cccii.sp of commit
6580d75). In a flat netlist x and y are the nets of allpass: in is x of
CCCII1 and y of CCCII2 and CCCII3, vcm is y of CCCII1, vcm_a is x of CCCII2
and n2 is x of CCCII3.

========== ============ ============ ============ ============ ============ ============
net        CCCII1 (L0)  CCCII1 (L3)  CCCII2 (L0)  CCCII2 (L3)  CCCII3 (L0)  CCCII3 (L3)
========== ============ ============ ============ ============ ============ ============
g1         54.0         31.2         54.0         31.1         54.0         31.2
g2         48.0         24.4         48.0         24.7         48.0         24.7
h          39.8         12.6         79.0         31.0         39.8         12.6
f          37.1         23.1         37.1         23.1         37.1         23.1
ga         35.6         13.7         68.8         22.5         63.4         21.5
gb         29.9         9.6          61.2         21.6         59.1         21.4
pa, pb                                                         40.5, 43.0   29.8, 31.4
========== ============ ============ ============ ============ ============ ============

=========== ========= =========
net         L0        L3
=========== ========= =========
in          127.4     142.2
vcm         40.6      44.8
vcm_a       37.2      44.1
n2          537.3     538.6
=========== ========= =========

The drawn core has twice the translinear devices of the first drawing, and
a good part of what is left on the inner nets belongs to the devices
themselves. Extracted alone (Magic on the generated device cells), a 20/1
diode part puts about 3.3 fF between g2 and y, a 16 um bias finger about
0.9 fF between each drain and the ib gate, and a native about 1 fF on its
gate and drain, so g1 carries about 14 fF and g2 about 10 fF that no wiring
change removes. in, vcm and vcm_a rise with the doubled natives and pmos
parts, whose sources they are.
h, ga and gb of CCCII2 and CCCII3 carry 8 fF to 18 fF more than in CCCII1,
mostly for their port tracks to the east edge of the core, which CCCII1
does not draw.

The core's row (benches/allpass_ac.sp) reads the frequency at which the out
current lags the loop current into in by 90 degrees, on the macro's own DAC,
bias and vcm at code 12, with out and q held at vcm.

================ ============ ============= ============= ==========
netlist          tt           ss_cold       ff_hot        limit
================ ============ ============= ============= ==========
extracted (L3)   2.241 MHz    2.096 MHz     2.277 MHz     1.55 to 2.9
schematic (L4)   2.414 MHz    2.247 MHz     2.472 MHz
================ ============ ============= ============= ==========

Run L4 is `signoff sim signoff/allpass.toml allpass_ac --corner
tt,ss_cold,ff_hot --schematic` (folder build/signoff/ap_sch). The drawn core
is 7 % to 8 % slower than its schematic, which has no wire loads, against
9 % to 10 % for the first drawing.

Inside the macro
----------------

signoff/qosc.toml gives allpass its layout, so every bench of the macro
simulates the extracted core with the other blocks as schematics. Run M5 is
`signoff sim signoff/qosc.toml loop_ac --corner tt,ss_cold,ff_hot --samples
0` on the extracted core of L3 (folder build/signoff/qosc.sim.loop_ac), and
run S3 is the same with `--schematic` (folder build/signoff/loop_sch).

========================================= ================= ================= ================= ===========
figure                                    tt                ss_cold           ff_hot            limit
========================================= ================= ================= ================= ===========
loop_ac.eps, code 12, extracted (M5)      0.204             0.123             0.253             0.04 to 0.20
loop_ac.eps, code 12, schematic (S3)      0.132             0.060             0.174
loop_ac.f0_mhz, code 12, extracted (M5)   1.924             1.819             1.946
loop_ac.f0_mhz, code 12, schematic (S3)   2.047             1.930             2.078
========================================= ================= ================= ================= ===========

The extracted core raises eps by 0.063 to 0.079 and lowers the zero-phase
frequency by about 6 %, against 0.075 to 0.098 with the first drawing. About
half of the rise is the MIM overlap on n2, which makes C1 about 4 % larger
than C2, and the other half is the lag of the core's inner nets. Scratch
copies of the M5 deck at tt (ngspice on the copied run folder, folders
build/scratch_*) give the split below, each with the n2-to-vss capacitor of
the extracted netlist cut from 498 fF to 63 fF.

================================================== ======= ==========
extracted netlist at tt                            eps     f0 (MHz)
================================================== ======= ==========
as extracted (M5)                                  0.204   1.924
n2 overlap removed                                 0.166   1.988
and no wiring on g1, g2, f of the three cores      0.151   2.010
or no wiring on h, ga, gb, pa, pb instead          0.146   2.017
or no wiring on any of these inner nets            0.134   2.036
or no wiring at all                                0.132   2.042
================================================== ======= ==========

The wiring of in, vcm, vcm_a and the supplies costs nearly nothing. The
inner nets carry 464 fF in all, and each 100 fF taken off them takes about
0.007 off eps.

Run M6 is `signoff sim signoff/qosc.toml wave --corner tt,ff_hot --samples 0`
on the same extracted core (folder build/signoff/wave_l3), which trims the
macro at 27 C and then reads its waveforms at the corner.

========================================= ================= ================= ===========
figure                                    tt                ff_hot            limit
========================================= ================= ================= ===========
trim code (M6)                            15                13
wave.freq_mhz (M6)                        2.002             1.894
wave.i_thd_pct (M6)                       4.61              5.87              5
wave.iq_error_deg (M6)                    2.07              2.27              +-3
wave.t90_us (M6)                          14.0              16.9              50
wave.idd_ua (M6)                          440               470               700 at tt
========================================= ================= ================= ===========

eps still leaves its row at tt and ff_hot, and THD of I follows it over 5 %
at ff_hot, so loop_excess_gain and thd_i stay in signoff/pending until the
lag budget and the condition code are redone on the extracted core.

What was not run
----------------

Resistance was not extracted (capacitance only, the default). Antenna and
density rules were not run. Mismatch was not simulated on the drawn core.
Of the macro's benches only loop_ac and wave have been rerun on this
drawing, and wave not at ss_cold. The layout has no LEF, since the core is
not handed to a flow.
