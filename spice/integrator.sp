* lossless integrator: CCCII4 on C2, the loop limiter and the enable kick
* in is node 4. CCCII4's X sits on vcm_b, so its Z+ copies deliver
* (v(in) - vcm_b)/Rx4 (i and cmp_p) and its Z- copies the inverse (cmp_n,
* and the copy into the limiter, which bounds its swing with soft knees to
* +-ilim). The loop therefore closes with the Z- sense. det_p and det_m
* are a Z+ and a Z- copy for the amplitude detector.

.subckt integrator in fb i cmp_p cmp_n det_p det_m vcm_b ib ilim en vcasn vcasp vdd vss
xc4    in    vcm_b i     cmp_p lim   cmp_n det_p det_m ib vcasn vcasp vdd vss cccii_zp3m3

xnode  in    en    vdd   vss   node4
xlim   lim   fb    ilim  en    vcasn vcasp vdd   vss limiter
.ends

* node 4: C2 and the enable kick
.subckt node4 in en vdd vss

* C2 = 10 pF as six units of 28.74 um, the same units as C1; top plate
* on node 4
xcap2a in c2b sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xcap2b in c2b sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xcap2c in c2b sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xcap2d in c2b sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xcap2e in c2b sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xcap2f in c2b sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74

* phase lead
* CCCII4 lags from Y to its Z+ copies, so I would trail Q by 92 to 93
* degrees. A triode nmos of about 180 ohm under C2 puts a zero at
* 1/(2 pi R C2), near 90 MHz, whose 1.3 degrees of lead at 2 MHz cancel
* most of it; its resistance rises hot as the mirror lag does.
xrz    c2b   vdd   vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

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

* soft limiter
* Two class-AB nodes give the knees. lim carries i + ilim: its pmos follower
* passes that to n2 until it runs dry at i = -ilim, where the native takes
* over. n2 sinks 2*ilim against it, and its native follower sinks
* ilim - i from fb until that runs dry at i = +ilim. Each hand-over is a
* translinear crossover with a quiescent current of ilim/8, so the knees are
* smooth, and no mirror stands in the signal path.
.subckt limiter lim fb ilim en vcasn vcasp vdd vss

