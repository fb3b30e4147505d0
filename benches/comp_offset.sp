comparator offset and hysteresis from a slow current sweep

vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

ven enin 0 {vdd}
xbuf enin 0 0 vdl vdl en sky130_fd_sc_hd__buf_1
ib ibias 0 4u
rib ibias 0 10meg
cib ibias 0 0.5p

* triangular differential sweep, -0.8 uA to 0.8 uA and back at 0.05 nA/ns
isp 0 sp pwl(0 -0.4u 32u 0.4u 64u -0.4u)
rsp sp 0 10meg
csp sp 0 0.5p
vsp sp inp 0
isn 0 sn pwl(0 0.4u 32u -0.4u 64u 0.4u)
rsn sn 0 10meg
csn sn 0 0.5p
vsn sn inn 0

xdut inp inn en out ibias vdd 0 comparator

xff 0 out 0 0 vdl vdl q sky130_fd_sc_hd__dfxtp_1
cload out 0 20f

* pin current difference in nA
bid id 0 v=1e9*(i(vsp)-i(vsn))

* Gear integration: with the trapezoidal rule the current through the sense
* sources rings by about 1 uA from step to step next to the 0.5 pF.
.option method=gear

.control
tran 5n 64u 0 20n
let vh = v(vdd)[0]/2
meas tran trise when v(out)=vh rise=1
meas tran tfall when v(out)=vh fall=1
* The input is read 100 ns ahead of each output edge, before the kickback of
* the pair and of the hysteresis switch reaches the pins.
let tr = trise - 100n
let tf = tfall - 100n
meas tran irise find v(id) at=$&tr
meas tran ifall find v(id) at=$&tf
let offset_na = (irise + ifall)/2
let hysteresis_na = irise - ifall
print offset_na hysteresis_na
.endc
.end
