vcm buffer loops, output impedance, offsets and start-up

vddl vddl 0 {vdd}

* enable through a kit buffer, high in the small-signal runs
ven enin 0 dc {vdd} pulse(0 {vdd} 1u 1n 1n 1 2)
xen enin 0 0 vddl vddl en sky130_fd_sc_hd__buf_1

* cascode bias of the CCCII loads
ivcn vddl vcasn 4u
xvcn vcasn vcasn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
ivcp vcasp 0 4u
xvcp vcasp vcasp vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* block as used: offsets, supply current and start-up
vdd vdd 0 {vdd}
ibias ibias 0 4u
ribias ibias 0 10meg
xvcm ibias en vcm vcm_a vcm_b vdd 0 vcm

* Y load of vcm, X left open like the loop's current-driven input
ib1 ib1 0 4u
rb1 ib1 0 10meg
vz1 z1 0 1.0
xl1 vcm x1 z1 ib1 vcasn vcasp vddl 0 cccii_zp

* X loads of vcm_a and vcm_b, Y held at vcm
ey2 y2 0 vcm 0 1
ib2 ib2 0 4u
rb2 ib2 0 10meg
vz2 z2 0 1.0
xl2 y2 vcm_a z2 ib2 vcasn vcasp vddl 0 cccii_zp
ib3 ib3 0 4u
rb3 ib3 0 10meg
vz3 z3 0 1.0
xl3 y2 vcm_b z3 ib3 vcasn vcasp vddl 0 cccii_zp

* wire load estimate
cw1 vcm 0 20f
cw2 vcm_a 0 20f
cw3 vcm_b 0 20f

* same block with its follower sources brought out to break each loop
vddo vddo 0 {vdd}
ibiaso ibiaso 0 4u
rbiaso ibiaso 0 10meg
xopen ibiaso en ov ova ovb sv sva svb vddo 0 vcm_core

* injection sources, zero at DC so the operating point is the same
vinjv sv ov dc 0 ac 0
iinjv 0 ov dc 0 ac 0
vinja sva ova dc 0 ac 0
iinja 0 ova dc 0 ac 0
vinjb svb ovb dc 0 ac 0
iinjb 0 ovb dc 0 ac 0

ib4 ib4 0 4u
rb4 ib4 0 10meg
vz4 z4 0 1.0
xl4 sv x4 z4 ib4 vcasn vcasp vddl 0 cccii_zp
ey5 y5 0 ov 0 1
ib5 ib5 0 4u
rb5 ib5 0 10meg
vz5 z5 0 1.0
xl5 y5 sva z5 ib5 vcasn vcasp vddl 0 cccii_zp
ib6 ib6 0 4u
rb6 ib6 0 10meg
vz6 z6 0 1.0
xl6 y5 svb z6 ib6 vcasn vcasp vddl 0 cccii_zp

* wire load estimate
cw4 sv 0 20f
cw5 sva 0 20f
cw6 svb 0 20f

.control
op
let vcm_v = v(vcm)
let dvcm_a_mv = 1000*(v(vcm_a)-v(vcm))
let dvcm_b_mv = 1000*(v(vcm_b)-v(vcm))
let idd_ua = -1e6*i(vdd)
print vcm_v
print dvcm_a_mv
print dvcm_b_mv
print idd_ua

* Middlebrook double injection, one loop at a time
alter @vinja[acmag]=1
ac dec 40 1e3 3e9
alter @vinja[acmag]=0
alter @iinja[acmag]=1
ac dec 40 1e3 3e9
alter @iinja[acmag]=0
alter @vinjb[acmag]=1
ac dec 40 1e3 3e9
alter @vinjb[acmag]=0
alter @iinjb[acmag]=1
ac dec 40 1e3 3e9
alter @iinjb[acmag]=0
alter @vinjv[acmag]=1
ac dec 40 1e3 3e9
alter @vinjv[acmag]=0
alter @iinjv[acmag]=1
ac dec 40 1e3 3e9

* T = (Tv*Ti - 1)/(Tv + Ti + 2), Ti from the current that the driver side returns
let tva = -ac1.v(ova)/ac1.v(sva)
let tia = -(ac2.i(vinja)+1)/ac2.i(vinja)
let ta = (tva*tia-1)/(tva+tia+2)
let tvb = -ac3.v(ovb)/ac3.v(svb)
let tib = -(ac4.i(vinjb)+1)/ac4.i(vinjb)
let tb = (tvb*tib-1)/(tvb+tib+2)
let tvv = -ac5.v(ov)/ac5.v(sv)
let tiv = -(i(vinjv)+1)/i(vinjv)
let tv = (tvv*tiv-1)/(tvv+tiv+2)
let mag_a = mag(ta)
let mag_b = mag(tb)
let mag_v = mag(tv)
let ph_a = 180/pi*cph(ta)
let ph_b = 180/pi*cph(tb)
let ph_v = 180/pi*cph(tv)
meas ac fu_a when mag_a=1 fall=1
meas ac phu_a find ph_a at=fu_a
meas ac fu_b when mag_b=1 fall=1
meas ac phu_b find ph_b at=fu_b
meas ac fu_v when mag_v=1 fall=1
meas ac phu_v find ph_v at=fu_v
let phase_margin_deg = 180+phu_a
print phase_margin_deg
let phase_margin_deg = 180+phu_b
print phase_margin_deg
let phase_margin_deg = 180+phu_v
print phase_margin_deg

* closed-loop output impedance from the current injection runs
let zo_a = mag(ac2.v(ova))
let zo_b = mag(ac4.v(ovb))
meas ac zout_a_ohm find zo_a at=2e6
meas ac zout_b_ohm find zo_b at=2e6
meas ac zout10_a_ohm find zo_a at=10e6
meas ac zout10_b_ohm find zo_b at=10e6

* start-up: last time any output is 2 mV from its final value
tran 2n 12u
meas tran vcm_end find v(vcm) at=12u
meas tran vcm_a_end find v(vcm_a) at=12u
meas tran vcm_b_end find v(vcm_b) at=12u
let error_v = abs(v(vcm)-vcm_end)
let error_a = abs(v(vcm_a)-vcm_a_end)
let error_b = abs(v(vcm_b)-vcm_b_end)
let error_ab = (error_a+error_b+abs(error_a-error_b))/2
let error_max = (error_ab+error_v+abs(error_ab-error_v))/2
meas tran settled when error_max=2m fall=last
let startup_us = (settled-1e-6)*1e6
print startup_us
.endc
.end
