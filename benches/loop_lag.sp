excess lag of the oscillator loop, block by block, at ccode 0 and code 12
* The wiring is loop_open.sp's, with the integrator's three instances placed
* here and zero-volt sources at the all-pass output (vsap) and at the
* limiter input (vsz), so every block drives its own next stage. Each lag is
* the block's ideal phase less its measured phase at f_tau = 1/(2 pi C1 Rx),
* where the ideal loop phase is 0; a positive figure is a lag.

.include ../spice/integrator.sp
.param ccode2=0 ccode1=0 ccode0=0

vdd    vdd   0     {vdd}
ven    en    0     {vdd}
iref   0     iref  dc 10u
rref   iref  0     10meg
cref   iref  0     0.5p
vf4    f4    0     0
vf3    f3    0     {vdd}
vf2    f2    0     {vdd}
vf1    f1    0     0
vf0    f0    0     0
vc2    c2    0     {vdd*ccode2}
vc1    c1    0     {vdd*ccode1}
vc0    c0    0     {vdd*ccode0}

vagc   agc   0     0
xdac   iref f4 f3 f2 f1 f0 en idac iset vdd 0 trim_dac
xbias  idac c2 c1 c0 en ib1c ib2 ib3 ib4 ilim ibvcm ibcomp vcasn vcasp vdd 0 bias
xvcm   ibvcm en vcm vcm_a vcm_b vcm_c vdd 0 vcm
xagc   agc en detp detm iset ib1c ib1 ilim vcm_c vdd 0 agc
xap    lin iout_q n4ap vcm vcm_a ib1 ib2 ib3 vcasn vcasp vdd 0 allpass
vsap   n4ap  n4    0
xc4    n4    vcm_b iout_i cmpp limz cmpn detp detm ib4 vcasn vcasp vdd 0 cccii_zp3m3
xnode  n4    en    vdd   0     node4
vsz    limz  lim   0
xlim   lim   fb    ilim  en    vcasn vcasp vdd 0 limiter
cwfb   fb    0     10f
cwn4   n4    0     10f
xcmp   cmpp cmpn en comp ibcomp vdd 0 comparator
ccomp  comp  0     20f
vmid   mid   0     0.9
ril    iout_i mid  5k
cil    iout_i mid  1p
rql    iout_q mid  5k
cql    iout_q mid  1p

lbrk   fb    lin   1e6
cbrk   fb    ret   1
vret   ret   0     dc 0
itest  0     lin   dc 0 ac 1

* C1 again, alone on an ac source at the all-pass's bias, for its value at
* the corner
vcap   ctop  0     dc 1.1 ac 1
xcu1   ctop  0     sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xcu2   ctop  0     sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xcu3   ctop  0     sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xcu4   ctop  0     sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xcu5   ctop  0     sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xcu6   ctop  0     sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74

.control
set wr_vecnames
op
let gm_servo = @m.xlim.xso.msky130_fd_pr__pfet_01v8_lvt[gm]
set gm_servo = $&gm_servo
ac lin 1 100k 100k
* Rx1 from the loop input, C1 from the copy, at 100 kHz
let rx_ohm = real(v(lin))
let c1_pf = 1e12*imag(-i(vcap))/(2*pi*100e3)
let ftau = 1e12/(2*pi*c1_pf*rx_ohm)
set ftau = $&ftau
set rx_ohm = $&rx_ohm
set c1_pf = $&c1_pf
ac lin 1 $ftau $ftau
let d = 180/pi
let vx = v(n4) - v(vcm_b)
let ph_loop = d*cph(i(vret))
let ph_allpass = d*cph(i(vsap))
let ph_node4 = d*cph(v(n4)/i(vsap))
let ph_vcmb = d*cph(vx/v(n4))
let ph_cccii4 = d*cph(i(vsz)/vx)
let ph_limiter = d*cph(i(vret)/i(vsz))
* the servo's source puts -gm*v(ctl) into fb, so the knees alone give
* i(vret) + gm*v(ctl)
let iclamp = i(vret) + $gm_servo*v(xlim.ctl)
let ph_clamps = d*cph(iclamp/i(vsz))
* lag against the ideal phase, folded into -90 to 90 degrees so that the
* sign of each transfer drops out
let lag_total = -ph_loop
let lag_allpass = -90 - ph_allpass
let lag_node4 = -90 - ph_node4
let lag_vcmb = -ph_vcmb
let lag_cccii4 = -ph_cccii4
let lag_limiter = -ph_limiter
let lag_clamps = -ph_clamps
foreach name lag_total lag_allpass lag_node4 lag_vcmb lag_cccii4 lag_limiter lag_clamps
  let $name = real($name) - 180*floor((real($name) + 90)/180)
end
let lag_servo = real(lag_limiter) - real(lag_clamps)
let lag_sum = lag_allpass + lag_node4 + lag_vcmb + lag_cccii4 + lag_limiter
let ftau_mhz = $ftau/1e6
let rx_ohm = $rx_ohm
let c1_pf = $c1_pf
let loop_gain = mag(i(vret))
print rx_ohm c1_pf ftau_mhz loop_gain
print lag_total lag_sum
print lag_allpass lag_node4 lag_vcmb lag_cccii4 lag_limiter
print lag_clamps lag_servo
.endc
.end
