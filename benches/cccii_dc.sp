CCCII input window and X - Y offset
* CCCII2 variants on the macro's own bias and vcm, X open. The first sits at
* Y = vcm and gives the offset; the second's Y is swept. The window is where
* X - Y stays within 10 mV and the Z output, held at Y, carries under
* 0.5 uA of offset. vcm must sit inside with 40 mV to spare on each side,
* at the bias of code 12 and again at that of code 31.

.include ccode.sp
.include biasing.sp
vdd    vdd   0     {vdd}

ey1    y1    0     vcm 0 1
ix1    0     x1    dc 0
ez1    z1    0     y1 0 1
xdut1  y1 x1 z1 ib2 vcasn vcasp vdd 0 cccii_zp

* The window is read on a slow ramp (1 mV per 0.1 us) rather than a DC
* sweep: in the kit's HSPICE mode the sweep took gmin stepping at every
* point at ss_cold, 280 s against 3 s. Z and X lag the ramp by microvolts.
vy     y     0     pwl(0 1.0 1u 1.0 4u 0.6 5u 0.6 105u 1.6)
ix     0     x     dc 0
ez     z     0     y 0 1
xdut   y x z ib3 vcasn vcasp vdd 0 cccii_zp

.control
op
let vcm_v = v(vcm)
let offset_mv = 1000 * (v(x1) - v(y1))
print vcm_v offset_mv
tran 0.1u 105u 5u 0.1u
let offset = v(x) - v(y)
let iz = i(ez)
let ok = (abs(offset) lt 0.01) * (abs(iz) lt 0.5e-6)
let yv = v(y)
let window_lo_v = vecmin(ok * yv + (1 - ok) * 9)
let window_hi_v = vecmax(ok * yv - (1 - ok) * 9)
let below = op1.vcm_v - window_lo_v
let above = window_hi_v - op1.vcm_v
let vcm_margin_mv = 500 * (below + above - abs(below - above))
print window_lo_v window_hi_v vcm_margin_mv

* code 31
alterparam fcode4=1
alterparam fcode3=1
alterparam fcode2=1
alterparam fcode1=1
alterparam fcode0=1
reset
op
let vcm31_v = v(vcm)
print vcm31_v
tran 0.1u 105u 5u 0.1u
let offset = v(x) - v(y)
let iz = i(ez)
let ok = (abs(offset) lt 0.01) * (abs(iz) lt 0.5e-6)
let yv = v(y)
let window31_lo_v = vecmin(ok * yv + (1 - ok) * 9)
let window31_hi_v = vecmax(ok * yv - (1 - ok) * 9)
let below = op2.vcm31_v - window31_lo_v
let above = window31_hi_v - op2.vcm31_v
let vcm_margin31_mv = 500 * (below + above - abs(below - above))
print window31_lo_v window31_hi_v vcm_margin31_mv
.endc
.end
