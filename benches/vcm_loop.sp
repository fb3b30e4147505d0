vcm buffer loops in the macro

* The macro, oscillator loop opened at fb, in the specified mode (agc low,
* fcode 12, ccode 5), with each buffer opened at its sense pin, so every
* load on vcm, vcm_a and vcm_b is the macro's own.
.include ccode.sp
.include loop_open.sp

* route estimate of the macro
cwvcm  vcm    0 20f
cwvcma vcm_a  0 20f
cwvcmb vcm_b  0 20f

.control
* Middlebrook double injection, one loop at a time, with the oscillator
* loop's own test current off
alter @itest[acmag]=0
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
let tva = -ac1.v(vcm_a)/ac1.v(svcm_a)
let tia = -(ac2.i(vinja)+1)/ac2.i(vinja)
let ta = (tva*tia-1)/(tva+tia+2)
let tvb = -ac3.v(vcm_b)/ac3.v(svcm_b)
let tib = -(ac4.i(vinjb)+1)/ac4.i(vinjb)
let tb = (tvb*tib-1)/(tvb+tib+2)
let tvv = -ac5.v(vcm)/ac5.v(svcm)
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
let zo_a = mag(ac2.v(vcm_a))
let zo_b = mag(ac4.v(vcm_b))
meas ac zout_a_ohm find zo_a at=2e6
meas ac zout_b_ohm find zo_b at=2e6
meas ac zout10_a_ohm find zo_a at=10e6
meas ac zout10_b_ohm find zo_b at=10e6

.endc
.end
