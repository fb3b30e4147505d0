frequency tuning by the reference current at code 12
* The macro runs twice, iref at 5 uA and at 18 uA, and the ratio of the two
* comp frequencies is printed. It runs at tt alone, so comp is read at 0.9 V.

.include ../spice/qosc.sp
.include ../spice/integrator.sp
.include fixture.sp
.include ccode.sp

vdd    vdd   0     {vdd}
ven    en    0     pwl(0 0 1u 0 1.001u {vdd})
vf4    f4    0     0
vf3    f3    0     {vdd}
vf2    f2    0     {vdd}
vf1    f1    0     0
vf0    f0    0     0
vc2    c2    0     {vdd*ccode2}
vc1    c1    0     {vdd*ccode1}
vc0    c0    0     {vdd*ccode0}
vagc   agc   0     0
xfix   vdd 0 en agc f4 f3 f2 f1 f0 c2 c1 c0 iout_i iout_q comp qosc_fixture
vmid   mid   0     0.9
ril    iout_i mid  5k
cil    iout_i mid  1p
rql    iout_q mid  5k
cql    iout_q mid  1p

.save v(comp)
.tran 10n 40u
.control
alterparam iref_ua=5
reset
run
meas tran ta when v(comp)=0.9 rise=1 td=29u
meas tran tb when v(comp)=0.9 rise=11 td=29u
let f_low = 10/(tb - ta)
alterparam iref_ua=18
reset
run
meas tran tc when v(comp)=0.9 rise=1 td=29u
meas tran td when v(comp)=0.9 rise=11 td=29u
let f_high = 10/(td - tc)
let f_low_mhz = tran1.f_low/1e6
let f_high_mhz = f_high/1e6
let freq_ratio = f_high/tran1.f_low
print f_low_mhz f_high_mhz freq_ratio
.endc
.end
