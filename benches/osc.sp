quadrature oscillator at the nominal code 12, untrimmed
* frequency from comp edges 20 us after enable, then the I and Q amplitudes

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

* 5 kohm and 1 pF to 0.9 V on each current output
vmid   mid   0     0.9
vsi    iout_i li   0
ril    li    mid   5k
cil    li    mid   1p
vsq    iout_q lq   0
rql    lq    mid   5k
cql    lq    mid   1p

.save v(comp) i(vsi) i(vsq)
.tran 10n 36u
.meas tran ta when v(comp)='vdd/2' rise=1 td=21u
.meas tran tb when v(comp)='vdd/2' rise=21 td=21u
.meas tran freq_mhz param='20/(tb-ta)/1e6'
.meas tran imax max i(vsi) from=31u to=36u
.meas tran imin min i(vsi) from=31u to=36u
.meas tran qmax max i(vsq) from=31u to=36u
.meas tran qmin min i(vsq) from=31u to=36u
.meas tran i_amp_ua param='(imax-imin)/2*1e6'
.meas tran q_amp_ua param='(qmax-qmin)/2*1e6'
.end
