qosc datasheet
==============

qosc is a trimmed 2.00 MHz quadrature sine source for SKY130, supplied from
1.62 V to 1.98 V and specified from -40 C to 105 C. It gives two output
currents, I and Q, with Q leading I by 90 degrees, and a digital comp output
that squares the I phase. Every figure here is from the whole macro with
the all-pass core as its extracted layout (capacitance only) and the other
blocks as schematics with junction areas and estimated wire loads, unless
the model or another source is named.

Operation
---------

Four translinear class-AB CCCIIs and two 10 pF MIM capacitors form a
first-order all-pass closed around a lossless integrator. The loop
oscillates at f0 = 1/(2 pi C Rx), where Rx, the intrinsic resistance of each
CCCII, falls as its bias current IB rises. The X stages run near an
inversion coefficient of 1. CCCII1 runs at IB1 = IB*(28 + ccode)/32, so its
Rx1 and the loop's excess gain follow a current ratio. A soft limiter on
the loop-closing copy of CCCII4 bounds that copy at +-ilim (ilim = 14/16 of
IB) with smooth knees, which sets the amplitude while every CCCII stays
linear; a slow servo carries the loop's DC current past the knees and is
held at its working level for about 10 us after enable. A triode NMOS
under C2 gives the integrator a small lead against CCCII4's lag.

IB comes from the 5-bit DAC current idac = iref*(20 + fcode)/32 as
IB = idac*(4 + 3*g(T))/13, where g(T), the gain of a mirror from an LVT
diode into a standard-threshold device, is near 0.95 at 27 C and rises about
0.5 %/K. IB therefore rises about 0.2 %/K, which roughly halves the
frequency drift over temperature. en = 0 turns every bias off; on
en = 1 the oscillation settles within the start-up time below.

Trim procedure
--------------

The frequency is trimmed by trim_sar (rtl/trim_sar.sv), which raises en,
waits 70 us, and then searches the five bits of fcode by counting comp
edges against a 20.000 MHz clock in 200 us windows (doc/trim.rst). The
search is run against qosc_model (model/qosc_model.sv), whose parameters
come from one characterisation transient of the transistors at the same
corner (scripts/trim.tcl):

1. The macro is enabled at code 6 and switched to code 20 after 30 us
   (codes 8 and 18 if the search then lands on 6 or 20).
2. The two frequencies from comp edges give f(code) = f12*((20 +
   code)/32)^alpha; the comparator delay is read from I's rising mean
   crossings to comp's rising edges; the amplitude, the start-up delay
   (the swing staying above 20 % of its final value) and a start-up growth
   rate (20 % to 80 %, read as eps) come from the same run.
3. trim_sar runs against the model in Icarus and returns the code; a range
   error, a silent comparator or a failed simulation stops the trim.
4. The transistors are simulated at that code and their frequency is the
   trimmed one; the model's frequency at the same code is compared with it.

ccode is 5, chosen once at typical (doc/condition_code.rst).

Characteristics
---------------

The specification's figures over the corners are in the README's table of
results (run S4). The block figures below are from the same run, at the
corners named. The block benches of the CCCII and the comparator use their
schematics; the loop figures use the extracted core.

======================================  ========  ========  ========
block figure                            tt        ss_cold   ff_hot
======================================  ========  ========  ========
vcm (V)                                 1.080     0.995     1.168
CCCII input window, low edge (V)        0.666     0.763     0.637
CCCII input window, high edge (V)       1.361     1.177     1.521
CCCII X - Y offset at vcm (mV)          0.1       3.5       -4.9
Z+ / Z- to X current gain               1.000     0.997     1.001
                                        1.000     0.995     1.002
excess loop gain eps at code 12         0.171     0.149     0.130
loop zero-phase frequency (MHz)         2.05      1.94      2.08
comparator offset (nA)                  2.4       1.3       5.3
======================================  ========  ========  ========

Q has more distortion than I, because the all-pass passes the limiter's
knees to Q at full gain while the integrator divides each harmonic by its
order on its way to I. Its THD and the error of its zero crossings against
quadrature (from the mean crossings, which harmonics move although the
fundamental stays in quadrature) are:

======================================  ========  ========  ========
Q figure (run S4)                       tt        ss_cold   ff_hot
======================================  ========  ========  ========
THD of Q (%)                            8.90      9.05      4.62
zero-crossing error of Q (deg)          7.71      7.60      4.63
======================================  ========  ========  ========

With the trim code held, the frequency follows the supply. Trimmed at
1.8 V, it rises 5.0 % at tt, 7.3 % at ss_cold and 5.0 % at ff_hot from
1.62 V to 1.98 V (run P2, ``make pushing`` at commit 02d442e). On the first
cut it was 4.4 %, 6.0 % and 5.0 % (run P1). Three current sources cause it,
each with a drain that follows vdd: the DAC units under switches driven to
vdd, the uncascoded temperature branch of the bias, and the CCCII's g1
sources. A part trimmed at one supply keeps its 3 % only if its supply
stays within about 0.1 V of the trim supply.

The vcm buffers, the comparator's delay (22.8 ns), hysteresis (168 nA) and
supply current (21.6 uA) are unchanged from the first cut (comp_start and
comp_offset at tt).

Plots
-----

.. image:: plots/waveforms_tt.png

.. image:: plots/startup_tt.png

.. image:: plots/loop_gain_tt.png

The plots are made by tools/plots.tcl from the signoff run folders.
