* translinear class-AB CCCII with cascoded Z outputs
*
* Y sits on the sources of a native NMOS diode and an LVT PMOS diode, X on the
* sources of the matching pair, so X follows Y with no offset and
* Rx = 1/(gm3 + gm4). The native X device drains into a folded branch, so no
* PMOS gate-source drop sits above X.
* Sign convention: ix = i(m4) - i(m3) flows into X. A Z+ output sinks ix from
* its node, a Z- output sources it. The ib port is sunk by the bias block.
*
* Unit devices, all at about IB = 5 uA and one current density, so one vcasn
* and one vcasp serve every cascode. Ratios are repeated units: W scaling is
* not linear in this kit (W=2 against W=1 gave 20 % more than twice).
*   pmos bias 32/6, cascode 16/1 a unit; nmos bias 8/4, cascode 8/2 a unit
*   signal mirrors: nmos 3/1 with cascode 4/1, pmos 8/1 with cascode 16/1;
*   shorter ones copied 3 % to 5 % high at ff, 105 C (cascode DIBL moving the
*   mirror's vds with the output voltage)

.subckt cccii_core y x ib vcasn vcasp vbn ga gb h g1 g2 f vdd vss

* bias references
* vbp is the ib node itself: a wide-swing pmos diode carrying IB. The copy
* that makes vbn is cascoded from h, so it sits at vdd - g1 like mf and vbn
* sinks match mf's 2*IB in every Z- output.
xpib   pib  ib    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpibc  ib   vcasp pib  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpnr   pnr  ib    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpnrc  vbn  h     pnr  vdd  sky130_fd_pr__pfet_01v8_lvt w=5.4 l=0.35 ad=1.566 as=1.566 pd=11.38 ps=11.38
xnbc   vbn  vcasn snb  vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb    snb  vbn   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* translinear loop
* The X stage sits near an inversion coefficient of 1 (gm/Id about 20 for the
* natives and 15 for the pmos at tt, code 12), so every gate-source drop and
* every source's vdsat leaves room at code 31 at ss, 1.62 V (mb1 and mf keep
* 0.29 V against a vdsat of 0.17 V there). Each native position is two
* parallel pairs of 6/0.9 devices in series (the kit's bins stop at
* L = 0.9), each pmos position two 20/1 devices, repeated rather than
* widened to stay in one model bin.
* m4 drains into ga while m2 is a diode, so their vds differ by up to 0.4 V.
* 20/1 pmos units keep the X - Y offset within about +4 mV and -5 mV at the
* extreme corners and match the curvature of the native half.
xm1a   g1   g1    m1   vss  sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1b   m1   g1    y    vss  sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1c   g1   g1    m1   vss  sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1d   m1   g1    y    vss  sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2a   g2   g2    y    y    sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2b   g2   g2    y    y    sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3a   f    g1    m3   vss  sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3b   m3   g1    x    vss  sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3c   f    g1    m3   vss  sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3d   m3   g1    x    vss  sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4a   ga   g2    x    x    sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4b   ga   g2    x    x    sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* diode biasing
* g1 takes 2*IB: IB for the native diode, IB for the fold level shift.
* At ss, 1.62 V, -40 C g1 sits 0.26 V under vdd, no room for a cascode
* (one in triode let Y draw 5 uA/V and cost eps 0.05), so the sources are
* long instead. mb2 has no room either at the low window edge.
xmb1a  g1   ib    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmb1b  g1   ib    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmb2   g2   vbn   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=7.65 l=4 ad=2.22 as=2.22 pd=15.88 ps=15.88

* folded branch of the native X device
* The native's drain is held at g1 (the diode's own drain) instead of near
* vdd, so both see the same vds and X - Y stays within a few mV.
* mh drops g1 by one pmos vsg and mfc climbs it back, so f = g1.
xmh    h    h     g1   vdd  sky130_fd_pr__pfet_01v8_lvt w=5.4 l=0.35 ad=1.566 as=1.566 pd=11.38 ps=11.38
xmhc   h    vcasn mhs  vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmhs   mhs  vbn   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2*IB at the top bounds the native peak current at 2*IB; it sits at g1
* too, so it is long and uncascoded like mb1
xmfa   f    ib    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmfb   f    ib    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmfc   gb   h     f    vdd  sky130_fd_pr__pfet_01v8_lvt w=5.4 l=0.35 ad=1.566 as=1.566 pd=11.38 ps=11.38

* mirror a carries i(m4), mirror b carries 2*IB - i(m3)
* 3/1 keeps the lag of the four gates on each line near 2 degrees at 2 MHz
xac    ga   vcasn sa   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xain   sa   ga    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbc    gb   vcasn sb   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbin   sb   gb    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends

