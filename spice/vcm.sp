* one buffer slice, about 5 uA at IB = 4 uA
* The three follower units run at IB/4 each (four sinks less the fold current),
* the density of the xmr units in vcm_core, so each output returns to yr,
* one xmr drop above in.
.subckt vcm_slice in force sense f e vbp vbn vbfn vdd vss
* follower, bulk at vdd like xmr; 8/0.5 units in weak inversion, sized for vth match
xm1a   f     in    sense vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b   f     in    sense vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1c   f     in    sense vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sinks
xsa    f     vbn   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb    f     vbn   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsc    f     vbn   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd    f     vbn   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fold
xfn    e     vbfn  f     vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8/4 keeps the source saturated with vsd near 0.35 V at ff, 105 C
xt     e     vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* class-AB output
* short 2/0.5 for gm over gate capacitance at e
xm3    force e     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2    force f     vss   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* The slices of one buffer share f and e, so each buffer is one loop.
* xcfe carries the loop signal from f straight to e above the fold pole.

* vcm: one slice driving a Y input and its routes, Miller capacitor sized
* for the extracted core's load
.subckt vcm_buffer1 in force sense en enb vbp vbn vbfn vdd vss
xs1    in force sense f e vbp vbn vbfn vdd vss vcm_slice
xcfe   f     e     sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* sized for 50 degrees or more with the macro's load on vcm
xcm    e     force sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xoffe  e     en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofff  f     enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate
cwe    e     vss   2f
cwf    f     vss   2f
.ends

* vcm_a: three slices
.subckt vcm_buffer3 in force sense en enb vbp vbn vbfn vdd vss
xs1    in force sense f e vbp vbn vbfn vdd vss vcm_slice
xs2    in force sense f e vbp vbn vbfn vdd vss vcm_slice
xs3    in force sense f e vbp vbn vbfn vdd vss vcm_slice
* sized for 50 degrees or more in the macro; a larger one raises the
* impedance at 2 MHz
xcfe   f     e     sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
xoffe  e     en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofff  f     enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate
cwe    e     vss   4f
cwf    f     vss   4f
.ends

* vcm_b: five slices
.subckt vcm_buffer5 in force sense en enb vbp vbn vbfn vdd vss
xs1    in force sense f e vbp vbn vbfn vdd vss vcm_slice
xs2    in force sense f e vbp vbn vbfn vdd vss vcm_slice
xs3    in force sense f e vbp vbn vbfn vdd vss vcm_slice
xs4    in force sense f e vbp vbn vbfn vdd vss vcm_slice
xs5    in force sense f e vbp vbn vbfn vdd vss vcm_slice
xcfe   f     e     sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94
xoffe  e     en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofff  f     enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate
cwe    e     vss   6f
cwf    f     vss   6f
.ends

* The sense pins are the follower sources of each buffer. vcm ties them to the
* outputs, and a testbench may open them to measure each loop.
.subckt vcm_core ibias en vcm vcm_a vcm_b vcm_c sense sense_a sense_b vdd vss

* enable
xinvp  enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn  enb   en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpoff  ibias en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnoffa vbn   enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnoffb vbfn  enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias input, four units of IB/4
xpin1  ibias ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpin2  ibias ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpin3  ibias ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpin4  ibias ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sink bias
* two units, so that the large sink gate line is up before vbfn at enable
xpbn1  vbn   ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbn2  vbn   ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnbn1  vbn   vbn   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbn2  vbn   vbn   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fold bias, sets the output quiescent current
* two xm2 units at IB/4 in all, so each slice's xm2 idles near IB/8
xpfn   vbfn  ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnfn   vbfn  vbfn  fr    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnm2a  fr    fr    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnm2b  fr    fr    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Slows vbfn at enable. With vbfn up before vbn the outputs dipped to ground.
xcfn   vbfn  vss   sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* window replica
* The CCCII input diodes in series with poly taps between them. The unit
* resistors set yr = 0.66*ya + 0.15*ylo. The mix cancels the opposite
* temperature drifts of the two diodes and keeps yr near 0.985 V at 1.62 V.
* Units of 27 kOhm keep the chain near IB, and only their ratios set yr.
xpsw   top   enb   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnat   top   top   ya    vss  sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xplo   vss   vss   ylo   ylo  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ya to yr, 4 units
xrt1   ya    rt1   vss   sky130_fd_pr__res_high_po w=1 l=84
xrt2   rt1   rt2   vss   sky130_fd_pr__res_high_po w=1 l=84
xrt3   rt2   rt3   vss   sky130_fd_pr__res_high_po w=1 l=84
xrt4   rt3   yr    vss   sky130_fd_pr__res_high_po w=1 l=84

