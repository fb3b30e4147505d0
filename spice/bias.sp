* bias: IB with a positive temperature coefficient from the DAC current,
* the per-CCCII copies, IB1 = IB*(28 + ccode)/32, the limiter current and
* the cascode biases. Every output is an nmos sink; every consumer takes its
* current into a pmos diode. No self-biased loop: everything follows idac.
*
* IB = (4 + 3*g(T))*idac/13, where g(T) is the gain of a mirror from an
* lvt diode into a standard-vt device in weak inversion (about 0.95 at 27 C,
* 0.5 %/K). IB is near 5.0 uA at code 12 and rises about 0.2 %/K.

.subckt bias idac ccode2 ccode1 ccode0 en ib1 ib2 ib3 ib4 ilim ibvcm ibcomp vcasn vcasp vdd vss

* enable
xenp   enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn   enb   en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* input: idac into thirteen 4/3 pmos sub-units, so the CCCIIs run near an
* inversion coefficient of 1 at the Rx of 2 MHz
xin0   pin   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin1   pin   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2   pin   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin3   pin   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin4   pin   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin5   pin   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin6   pin   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin7   pin   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin8   pin   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin9   pin   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin10  pin   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin11  pin   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin12  pin   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinc   idac  vcasp pin   vdd  sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* flat part: four sub-units, 4/13 of idac, into the IB diode
xfa0   pfa   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfa1   pfa   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfa2   pfa   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfa3   pfa   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfac   nib   vcasp pfa   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* temperature part: three sub-units into an lvt diode, mirrored into a
* standard-vt device whose threshold sits about 0.1 V higher, so its share
* grows as exp(dvt/(n*ut)) falls with temperature
xta0   pta   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xta1   pta   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xta2   pta   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtac   ntd   vcasp pta   vdd  sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtd    ntd   ntd   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xto    pto   ntd   vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* back up through a pmos mirror into the IB diode
xtp    pto   pto   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtq    nib   pto   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IB diode: one nmos bias unit, wide-swing, gives vbnb
xibc   nib   vcasn nibs  vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xib    nibs  nib   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xiboff nib   enb   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* one unit per consumer
xoib2  sib2  nib   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcib2  ib2   vcasn sib2  vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoib3  sib3  nib   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcib3  ib3   vcasn sib3  vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoib4  sib4  nib   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcib4  ib4   vcasn sib4  vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoibvcm sibvcm nib   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcibvcm ibvcm vcasn sibvcm vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoibcomp sibcomp nib   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcibcomp ibcomp vcasn sibcomp vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IB/16 units for ccode and ilim: IB into sixteen 1/8 devices
xqp    pq    pq    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xqn    pq    vcasn qs    vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xqs    qs    nib   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xqpo   pqo   pq    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xqpc   nq    vcasp pqo   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xq0    nq    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1    nq    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2    nq    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq3    nq    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4    nq    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq5    nq    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq6    nq    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq7    nq    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq8    nq    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq9    nq    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq10   nq    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq11   nq    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq12   nq    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq13   nq    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq14   nq    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq15   nq    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqoff  nq    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ib1: a base of 28/32 of IB from fourteen IB/16 units, and ccode adds 1, 2
* and 4 thirty-seconds, so IB1 = IB*(28 + ccode)/32 and the chosen code sits
* inside the range. Steps of IB/32 move eps by about 0.027, finer than its
* spread over the corners needs to be centred in its window. Each switch is
* also the cascode of its units; bit 0 is two units in series, the same
* device at half the current.
xkb1  kb    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb2  kb    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb3  kb    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb4  kb    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb5  kb    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb6  kb    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb7  kb    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb8  kb    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb9  kb    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb10  kb    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb11  kb    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb12  kb    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb13  kb    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb14  kb    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkbc   ib1   vcasn kb    vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk0a   k0    nq    k0s   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk0b   k0s   nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk0s   ib1   ccode0 k0    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1a   k1    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1s   ib1   ccode1 k1    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2a   k2    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2b   k2    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2s   ib1   ccode2 k2    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ilim: fourteen sixteenths of IB, so the soft limiter leaves at least
* 2 uA of I at code 0
xl0    ls    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1    ls    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2    ls    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3    ls    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4    ls    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl5    ls    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl6    ls    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl7    ls    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl8    ls    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl9    ls    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl10   ls    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl11   ls    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl12   ls    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl13   ls    nq    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc    ilim  vcasn ls    vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode biases
* vcasn: an eighth-size nmos diode at IB. A quarter-size one left the
* mirrors at vds = 0.15 V at ff, 105 C, where gds was half of gm and Z copied
* 5 % high.
* fed straight from the idac input, never through a vcasn cascode, so the
* biases cannot rest in an all-off state
xcnp0  pcn   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnp1  pcn   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnp2  pcn   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnp3  pcn   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnp4  pcn   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnpc  vcasn vcasp pcn   vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcn    vcasn vcasn vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vcasp: a pmos diode of 2/3 against the 16/3 unit, sunk by a copy of idac
* taken through plain diodes. Fed through any vcasp cascode it latched off at
* enable: vcasp high, cascodes shut, no current to pull vcasp down.
* At ff, 105 C the lvt pmos threshold is near 0.2 V, and a 4/3 diode left
* the pmos mirror devices at vsd 0.28 V against a vdsat of 0.29 V, so every
* Z- copy ran 1 % high. With 2/3 the mirror devices keep their margin and the
* input cascodes of the wide-swing diodes go into triode there instead, which
* only moves the diode voltage.
xcsp0  nst   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsp1  nst   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsp2  nst   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsp3  nst   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsp4  nst   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsn   nst   nst   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcpn   vcasp nst   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcp    vcasp vcasp vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimate
cwnib  nib   vss 20f
cwnq   nq    vss 20f
cwcn   vcasn vss 100f
cwcp   vcasp vss 100f
.ends
