all-pass core alone: phase of the out current against the loop current
* The core on the macro's own DAC, bias and vcm at code 12, with an AC
* current into in (X of CCCII1) and out and q held at vcm. The all-pass
* turns the phase of out from 0 at low frequency to -180 degrees, through
* -90 at f0 = 1/(2 pi C1 Rx), the oscillation frequency of the loop.

.include ../spice/trim_dac.sp
.include ../spice/bias.sp
.include ../spice/vcm.sp
.include ccode.sp
.include biasing.sp

vdd    vdd   0     {vdd}
itest  0     in    dc 0 ac 1
eout   out   0     vcm 0 1
eq     q     0     vcm 0 1
xdut   in q out vcm vcm_a ib1 ib2 ib3 vcasn vcasp vdd 0 allpass

.control
op
ac dec 100 10k 100meg
let phase = 180/pi*cph(i(eout))
let gain = mag(i(eout))
meas ac phase_low_deg find phase at=10k
meas ac gain_low find gain at=10k
* first fall of the phase through -90, interpolated; none leaves f0 at 0
let fr = frequency
let f0_hz = 0
let k = 1
while k < length(phase)
  if phase[k-1] > -90
    if phase[k] <= -90
      if f0_hz = 0
        let w = (phase[k-1] + 90)/(phase[k-1] - phase[k])
        let f0_hz = real(fr[k-1]) + w*(real(fr[k]) - real(fr[k-1]))
      end
    end
  end
  let k = k + 1
end
let f0_mhz = f0_hz/1e6
print f0_mhz
.endc
.end