* yr to ylo, 18 units
xrb1   yr    rb1   vss   sky130_fd_pr__res_high_po w=1 l=84
xrb2   rb1   rb2   vss   sky130_fd_pr__res_high_po w=1 l=84
xrb3   rb2   rb3   vss   sky130_fd_pr__res_high_po w=1 l=84
xrb4   rb3   rb4   vss   sky130_fd_pr__res_high_po w=1 l=84
xrb5   rb4   rb5   vss   sky130_fd_pr__res_high_po w=1 l=84
xrb6   rb5   rb6   vss   sky130_fd_pr__res_high_po w=1 l=84
xrb7   rb6   rb7   vss   sky130_fd_pr__res_high_po w=1 l=84
xrb8   rb7   rb8   vss   sky130_fd_pr__res_high_po w=1 l=84
xrb9   rb8   rb9   vss   sky130_fd_pr__res_high_po w=1 l=84
xrb10  rb9   rb10  vss   sky130_fd_pr__res_high_po w=1 l=84
xrb11  rb10  rb11  vss   sky130_fd_pr__res_high_po w=1 l=84
xrb12  rb11  rb12  vss   sky130_fd_pr__res_high_po w=1 l=84
xrb13  rb12  rb13  vss   sky130_fd_pr__res_high_po w=1 l=84
xrb14  rb13  rb14  vss   sky130_fd_pr__res_high_po w=1 l=84
xrb15  rb14  rb15  vss   sky130_fd_pr__res_high_po w=1 l=84
xrb16  rb15  rb16  vss   sky130_fd_pr__res_high_po w=1 l=84
xrb17  rb16  rb17  vss   sky130_fd_pr__res_high_po w=1 l=84
xrb18  rb17  ylo   vss   sky130_fd_pr__res_high_po w=1 l=84

* yr to vss, 14 units
xrs1   yr    rs1   vss   sky130_fd_pr__res_high_po w=1 l=84
xrs2   rs1   rs2   vss   sky130_fd_pr__res_high_po w=1 l=84
xrs3   rs2   rs3   vss   sky130_fd_pr__res_high_po w=1 l=84
xrs4   rs3   rs4   vss   sky130_fd_pr__res_high_po w=1 l=84
xrs5   rs4   rs5   vss   sky130_fd_pr__res_high_po w=1 l=84
xrs6   rs5   rs6   vss   sky130_fd_pr__res_high_po w=1 l=84
xrs7   rs6   rs7   vss   sky130_fd_pr__res_high_po w=1 l=84
xrs8   rs7   rs8   vss   sky130_fd_pr__res_high_po w=1 l=84
xrs9   rs8   rs9   vss   sky130_fd_pr__res_high_po w=1 l=84
xrs10  rs9   rs10  vss   sky130_fd_pr__res_high_po w=1 l=84
xrs11  rs10  rs11  vss   sky130_fd_pr__res_high_po w=1 l=84
xrs12  rs11  rs12  vss   sky130_fd_pr__res_high_po w=1 l=84
xrs13  rs12  rs13  vss   sky130_fd_pr__res_high_po w=1 l=84
xrs14  rs13  vss   vss   sky130_fd_pr__res_high_po w=1 l=84

* level shift
* xmr units drop yr by one follower vsg at the slice density. xpr returns their
* current to yr, so the divider only sees the difference of the unit mirrors.
* Three units rather than one for a third of the vth spread on vcm.
xpra   yr    ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xprb   yr    ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xprc   yr    ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmra   in    in    yr    vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrb   in    in    yr    vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrc   in    in    yr    vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnra   in    vbn   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrb   in    vbn   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrc   in    vbn   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcm_c, the amplitude block's reference
* An open follower pair at the xmr density keeps that block's preset filter
* (8.4 pF) and control pair off the vcm buffer. Two units, so that IB/2
* slews the filter up at enable well inside the block's 5 us preset. The
* followers' 1 V of vsd sets vcm_c 15 mV to 21 mV under vcm.
xpca   vcm_c ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcb   vcm_c ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmca   vss   in    vcm_c vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcb   vss   in    vcm_c vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* buffers
xbv    in vcm   sense   en enb ibias vbn vbfn vdd vss vcm_buffer1
xba    in vcm_a sense_a en enb ibias vbn vbfn vdd vss vcm_buffer3
xbb    in vcm_b sense_b en enb ibias vbn vbfn vdd vss vcm_buffer5

* wire load estimate
cwin   in    vss   10f
cwyr   yr    vss   4f
cwbp   ibias vss   10f
cwbn   vbn   vss   10f
cwfn   vbfn  vss   6f
cwc    vcm_c vss   4f
.ends

.subckt vcm ibias en vcm vcm_a vcm_b vcm_c vdd vss
xcore  ibias en vcm vcm_a vcm_b vcm_c vcm vcm_a vcm_b vdd vss vcm_core
.ends
