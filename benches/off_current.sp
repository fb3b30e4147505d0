supply current with en low
* The whole macro with en held low and a code of 12: every bias is off, and
* what is left is leakage and the iref path, which en parks on vss.

.include ../spice/qosc.sp
.include ../spice/integrator.sp
.include fixture.sp
.include ccode.sp

vdd    vdd   0     {vdd}
ven    en    0     0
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
vsi    iout_i li   0
ril    li    mid   5k
vsq    iout_q lq   0
rql    lq    mid   5k

* a transient, since a failed operating point would pass silently into one
.save i(vdd) i(vsi) i(vsq) v(comp)
.tran 20n 20u
.meas tran idd_avg avg i(vdd) from=10u to=20u
.meas tran isi_avg avg i(vsi) from=10u to=20u
.meas tran isq_avg avg i(vsq) from=10u to=20u
.meas tran idd_off_na param='-idd_avg*1e9'
.meas tran iout_i_off_na param='isi_avg*1e9'
.meas tran iout_q_off_na param='isq_avg*1e9'
.meas tran comp_off_v max v(comp) from=10u to=20u
.end
