* DAC, bias and vcm at code 12 for the block benches, fed as in the macro
* (alterparam fcode4 to fcode0 moves the code)
.param fcode4=0 fcode3=1 fcode2=1 fcode1=0 fcode0=0
iref   0     iref  dc 10u
rref   iref  0     10meg
cref   iref  0     0.5p
ven    en    0     {vdd}
vf4    f4    0     {vdd*fcode4}
vf3    f3    0     {vdd*fcode3}
vf2    f2    0     {vdd*fcode2}
vf1    f1    0     {vdd*fcode1}
vf0    f0    0     {vdd*fcode0}
vc2    c2    0     {vdd*ccode2}
vc1    c1    0     {vdd*ccode1}
vc0    c0    0     {vdd*ccode0}
xdac   iref f4 f3 f2 f1 f0 en idac vdd vdd 0 trim_dac
xbias  idac c2 c1 c0 en ib1 ib2 ib3 ib4 ilim ibvcm ibcomp vcasn vcasp vdd 0 bias
xvcm   ibvcm en vcm vcm_a vcm_b vcm_c vdd 0 vcm
