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
        | trim_dac|--------->| bias: IB (+0.2 %/K), IB1c = IB*(28+c)/32,
        +----+----+          | ilim, cascode biases                 |
             | iset = iref/32+--+-----+------+------+------+--------+
             |                  |ib1c |ib2   |ib3   |ib4   |ibvcm, ibcomp
             |   agc -----+     |     |      |      |
             |   en  ---+ |     |     |      |      |
        +----v----------v-v-----v--+  |      |      |
        | agc: mode latch, detector|  |      |      |
        | on I copies, loop filter,|<-+------+------+--- dp, dm (I copies)
        | IB1 = ib1c (agc low) or  |  |      |      |
        | 0.65..1.68*IB (agc high) |  |      |      |
        +------------+-------------+  |      |      |
                     |ib1             |      |      |
   +---------------------------------------------------------------+
   |  all-pass: CCCII1 (X = loop in) -> v1 -> CCCII2, CCCII3 + C1    |--> iout_q
   |            k*(1 - sC1Rx)/(1 + sC1Rx), Z- copies into node 4    |
   |  integrator: node 4 on C2, CCCII4 -> I copy at 0.8            |--> iout_i
   |  soft limiter with DC servo closes the loop into CCCII1's X   |
   +----------------------------------------+-----------------------+
      vcm, vcm_a, vcm_b (window replica,    | Z+/Z- pair of I
      class-AB buffers), vcm_c to agc       v
                                       comparator ----------------> comp
