* 5-bit binary current-steering trim DAC
* idac = iu*(20 + fcode), iu = iref/32: 10 uA at code 12, 6.25 uA at code 0,
* 15.9 uA at code 31. idac is sunk from the bias block's input diode.
* One unit is nfet_01v8 2/4 at 4*iu = 1.25 uA; bits 0 and 1 are stacks of
* four and two units (the same device at a quarter and half the current),
* so every weight is made of one geometry.

.subckt trim_dac iref fcode4 fcode3 fcode2 fcode1 fcode0 en idac iset vdd vss

* enable
* en low parks iref on vss and pulls the unit gates down
xie    nd    en    iref  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xid    iref  enb   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xio    nd    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenp   enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn   enb   en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* reference: iref into eight units
xr1    nd    nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2    nd    nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr3    nd    nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr4    nd    nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr5    nd    nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr6    nd    nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr7    nd    nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr8    nd    nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* base: 20*iu as five units, always on while enabled
xb1    db    nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2    db    nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3    db    nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb4    db    nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb5    db    nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbs    idac  en    db    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* setpoint of the amplitude loop: iu, four units in series like bit 0,
* taken before the switches so that it does not follow fcode
xusa   iset  nd    susa  vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xusb   susa  nd    susb  vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xusc   susb  nd    susc  vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xusd   susc  nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 0: iu, four units in series
xu0a   d0    nd    s0a   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu0b   s0a   nd    s0b   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu0c   s0b   nd    s0c   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu0d   s0c   nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbit0  d0 fcode0 idac en vdd vss trim_dac_switch

* bit 1: 2*iu, two units in series
xu1a   d1    nd    s1a   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1b   s1a   nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbit1  d1 fcode1 idac en vdd vss trim_dac_switch

* bit 2: 4*iu, one unit
xu2a   d2    nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbit2  d2 fcode2 idac en vdd vss trim_dac_switch

* bit 3: 8*iu, two units
xu3a   d3    nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3b   d3    nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbit3  d3 fcode3 idac en vdd vss trim_dac_switch

* bit 4: 16*iu, four units
xu4a   d4    nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4b   d4    nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4c   d4    nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4d   d4    nd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbit4  d4 fcode4 idac en vdd vss trim_dac_switch

* wire load estimate
cwnd   nd    vss 20f
cwidac idac  vss 30f
.ends

* steering pair: the bit's current goes to idac when the bit and en are
* high, to vdd otherwise, so every source stays on and settles at once
.subckt trim_dac_switch d bit idac en vdd vss
* bit and en, then its complement
xna    nx    bit   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb    nx    en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc    nx    bit   ny    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd    ny    en    vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip    on    nx    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin    on    nx    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* the switch on the idac side doubles as the unit's cascode
xso    idac  on    d     vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd    vdd   nx    d     vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
