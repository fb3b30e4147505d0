* lossless integrator: CCCII4 on C2, the loop limiter and the enable kick
* in is node 4. CCCII4's X sits on vcm_b, so its Z+ copies deliver
* (v(in) - vcm_b)/Rx4 (i and cmp_p) and its Z- copies the inverse (cmp_n,
* and the copy into the limiter, which clamps its swing about its mean to
* +-ilim). The loop therefore closes with the Z- sense.

.subckt integrator in fb i cmp_p cmp_n vcm_b ib ilim en vcasn vcasp vdd vss
xnode  in    lim   i     cmp_p cmp_n vcm_b ib en vcasn vcasp vdd vss lossless
xlim   lim   fb    ilim  en    vcasn vcasp vdd   vss limiter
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

* soft current limiter with its dc servo
.subckt limiter lim fb ilim en vcasn vcasp vdd vss

* ilim references
xpl    pl    ilim  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the bias block's 16/3 unit
xplc   ilim  vcasp pl    vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the bias block's cascode unit
xpn    pn    ilim  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ilim into the nmos reference
xpnc   nl    vcasp pn    vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnl    nl    nl    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for the 2*ilim sinks at n2

* gate level of the pmos followers
xvbf   vdd   vcasn vb    vss   sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, so vb sits above the fold levels
xvbs   vb    nl    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lower knee: class-AB node on lim
xb1    b1    ilim  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb1c   lim   vcasp b1    vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn1   vdd   gn1   lim   vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1a  n2    vb    lim   lim   sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1b  n2    vb    lim   lim   sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1c  n2    vb    lim   lim   sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1d  n2    vb    lim   lim   sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1   sn1   vb    lim   lim   sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2   sn2   vb    sn1   lim   sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3   sn3   vb    sn2   lim   sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4   sn4   vb    sn3   lim   sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms5   sn5   vb    sn4   lim   sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms6   sn6   vb    sn5   lim   sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms7   sn7   vb    sn6   lim   sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms8   ns    vb    sn7   lim   sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* upper knee: class-AB node n2, output from its native device
xb2a   n2    nl    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2b   n2    nl    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtk1   tk1   ilim  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtk2   tk2   ilim  tk1   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtk3   tk3   ilim  tk2   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtk4   tk4   ilim  tk3   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtk5   tk5   ilim  tk4   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtk6   tk    ilim  tk5   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtkc   n2    vcasp tk    vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2   fb    gn2   n2    vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2a  vss   vb    n2    n2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2b  vss   vb    n2    n2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2c  vss   vb    n2    n2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2d  vss   vb    n2    n2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt1   st1   vb    n2    n2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2   st2   vb    st1   n2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3   st3   vb    st2   n2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt4   st4   vb    st3   n2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt5   st5   vb    st4   n2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt6   st6   vb    st5   n2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt7   st7   vb    st6   n2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt8   nst   vb    st7   n2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* knee replicas
xq1a   q1m   ilim  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xq1b   q1    ilim  q1m   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xq1c   gn1   vcasp q1    vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrn1a  gn1   gn1   r1    vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1b  gn1   gn1   r1    vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1c  gn1   gn1   r1    vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1d  gn1   gn1   r1    vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp11  vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp12  vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp13  vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp14  vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp15  vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp16  vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp17  vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp18  vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp19  vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp110 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp111 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp112 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp113 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp114 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp115 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp116 vss   vb    r1    r1    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2a   q2m   ilim  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xq2b   q2    ilim  q2m   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xq2c   gn2   vcasp q2    vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrn2a  gn2   gn2   r2    vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2b  gn2   gn2   r2    vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2c  gn2   gn2   r2    vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2d  gn2   gn2   r2    vss   sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp21  vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp22  vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp23  vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp24  vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp25  vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp26  vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp27  vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp28  vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp29  vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp210 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp211 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp212 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp213 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp214 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp215 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp216 vss   vb    r2    r2    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* servo sense and its reference
xr     rs    ilim  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrc    rr    vcasp rs    vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrma   rmd   vb    rr    rr    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrmb   rmd   vb    rr    rr    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrmc   rmd   vb    rr    rr    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrmd   rmd   vb    rr    rr    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrmd   rmd   rmd   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs1   sr1   vb    rr    rr    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs2   sr2   vb    sr1   rr    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs3   sr3   vb    sr2   rr    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs4   sr4   vb    sr3   rr    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs5   sr5   vb    sr4   rr    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs6   sr6   vb    sr5   rr    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs7   sr7   vb    sr6   rr    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs8   nsr   vb    sr7   rr    sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns    ns    ns    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsr   nsr   nsr   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsr   pd    nsr   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnst   nst   nst   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmst   pd    nst   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd    pd    pd    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* servo
xsp    ctl   pd    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn    ctl   ns    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep   rp    vrep  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepc  vrep  vcasp rp    vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnrep  vrep  nl    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw    ctl   en    vrep  vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs    ctl   vrep  sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xso    so    ctl   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsoc   fb    vcasp so    vdd   sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wire load estimate
cwlim  lim   vss 5f
cwn2   n2    vss 5f
cwvb   vb    vss 5f
cwfb   fb    vss 10f
cwctl  ctl   vss 5f
.ends