```
The macro's blocks are hand-written SPICE subcircuits in spice/, one block
a file. The design, its budgets and the review of the plan are in doc/.

## Results

Only a last line of SIGNOFF PASS from `signoff run signoff/qosc.toml` is a
sign-off. The rows that are not met are listed in signoff/pending, each with
three recorded attempts and its best figure, together with trim_sar's cell
count against the plan's budget. doc/datasheet.rst holds every row with its
limit, figures, run and source.

The figures come from the runs below. In the whole macro the all-pass core
(CCCII1 to CCCII3 and C1) is its extracted layout (capacitance only) and
every other block is a schematic with junction areas and estimated wire
loads; signoff labels the rows "on the schematic" in both cases.

| run | command | commit | folder |
|---|---|---|---|
| C14 | `.ci/run` in a fresh clone as C13 (89.1 min wall; 6 passed, 0 failed, SIGNOFF OPEN with only pending rows failing; every figure as in C13) | 7de560b | /tmp/ci7/build/signoff/qosc |
| C13 | `.ci/run` in a fresh clone with an empty environment but the tools' paths and HOME (81.1 min wall; 6 passed, 0 failed, SIGNOFF OPEN with only pending rows failing); vcm_c and the vcm buffers' capacitors of issue 21, vcm_loop in the macro | 44b71c5 | /tmp/ci6/build/signoff/qosc |
| N3, O3 | `signoff sim signoff/qosc.toml noise` and `... off_current`, `--corner tt,ss_cold,ff_hot --samples 0` | 44b71c5 | build/signoff/n3, build/signoff/o3 |
| V1 | `signoff sim` of vcm_loop and vcm_start at the corners, the crossings of tools/crossings.toml and the mismatch samples of doc/vcm.rst | 44b71c5 | build/dev/x_*, build/dev/m2_* |
| C12 | `.ci/run` in a fresh clone with an empty HOME (59.1 min wall; 6 passed, 0 failed, SIGNOFF OPEN with only pending rows failing; every figure as in C10 and C11) | 0df7421 | /tmp/ci5/build/signoff/qosc |
| C11 | `.ci/run` in a fresh clone with an empty HOME (52.9 min wall; 6 passed, 0 failed, SIGNOFF OPEN with only pending rows failing; every figure as in C10) | 4ce96d4 | /tmp/ci4/build/signoff/qosc |
| C10 | `.ci/run` in a fresh clone with an empty HOME (79.1 min wall; 6 passed, 0 failed, SIGNOFF OPEN with only pending rows failing; the amplitude-regulation mode's figures are C8's) | b23c3e0 | /tmp/ci3/build/signoff/qosc |
| C8 | `.ci/run` in a fresh clone with an empty HOME, the fourth cut of the amplitude loop (64 min wall, 451 CPU min; SIGNOFF FAIL on two condition-code rows whose tt sample 7 could not be trimmed, mended in 306a955, doc/agc.rst) | 299feda | /tmp/ci/build/signoff/qosc |
| S6 | `signoff run signoff/qosc.toml` with the amplitude-regulation mode (73.6 min wall, 531 CPU min; SIGNOFF FAIL on two items mended after it, doc/datasheet.rst) | eabd6ac | build/signoff/qosc |
| N2, O2 | `signoff sim signoff/qosc.toml noise` and `... off_current`, `--corner tt,ss_cold,ff_hot --samples 0` | eabd6ac | build/signoff/n2, build/signoff/o2 |
| S5 | `signoff run signoff/qosc.toml` before the mode (30.4 min wall on a partly shared machine; SIGNOFF OPEN, only the pending rows failing) | 30ab783 | build/signoff/qosc |
| N1, O1 | `signoff sim signoff/qosc.toml noise` and `... off_current`, `--corner tt,ss_cold,ff_hot --samples 0` (benches with no row, which signoff run leaves out) | 30ab783 | build/signoff/n1, build/signoff/o1 |
| S4 | `signoff run signoff/qosc.toml`, the run before S5 (27.7 min wall, 203 CPU min) | 77b8f37 | build/signoff/qosc |
| L3 | `signoff run signoff/allpass.toml`, the core alone, extracted | e7bade1 | build/signoff/allpass |
| C5 | `make ccode` | 85721e5 | build/signoff/ccode.sim.ccode_sweep |
| R13W | wave and loop_ac at ff_hot on a copy at ccode 0 (doc/condition_code.rst) | 85721e5 | build/signoff/qosc.sim.wave+loop_ac |
| P1 | `make pushing` on the first cut | 0ce1c3b | build/pushing |
| P2 | `make pushing` on this design | 02d442e | build/pushing |
| LIN1, Y1, Y2, D1 | the linearity, yield and drift records on the model (doc/records.rst) | 54e33be to 30ab783 | build/linearity, build/yield, build/signoff/drift |

Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, R and C high) and
ff_hot (ff, 1.98 V, 105 C, R and C low); trimmed figures are after a trim at
27 C at each corner's process and supply. ccode = 5. All figures of this
table are from run S5, before the amplitude-regulation mode, but the en-low
current (run O1). Run S6, with the mode added and the I output a copy at
0.8 of the X current, meets every row of this table that S5 met, with I
now 4.01 uA at tt; its figures are in doc/datasheet.rst. The last column
gives the source, where "macro, extracted core" is the whole macro with the
all-pass core extracted; "own" marks a limit of the design review rather
than of the specification.

| figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| frequency at code 12, untrimmed, from comp (MHz) | 1.8 to 2.2 at tt, 1.55 to 2.9 | 2.017 | 1.909 | 2.038 | macro, extracted core |
| trimmed frequency error at 1.62 / 1.8 / 1.98 V (%) | +-3 | 0.79 / 0.86 / -0.45 | 0.23 / 0.54 / 0.36 | 0.30 / 0.15 / -0.26 | macro, extracted core |
| code chosen by the search at 1.62 / 1.8 / 1.98 V | | 13 / 12 / 11 | 15 / 14 / 13 | 11 / 10 / 9 | search on the model fitted to the macro |
| model against transistors at the corner's own supply and temperature (%) | +-3 | -0.31 | 0.07 | 0.70 | model against macro |
| drift at -40 / 105 C, code held (%) | +-25 | 4.8 / -3.3 | 3.0 / -1.6 | 6.5 / -6.5 | macro, extracted core |
| I/Q phase error (deg) | +-3 | 1.10 | 0.77 | 1.30 | macro, extracted core |
| I/Q phase error, 20 mismatch samples, mean +- 3 sigma (deg) | +-3 | 0.65 to 1.65 | | | macro, extracted core |
| THD of I (%) | 5 | 2.95 | 2.73 | 2.81 | macro, extracted core |
| THD of I, 20 samples, mean + 3 sigma (%) | 5 (own) | 8.41, not met | | | macro, extracted core |
| THD of Q (%), zero-crossing error of Q (deg) | | 8.89, 7.71 | 9.05, 7.59 | 4.63, 4.62 | macro, extracted core |
| start-up to 90 % of the final amplitude (us) | 50 | 2.97 | 10.2 | 11.8 | macro, extracted core |
| supply current (uA) | 700 at tt | 394 | | | macro, extracted core |
| supply current with en low (nA), run O1 | | 19 | 0.8 | 3,288 | macro, extracted core |
| I and Q amplitudes (uA) | | 4.97, 3.96 | 4.80, 3.93 | 3.91, 3.00 | macro, extracted core |
| excess loop gain eps, code 12 | 0.04 to 0.20 (own) | 0.171 | 0.149 | 0.130 | macro, extracted core |
| eps, 20 samples, mean - 3 sigma | 0.03 (own) | -0.086, not met | -0.192, not met | -0.070, not met | macro, extracted core |
| I amplitude at code 0 / code 31, 1.62 V, -40 and 105 C (uA) | 2 (own) | 2.53, 2.66 / 7.72, 9.12 | 2.53, 3.10 / 7.64, 8.65 | 2.53, 0.86 (not met) / 7.72, 9.04 | macro, extracted core |
| vcm buffer phase margin in the macro, worst of three loops (deg), run C13 | 45 | 51.4 | 52.5 | 50.0 | macro, extracted core |
| comparator valid after enable (us) | 5 | 0.44 | 0.46 | 0.45 | block schematic |
| comparator offset, 20 samples, 3 sigma (nA) | +-300 (own) | -197 to 229 | -222 to 254 | -171 to 204 | block schematic |
| tuning ratio by iref (stretch) | 2 | 3.16 | | | macro, extracted core |
| trim_sar after routing: violations, setup / hold slack (ns) | 0, 0 | 0, 4.38 / 0.105 (slow and fast corners, 5 % derate) | | | routed logic (OpenROAD) |
| trim_sar cells after routing, tap cells aside | 400 (plan) | 467, not met | | | routed logic (OpenROAD) |

With agc high (doc/agc.rst), run C13 (the fourth cut of the loop, with the
amplitude block's reference on vcm_c) gives, after a trim with agc high,
THD of I of 0.56 %, 0.44 % and 0.71 % at tt, ss_cold and ff_hot against
the specification's 1 %, THD of Q 0.65 % to 1.40 %, I/Q error 0.98 to 1.24
degrees, start-up 2.4 us to 3.3 us, I amplitude 1.50 uA to 1.70 uA,
trimmed error -1.26 % to -0.96 % at 27 C and 450 uA of supply current at
tt. The mode is not signed off: settling takes 26.3 us at tt and 34.2 us at
ff_hot against 30 (16.7 us and 33.4 us in C10), Q over I is 1.071 at
ss_cold against 1.05, the setpoint step overshoots (293 % to 348 %, mostly
the step's own kick), 1 of 20 mismatch samples at tt does not complete
(the 19 that do give THD of I 0.09 % to 1.13 %, mean + 3 sigma 1.40 %),
and two of five mismatch samples at ss_cold do not oscillate in the mode
bench's trim with agc low. Codes 0 and 31 run with agc high at 1.62 V,
-40 C and 105 C at every corner (1.34 uA to 4.80 uA of I), and agc falling
while running keeps at least 0.55 of the final swing. All of it is whole
macro with the extracted core.

The supply current of the table is at tt alone, as the specification sets
it; ss_cold and ff_hot draw 377 uA and 403 uA (run S5, wave bench). The drawn core
measures 198.1 um by 148.2 um (29,372 um2) with 2,583 fF of wiring
capacitance (run L3, doc/layout.rst). With the code held after a trim at
1.8 V, the frequency moves 5.0 % at tt, 7.3 % at ss_cold and 5.0 % at
ff_hot between 1.62 V and 1.98 V (run P2, whole macro with the extracted core, `make pushing` at 02d442e,
build/pushing); doc/failures.rst gives the cause.

The five planted faults are [[fault]] entries, each a patch in tests/faults
that signoff applies to a copy:

| fault | slip | row that must fail | result |
|---|---|---|---|
| limiter_zplus | the limiter fed from the wrong Z sense (signoff/qosc.toml) | loop_sense | -136.7 deg at tt against 60 to 120 (run S5) |
| dac_bit2_double | DAC bit 2 drawn with twice its weight (signoff/qosc.toml) | function_typical | 2.243 MHz at tt against 1.8 to 2.2 (`signoff sim signoff/qosc.toml osc` on a patched clone of 30ab783); in S5 it ran against model_agreement and gave 13.1 % at ss_cold |
| logic_dead_window | the dead-window test left out of trim_sar (signoff/qosc.toml) | logic_bench | 6 failures (run S5) |
| agc_no_zero | the amplitude loop's proportional path, which gives its filter the zero, tied off (signoff/qosc.toml) | agc_regulated_amp | 0.10 uA at tt, 0.41 uA at ss_cold and 4.00 uA at ff_hot against 0.7 to 3.2 (agc_step on a patched copy of the fourth cut of the loop); caught in run C7 at 0c773a2 on the first cut |
| core_mirror_drain | a mirror cascode drain drawn to the wrong net in the core (signoff/allpass.toml) | lvs | caught (run L3, doc/layout.rst) |

## Use

Two commands cover normal work:

| command | what it does |
|---|---|
| `make typical` | at tt, 1.8 V and no mismatch, in each mode (agc low, then agc high): one trim (characterisation, search in Icarus, transistors at the chosen code) and one enable step at the code, printing a line as each simulation starts and ends, then the trimmed error, model error, phase, THD, start-up, amplitudes and supply current of each mode |
| `make test` | the project's tests: the measurement code, the flow-report parser, the record tools, and the trim search with its cases |
| `make layout` | draws the all-pass core in Magic into build/layout (part of `make`, needed before any signoff run) |
| `make flow` | trim_sar through the PDK's stock OpenROAD flow for sky130hd at the slow and fast corners into build/flow (doc/trim.rst) |

`make signoff` runs the whole sign-off of the macro, `signoff run
signoff/allpass.toml` that of the drawn core, `.ci/run` runs what CI runs (and prints signoff/pending), and
`make ccode` repeats the condition-code sweep of doc/condition_code.rst.
Two more runs stay outside CI. `make pushing` trims at 1.8 V at each
corner's process and temperature and prints the frequency at 1.62 V and
1.98 V with the code held (build/pushing). `make crossings` runs each
block's shortest bench at the supply, temperature and process crossings,
two runs at a time, and writes one table to build/crossings/table.txt;
`make crossings CROSSINGS="ss_1v62_hot sf_1v62_cold"` runs some of them.
The bias currents and Rx behind the pushing figures come from
`signoff sim tools/pushing.toml supply_op --corner ss_cold --at vdd=1.62,1.98`.
Three record runs on the model stay outside CI too (doc/records.rst):
`make linearity` runs the transistors at every code at tt beside the
model's f(code) (build/linearity), `make yield` runs the search on 1,000
model parts spread as the corner and mismatch runs of the characterisation
(build/yield), and `make plots` redraws doc/plots from the run folders.

The project needs `signoff`, the sign-off tool that judges every figure
against the locked limits in signoff/qosc.limits.toml; only its last line
SIGNOFF PASS is signed off. It also uses ngspice 45, Icarus Verilog 13,
Yosys with read_slang, Tcl 8.6 with tcltest, the sky130A PDK under
$PDK_ROOT, and gnuplot for the plots in doc/plots (`make plots`).

## Run times

Measured on this machine (8 cores):

| what | time | budget |
|---|---|---|
| trim bench run (characterisation of 55 us, Icarus search, 32 us check at the code), run S4 | 130 s to 176 s wall while sharing the machine with the whole sign-off | 5 min |
| wave bench run with the 100 us enable step of run S4 | 270 s to 340 s wall, shared likewise; the step is now 70 us | 5 min |
| whole sign-off run S4 | 27.7 min wall, 203 CPU min | 30 min on 8 cores |
| .ci/run in a fresh clone with an empty HOME at 0c773a2 (run C7, `git clone` of main into /tmp/ci, `HOME=$(mktemp -d) CI=true bash .ci/run`) | 69.3 min wall (4,157 s): build, tests and signoff/allpass.toml about 1 min, the spec check of signoff/qosc.toml 64.7 min, its four faults 3.6 min; 6 passed, 0 failed, SIGNOFF OPEN with only pending rows failing. Over the 45 min that the mode's work aims at | 45 min on 8 cores |
| CPU minutes by bench in C7 (the summed span of each run's files, one thread a run) | wave 160.5 (23 runs), wave_agc 103.3 (23), trim 63.2 (12), tempco 45.5 (6), agc_mode 35.4 (8), loop_ac 20.0 (64), code_ends 17.1 (6), code_ends_agc 16.2 (6), cccii_dc 7.6 (63), agc_step 7.2 (3), osc 5.6, flow 5.5, tuning 2.4, cccii_gain 1.9, comp_offset 1.8, vcm_loop 1.4, comp_start 0.6, logic 0.3; 496 in all. Each characterisation deck takes about 200 s under full load since its comparator-delay window of 1 ns steps | |
| `make typical` at a9f0f1f | 8 simulations in one run (a characterisation, the opened loop, the check at the code and the enable step, in each mode), about 19 min wall on one core; agc low: code 12, -0.05 %, THD of I 3.10 %; agc high: code 11, -1.49 %, THD of I 0.84 % | |
| .ci/run in a fresh clone at 299feda (run C8, `git clone` of main into /tmp/ci, `HOME=$(mktemp -d) CI=true bash .ci/run`) | 64 min wall: the spec check 59.1 min, its four faults 3.0 min; 5 passed, 1 failed (SIGNOFF FAIL on iq_phase_mismatch and startup_mismatch, see C8 above). CPU minutes by bench: wave 135.8, wave_agc 104.0, trim 53.5, tempco 40.1, agc_mode 33.4, loop_ac 20.0, code_ends 18.2, code_ends_agc 14.7, agc_step 7.7, cccii_dc 6.8, the rest under 5 each; 451 in all. Over the 45 min that the mode's work aims at | 45 min on 8 cores |
| .ci/run in a fresh clone at 7de560b (run C14, `git clone` of main into /tmp/ci7, the same environment as C13 with HOME=/tmp/home7), the last before this record; the commit after it changes only README.md | 89.1 min wall (5,344 s): the spec check 81.2 min, its four faults 7.2 min; 6 passed, 0 failed, SIGNOFF OPEN with only pending rows failing, every figure as in C13 (values.csv identical). Slot minutes by bench: wave_agc 165.3, wave 164.3, trim 73.4, agc_mode 66.1, code_ends_agc 34.8, tempco 31.7, code_ends 29.7, loop_ac 23.9, agc_step 12.7, cccii_dc 11.5, osc 7.5, flow 6.4, vcm_loop 4.5, the rest under 4 each; 642 in all. Over the 45 min that the mode's work aims at | 45 min on 8 cores |
| .ci/run in a fresh clone at 44b71c5 (run C13, `git clone` of main into /tmp/ci6, `env -i PATH=... PDK_ROOT=... PDK=... FLOW_HOME=... PYTHON_EXE=... HOME=/tmp/home6 RUSTUP_HOME=/root/.rustup bash -c .ci/run`) | 81.1 min wall (4,863 s): the spec check 74.7 min, its four faults 5.8 min; 6 passed, 0 failed. Slot minutes by bench: wave 160.8, wave_agc 148.0, trim 72.1, agc_mode 58.2, tempco 31.7, code_ends_agc 27.9, code_ends 26.4, loop_ac 18.9, agc_step 12.3, osc 8.1, cccii_dc 7.8, flow 5.2, vcm_loop 4.3 (three runs of the macro deck, against 1.4 for the block deck in C7), the rest under 4 each; 590 in all. Every macro deck changed with the vcm block, so no deck repeats C12's; agc_step at tt took 236 s against 172 s in C12. Over the 45 min that the mode's work aims at | 45 min on 8 cores |
| .ci/run in a fresh clone at 0df7421 (run C12, `git clone` of main into /tmp/ci5, `HOME=$(mktemp -d) CI=true bash .ci/run`) | 59.1 min wall: the spec check 54.5 min, its four faults 3.9 min; 6 passed, 0 failed, every figure as in C11. Slot minutes by bench: wave 110.2, wave_agc 106.1, trim 50.0, agc_mode 45.1, code_ends_agc 22.1, tempco 20.4, code_ends 20.0, loop_ac 16.3, agc_step 8.4, cccii_dc 7.1, osc 5.9, flow 5.2, the rest under 4 each; 426 in all, of which 8.8 waiting for a shared deck (48 decks copied). agc_step at tt took 172 s against 156 s in C11 and 135 s in C8. Over the 45 min that the mode's work aims at | 45 min on 8 cores |
| .ci/run in a fresh clone at 4ce96d4 (run C11, `git clone` of main into /tmp/ci4, `HOME=$(mktemp -d) CI=true bash .ci/run`) | 52.9 min wall: the spec check 48.5 min, its four faults 3.7 min; 6 passed, 0 failed, every figure as in C10 (the commits after b23c3e0 change no deck). Slot minutes by bench: wave 107.4, wave_agc 85.9, trim 48.8, agc_mode 38.4, tempco 20.4, code_ends 17.8, code_ends_agc 16.6, loop_ac 12.7, agc_step 7.9, cccii_dc 7.1, osc 5.1, the rest under 5 each; 381 in all, of which 9.0 waiting for a shared deck (48 decks copied). Unchanged decks still took 1.16 to 1.26 times as long as in C8 (agc_mode at tt 280 s, agc_step at tt 156 s), so about 310 slot minutes at C8's speed. Over the 45 min that the mode's work aims at | 45 min on 8 cores |
| .ci/run in a fresh clone at b23c3e0 (run C10, `git clone` of main into /tmp/ci3, `HOME=$(mktemp -d) CI=true bash .ci/run`) | 79.1 min wall: the spec check 73.9 min, its four faults 4.3 min, the rest 0.9 min; 6 passed, 0 failed. Slot minutes by bench (the span of each run's files, one ngspice a run, waits included): wave 178.7, wave_agc 128.4, trim 82.2, agc_mode 51.2, tempco 34.5, code_ends 22.8, code_ends_agc 22.3, loop_ac 15.7, agc_step 10.8, cccii_dc 8.5, osc 8.0, the rest under 6 each; 579 in all, of which 14.8 were runs waiting for a deck that another run was simulating (48 decks were copied, not simulated). The machine ran slower than in C8: decks that did not change took 1.45 to 1.5 times as long (agc_mode at tt 330 s against 222 s, agc_step at tt 196 s against 135 s), so C10's 579 slot minutes stand for about 395 at C8's speed, against C8's 451. Over the 45 min that the mode's work aims at | 45 min on 8 cores |
| whole sign-off run S6 | 73.6 min wall, 531 CPU min (spec 69.8 min, faults 3.8 min), sharing the machine with runs N2 and O2 | |
| whole sign-off run S5 | 30.4 min wall (spec 25.5 min, faults 4.9 min with the DAC fault on model_agreement), sharing the machine with runs Y2, N1 and O1 | 30 min on 8 cores |
| .ci/run in a fresh clone with an empty HOME at commit 19d5cb2 | 27.8 min wall (1,670 s), of which 26.1 min in the spec check of signoff/qosc.toml and 56 s in its faults; 5 passed, 0 failed | 30 min on 8 cores |
| .ci/run in a fresh clone with an empty HOME at ed26c6c and 9b86802 | 28.0 min (1,682 s) and 30.2 min (1,812 s), spec check 25.9 and 28.0 min; 6 passed, 0 failed in both. The budget is met or missed by seconds from run to run | 30 min on 8 cores |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| iref | current in | 10 uA reference, sunk by the DAC |
| en | digital in | 1 runs the oscillator, 0 turns every bias off |
| agc | digital in | 1 hands the amplitude to the regulation loop until en falls; an enable with agc low takes ccode (doc/agc.rst) |
| fcode[4:0] | digital in | frequency code, from trim_sar |
| ccode[2:0] | digital in | condition code, static, chosen once at typical (doc/condition_code.rst); unused once agc has risen |
| iout_i, iout_q | current out | I and Q currents into a load near 0.9 V |
| comp | digital out | squared I phase |

## Documents

| file | contents |
|---|---|
| doc/datasheet.rst | the macro's reference: block diagram, pins, operating conditions, every row of the sign-off with its run and source, trim procedure and timing, the model per corner, Q, en-low current, supply pushing, the noise estimate, plots |
| doc/design_review.rst | the review's failing cases, fixes and covering rows |
| doc/failures.rst | design failures met, with cause and fix |
| doc/condition_code.rst | the choice of ccode |
| doc/agc.rst | the amplitude-regulation mode: latch, detector, loop filter, output balance |
| doc/trim.rst | trim_sar, its timing, its synthesis and routing, the model and the tests |
| doc/records.rst | the linearity, yield and drift records on the model, with their runs |
| doc/crossings.rst | block benches at the crossings of the corners |
| doc/vcm.rst, doc/comparator.rst | block notes |
| doc/layout.rst | the drawn all-pass core: floorplan, matching, extracted figures |
