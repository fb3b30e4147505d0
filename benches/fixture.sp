* bench fixture of the qosc macro
* iref is 10 uA with 10 Mohm and 0.5 pF beside it, every digital input comes
* through a kit buffer, and comp drives a kit flip-flop's D input and 20 fF.
* The iout loads are the deck's, so it can sense their currents.

.param iref_ua=10
* a step of iref by the fraction iref_step at iref_at, with 10 ns edges,
* for the amplitude loop's step response; none by default
.param iref_step=0 iref_at=1

.subckt qosc_fixture vdd vss en_in agc_in f4_in f3_in f2_in f1_in f0_in c2_in c1_in c0_in iout_i iout_q comp
iref   vss   iref  pwl(0 {iref_ua*1e-6} {iref_at} {iref_ua*1e-6} {iref_at+10n} {iref_ua*1e-6*(1+iref_step)})
rref   iref  vss   10meg
cref   iref  vss   0.5p

xben   en_in vss vss vdd vdd en sky130_fd_sc_hd__buf_1
xbagc  agc_in vss vss vdd vdd agc sky130_fd_sc_hd__buf_1
xbf4   f4_in vss vss vdd vdd f4 sky130_fd_sc_hd__buf_1
xbf3   f3_in vss vss vdd vdd f3 sky130_fd_sc_hd__buf_1
xbf2   f2_in vss vss vdd vdd f2 sky130_fd_sc_hd__buf_1
xbf1   f1_in vss vss vdd vdd f1 sky130_fd_sc_hd__buf_1
xbf0   f0_in vss vss vdd vdd f0 sky130_fd_sc_hd__buf_1
xbc2   c2_in vss vss vdd vdd c2 sky130_fd_sc_hd__buf_1
xbc1   c1_in vss vss vdd vdd c1 sky130_fd_sc_hd__buf_1
xbc0   c0_in vss vss vdd vdd c0 sky130_fd_sc_hd__buf_1

xq     vdd vss iref en agc f4 f3 f2 f1 f0 c2 c1 c0 iout_i iout_q comp qosc

* The flip-flop's clock is held low: only its D input loads comp, and a
* running 20 MHz clock made every transient about five times slower.
xff    vss comp vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
ccomp  comp  vss   20f
.ends
