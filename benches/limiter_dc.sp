transfer of the limiter alone, driven by an ideal current at lim
* fb is held at 1.1 V near vcm. The output is the native device's current
* into fb; the servo's own source is left out of it.

.include ../spice/integrator.sp
.param ccode2=0 ccode1=1 ccode0=1

vdd    vdd   0     {vdd}
ven    en    0     {vdd}
iref   0     iref  dc 10u
rref   iref  0     10meg
vf4    f4    0     0
vf3    f3    0     {vdd}
vf2    f2    0     {vdd}
vf1    f1    0     0
vf0    f0    0     0
vc2    c2    0     {vdd*ccode2}
vc1    c1    0     {vdd*ccode1}
vc0    c0    0     {vdd*ccode0}
xdac   iref f4 f3 f2 f1 f0 en idac vdd vdd 0 trim_dac
xbias  idac c2 c1 c0 en ib1 ib2 ib3 ib4 ilim ibvcm ibcomp vcasn vcasp vdd 0 bias

iin    0     lim   dc 0
xlim   lim   fb    ilim  en    vcasn vcasp vdd 0 limiter
vfb    fb    0     1.1

.control
set wr_vecnames
set wr_singlescale
op
print v(lim) v(xlim.n2) v(xlim.vb) v(xlim.gn1) v(xlim.gn2) v(xlim.ns) v(xlim.nsr) v(xlim.pd) v(xlim.ctl) v(xlim.vrep) v(xlim.rr) v(ilim) v(vcasp) v(vcasn)
let il = @m.xlim.xpl.msky130_fd_pr__pfet_01v8_lvt[id]
print il
save all @m.xlim.xmn2.msky130_fd_pr__nfet_03v3_nvt[id] @m.xlim.xmn1.msky130_fd_pr__nfet_03v3_nvt[id] @m.xlim.xmp2a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xlim.xmp1a.msky130_fd_pr__pfet_01v8_lvt[id]
dc iin -10u 10u 0.1u
let iout = -@m.xlim.xmn2.msky130_fd_pr__nfet_03v3_nvt[id]
let ibot = @m.xlim.xmn1.msky130_fd_pr__nfet_03v3_nvt[id]
let itop = -@m.xlim.xmp2a.msky130_fd_pr__pfet_01v8_lvt[id]
let ipass = -@m.xlim.xmp1a.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata limiter_dc.txt iout ibot itop ipass v(lim) v(xlim.n2)
.endc
.end
