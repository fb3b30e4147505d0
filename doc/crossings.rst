Crossings of the corners
========================

Each block's shortest bench was run once, outside CI, at the crossings that
the specification's ranges allow, by ``make crossings`` (tools/crossings.tcl
with the extra corners of tools/crossings.toml), at commit 85721e5 on
2026-12-24 (run X1, build/crossings/table.txt). The all-pass core is the
extracted layout in the loop benches (loop_ac, osc, code_ends); the block
benches use their schematics. Every run gave its figures. The vcm phase
margin row (the worst of the three loops) is from run V1 of vcm_loop at
44b71c5, which measures the loops in the macro (doc/vcm.rst).

=========================  =====  =====  =====  =====  =====  =====  ======  =======
figure                     ss     ss     ff     ff     sf     fs     ss, RC  ff, RC
                           1.98V  1.62V  1.62V  1.98V  1.62V  1.62V  low     high
                           -40C   105C   105C   -40C   -40C   -40C   -40C    105C
                                                                     1.62V   1.98V
=========================  =====  =====  =====  =====  =====  =====  ======  =======
vcm margin, code 12 (mV)   295    198    259    362    204    231    190     350
vcm margin, code 31 (mV)   215    95     150    283    129    152    114     264
X - Y offset (mV)          1.4    1.0    -3.1   -0.9   3.1    1.7    3.6     -4.9
Z+ / Z- gain               1.001  0.998  1.000  1.001  0.999  0.998  0.998   1.002
vcm phase margin (deg)     54.2   50.5   48.4   52.6   50.7   52.7   48.3    53.4
comparator valid (us)      0.46   0.45   0.45   0.44   0.45   0.45   0.46    0.45
comparator offset (nA)     2.9    2.4    4.4    2.8    1.1    2.2    1.3     5.3
eps at code 12             0.172  0.129  0.123  0.220  0.173  0.178  0.211   0.067
f at code 12 (MHz)         2.051  1.838  1.935  2.330  2.023  2.030  2.272   1.722
I amplitude, code 0 (uA)   2.69   3.10   0.86   2.67   2.51   2.53   2.77    0.18
f(31) / f(0)               2.41   2.25   none   2.30   2.42   2.32   2.43    none
=========================  =====  =====  =====  =====  =====  =====  ======  =======

Every block works at every crossing, and every row's limit holds, with two
exceptions that are the same case. At ff and 105 C, at 1.62 V and at
1.98 V with the resistor and MIM corner high, code 0 has not started by the
window of code_ends: eps at code 0 there is near zero (about 0.004 at
1.62 V), because eps falls with the code at the fast hot end while the
condition code is held. That is the case listed under code_ends_amp0 and
code_ends_ratio in signoff/pending. eps at code 12 is 0.220 at ff, 1.98 V
and -40 C, above the 0.20 that loop_excess_gain holds at the three
corners; the THD of I there was not simulated. Code 31 oscillates at every
crossing.
