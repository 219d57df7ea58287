# Readout channel for gamma spectrometry, IHP SG13G2

This IP is one charge-sensitive readout channel for a 30 pF silicon strip. It is built for an industrial
gamma-spectrometry chip in IHP SG13G2, with sg13_hv MOS on the analog side, from 3.0 to 3.6 V and -40 to 85 C.
A dual-cascode charge amplifier integrates the strip's charge on a 300 fF MIM capacitor and is reset
continuously by a MOS device. Ten copies of that device and a 3 pF MIM capacitor cancel the reset pole and
feed a CR-RC2 shaper (2 us peaking, 20 mV/fC). A leading-edge discriminator with a 4-bit threshold trim
fires at 1 fC, and a two-phase peak detector holds the amplitude on 2 pF. A beta multiplier and a bandgap
current on npn13G2 diodes bias the channel. 1.2 V logic runs the trim search and the peak detector's phases.

The input pMOS takes its source from its own supply pin, vdd_in, which carries no switched current, and the
strip's capacitance and the test pulser return to that supply on the board side of its pad. Ctest turns
each mV between the pulser's return and vdd_in into 0.2 fC at the input. A 4-bit gain code moves pieces of
the shaper's stage 2 C1 and C2 against each other, and the benches calibrate it on a known charge at the
input.

The dual cascode follows "Front-End ASIC for a Silicon Compton Telescope", Section II: a second cascode MD
carries the full input current at about a third of the input width, so that the input pMOS's drain
capacitance and output resistance no longer cut the gain, and Miller charge no longer spoils the pole-zero
cancellation.

```
 strip 30 pF, 1 nA        vref_in                            vbl 0.35 V
   |                         |                                  |
 in o--+--[ csa ]-- out --[ Cpz 3 pF | Mpz x10 ]--> [ shaper stage 1 ] --> v1 --> [ shaper stage 2 ] --> vsh
       |  Cf 300 fF, Mf                                                                          |
 test o--||-- 200 fF                                                        +----------------------+------+
                                                                            |                             |
            vthr = vbl + Rth (Ishift + I1fC or Ihalf + Itrim) --> [ discriminator ]     [ peak detector, 2 pF ] --> aout
                                                [ trim_dac ] ^          | disc                ^ | peak
                                                             |          v                     | v
 vddd o----------------------------------- level_up / level_down <--> [ logic: trim search, event sequencer ]
```

## Pins

| Pin | Direction | Level | Meaning |
|---|---|---|---|
| in | input | vdd_in less 0.54 to 0.95 V | strip input; the strip's capacitance returns to vdd_in on the board |
| test | input | 0 to vdd | test pulse through 200 fF; a falling step of 5 mV injects about 1 fC; the pulser returns to vdd_in on the board, as the strip does |
| aout | output | 0.35 to 2.3 V | held amplitude while read is high |
| trim3 to trim0, trim_mode | input | vddd | threshold code and search mode, from the logic |
| gain3 to gain0 | input | vddd | static gain code through level shifters, gain3 the most significant; a higher code lowers the gain |
| write, read, reset | input | vddd | peak detector phases, from the logic |
| disc, peak | output | vddd | discriminator and peak-found flags, to the logic |
| vdd_in | supply | 3.0 to 3.6 V | input device and its replica only, its own pad |
| vdd | supply | 3.0 to 3.6 V | every other analog block |
| vddd | supply | 1.08 to 1.32 V | logic and level shifters |
| vss | ground | 0 V | common return |

The logic (rtl/channel_logic.sv) decides each trim bit by the majority of MAJORITY_SAMPLES rising trips,
4 us apart (31 in the product, about 2.5 ms with the 2 ms settling wait of SETTLE_CYCLES), holds the
peak detector in reset while it waits for an event, and on trim_start drops trim_done and idles the
sequencer until the new search ends. The transistor benches run it with one sample and no settling wait,
because ngspice's devices are silent in a transient.

## Results

