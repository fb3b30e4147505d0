noise of the I output, open loop, as an estimate for the closed loop
* ngspice has no periodic noise analysis, so the loop is opened as in
* loop_ac and .noise gives the current noise into the I load at f0, the
* zero-phase frequency. Near the carrier the closed loop divides it by
* |1 - H| = (dphi/df)*df, so L(df) = in^2/(A^2*(dphi/df)^2*df^2) for an I
* amplitude A. The estimate counts all of the I noise as circulating, so it
* errs high.

.include ccode.sp
.include loop_open.sp

.control
set wr_vecnames
op
ac dec 200 500k 8meg
let phase = 180/pi*cph(i(vret))
let fr = real(frequency)
let f0_hz = 0
let slope = 0
let k = 1
while k < length(phase)
  if phase[k-1] > 0
    if phase[k] <= 0
      let w = phase[k-1]/(phase[k-1] - phase[k])
      let f0_hz = fr[k-1] + w*(fr[k] - fr[k-1])
      let slope = (phase[k-1] - phase[k])*pi/180/(fr[k] - fr[k-1])
    end
  end
  let k = k + 1
end
let fz = f0_hz
let sz = slope
noise v(iout_i, mid) itest dec 200 500k 8meg
setplot noise1
let f0_hz = ac1.fz
let slope = ac1.sz
let fn = real(frequency)
let vn = onoise_spectrum
let n0 = 0
let k = 1
while k < length(fn)
  if fn[k-1] <= f0_hz
    if fn[k] > f0_hz
      let w = (f0_hz - fn[k-1])/(fn[k] - fn[k-1])
      let n0 = vn[k-1] + w*(vn[k] - vn[k-1])
    end
  end
  let k = k + 1
end
* current into 5 kohm and 1 pF at f0
let yl = sqrt(1/25e6 + (2*pi*f0_hz*1e-12)^2)
let noise_i_pa_rthz = n0*yl*1e12
let f0_mhz = f0_hz/1e6
let phase_slope_rad_per_mhz = slope*1e6
print f0_mhz noise_i_pa_rthz phase_slope_rad_per_mhz
.endc
.end
