* oscillator loop opened between the limiter output fb and the all-pass input
.include ../spice/integrator.sp

vdd    vdd   0     {vdd}
ven    en    0     {vdd}
iref   0     iref  dc 10u
rref   iref  0     10meg
cref   iref  0     0.5p
vf4    f4    0     0
vf3    f3    0     {vdd}
vf2    f2    0     {vdd}
vf1    f1    0     0
vf0    f0    0     0
vc2    c2    0     {vdd*ccode2}
vc1    c1    0     {vdd*ccode1}
vc0    c0    0     {vdd*ccode0}

* the macro's own wiring, loop opened at fb, but for the amplitude block's en
vagc   agc   0     0
xdac   iref f4 f3 f2 f1 f0 en idac iset vdd 0 trim_dac
xbias  idac c2 c1 c0 en ib1c ib2 ib3 ib4 ilim ibvcm ibcomp vcasn vcasp vdd 0 bias
* vcm's sense pins come out through sources that are zero at DC and in AC,
* for vcm_loop's injections
xvcm   ibvcm en vcm vcm_a vcm_b vcm_c svcm svcm_a svcm_b vdd 0 vcm_core
vinjv  svcm   vcm    dc 0 ac 0
iinjv  0      vcm    dc 0 ac 0
vinja  svcm_a vcm_a  dc 0 ac 0
iinja  0      vcm_a  dc 0 ac 0
vinjb  svcm_b vcm_b  dc 0 ac 0
iinjb  0      vcm_b  dc 0 ac 0
* The amplitude block's en is held low here. With agc low its only use of
* en is the mode latch's reset, so this is the state that en rising after
* power-up leaves; with en high from the start the operating point also has
* a held solution, which gmin stepping reached in mismatch samples (eps up
* to 1.25) and which a nodeset did not prevent (doc/failures.rst).
xagc   agc 0 detp detm iset ib1c ib1 ilim vcm_c vdd 0 agc
xap    lin iout_q n4 vcm vcm_a ib1 ib2 ib3 vcasn vcasp vdd 0 allpass
xint   n4 fb iout_i cmpp cmpn detp detm vcm_b ib4 ilim en vcasn vcasp vdd 0 integrator
xcmp   cmpp cmpn en comp ibcomp vdd 0 comparator
ccomp  comp  0     20f
vmid   mid   0     0.9
ril    iout_i mid  5k
cil    iout_i mid  1p
rql    iout_q mid  5k
cql    iout_q mid  1p

lbrk   fb    lin   1e6
cbrk   fb    ret   1
vret   ret   0     dc 0
itest  0     lin   dc 0 ac 1