The figures below come from the clean-clone CI run of commit 55875d9 (`.ci/run`, which runs `signoff run
signoff/channel.toml`), with the charge amplifier extracted from its layout and every other block on its
schematic (estimated wire loads and junction areas). The corners are the locked ones: tt (3.3 V, 27 C),
ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C). Gain and ENC are per charge at the
input, from a current pulse of known area out of the input, after the gain calibration. Model rows come
from the model bench of the same run.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| Whole channel: trims, shapes, fires at 1 fC, holds the peak | pass | pass | pass | pass | pass | met |
| Trim code of the whole channel's search (printed) | | 8 | 11 | 11 | 5 | |
| ENC at 30 pF (estimate from .noise) | at most 380 e | 331.5 | 310.4 | 379.8 | 355.6 | met |
| ENC of the front end (project row) | at most 340 e | 296.3 | 278.2 | 337.9 | 319.5 | met |
| ENC of everything after it (project row) | at most 150 e | 148.6 | 137.6 | 173.4 | 156.1 | pending |
| Gain per input charge, calibrated | 18 to 22 mV/fC | 20.08 | 19.82 | 19.72 | 19.92 | met |
| Gain code chosen by the calibration (printed) | | 6 | 2 | 2 | 12 | |
| Gain per test charge (printed) | | 18.96 | 18.82 | 18.71 | 18.67 | |
| Peaking time, pulse bench (printed) | 2.0 us within 5 % at tt | 1.999 | 2.383 | 2.474 | 1.638 | met at tt |
| Integral nonlinearity of the held amplitude, 2 to 80 fC of test charge through Ctest (75 to 76 fC at the input) | at most 0.5 % | 0.032 | 0.094 | 0.023 | 0.175 | met |
| Linear range above baseline | at least 1.6 V | 1.973 | 1.965 | 1.952 | 1.765 | met |
| Undershoot after 80 fC, signed | at most 1 % | 0.447 | 0.870 | 0.861 | 0.222 | met |
| Charge amplifier loop phase margin, 30 pF | at least 55 deg | 85.9 | 85.5 | 86.1 | 86.5 | met |
| Threshold error after trim, 20 mismatch samples at tt | at most 0.12 fC | worst 0.075 of 20 (samples 10, 13 and 19), trim codes 1 to 12 | | | | met |
| Threshold error before trim (printed) | | worst 0.890 (sample 6) | | | | |
| Supply power, quiescent | at most 6 mW | 3.97 | | | | met |
| Phase margin of every other loop | at least 45 deg | 63.7 | 64.8 | 64.3 | 62.6 | met |
| Core current after a slow supply ramp, worst of -40 and 85 C | at least 1 uA | 2.408 | 2.180 | 2.180 | 2.684 | met |
| Bandgap start-up current after the ramp, worst of -40 and 85 C (project row, nA) | at most 10 nA | 0.0012 | 0.0005 | 0.0005 | 0.0032 | met |
| Charge from a disc toggle or a peak detector phase (project row) | at most 0.02 fC | 0.0085 | 0.0057 | 0.0051 | 0.0115 | met |
| 1 mV of 100 kHz on vdd, as input charge, at gain code 8 (project row) | at most 0.05 fC | 0.0126 | 0.0124 | 0.0185 | 0.0182 | met |
| 1 mV of 100 kHz on vdd_in, as input charge, at gain code 8 (project row) | at most 0.05 fC | 0.0203 | 0.0209 | 0.0227 | 0.0190 | met |
| vref_in swing during 80 fC (project row) | at most 1 mV | 0.360 | 0.285 | 0.299 | 0.447 | met |
| Held amplitude against the shaped peak (stretch) | at most 3 mV | 1.29 | 4.57 | 3.27 | 2.27 | met at tt and ff_hot |
| Logic bench failures and unknown outputs after reset | 0 | 0 and 0 | | | | met |
| Logic flow: route violations, worst setup and hold slack (slow and fast, 5 % derate) | 0, at least 0 ns, at least 0 ns | 0, 77.65, 0.127 | | | | met |
| Model against transistors on the shaped peak (model bench) | at most 2 % | 0.70 | 0.90 | 0.91 | 0.37 | met |
| Noise slope from the model (stretch) | at most 8 e/pF | 5.27 | 3.96 | 6.09 | 6.60 | met |
| Americium line FWHM from the model (stretch, keV) | | 2.97 | 2.77 | 3.37 | 3.18 | printed |

