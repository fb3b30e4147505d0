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
0      0.263   0.192    0.322
1      0.210   0.143    0.266
2      0.163   0.099    0.217
3      0.120   0.059    0.172
4      0.082   0.023    0.132
5      0.046   -0.009   0.095
6      0.014   -0.039   0.062
7      -0.016  -0.067   0.030
=====  ======  =======  ======

ccode = 3 was chosen: 0.120 at tt, and the only code that keeps every
corner inside 0.04 to 0.20. One step moves eps by about 0.04. Over 20
mismatch samples at tt eps has a sigma near 0.06 (from runs outside CI),
so a sample can still fall outside that range.