* ilim references, the bias block's 16/3 and 16/1 units
xpl    pl    ilim  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xplc   ilim  vcasp pl    vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpn    pn    ilim  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpnc   nl    vcasp pn    vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 4/4, long like the sinks it sets
xnl    nl    nl    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate level of the pmos followers
* vb sits one vgs under vcasn, 0.31 V to 0.40 V over the corners, so n2
* keeps room under lim and fb; 16/1 keeps that vgs near threshold
xvbf   vdd   vcasn vb    vss   sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xvbs   vb    nl    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lower knee
xb1    b1    ilim  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb1c   lim   vcasp b1    vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 2/0.9: the native bin nearest a unit, small on lim
xmn1   vdd   gn1   lim   vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
* eight 1/1 units: small, so lim stays fast; wider units add lag
xmp1a  n2    vb    lim   lim   sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1b  n2    vb    lim   lim   sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1c  n2    vb    lim   lim   sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1d  n2    vb    lim   lim   sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1e  n2    vb    lim   lim   sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1f  n2    vb    lim   lim   sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1g  n2    vb    lim   lim   sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1h  n2    vb    lim   lim   sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* servo sense: eight units in series take about 1/65 of the pass current
xms1   sn1   vb    lim   lim   sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2   sn2   vb    sn1   lim   sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3   sn3   vb    sn2   lim   sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4   sn4   vb    sn3   lim   sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms5   sn5   vb    sn4   lim   sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms6   sn6   vb    sn5   lim   sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms7   sn7   vb    sn6   lim   sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms8   ns    vb    sn7   lim   sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* upper knee
xb2a   n2    nl    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2b   n2    nl    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about ilim/6 back: the sense share and the sink ratios put the upper
* knee 0.085*ilim further out than the lower one
xtk1   tk1   ilim  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtk2   tk2   ilim  tk1   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtk3   tk3   ilim  tk2   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtk4   tk4   ilim  tk3   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtk5   tk5   ilim  tk4   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtk6   tk    ilim  tk5   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtkc   n2    vcasp tk    vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2   fb    gn2   n2    vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the same pmos units and sense as on lim, so the knees match and the
* servo sees both overflows alike
xmp2a  vss   vb    n2    n2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2b  vss   vb    n2    n2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2c  vss   vb    n2    n2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2d  vss   vb    n2    n2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2e  vss   vb    n2    n2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2f  vss   vb    n2    n2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2g  vss   vb    n2    n2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2h  vss   vb    n2    n2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1   st1   vb    n2    n2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2   st2   vb    st1   n2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3   st3   vb    st2   n2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4   st4   vb    st3   n2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5   st5   vb    st4   n2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt6   st6   vb    st5   n2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt7   st7   vb    st6   n2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt8   nst   vb    st7   n2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* knee replicas
* about ilim/2 into four units of each follower, so each node idles at
* ilim/8 in each device at the crossover
xq1a   q1m   ilim  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xq1b   q1    ilim  q1m   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xq1c   gn1   vcasp q1    vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrn1a  gn1   gn1   r1    vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1b  gn1   gn1   r1    vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1c  gn1   gn1   r1    vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1d  gn1   gn1   r1    vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp1_1 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_2 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_3 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_4 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_5 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_6 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_7 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_8 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_9 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_10 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_11 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_12 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_13 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_14 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_15 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_16 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_17 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_18 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_19 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_20 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_21 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_22 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_23 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_24 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_25 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_26 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_27 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_28 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_29 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_30 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_31 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1_32 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2a   q2m   ilim  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xq2b   q2    ilim  q2m   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xq2c   gn2   vcasp q2    vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrn2a  gn2   gn2   r2    vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2b  gn2   gn2   r2    vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2c  gn2   gn2   r2    vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2d  gn2   gn2   r2    vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp2_1 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_2 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_3 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_4 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_5 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_6 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_7 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_8 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_9 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_10 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_11 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_12 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_13 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_14 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_15 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_16 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_17 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_18 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_19 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_20 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_21 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_22 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_23 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_24 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_25 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_26 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_27 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_28 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_29 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_30 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_31 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2_32 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* servo
* The servo sinks at ctl the sense from lim and sources its replica at
* ilim plus the sense from n2. lim carries i + ilim plus the lower
* overflow and n2's pmos the upper one, so ctl stands still once i
* averages zero with both knees reached alike. The loop's dc then arrives
* through the source on ctl, not through the knees.
xr     rs    ilim  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrc    rr    vcasp rs    vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrma   rmd   vb    rr    rr    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrmb   rmd   vb    rr    rr    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrmc   rmd   vb    rr    rr    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrmd   rmd   vb    rr    rr    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrme   rmd   vb    rr    rr    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrmf   rmd   vb    rr    rr    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrmg   rmd   vb    rr    rr    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrmh   rmd   vb    rr    rr    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the replica's pass devices drain into a copy of n2 at rest, so both
* see the same vsd; 4/4 sinks like those at n2
xrka   rmd   nl    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrkb   rmd   nl    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrkc   rmd   nl    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrmn   vdd   gn2   rmd   vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs1   sr1   vb    rr    rr    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs2   sr2   vb    sr1   rr    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs3   sr3   vb    sr2   rr    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs4   sr4   vb    sr3   rr    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs5   sr5   vb    sr4   rr    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs6   sr6   vb    sr5   rr    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs7   sr7   vb    sr6   rr    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs8   nsr   vb    sr7   rr    sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4/16 mirrors: about 70 nA each, matched to 2 %
xns    ns    ns    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsr   nsr   nsr   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnst   nst   nst   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsr   pd    nsr   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmst   pd    nst   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd    pd    pd    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp    ctl   pd    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn    ctl   ns    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cs hangs from a replica of the source at ilim, and the hold below ties
* the two together while en is low and for a few us after it rises, so ctl
* starts from vrep. Left floating, ctl would start about 0.5 V low and hold
* the loop railed.
xrep   rp    vrep  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepc  vrep  vcasp rp    vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnrep  vrep  nl    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a full switch: ctl and vrep sit as low as 0.2 V while the loop slews,
* where a pmos alone no longer conducts
xswp   ctl   holdb vrep  vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn   ctl   hold  vrep  vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* servo hold after enable
* The loop slews node 4 for the first microseconds, and a servo that ran
* then wound ctl half a volt off and kept the loop railed for tens of us.
* ctl stays tied to vrep until tm, a 0.25 pF timing node charged by a long
* copy of ilim, reaches the inverter threshold, about 10 us after enable at
* code 0 and sooner at higher codes, since the charge follows ilim.
xtms   tm    ilim  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtmr   tm    enb   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctm   tm    vss   sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xhi1p  hold  tm    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhi1n  hold  tm    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhi2p  holdb hold    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhi2n  holdb hold    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeni1  enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeni2  enb   en    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.15 pF: the servo settles in about 20 us and adds under 0.1 degree
xcs    ctl   vrep  sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* 2/4 for a low gm; ctl then stays 0.45 V to 1 V over the corners
xso    so    ctl   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsoc   fb    vcasp so    vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wire load estimate
cwlim  lim   vss 5f
cwn2   n2    vss 5f
cwvb   vb    vss 5f
cwfb   fb    vss 10f
cwctl  ctl   vss 5f
.ends