`signoff run signoff/csa.toml` on the drawn charge amplifier alone ended SIGNOFF PASS in the same run (DRC, LVS
and its loop phase margin after extraction). All four planted faults were caught: the compensation capacitor at
a hundredth of its area by the phase margin row, the missing Mpz copy by the undershoot row, stage 2's resistor
at twice its length by the nonlinearity row, and the trim search's majority one sample short by the logic bench.

The CI run of commit 55875d9 on a clean clone (`.ci/run` with an empty HOME) passed in 36.1 minutes on 8
cores, over the 30 aimed at: the channel's rows took 22.2 minutes and its four planted faults 12.8, one fault
after another, with 12,534 CPU-seconds for the whole channel configuration. The run prints each bench's time
from its run folders (tools/bench_time.py), the CPU time of the trim and model benches as recorded by them and
the span of each deck's run on its core. The channel configuration ended SIGNOFF OPEN, with the back end's
noise row in signoff/pending, the charge amplifier's ended SIGNOFF PASS, and the 25 tests passed. Commits
after it change documents and the wording of the pending list only.

Each bench's time in that run, summed over its corners and samples (CPU time for trim and model, the run's
span on its core for the decks):

| Bench | Runs | Seconds |
|---|---|---|
| trim (20 samples at tt) | 20 | 4987 |
| channel | 4 | 1493 |
| linearity | 4 | 1322 |
| model | 4 | 607 |
| pulse | 4 | 604 |
| ripple | 4 | 352 |
| stability | 4 | 262 |
| kick | 4 | 261 |
| loop | 4 | 137 |
| noise | 4 | 128 |
| power, startup, release | 17 | 43 |
| fault: stage 2 resistor, linearity | 4 | 1493 |
| fault: missing Mpz copy, pulse | 4 | 585 |
| fault: compensation, loop | 4 | 145 |
| charge amplifier configuration, loop | 4 | 94 |

Known limitations of this version:

- The back end (shaper, its bias and reference network, bias cell) takes 137.6 to 173.4 e against its 150 e
  budget, over it at ss_hot and ff_hot, and ENC at ss_hot is 379.8 e against 380 e.
- ngspice still stops a run now and then in the bandgap's npn13G2 diodes, where the core turns on within a
  microsecond, or fails to find an operating point. The whole-channel benches keep a 1e14 Ohm shunt on every
  node for that reason, and the power-up deck keeps gmin at 1e-11 S (the design failures).
- The held amplitude lies 3.3 to 4.6 mV below the shaped peak at the slow corners, against the 3 mV goal.
- The undershoot after 80 fC reaches 0.87 % at ss_cold. Most of it is the peak detector's read-end kick: when
  read ends, the amplifier's input gates, still at the held level, go back onto vsh.
- M1 runs at 430 to 650 uA over the corners (bandgap current over rppd, which moves 10 % with the resistor
  corner), against the plan's 600 uA within 10 %.
- The baseline at vsh moves by 61.7 mV for each nA of strip leakage at tt, and the threshold trim covers 0.66
  to 1.30 nA at tt and 0.59 to 1.18 nA at the slow corners (the leakage page).
- The co-simulated logic is not in the power figure (the level shifters' 1.2 V supply is).

## Getting started

On a fresh machine of this project's kind (the kit in `$PDK_ROOT/ihp-sg13g2`, ngspice, Icarus Verilog and
`signoff` on the path), one command runs the whole channel at typical, with its logic, and prints its
figures:

    make channel