* Z+ output: sources 2*IB, sinks copies of mirrors a and b
* The source's cascode takes h, so its units sit at vdd - g1 exactly like
* mf, whose 2*IB they must cancel; a vcasp cascode left 0.5 uA of offset at
* ff, 105 C. The cascodes are two of mh's device (one device of twice the
* width lands in another model bin and sat 0.17 V off). Z+ must then stay
* 0.25 V under g1, which every Z+ load does.
.subckt cccii_zplus z ib h ga gb vcasn vdd vss
xsa    s    ib    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsb    s    ib    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsca   z    h     s    vdd  sky130_fd_pr__pfet_01v8_lvt w=5.4 l=0.35 ad=1.566 as=1.566 pd=11.38 ps=11.38
xscb   z    h     s    vdd  sky130_fd_pr__pfet_01v8_lvt w=5.4 l=0.35 ad=1.566 as=1.566 pd=11.38 ps=11.38
xka    ka   ga    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkac   z    vcasn ka   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkb    kb   gb    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkbc   z    vcasn kb   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* the I output: a Z+ output at 0.8 of the X current, so I matches Q, whose
* ratio to I is w*C2*Rx4, 0.8 at the loop's frequency; every device at 0.8
* of the Z+ widths, so the sources still cancel the sinks' dc
.subckt cccii_zplus_i z ib h ga gb vcasn vdd vss
xsa    s    ib    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=25.6 l=6 ad=7.42 as=7.42 pd=51.78 ps=51.78
xsb    s    ib    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=25.6 l=6 ad=7.42 as=7.42 pd=51.78 ps=51.78
xsca   z    h     s    vdd  sky130_fd_pr__pfet_01v8_lvt w=5.4 l=0.35 ad=1.566 as=1.566 pd=11.38 ps=11.38
xscb   z    h     s    vdd  sky130_fd_pr__pfet_01v8_lvt w=5.4 l=0.35 ad=1.566 as=1.566 pd=11.38 ps=11.38
xka    ka   ga    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xkac   z    vcasn ka   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkb    kb   gb    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xkbc   z    vcasn kb   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* pmos copies of mirrors a and b, shared by every Z- output
.subckt cccii_pmirror pa pb ga gb vcasn vcasp vdd vss
xna    na   ga    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnac   pa   vcasn na   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa    spa  pa    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpac   pa   vcasp spa  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnb    nb   gb    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnbc   pb   vcasn nb   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb    spb  pb    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbc   pb   vcasp spb  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

* Z- output: sources the pmos copies of a and b, sinks 2*IB
.subckt cccii_zminus z vbn pa pb vcasn vcasp vdd vss
xsa    sa   pa    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsac   z    vcasp sa   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsb    sb   pb    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsbc   z    vcasp sb   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xka    k    vbn   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkb    k    vbn   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkc    z    vcasn k    vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

* position variants

* CCCII1: current to voltage, no Z output
.subckt cccii_z0 y x ib vcasn vcasp vdd vss
xcore  y x ib vcasn vcasp vbn ga gb h g1 g2 f vdd vss cccii_core
.ends

* CCCII2: one Z+ into the all-pass capacitor node
.subckt cccii_zp y x zp ib vcasn vcasp vdd vss
xcore  y x ib vcasn vcasp vbn ga gb h g1 g2 f vdd vss cccii_core
xzp zp ib h ga gb vcasn vdd vss cccii_zplus
.ends

* CCCII3: two Z- copies, node-4 feed and Q
.subckt cccii_zm2 y x zm1 zm2 ib vcasn vcasp vdd vss
xcore  y x ib vcasn vcasp vbn ga gb h g1 g2 f vdd vss cccii_core
xpm    pa pb ga gb vcasn vcasp vdd vss cccii_pmirror
xzm1   zm1 vbn pa pb vcasn vcasp vdd vss cccii_zminus
xzm2   zm2 vbn pa pb vcasn vcasp vdd vss cccii_zminus
.ends

* CCCII4: Z+ for I, Z- into the limiter, Z+ and Z- for the comparator, Z+
* and Z- for the amplitude detector
* It stays a schematic, so it carries the wire load estimate that the drawn
* cells get from extraction; its X-to-Z pole depends on ga and gb. The inner
* nets take the capacitance extracted on the same nets of the drawn core.
.subckt cccii_zp3m3 y x zp1 zp2 zm1 zm2 zp3 zm3 ib vcasn vcasp vdd vss
xcore  y x ib vcasn vcasp vbn ga gb h g1 g2 f vdd vss cccii_core
xzp1 zp1 ib h ga gb vcasn vdd vss cccii_zplus_i
xzp2 zp2 ib h ga gb vcasn vdd vss cccii_zplus
xpm    pa pb ga gb vcasn vcasp vdd vss cccii_pmirror
xzm1   zm1 vbn pa pb vcasn vcasp vdd vss cccii_zminus
xzm2   zm2 vbn pa pb vcasn vcasp vdd vss cccii_zminus
xzp3 zp3 ib h ga gb vcasn vdd vss cccii_zplus
xzm3   zm3 vbn pa pb vcasn vcasp vdd vss cccii_zminus

* wire load estimate
cwy    y    vss  6f
cwx    x    vss  6f
cwg1   g1   vss  31f
cwg2   g2   vss  25f
cwf    f    vss  23f
cwh    h    vss  31f
cwga   ga   vss  23f
cwgb   gb   vss  22f
cwib   ib   vss  6f
cwpa   pa   vss  30f
cwpb   pb   vss  31f
cwzp1  zp1  vss  5f
cwzp2  zp2  vss  5f
cwzm1  zm1  vss  5f
cwzm2  zm2  vss  5f
cwzp3  zp3  vss  5f
cwzm3  zm3  vss  5f
.ends
