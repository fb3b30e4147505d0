* code_ends body: the macro from enable at code 0, then at code 31; the
* including deck sets vagc
.include ../spice/qosc.sp
.include ../spice/integrator.sp
.include fixture.sp
.include ccode.sp

.param fbit=0

vdd    vdd   0     {vdd}
ven    en    0     pwl(0 0 1u 0 1.001u {vdd})
vf4    f4    0     {vdd*fbit}
vf3    f3    0     {vdd*fbit}
vf2    f2    0     {vdd*fbit}
vf1    f1    0     {vdd*fbit}
vf0    f0    0     {vdd*fbit}
vc2    c2    0     {vdd*ccode2}
vc1    c1    0     {vdd*ccode1}
vc0    c0    0     {vdd*ccode0}
xfix   vdd 0 en agc f4 f3 f2 f1 f0 c2 c1 c0 iout_i iout_q comp qosc_fixture

* 5 kohm and 1 pF to 0.9 V on each current output
vmid   mid   0     0.9
vsi    iout_i li   0
ril    li    mid   5k
cil    li    mid   1p
vsq    iout_q lq   0
rql    lq    mid   5k
cql    lq    mid   1p

.save v(comp) v(vdd) i(vsi)
.tran 10n 30u

.control
* code 0, then code 31 with every bit set; ten comp periods from 16 us and
* the I amplitude over the last 5 us
run
let vh = v(vdd)[0]/2
let ta0 = 0
let tb0 = -1
meas tran ta0 when v(comp)=vh rise=1 td=16u
meas tran tb0 when v(comp)=vh rise=11 td=16u
meas tran imax0 max i(vsi) from=25u to=30u
meas tran imin0 min i(vsi) from=25u to=30u
let freq0 = 10/(tb0 - ta0)
let amp0_ua = (imax0 - imin0)/2*1e6

alterparam fbit=1
reset
run
let vh = v(vdd)[0]/2
let ta31 = 0
let tb31 = -1
meas tran ta31 when v(comp)=vh rise=1 td=16u
meas tran tb31 when v(comp)=vh rise=11 td=16u
meas tran imax31 max i(vsi) from=25u to=30u
meas tran imin31 min i(vsi) from=25u to=30u
let freq31 = 10/(tb31 - ta31)
let amp31_ua = (imax31 - imin31)/2*1e6

let freq0_mhz = tran1.freq0/1e6
let freq31_mhz = freq31/1e6
let running = (freq0_mhz gt 0) * (freq31_mhz gt 0)
let ratio = running * abs(freq31_mhz/freq0_mhz)
let amp0_ua = tran1.amp0_ua
print freq0_mhz freq31_mhz amp0_ua amp31_ua ratio
.endc
