qosc datasheet
==============

qosc is a trimmed 2.00 MHz quadrature sine source for SKY130, supplied from
1.62 V to 1.98 V and specified from -40 C to 105 C. It gives two output
currents, I and Q, with Q leading I by 90 degrees, and a digital comp output
that squares the I phase. Every figure here is from a schematic simulation
(transistors with estimated junction and wire loads) unless the model is
named. The all-pass core is now drawn, and its extracted figures are in
doc/layout.rst; they are not in this datasheet yet.

Operation
---------

Four translinear class-AB CCCIIs and two 10 pF MIM capacitors form a
first-order all-pass closed around a lossless integrator. The loop
oscillates at f0 = 1/(2 pi C Rx), where Rx, the intrinsic resistance of each
CCCII, falls as its bias current IB rises. CCCII1 runs at IB1 =
IB*(16 + ccode)/16, so its Rx1 and the loop's excess gain follow a current
ratio. A limiter on the loop-closing copy of CCCII4 clamps that copy at
about +-0.7*IB about its own mean, which sets the amplitude while every CCCII
stays linear; a slow servo carries the loop's DC current past the clamps.

IB comes from the 5-bit DAC current idac = iref*(20 + fcode)/32 as
IB = idac*(0.4 + 0.3*g(T)), where g(T), the gain of a mirror from an LVT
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

ccode is 3, chosen once at typical (doc/condition_code.rst).

Characteristics
---------------

The specification's figures over the corners are in the README's table of
results (run S2). The block figures below are from the same run, schematic,
at the corners named.

======================================  ========  ========  ========
block figure                            tt        ss_cold   ff_hot
======================================  ========  ========  ========
vcm (V)                                 1.082     1.001     1.168
CCCII input window, low edge (V)        0.746     0.832     0.718
CCCII input window, high edge (V)       1.280     1.116     1.448
CCCII X - Y offset at vcm (mV)          1.3       4.3       -2.7
Z+ / Z- to X current gain               0.999     0.991     1.001
                                        0.998     0.988     1.003
excess loop gain eps at code 12         0.139     0.071     0.197
loop zero-phase frequency (MHz)         2.15      2.09      2.22
comparator offset (nA)                  2.4       1.3       5.3
======================================  ========  ========  ========

At tt the vcm_a and vcm_b buffers show 32 ohm and 19 ohm at 2 MHz (170 ohm
and 106 ohm at 10 MHz), and sit within 4 uV of vcm; the vcm block draws
58 uA. The comparator's delay from I's crossing to comp is 22.8 ns, its
hysteresis 168 nA and its supply current 21.6 uA (comp_start and
comp_offset at tt). IB is 6.85 uA at code 12 and tt in a plain ngspice run
of the DAC and bias blocks alone.


Plots
-----

.. image:: plots/waveforms_tt.png

.. image:: plots/startup_tt.png

.. image:: plots/loop_gain_tt.png

The plots are made by tools/plots.tcl from the signoff run folders.
