* qosc: trimmed 2 MHz quadrature sine source
* The loop (allpass, integrator) gives iout_q and iout_i; the comparator
* squares a differential copy of I into comp. fcode sets IB through the DAC.
* An enable with agc low sets IB1 = IB*(28 + ccode)/32; agc high hands IB1
* to the amplitude loop, which holds it when agc falls until en falls.

.subckt qosc vdd vss iref en agc fcode4 fcode3 fcode2 fcode1 fcode0 ccode2 ccode1 ccode0 iout_i iout_q comp
xdac   iref fcode4 fcode3 fcode2 fcode1 fcode0 en idac iset vdd vss trim_dac
xbias  idac ccode2 ccode1 ccode0 en ib1c ib2 ib3 ib4 ilim ibvcm ibcomp vcasn vcasp vdd vss bias
xagc   agc en detp detm iset ib1c ib1 ilim vcm_c vdd vss agc
xvcm   ibvcm en vcm vcm_a vcm_b vcm_c vdd vss vcm
xap    fb iout_q n4 vcm vcm_a ib1 ib2 ib3 vcasn vcasp vdd vss allpass
xint   n4 fb iout_i cmpp cmpn detp detm vcm_b ib4 ilim en vcasn vcasp vdd vss integrator
xcmp   cmpp cmpn en comp ibcomp vdd vss comparator

* wire load estimate: routes between blocks, about 0.1 fF/um
cwidac idac   vss 20f
cwib1  ib1    vss 20f
cwib1c ib1c   vss 20f
cwiset iset   vss 20f
cwdetp detp   vss 20f
cwdetm detm   vss 20f
cwib2  ib2    vss 20f
cwib3  ib3    vss 20f
cwib4  ib4    vss 30f
cwilim ilim   vss 20f
cwibv  ibvcm  vss 20f
cwibc  ibcomp vss 20f
cwcn   vcasn  vss 40f
cwcp   vcasp  vss 40f
cwvcm  vcm    vss 20f
cwvcma vcm_a  vss 20f
cwvcmb vcm_b  vss 20f
cwfb   fb     vss 10f
cwn4   n4     vss 10f
cwcmpp cmpp   vss 10f
cwcmpn cmpn   vss 10f
.ends
