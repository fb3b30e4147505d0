* lossless integrator: CCCII4 on C2, the loop limiter and the enable kick
* in is node 4. CCCII4's X sits on vcm_b, so its Z+ copies deliver
* (v(in) - vcm_b)/Rx4 (i and cmp_p) and its Z- copies the inverse (cmp_n,
* and the copy into the limiter, which clamps its swing about its mean to
* +-ilim). The loop therefore closes with the Z- sense.

.subckt integrator in fb i cmp_p cmp_n vcm_b ib ilim en vcasn vcasp vdd vss
xnode  in    lim   i     cmp_p cmp_n vcm_b ib en vcasn vcasp vdd vss lossless
xlim   lim   fb    ilim  vcasn vcasp vdd   vss limiter
.ends

* CCCII4 on C2 with the enable kick
.subckt lossless in lim i cmp_p cmp_n vcm_b ib en vcasn vcasp vdd vss
xc4    in    vcm_b i     cmp_p lim   cmp_n ib vcasn vcasp vdd vss cccii_zp2m2

* C2 = 10 pF as six units of 28.74 um, the same units as C1; top plate
* on node 4
xcap2a in vss sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xcap2b in vss sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xcap2c in vss sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xcap2d in vss sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xcap2e in vss sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xcap2f in vss sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74

* enable kick
* en rising steps kick by vdd; 50 fF against 10 pF moves node 4 by about 9 mV
xki1   kb    en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xki2   kb    en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xki3   kick  kb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xki4   kick  kb    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xckick kick  in    sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* wire load estimate
cwin   in    vss 20f
.ends

* current limiter with its dc servo
.subckt limiter lim fb ilim vcasn vcasp vdd vss
* limiter bias: wide-swing pmos diode on the sunk ilim
xpl    pl    ilim  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xplc   ilim  vcasp pl    vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* limiter
* Every clamp is a starved node and every diode keeps at least ilim, so the
* two clamps are alike and none waits on a diode turning back on. A first
* cut with a diode cutting off for the lower clamp clipped its two sides
* differently (second harmonic near 6 % at the limiter output).
* input: 2*ilim plus the CCCII4 Z- copy i, x = 2*ilim + i
* The mirror units are 4/2: at 2/1 their mismatch alone moved the limiter's
* gain by up to 10 % between samples, and eps with it.
xpia   pia   ilim  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpib   pia   ilim  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpiac  lim   vcasp pia   vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xnda   lim   vcasn nda   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd1   nda   lim   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndb   lim   vcasn ndb   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd2   ndb   lim   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* upper clamp: p holds 3*ilim against x, so r = 3*ilim - x stops at zero
* once i passes +ilim
xno1   noa   lim   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno1c  p     vcasn noa   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno2   nob   lim   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno2c  p     vcasn nob   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppa   p     ilim  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xppb   p     ilim  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xppc   p     ilim  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmr    rd    vcasp p     vdd  sky130_fd_pr__pfet_01v8_lvt w=10.8 l=0.35 ad=3.132 as=3.132 pd=22.18 ps=22.18
* r + ilim into a second diode, never below ilim
xpra   pra   ilim  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprac  rd    vcasp pra   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrda   rd    vcasn rda   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd1   rda   rd    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdb   rd    vcasn rdb   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd2   rdb   rd    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lower clamp: p2 holds 3*ilim against r + ilim, so s = ilim + i stops at
* zero once i passes -ilim; s is the output
xso1   soa   rd    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xso1c  p2    vcasn soa   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xso2   sob   rd    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xso2c  p2    vcasn sob   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2a   p2    ilim  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2b   p2    ilim  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2c   p2    ilim  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmr2   fb    vcasp p2    vdd  sky130_fd_pr__pfet_01v8_lvt w=10.8 l=0.35 ad=3.132 as=3.132 pd=22.18 ps=22.18

* clamp catches
* p and p2 are starved while their clamp holds and fell to about 0.2 V, so
* the output stayed clipped while they recharged (1.7 degrees of extra lag
* at full swing, hence deeper clipping and more third harmonic). An nmos
* follower now holds each just under the level where its cascode runs dry.
* Its gate comes from a replica of that cascode carrying a trickle.
xqs    qg    ilim  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqd    qg    qg    qs    vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqr    vss   vcasp qs    vdd  sky130_fd_pr__pfet_01v8_lvt w=10.8 l=0.35 ad=3.132 as=3.132 pd=22.18 ps=22.18
xcat1  vdd   qg    p     vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcat2  vdd   qg    p2    vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* servo
* The loop's DC current (a few tenths of a uA from CCCII and vcm offsets)
* must reach fb. Through the clamps it would shift x against them, clip one
* side only and run CCCII4 off centre (second harmonic near 10 %). Instead
* ctl integrates about 2*ilim/8 - x/8 on cs (x rises as node 4 falls) and
* sets a sink ictl at fb until x averages 2*ilim: the DC arrives through ictl and the clamps sit ilim
* either side of zero. The servo is a slow PI term in the loop.
xns    ns    lref  vss   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsc   sp    vcasn ns    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps    sp    sp    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsa   ctl   sp    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the reference copy comes from a replica of the input diode carrying
* 2*ilim, so both copies (about 1/8, from 2/16 devices) have the same ratio
xplra  plr   ilim  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xplrb  plr   ilim  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xplrc  lref  vcasp plr   vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xlra   lref  vcasn lra   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlr1   lra   lref  vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlrb   lref  vcasn lrb   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlr2   lrb   lref  vss   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrc   ctl   vcasn nr    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr    nr    lim   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cs hangs from a replica of ictl's device carrying ilim, the servo's
* value with no DC to carry, so ctl rises with it at enable. Hung from vss,
* ctl started at 0 and the loop sat railed for about 9 us while it charged.
xpcr   pcr   ilim  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpcrc  vrep  vcasp pcr   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xctr   vrep  vrep  vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs    ctl   vrep  sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
* 1/4 reaches ilim + 2 uA inside the range of ctl; with 4 pF the servo
* sits near 100 kHz
xct2c  fb    vcasn ct2   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct2   ct2   ctl   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimate
cwlim  lim   vss 5f
cwp    p     vss 5f
cwrd   rd    vss 5f
cwp2   p2    vss 5f
cwfb   fb    vss 10f
cwqg   qg    vss 3f
.ends
