Condition code
==============

ccode sets IB1 = IB*(16 + ccode)/16 for CCCII1, so k = Rx1/Rx and the
excess loop gain eps fall as ccode rises. The code is chosen once at typical
for eps near 0.12 and held at every corner. benches/ccode.sp holds it, and
every bench includes that file.

The table comes from ``make ccode``, which runs benches/ccode_sweep.sp (the
open loop of benches/loop_open.sp at code 12, schematic) through
``signoff sim tools/ccode.toml ccode_sweep --corner tt,ss_cold,ff_hot``,
into build/signoff/ccode.sim.ccode_sweep. eps is the open-loop gain minus
one at the zero-phase frequency, near 2.14 MHz at tt.

=====  ======  =======  ======
ccode  tt      ss_cold  ff_hot
=====  ======  =======  ======
0      0.284   0.205    0.349
1      0.230   0.156    0.293
2      0.182   0.111    0.243
3      0.139   0.071    0.197
4      0.100   0.035    0.156
5      0.064   0.002    0.118
6      0.031   -0.028   0.084
7      0.001   -0.056   0.052
=====  ======  =======  ======

ccode = 3 was chosen: 0.139 at tt, the code nearest 0.12 there, and the
only one that keeps every corner inside 0.04 to 0.20. One step moves eps by
about 0.04. Over 20 mismatch samples at tt (``signoff sim signoff/qosc.toml
loop_ac --corner tt --samples 20``, run build/lac_mm1) eps spans 0.076 to
0.251 with a sigma of 0.048, so mean less three sigma is near 0.
