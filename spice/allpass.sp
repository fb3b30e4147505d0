* first-order all-pass: CCCII1 to CCCII3 and C1
* in is X of CCCII1, so the loop current sets v1 = vcm + Rx1*i there.
* out and q are Z- copies of CCCII3: both deliver k*(1 - sC1Rx)/(1 + sC1Rx)
* times the loop current.

.subckt allpass in q out vcm vcm_a ib1 ib2 ib3 vcasn vcasp vdd vss
xc1    vcm   in    ib1   vcasn vcasp vdd vss cccii_z0
xc2    in    vcm_a n2    ib2   vcasn vcasp vdd vss cccii_zp
xc3    in    n2    out   q     ib3   vcasn vcasp vdd vss cccii_zm2

* C1 = 10 pF as six units of 28.74 um, the largest that the layout
* generator draws near 1.67 pF; top plate on n2
xcap1a n2 vss sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xcap1b n2 vss sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xcap1c n2 vss sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xcap1d n2 vss sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xcap1e n2 vss sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xcap1f n2 vss sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
.ends
