Condition code
==============

ccode sets IB1 = IB*(16 + ccode)/16 for CCCII1, so k = Rx1/Rx and the
excess loop gain eps fall as ccode rises. The code is chosen once at typical
for eps near 0.12 and held at every corner. benches/ccode.sp holds it, and
every bench includes that file.

The table comes from ``make ccode``, which runs benches/ccode_sweep.sp
(the open loop of benches/loop_open.sp at code 12, schematic) at tt through
``signoff sim build/sweep.toml ccode_sweep --corner tt``. eps is the
open-loop gain minus one at the zero-phase frequency, near 2.14 MHz.

=====  ======
ccode  eps
=====  ======
0      0.237
1      0.193
2      0.154
3      0.119
4      0.088
5      0.061
6      0.037
7      0.017
=====  ======

ccode = 3 was chosen. One step moves eps by about 0.03 near it.
