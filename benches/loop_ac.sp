open-loop ac of the oscillator loop
* The loop is opened between the limiter output fb and the all-pass input:
* DC closes through 1 MH so the operating point is the loop's own, and the
* AC returns through 1 F into a source whose current is the loop gain for a
* unit test current. At w0 the gain must be 1 + eps at 0 degrees. Between
* the limiter's servo (near 100 kHz) and w0 the integrator rules and the
* gain is -k/(s*tau), +90 degrees; the wrong Z sense reads -90 there. Below
* the servo the loop holds two integrators and a zero, so its DC gain has no
* single sign to show (doc/design_review.rst, R3).

.include ccode.sp
.include loop_open.sp

.control
set wr_vecnames
op
ac dec 50 1k 100meg
let gain = mag(i(vret))
let phase = 180/pi*cph(i(vret))
meas ac f0_hz when phase=0 cross=last
meas ac loop_gain find gain when phase=0 cross=last
meas ac sense_phase_deg find phase at=200k
let eps = loop_gain - 1
let f0_mhz = f0_hz/1e6
print eps f0_mhz
let gain_db = db(gain)
set wr_singlescale
wrdata loop_ac.txt gain_db phase
.endc
.end
