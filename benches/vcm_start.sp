vcm block alone: offsets, supply current and start-up

vddl vddl 0 {vdd}

* enable through a kit buffer, high in the operating point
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
xvcm ibias en vcm vcm_a vcm_b vcm_c vdd 0 vcm

* Y load of vcm, X left open like the loop's current-driven input; its IB
* passes through the amplitude block as IB1 does in the macro
ib1 ib1c 0 4u
rb1 ib1 0 10meg
vz1 z1 0 1.0
xl1 vcm x1 z1 ib1 vcasn vcasp vddl 0 cccii_zp

* load of vcm_c: the amplitude block with agc low, its filter preset
vagc agc 0 0
iset iset 0 1u
xagc agc en dp dm iset ib1c ib1 z1 vcm_c vddl 0 agc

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

.control
op
let vcm_v = v(vcm)
let dvcm_a_mv = 1000*(v(vcm_a)-v(vcm))
let dvcm_b_mv = 1000*(v(vcm_b)-v(vcm))
let dvcm_c_mv = 1000*(v(vcm_c)-v(vcm))
let idd_ua = -1e6*i(vdd)
print vcm_v
print dvcm_a_mv
print dvcm_b_mv
print dvcm_c_mv
print idd_ua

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

* vcm_c with the filter preset on it, to 2 mV
meas tran vcm_c_end find v(vcm_c) at=12u
let error_c = abs(v(vcm_c)-vcm_c_end)
meas tran settled_c when error_c=2m fall=last
let startup_c_us = (settled_c-1e-6)*1e6
print startup_c_us
.endc
.end
