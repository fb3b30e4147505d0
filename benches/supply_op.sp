bias currents and Rx against the supply
* An operating point of the whole macro at code 12 gives idac, each CCCII's
* IB and X-stage current, and the headroom of the devices that follow vdd.
* Copies of the four CCCII variants on a second bias chain (biasing.sp),
* Y and every Z at vcm, give Rx from a 1 kHz current into X, and one more
* copy on an ideal bias current gives the core's own share.

.include ../spice/qosc.sp
.include ../spice/integrator.sp
.include fixture.sp
.include ccode.sp
.include biasing.sp

vdd    vdd   0     {vdd}
vagc   agc   0     0
xfix   vdd 0 en agc f4 f3 f2 f1 f0 c2 c1 c0 iout_i iout_q comp qosc_fixture
vmid   mid   0     0.9
ril    iout_i mid  5k
rql    iout_q mid  5k

* Rx copies, bias currents sensed on the way into the bias block
ey     y     0     vcm 0 1
vs1    ibs1  ib1   0
ix1    0     x1    dc 0 ac 1
xr1    y x1 ibs1 vcasn vcasp vdd 0 cccii_z0
vs2    ibs2  ib2   0
ix2    0     x2    dc 0 ac 1
ez2    z2    0     vcm 0 1
xr2    y x2 z2 ibs2 vcasn vcasp vdd 0 cccii_zp
vs3    ibs3  ib3   0
ix3    0     x3    dc 0 ac 1
ez3a   z3a   0     vcm 0 1
ez3b   z3b   0     vcm 0 1
xr3    y x3 z3a z3b ibs3 vcasn vcasp vdd 0 cccii_zm2
vs4    ibs4  ib4   0
ix4    0     x4    dc 0 ac 1
ez4a   z4a   0     vcm 0 1
ez4b   z4b   0     vcm 0 1
ez4c   z4c   0     vcm 0 1
ez4d   z4d   0     vcm 0 1
ez4e   z4e   0     vcm 0 1
ez4f   z4f   0     vcm 0 1
xr4    y x4 z4a z4b z4c z4d z4e z4f ibs4 vcasn vcasp vdd 0 cccii_zp3m3

* the CCCII2 variant on a fixed 6 uA, so only the core sees the supply
ib5    ibs5  0     6u
ix5    0     x5    dc 0 ac 1
ez5    z5    0     vcm 0 1
xr5    y x5 z5 ibs5 vcasn vcasp vdd 0 cccii_zp

.control
op
let vsupply = v(vdd)
print vsupply

* macro: idac, IB into each CCCII, X-stage current i(m4), headroom
let idac_ua = 1e6*abs(@m.xfix.xq.xbias.xinc.msky130_fd_pr__pfet_01v8_lvt[id])
let ib1_ua = 1e6*abs(@m.xfix.xq.xap.xc1.xcore.xpib.msky130_fd_pr__pfet_01v8_lvt[id])
let ib2_ua = 1e6*abs(@m.xfix.xq.xap.xc2.xcore.xpib.msky130_fd_pr__pfet_01v8_lvt[id])
let ib3_ua = 1e6*abs(@m.xfix.xq.xap.xc3.xcore.xpib.msky130_fd_pr__pfet_01v8_lvt[id])
let ib4_ua = 1e6*abs(@m.xfix.xq.xint.xc4.xcore.xpib.msky130_fd_pr__pfet_01v8_lvt[id])
print idac_ua ib1_ua ib2_ua ib3_ua ib4_ua
let iq1_ua = 1e6*abs(@m.xfix.xq.xap.xc1.xcore.xm4.msky130_fd_pr__pfet_01v8_lvt[id])
let iq2_ua = 1e6*abs(@m.xfix.xq.xap.xc2.xcore.xm4.msky130_fd_pr__pfet_01v8_lvt[id])
let iq3_ua = 1e6*abs(@m.xfix.xq.xap.xc3.xcore.xm4.msky130_fd_pr__pfet_01v8_lvt[id])
let iq4_ua = 1e6*abs(@m.xfix.xq.xint.xc4.xcore.xm4.msky130_fd_pr__pfet_01v8_lvt[id])
print iq1_ua iq2_ua iq3_ua iq4_ua
let ig_ua = 1e6*abs(@m.xfix.xq.xap.xc2.xcore.xmb1a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xfix.xq.xap.xc2.xcore.xmb1b.msky130_fd_pr__pfet_01v8_lvt[id])
let if_ua = 1e6*abs(@m.xfix.xq.xap.xc2.xcore.xmfa.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xfix.xq.xap.xc2.xcore.xmfb.msky130_fd_pr__pfet_01v8_lvt[id])
print ig_ua if_ua
let inat_ua = 1e6*abs(@m.xfix.xq.xap.xc2.xcore.xm1b.msky130_fd_pr__nfet_03v3_nvt[id])
let ipd_ua = 1e6*abs(@m.xfix.xq.xap.xc2.xcore.xmb2.msky130_fd_pr__nfet_01v8_lvt[id])
print inat_ua ipd_ua
let iflat_ua = 1e6*abs(@m.xfix.xq.xbias.xfac.msky130_fd_pr__pfet_01v8_lvt[id])
let itemp_ua = 1e6*abs(@m.xfix.xq.xbias.xto.msky130_fd_pr__nfet_01v8[id])
let itemp_out_ua = 1e6*abs(@m.xfix.xq.xbias.xtq.msky130_fd_pr__pfet_01v8_lvt[id])
let vsd_tq_v = v(vdd) - v(xfix.xq.xbias.nib)
print iflat_ua itemp_ua itemp_out_ua vsd_tq_v
let vsd_mb1_v = v(vdd) - v(xfix.xq.xap.xc2.g1)
let vdsat_mb1_v = abs(@m.xfix.xq.xap.xc2.xcore.xmb1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vds_dac_v = v(xfix.xq.xdac.db)
let vdsat_dac_v = @m.xfix.xq.xdac.xb1.msky130_fd_pr__nfet_01v8[vdsat]
let vds_tcomp_v = v(xfix.xq.xbias.pto)
let vsd_inc_v = v(xfix.xq.xbias.pin) - v(xfix.xq.idac)
let vdsat_inc_v = abs(@m.xfix.xq.xbias.xinc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print vsd_mb1_v vdsat_mb1_v vds_dac_v vdsat_dac_v vds_tcomp_v vsd_inc_v vdsat_inc_v

* copies: IB and Rx
let ibc1_ua = 1e6*i(vs1)
let ibc2_ua = 1e6*i(vs2)
let ibc3_ua = 1e6*i(vs3)
let ibc4_ua = 1e6*i(vs4)
print ibc1_ua ibc2_ua ibc3_ua ibc4_ua
ac lin 1 1k 1k
let rx1_kohm = real(v(x1))/1e3
let rx2_kohm = real(v(x2))/1e3
let rx3_kohm = real(v(x3))/1e3
let rx4_kohm = real(v(x4))/1e3
let rx_fixed_kohm = real(v(x5))/1e3
print rx1_kohm rx2_kohm rx3_kohm rx4_kohm rx_fixed_kohm
.endc
.end
