comparator start-up, delay and supply current

vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* enable through a kit buffer, bias switched on with it
ven enin 0 pulse(0 {vdd} 1.1u 1n 1n 20u 40u)
xbuf enin 0 0 vdl vdl en sky130_fd_sc_hd__buf_1
ib ibias 0 pwl(0 0 1.1u 0 1.101u 4u)
rib ibias 0 10meg
cib ibias 0 0.5p

* differential input, 3 uA peak at 2 MHz
isp 0 sp sin(0 3u 2meg)
rsp sp 0 10meg
csp sp 0 0.5p
vsp sp inp 0
isn 0 sn sin(0 -3u 2meg)
rsn sn 0 10meg
csn sn 0 0.5p
vsn sn inn 0

xdut inp inn en out ibias vdd 0 comparator

* load
xff 0 out 0 0 vdl vdl q sky130_fd_sc_hd__dfxtp_1
cload out 0 20f

* pin current difference in uA, and its ideal sign
bid id 0 v=1e6*(i(vsp)-i(vsn))
bref ref 0 v=v(id) > 0 ? 1 : 0

* Gear integration: with the trapezoidal rule the current through the sense
* sources rings by about 1 uA from step to step next to the 0.5 pF.
.option method=gear

.control
tran 0.2n 7u 0 1n
let vh = v(vdd)[0]/2
meas tran ten when v(en)=vh rise=1

* steady-state delay from the pin current crossing
* Each search starts 100 ns after the previous output edge, past the pin
* current step that the hysteresis switch makes.
meas tran tstart when v(out)=vh fall=1 td=5u
let tnext = tstart + 100n
meas tran tir when v(id)=0 rise=1 td=$&tnext
meas tran tor when v(out)=vh rise=1 td=tir
let tnext = tor + 100n
meas tran tif when v(id)=0 fall=1 td=$&tnext
meas tran tof when v(out)=vh fall=1 td=tif
let delay_rise_ns = (tor - tir)*1e9
let delay_fall_ns = (tof - tif)*1e9
let delay_ns = (delay_rise_ns + delay_fall_ns)/2
print delay_rise_ns delay_fall_ns delay_ns

meas tran idd avg i(vdd) from=5u to=7u
let idd_ua = -idd*1e6
print idd_ua

* valid: the output edge after which out follows the sign of the pin current,
* allowing 100 ns after each crossing
let t = time
let o = v(out)
let r = v(ref)
let n = length(t)
let tref = 0
let tvalid = -1
let k = 1
while k < n
  if t[k] > ten
    if r[k] <> r[k-1]
      let tref = t[k]
    end
    if (o[k-1] - vh)*(o[k] - vh) <= 0
      if tvalid < 0
        let tvalid = t[k]
      end
    end
    if ((o[k] > vh) <> (r[k] > 0.5)) & (t[k] - tref > 100n)
      let tvalid = -1
    end
  end
  let k = k + 1
end
if tvalid < 0
  let tvalid = 1
end
let valid_us = (tvalid - ten)*1e6
print valid_us
.endc
.end
