* DAC, bias and vcm at code 12 for the block benches, fed as in the macro
iref   0     iref  dc 10u
rref   iref  0     10meg
cref   iref  0     0.5p
ven    en    0     {vdd}
vf4    f4    0     0
vf3    f3    0     {vdd}
vf2    f2    0     {vdd}
vf1    f1    0     0
vf0    f0    0     0
vc2    c2    0     {vdd*ccode2}
vc1    c1    0     {vdd*ccode1}
vc0    c0    0     {vdd*ccode0}
xdac   iref f4 f3 f2 f1 f0 en idac vdd 0 trim_dac
xbias  idac c2 c1 c0 en ib1 ib2 ib3 ib4 ilim ibvcm ibcomp vcasn vcasp vdd 0 bias
xvcm   ibvcm en vcm vcm_a vcm_b vdd 0 vcm
