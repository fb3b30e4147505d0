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
ac dec 50 1k 100meg
let gain = mag(i(vret))
let phase = 180/pi*cph(i(vret))
* last fall of the phase through 0, interpolated; with none (a loop that
* cannot oscillate, such as one with a wrong Z sense) f0 and the gain stay 0
* and eps reads -1
let fr = frequency
let f0_hz = 0
let loop_gain = 0
let k = 1
while k < length(phase)
  if phase[k-1] > 0
    if phase[k] <= 0
      let w = phase[k-1]/(phase[k-1] - phase[k])
      let f0_hz = real(fr[k-1]) + w*(real(fr[k]) - real(fr[k-1]))
      let loop_gain = gain[k-1] + w*(gain[k] - gain[k-1])
    end
  end
  let k = k + 1
end
meas ac sense_phase_deg find phase at=200k
let eps = loop_gain - 1
let f0_mhz = f0_hz/1e6
print f0_hz loop_gain
print eps f0_mhz
let gain_db = db(gain)
set wr_singlescale
wrdata loop_ac.txt gain_db phase
.endc
.end
