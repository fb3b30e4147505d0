CCCII Z-to-X current gain
* The CCCII4 variant on the macro's own bias, Y at vcm, a current swept into
* X. Each Z output is held at vcm and its current's slope against the X
* current is its gain, about 1 for a Z+ copy (sinking) and a Z- copy
* (sourcing). zp2, the comparator's Z+ copy, is the full Z+ unit; zp, the I
* output, is scaled to 0.8 and reads as zi_gain.

.include ccode.sp
.include biasing.sp
vdd    vdd   0     {vdd}
ey     y     0     vcm 0 1
ix     0     x     dc 0
ezp    zp    0     vcm 0 1
ezm    zm    0     vcm 0 1
ezp2   zp2   0     vcm 0 1
ezm2   zm2   0     vcm 0 1
ezp3   zp3   0     vcm 0 1
ezm3   zm3   0     vcm 0 1
xdut   y x zp zp2 zm zm2 zp3 zm3 ib4 vcasn vcasp vdd 0 cccii_zp3m3

.control
dc ix -2u 2u 0.05u
let zp_slope = deriv(i(ezp2))
let zi_slope = deriv(i(ezp))
let zm_slope = deriv(i(ezm))
meas dc zp_at0 find zp_slope at=0
meas dc zi_at0 find zi_slope at=0
meas dc zm_at0 find zm_slope at=0
let zp_gain = -zp_at0
let zi_gain = -zi_at0
let zm_gain = zm_at0
print zp_gain zi_gain zm_gain
.endc
.end
