# qosc: trimmed 2 MHz quadrature sine source on SKY130

qosc is a hard macro for SKY130 that produces I and Q sine currents at
2.00 MHz from 1.62 V to 1.98 V and -40 C to 105 C. A resistorless
current-mode loop of four translinear class-AB CCCIIs and two 10 pF MIM
capacitors oscillates at f0 = 1/(2 pi C Rx), where each CCCII's intrinsic
resistance Rx follows its bias current. A 5-bit current DAC sets that bias
(the frequency trim), a 3-bit condition code sets the loop's excess gain, a
limiter sets the amplitude, and a comparator squares the I phase for a
successive-approximation trim in logic, which runs against a real-number
model fitted from the transistors at the same corner.

```
            iref                       fcode[4:0]           ccode[2:0]
             |                            |                    |
        +----v----+   idac   +------------v--------------------v---+
        | trim_dac|--------->| bias: IB (+0.2 %/K), IB1 = IB*(16+c)/16,
        +---------+          | ilim, cascode biases                 |
                             +--+-----+------+------+------+--------+
                                |ib1  |ib2   |ib3   |ib4   |ibvcm, ibcomp
   +---------------------------------------------------------------+
   |  all-pass: CCCII1 (X = loop in) -> v1 -> CCCII2, CCCII3 + C1    |--> iout_q
   |            k*(1 - sC1Rx)/(1 + sC1Rx), Z- copies into node 4    |
   |  integrator: node 4 on C2, CCCII4 -> I copies                   |--> iout_i
   |  limiter with DC servo closes the loop back into CCCII1's X     |
   +----------------------------------------+-----------------------+
      vcm, vcm_a, vcm_b (window replica,    | Z+/Z- pair of I
      class-AB buffers)                     v
                                       comparator ----------------> comp
```

The macro's blocks are hand-written SPICE subcircuits in spice/, one block
a file. The design, its budgets and the review of the plan are in doc/.

## Results

Only a last line of SIGNOFF PASS from `signoff run signoff/qosc.toml` is a
sign-off. The figures below come from the runs named beside them and are
schematic figures (transistors with estimated junction and wire loads), not
extracted ones; the model figure is the real-number model's. The rows that
are not met, and the parts not built yet, are listed in signoff/pending.

RESULTS_TABLE

## Use

Two commands cover normal work:

| command | what it does |
|---|---|
| `make typical` | trims the macro at typical (characterisation, search in Icarus, transistors at the chosen code) and prints its figures, then runs the enable-step transient and prints phase, THD, start-up and supply current |
| `make test` | the project's tests: the measurement code and the trim search |

`make signoff` runs the whole sign-off, `.ci/run` runs what CI runs, and
`make ccode` repeats the condition-code sweep of doc/condition_code.rst.

The project needs `signoff`, the sign-off tool that judges every figure
against the locked limits in signoff/qosc.limits.toml; only its last line
SIGNOFF PASS is signed off. It also uses ngspice 45, Icarus Verilog 13,
Yosys with read_slang, Tcl 8.6 with tcltest, the sky130A PDK under
$PDK_ROOT, and gnuplot for the plots in doc/plots (`make plots`).

CPU_TIMES

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| iref | current in | 10 uA reference, sunk by the DAC |
| en | digital in | 1 runs the oscillator, 0 turns every bias off |
| fcode[4:0] | digital in | frequency code, from trim_sar |
| ccode[2:0] | digital in | condition code, static; 1 is the chosen value |
| iout_i, iout_q | current out | I and Q currents into a load near 0.9 V |
| comp | digital out | squared I phase |

## Documents

| file | contents |
|---|---|
| doc/datasheet.rst | characteristics, trim procedure and plots |
| doc/design_review.rst | the review's failing cases, fixes and covering rows |
| doc/failures.rst | design failures met in the first cut, with cause and fix |
| doc/condition_code.rst | the choice of ccode |
| doc/trim.rst | trim_sar, its timing and the model |
| doc/vcm.rst, doc/comparator.rst | block notes |
