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

All figures are from run S2: `signoff run signoff/qosc.toml` at commit
def95b0 on 2026-12-24 (folder build/signoff/qosc), schematic, with ccode = 3.
Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, R and C high) and
ff_hot (ff, 1.98 V, 105 C, R and C low); trimmed figures are after a trim at
27 C at each corner's process and supply.

| figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| frequency at code 12, untrimmed, from comp (MHz) | 1.8 to 2.2 at tt, 1.55 to 2.9 | 2.090 | 2.049 | 2.076 | schematic |
| trimmed frequency error at 1.62 / 1.8 / 1.98 V (%) | +-3 | 1.80 / 0.95 / 0.38 | 0.26 / 0.96 / 1.01 | 1.54 / 1.19 / -0.04 | schematic |
| code chosen by the search (1.8 V) | | 11 | 11 | 11 | schematic |
| model against transistors at that code (%) | +-3 | 0.14 | -0.06 | 0.18 | model |
| drift at -40 / 105 C, code held (%) | +-25 | 7.6 / -6.2 | 6.9 / -5.5 | 8.7 / -6.9 | schematic |
| I/Q phase error (deg) | +-3 | 2.12 | 1.88 | 2.34 | schematic |
| I/Q phase error, 20 mismatch samples, mean +- 3 sigma (deg) | +-3 | 1.93 to 2.34 | | | schematic |
| THD of I (%) | 5 | 3.60 | 2.63 | 4.71 | schematic |
| start-up to 90 % of the final amplitude (us) | 50 | 12.9 | 18.1 | 19.7 | schematic |
| supply current (uA) | 700 at tt | 516 | 504 | 526 | schematic |
| I and Q amplitudes (uA) | | 5.80, 4.46 | 5.15, 4.13 | 6.31, 4.65 | schematic |
| excess loop gain eps, code 12 | 0.04 to 0.20 (own) | 0.139 | 0.071 | 0.197 | schematic |
| vcm buffer phase margin, worst of three loops (deg) | 45 | 54.8 | 54.2 | 53.3 | schematic |
| comparator valid after enable (us) | 5 | 0.44 | 0.46 | 0.45 | schematic |
| comparator offset, nominal / 20 samples 3 sigma (nA) | +-300 (own) | 2.4 / -197 to 229 | 1.3 | 5.3 | schematic |
| tuning ratio by iref, 5 uA to 18 uA (stretch) | 2 | 2.77 | | | schematic |

The tuning figure is from run S3: `signoff sim signoff/qosc.toml tuning
--corner tt` at the same commit (build/tun). The logic and flow rows of the
specification are not built yet and stand in signoff/pending, so S2 ended
in SIGNOFF FAIL on those rows alone; every measured row was met.

## Use

Two commands cover normal work:

| command | what it does |
|---|---|
| `make typical` | trims the macro at typical (characterisation, search in Icarus, transistors at the chosen code) and prints its figures, then runs the enable-step transient and prints phase, THD, start-up and supply current |
| `make test` | the project's tests: the measurement code and the trim search |
| `make layout` | draws the all-pass core in Magic into build/layout (part of `make`, needed before any signoff run) |

`make signoff` runs the whole sign-off of the macro, `signoff run
signoff/allpass.toml` that of the drawn core, `.ci/run` runs what CI runs, and
`make ccode` repeats the condition-code sweep of doc/condition_code.rst.
Two more runs stay outside CI. `make pushing` trims at 1.8 V at each
corner's process and temperature and prints the frequency at 1.62 V and
1.98 V with the code held (build/pushing). `make crossings` runs each
block's shortest bench at the supply, temperature and process crossings,
two runs at a time, and writes one table to build/crossings/table.txt;
`make crossings CROSSINGS="ss_1v62_hot sf_1v62_cold"` runs some of them.
The bias currents and Rx behind the pushing figures come from
`signoff sim tools/pushing.toml supply_op --corner ss_cold --at vdd=1.62,1.98`.

The project needs `signoff`, the sign-off tool that judges every figure
against the locked limits in signoff/qosc.limits.toml; only its last line
SIGNOFF PASS is signed off. It also uses ngspice 45, Icarus Verilog 13,
Yosys with read_slang, Tcl 8.6 with tcltest, the sky130A PDK under
$PDK_ROOT, and gnuplot for the plots in doc/plots (`make plots`).

## Run times

Measured on this machine (8 cores) at commit def95b0:

| what | time | budget |
|---|---|---|
| one whole-macro transient (benches/osc.sp at tt, 36 us, one thread) | 24 CPU s after 8.5 s of netlist set-up, 0.67 CPU s per simulated us | 1 s per us |
| longest bench run (wave at ss_cold: characterisation, Icarus search, 100 us enable step) | 174 s wall while sharing the machine with the whole sign-off | 5 min |
| whole sign-off run (S2) | 15.5 min wall, 102 CPU min | 30 min on 8 cores |


## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| iref | current in | 10 uA reference, sunk by the DAC |
| en | digital in | 1 runs the oscillator, 0 turns every bias off |
| fcode[4:0] | digital in | frequency code, from trim_sar |
| ccode[2:0] | digital in | condition code, static, chosen once at typical (doc/condition_code.rst) |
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
| doc/layout.rst | the drawn all-pass core: floorplan, matching, extracted figures |