and one runs the tests:

    make test

`make signoff` runs every configuration in `signoff/` at every corner. `.ci/run` does all of this from a
clean clone, installing the Python packages of `requirements.txt` and the Debian packages it needs.
It also needs KLayout (for the layout), and OpenROAD, Yosys and the OpenROAD flow scripts (for `make flow`,
the logic's flow in doc/flow.rst), which the machine image provides like ngspice and Icarus.
Four targets run outside CI and their results are recorded in doc/: `make undershoot-mismatch` runs the
pulse bench over 20 mismatch samples at ss_cold, `make leakage-sweep` the baseline against strip leakage
from 0 to 2 nA at every corner, `make power-up` the whole channel's start from 0 V with 1 nA and a trim
search after the settling wait at every corner, and `make crossings` each block's shortest bench at four
crossed corners (benches/crossings.toml).

## Sign-off

The project needs the `signoff` tool, which judges the benches' figures against the locked limits in
`signoff/channel.limits.toml` (included by `signoff/channel.toml`). Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
with its best figure and reason.

## Blocks and benches

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block (csa, shaper, discriminator, trim_dac, peak_detector, bias, level_up, level_down), and channel.spice, which joins them and holds the wire loads between blocks |
| layout/ | klayout.db script that draws the charge amplifier (`make layout` writes build/layout/csa.gds), and its picture |
| benches/ | plain ngspice decks, one a bench of a configuration in `signoff/`, the board they share (board.inc, gain_code.inc, shunt.inc), the trim bench and the measurement steps |
| tools/ | bench_time.py, which the CI run uses to print the time of each bench from its run folders |
| rtl/, tb/ | the trim search and event sequencer in SystemVerilog, its d_cosim wrapper, and its Icarus bench |
| flow/ | the logic's flow: its OpenROAD flow configuration, constraints and timing script (`make flow`) |
| model/ | the channel model and its bench (doc/model.rst), and the measurement code (nonlinearity, linear range, noise by device, pulse peaks) |
| tests/ | pytest, with its own inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet and its plots (`make datasheet-plots`, `make model-plots`), design review table, design failures, the model, the logic's flow, the crossings run, the leakage sweep and the undershoot run over mismatch |

The charge amplifier is drawn (doc/csa_layout.png, 693 by 454 um) and every channel bench simulates its
extracted netlist. Its input pMOS is four groups of 15 fingers with the replica finger in the middle, and
Mf, its replica and the ten Mpz copies share one array with dummies at both ends. `signoff/csa.toml` holds it
to DRC, LVS and its loop phase margin on the block alone.

![charge amplifier layout](doc/csa_layout.png)

Wire loads in the other schematics are the kit's `cparasitic` capacitor at 0.1 fF per um of estimated route.
Nets inside a block are taken as 20 to 50 um long and nets between blocks as 100 to 300 um, from a
floorplan with the blocks side by side in signal order. Each load's comment gives its length.
Every MOS carries its junction areas and perimeters for 0.5 um source and drain strips.

The channel bench runs the logic in ngspice's d_cosim under Icarus (`make cosim` builds it from source).
The logic's outputs reach the level shifters through the kit's sg13g2_buf_1 cells. Because the logic drives 0
on every output at the operating point, which leaves the hold capacitor and aout without a DC path, that
bench and the trim bench hold each to ground through 100 MOhm until 0.2 us. The channel bench also holds
trim3 and reset high until then, so that its operating point is solved at the logic's reset state.

Every bench feeds vdd, vdd_in and vddd through their own 2 Ohm pads and returns vss through 1 Ohm
(benches/board.inc). The pulse, trim and noise benches take the gain per charge at the input from a current
pulse of known area out of the input (2 uA for 10 ns is 20 fC), as the product calibrates on a line of known
energy. The pulse and trim benches first run such a 20 fC pulse at gain code 8 and then run at the code
nearest 20 mV/fC. The pulse bench also prints the gain per test charge, the integral of the current into
Ctest.
