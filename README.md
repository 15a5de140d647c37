# Ilmora

Ilmora is the receive half of an 8 GBd NRZ link between a processor and its memory buffer,
delivered as transistor-level IP on the ASAP7 0.7 V predictive FinFET models. It takes the
signal from the pads to a 32-bit word at 250 MHz: 100 Ω differential termination, one
source-degenerated CTLE stage, a four-way time-interleaved 3-bit flash ADC of StrongARM
comparators, an on-die supply-noise detector, and synthesisable SystemVerilog logic with a
loop-unrolled 2-tap DFE. A bit-by-bit C++ model is built around the Verilated logic.

```
bench TX ─ board trace ─ pads ─ rx_term ─ rx_ctle ───────────┬─► 4 × rx_slice ─► therm0..3 ─┐
0.8 Vppd   14 dB @ 4 GHz 150 fF           ▲ gain code        │   7 × (rx_comparator          │
50 Ω 15 ps AC coupled                rx_ctle_bias ◄─ rx_ladder ◄─ VREFH, VREFL + rx_sr_latch)  │
                                                         4 × rx_clock_buffer ◄─ 2 GHz phases │
package RLC ─► AVDD ─► rx_divider ─► rx_comparator (spare) ◄─ rx_detector_string ◄─ VDETH/L  │
+ logic load   30 mVpp                    └─► det_out ───────────────────────────────────► rx_logic
```

## Results

Every transistor carries a threshold offset drawn from mismatch seed 1 (the offset bench adds seed
2), and the lane runs the codes that the real logic found when it trained from reset on the model.
All analog figures are from the schematic, since nothing analog is drawn on ASAP7. The lane
counts 384 PRBS7 bits in three segments of 128, each after its own 48 UI of warm-up, and starts
its PRBS7 where the counted bits hold the model's least-margin combination of pattern and ripple
phase. Devices are silent in transient, so zero errors in 384 bits says nothing about the error
rate under noise, and the model's error rate is an estimate with its noise, jitter and margin
budget printed beside it. Every rate past 1e-12 is quoted as below 1e-12 at the printed m/σ.

The columns come from the clean-clone CI run of commit b40b321 (`.ci/run` with an empty HOME on
8 cores, which runs `signoff run -j 12 signoff/rx.toml`). Its unit tests ended 553 passed, 0 failed,
and its spec check ended after 1 943 s with 23 of 29 rows met at every corner and the six flow rows
pending. Nothing else ran on the machine during that run. The eye in `doc/lane_eye_tt.png` and the
bathtub in `doc/ber_bathtub_tt.png` are drawn from the tt `lane` and `model` benches of the same run
by `benches/eye_plot.py` and `benches/ber_plot.py`. The load constants of the block benches moved
by 0.02 % at most in its `loads` deck. The largest moves against the previous clean-clone run
(commit ad83493) are listed in `doc/design_notes.rst`. The clean-clone CI run of commit 166ac84, whose
decks are plain files, passed its 575 unit tests and gave every figure of these columns again.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| training, UI from reset to trained | 868 280 | 868 280 | 868 280 | model |
| training error code | 0 | 0 | 0 | model |
| gain code | 3 | 2 | 7 | model |
| CTLE offset code | 2 | 1 | 2 | model |
| detector baseline code | 39 | 32 | 49 | model |
| dither span, CTLE offset codes for one 50 mV flash cell | 21 | 24 | 18 | model |
| DFE sum and difference codes | 0, 0 | 0, 0 | 0, 0 | model |
| least margin over the 4 064 pattern and ripple-phase combinations | 111.3 mV | 111.3 mV | 98.7 mV | model |
| least margin at 60 mVpp ripple, less the budget of unmodelled terms | 80.7 mV | 78.5 mV | 69.3 mV | model |
| budget of unmodelled terms | 29.3 mV | 31.6 mV | 28.4 mV | model, hand estimates |
| m/σ at 60 mVpp ripple after the budget | 39.5 | 34.0 | 32.6 | model, estimate |
| estimated error rate at 60 mVpp ripple | below 1e-12 | below 1e-12 | below 1e-12 | model, estimate at the m/σ above |
| assumed noise, rms | 2.03 mV | 2.20 mV | 1.99 mV | model, from .noise |
| linear pulse against the transient pulse at the trained code, worst cursor | 1.02 mV | 1.78 mV | 0.81 mV | model characterisation, schematic |
| bit errors in 384 bits compared | 0 | 0 | 0 | lane, schematic |
| sample margin, least over the counted bits | 107.0 mV | 104.5 mV | 87.7 mV | lane, schematic |
| sample margin on the same bits | 111.3 mV | 111.3 mV | 98.6 mV | lane, model |
| model against transistor margin | 4.0 % | 6.5 % | 12.5 % | lane |
| model residual on the PRBS9 check run, rms | 3.80 mV | 4.76 mV | 4.14 mV | lane |
| CTLE output against the model on the PRBS7 bits, rms | 4.2 mV | 4.7 mV | 4.9 mV | lane |
| CTLE output against the model on the PRBS7 bits, worst | 14.0 mV | 11.6 mV | 18.4 mV | lane |
| front-end energy | 0.553 pJ/bit | 0.441 pJ/bit | 0.711 pJ/bit | lane, schematic |
| supply ripple during the counted bits | 41.1 mVpp | 40.8 mVpp | 41.5 mVpp | lane, schematic |
| least capture window of the logic | 132.1 ps | 99.3 ps | 166.9 ps | lane, schematic |
| slowest slice clock edge, 10 to 90 % | 26.6 ps | 37.8 ps | 21.2 ps | lane, schematic |
| worst trimmed offset, seeds 1 and 2 | 5.3 mV | 6.5 mV | 4.5 mV | offset, schematic |
| threshold change at ±15 mV of common-mode difference, trim code 0 | 1.4 mV | 2.4 mV | 0.8 mV | model characterisation, schematic |
| threshold change at ±80 mV of common-mode difference, trim code 0 | 13.9 mV | 19.5 mV | 13.0 mV | model characterisation, schematic |
| trim reach, least of ±31 over both seeds | 131.1 mV | 142.8 mV | 108.7 mV | offset, schematic |
| largest trim gap, one-bit steps | 1.14 | 1.27 | 1.03 | offset, schematic |
| calibration half step, least and largest, bit-0 steps | 0.31 to 0.71 | 0.25 to 0.81 | 0.13 to 0.82 | offset, schematic |
| worst code-0 calibration-to-mission shift, slice 0 and the detector comparator | 2.92 mV | 3.37 mV | 2.74 mV | calibration, schematic |
| detector reading error, worst of seven droops | 1.9 mV | 2.8 mV | 1.9 mV | detector, schematic |
| detector droops read | 7 | 7 | 7 | detector, schematic |
| detector reading error on the model | 0.50 mV | 0.50 mV | 0.50 mV | detector, model |
| pad common mode within 5 mV of the centre tap after power-up | 80 415 UI | 103 165 UI | 66 515 UI | powerup deck, schematic |
| differential return loss, worst to 8 GHz | 13.1 dB | 12.3 dB | 13.3 dB | rl deck, schematic |

With every wire load doubled (`cwire` 0.30 fF, `make wire2x-sims` on commit b7b39aa, whose decks
and circuits equal those of ad83493) every row still holds at every corner. `doc/wire_loads.rst`
sets each figure beside its 1x value from the run above.

| figure at doubled wire load (cwire 0.30 fF) | tt | ss | ff | source |
|---|---|---|---|---|
| PRBS7 bit errors at 8 GBd, transistors, typical corner | 0 bits |  |  | lane, schematic |
| PRBS7 bits compared with those sent, transistors, typical corner | 384 bits |  |  | lane, schematic |
| PRBS7 bit errors at 8 GBd with supply ripple, transistors | 0 bits | 0 bits | 0 bits | lane, schematic |
| PRBS7 bits compared with those sent, transistors | 384 bits | 384 bits | 384 bits | lane, schematic |
| ripple measured on the receiver supply during the PRBS7 run | 41.1 mV | 40.78 mV | 41.58 mV | lane, schematic |
| equalised sample margin after the DFE, differential, transistors | 109.55 mV | 104.45 mV | 85.3 mV | lane, schematic |
| model margin against the transistor margin, same bits and corner | 1.34 % | 0.26 % | 7.57 % | lane, model against schematic |
| front-end energy, termination to comparator outputs with clock buffers, ladders and detector | 0.5786 pJ/bit |  |  | lane, schematic |
| comparator offset after trim, worst comparator, transistors with mismatch | 2.694 mV | 4.289 mV | 2.893 mV | offset, schematic |
| comparators trimmed and measured: two mismatch draws of all 29 | 58 comparators | 58 comparators | 58 comparators | offset, schematic |
| detector reading against injected static droop of 0 to 60 mV, referred to the supply | 3.789 mV | 1.817 mV | 1.927 mV | detector, schematic |
| static droops read: 0 to 60 mV in 10 mV steps | 7 droops | 7 droops | 7 droops | detector, schematic |
| differential return loss at the pads, worst point up to 8 GHz | 13.15 dB | 12.299 dB | 13.312 dB | rl, schematic |
| highest frequency of the return-loss sweep | 8 GHz | 8 GHz | 8 GHz | rl, schematic |
| training from reset to mission mode, model with this corner's block parameters | 868280 UI | 868280 UI | 868280 UI | model, model |
| sequencer error code when training ends, model; 0 with trained raised | 0 code | 0 code | 0 code | model, model |
| estimated error rate with 60 mVpp supply ripple, model, with its stated noise and jitter | -319.2 log10 | -237 log10 | -240.8 log10 | model, model |
| pad common mode within 5 mV of the centre tap after power-up, board coupling uncharged | 80415 UI | 103165 UI | 66515 UI | powerup, schematic |

The margin of a bit is d·(y − T_sel) less the residual offset of the comparator that the DFE
selected and its threshold change at the bit's common-mode difference, with y the differential
CTLE output at the sampling instant. The sampling phase is 123 ps at every corner, picked at tt
from the model's pulse response. Every gain code is modelled alike, as its linear pulse followed
by the CTLE's compression at full swing, so the model's agreement with the transistors on the
PRBS7 bits is a prediction. The PRBS9 run of the `lane` bench only checks the model, and its
residual is printed apart.

Each command bench prints its own `cpu_seconds`: every ngspice run that it made, in its own run
folder, and its own CPU. No bench takes a run from another or keeps one between runs. The plan's
budget a corner is 2 400 CPU s for `lane`, 800 for `model`, 1 200 for `offset` and 700 for
`detector`, and the faults take 6 100 CPU s with the flow's layout fault, 2 700 without it. The
figures are from the clean-clone CI run of commit 166ac84, with nothing else on the machine, beside
those of the run of 1bd520d, whose circuits are the same and whose decks were still strings. Every
figure of the results table came out the same in both runs, except the model's margin after the
budget at tt (80.74 against 80.73 mV, `doc/design_notes.rst`). The deck benches (`powerup`, `rl`,
`loads`) print no CPU figure.

| bench, CPU s, run of 166ac84 (run of 1bd520d) | tt | ss | ff |
|---|---|---|---|
| `lane` | 1 976 (2 162) | 1 956 (2 099) | 2 099 (2 066) |
| `model` | 841 (791) | 742 (670) | 715 (717) |
| `offset` | 1 026 (1 136) | 975 (1 059) | 962 (1 106) |
| `detector` | 470 (464) | 433 (415) | 467 (494) |
| `calibration` | 49 (55) | 50 (55) | 46 (68) |
| all five | 4 362 (4 608) | 4 156 (4 298) | 4 289 (4 451) |
| `logic` (no corners) | 7.5 (8.8) | | |
| `reset` (no corners) | 0.4 (0.4) | | |

In the run of 166ac84 the command benches of the spec check took 12 815 CPU s and the spec check's
wall time was 1 667 s. The fault check took 315 s, and each planted fault failed its row.

| fault | bench | CPU s at tt / ss / ff | caught by (schematic) |
|---|---|---|---|
| `trim_sign_swapped` | `model` | 651 / 628 / 665 | training error 3 at every corner |
| `weak_calibration_switch` | `calibration` | 54 / 53 / 54 | calibration-to-mission shift 11.46 / 14.14 / 6.59 mV against 4.7 |
| `coupling_switch_inverted` | `powerup` deck | not printed (a plain deck) | pad settle 1 085 486 / 1 232 144 / 934 502 UI against 131 072 |
| `error_without_reset` | `reset` | 0.8 | 2 088 unknown outputs against 0 |

The faults' command benches took 2 106 CPU s, so the command benches of the whole run took
14 921 CPU s. The whole of `.ci/run` took 2 077 s (about 35 minutes), with `make test` ending
after 2 072 s, inside the plan's 45 minutes for this CI before the flow and its fault land. The
run of 1bd520d took 2 254 s (spec check 1 813 s, faults 353 s, 15 843 CPU s). The specification's
aim of 30 minutes is not met yet (`ci_time` in `signoff/pending`). With every core busy a deck costs
up to 1.8 times its CPU on a quiet machine, and runs of the same decks differ by up to 15 % a
bench, so a bench's CPU figure carries that spread.

What is not met yet is listed in `signoff/pending`. The channel's loss and pulse response are in
`doc/channel.png`.

## Set-up

The machine needs ngspice 45 with the BSIM-CMG OSDI model, Verilator 5, Icarus Verilog, Yosys,
g++, Python 3 with NumPy, SciPy and Matplotlib, the ASAP7 kit under `$PDK_ROOT`, and the
sign-off command `signoff`. `.ci/run` installs the packages and checks for the rest.

    make lane     # the lane at tt: follows the bench's log, prints its figures, writes doc/lane_eye_tt.png
    make test     # what CI runs: unit tests, then signoff run -j 12 signoff/rx.toml

`signoff` is the project's sign-off tool. It runs every bench at the corners of
`signoff/rx.limits.toml` and holds each figure to the specification's limits. Only a run whose
last line is `SIGNOFF PASS` is signed off. Rows not met yet, and parts not built yet, are listed
with their reasons in `signoff/pending`, which `signoff run` prints, and a run with open items
ends `SIGNOFF OPEN`. Every ngspice run of every bench takes one of as many core slots as the
machine has cores, so benches and corners started side by side share the cores.

## State of this cut

The logic trains itself from reset: centre-tap fast charge, electrical idle asked of the far
transmitter, trim of all 29 comparators and of the CTLE offset, detector baseline, gain step and
sign-sign LMS of h0, h1 and h2, with time-outs, `trained` and `error`, and the three modes with
the noise scan. The model trains the Verilated logic on block parameters from the corner's own
runs, and the lane then runs the codes that it found.

The supply-noise detector reads seven static droops on transistors in the `detector` bench. The
model carries the supply ripple, each comparator's threshold against common-mode difference, the
comparator and CTLE noise and a stated jitter. It sweeps all 4 064 combinations of PRBS7 pattern
and ripple phase, and the lane's PRBS7 starts where its counted bits hold the least-margin one.
Its error-rate estimate takes a stated budget of the terms that it does not model off every
margin and prints m/σ beside the rate.

The pulse responses of the eight gain codes come from one `.ac` run of transmitter, channel,
termination and CTLE with the comparators' signal pins lumped on its outputs
(`benches/parts/bench_ctle_path.sp`), transformed to the pulse of one UI. A transient pulse of the
whole front end at the trained code, clocks off, checks them, and a cursor may differ by 2 % of the
main cursor (`pulse_check_mv`). Each code's compression y = y_lin − k·y_lin³ is fitted to a
full-swing run of the same blocks on a seeded random sequence, and the model stops where a level
lies more than 10 % past the largest that was fitted. The `lane` bench then runs the trained code on
a clocked full-swing PRBS9 sequence beside its segments and prints the model's residual there
(`prbs9_residual_mv`). PRBS9 shares no stretch of more than 13 bits with PRBS7, and the lane never
counts it.

The sequencer releases reset through a synchroniser in each clock domain, the PRBS checker counts
only once `trained` has risen, the CTLE offset step fails with error 2 when the pooled fraction of
ones does not fall steeply about its code (data present during calibration), and the gain step
keeps a code outside its window when the level left after the DFE's rounding still holds the
margin, and otherwise fails with error 6. The datasheet's sequencer section gives each rule.

Every transistor instance carries junction areas and perimeters from one rule of fins and fingers
(`circuits/mismatch.sp`), and `tests/test_junctions.py` fails on any instance without them. The
CTLE's bias loop senses the main outputs, and its tails keep their headroom through a run of seven
equal bits. The trip decks load each comparator as the lane does: its slice's real clock pins on
the buffer, and the CTLE's load resistor with a lumped node of the CTLE output and the other 27
input pins on its signal inputs. The block benches take these loads from design constants in
`benches/parts/bench_loads.sp`, which the `loads` deck measures and holds within 5 % in CI. The
threshold against common-mode difference is systematic, so slice 0's seven comparators are measured
at ±15 and ±80 mV in the lane and model characterisation and their table stands for every slice,
and the model stops outside it. The calibration switch's effect is held by the `calibration` bench,
which trips slice 0 and the detector comparator at code 0 in mission and calibration and bounds
their worst shift (`calibration_shift`).

Every command bench prints its `cpu_seconds`. Comparators are tripped a slice to a deck, on their
own clock buffer, with the short time step held only about the clock edges, and the detector runs
each distinct search deck once. Every ngspice run holds one of the machine's cores through a lock
file, and the lane's PRBS9 check and segment runs, which end the spec check, take free cores first. No
bench takes a run from another or keeps one: each bench makes every run that it reads in its own
run folder (`benches/ngspice_jobs.py`), so a second run of the same tree costs what the first did.
Every deck that a command bench runs is a plain ngspice file under `benches/decks/`, placed in its
run folder beside `kit.sp` (the run's kit header and netlist) and data files of parameters, PWL
points and bench-part instances.

Longer runs are make targets outside CI, and their results are recorded in `doc/`:

    make lane-late   # the tt lane with the sampling phase 50 ps late
    make lane-dfe    # the tt lane on a channel with open package stubs, trained onto the DFE's
                     # +-50 mV comparators
    make wire2x      # every bench with cwire doubled at every corner, then doc/wire_loads.rst against
                     # the last signoff run
    make blocks      # the block benches of sweeps/rx_blocks.toml at BLOCKS_CORNER (tt unless set):
                     # comparator trim and delay, CTLE offset, common mode and long run, comparator
                     # levels and the signal load

The crossed corners (slow and cold, fast and hot at low supply, passives against transistors) are
run by hand, each block's shortest bench once: `signoff sim sweeps/rx_crossed.toml BENCH --corner
NAME` for the `rl`, `powerup`, `offset`, `detector`, `model` and `lane` benches, and the CTLE and comparator-trim block
benches, then scripts under `benches/blocks/`, with `--corner NAME`. `doc/crossed_corners.rst`
holds their results, and no row was missed there. The configurations under `sweeps/` include
`signoff/rx.toml` and add corners or benches, so the locked corners stay as they are.

Open items, each in `signoff/pending`: the flow and its layout fault are not built; the trim DAC's step where the code changes sign is wider than one
step, and the calibration half step spreads past 0.4 to 0.6 of a step with mismatch; one servo
trip at ff with doubled wire load kept a bracket seven times its design; the CTLE with its bias
loop sits at the architecture's 2.5 mW; the trip decks keep their earlier CTLE load and clock pin
until the characterisation is rerun; the `model` bench's CPU at tt falls either side of its line
in the plan's budget from run to run; and CI is over the specification's 30-minute aim.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one leaf block a file, and the levels `rx_slice`, `rx_detector`, `rx_front_end` |
| `benches/` | the command bench scripts, their plain decks (`decks/`), the block benches (`blocks/`), bench-only parts (`parts/`), the channel fit, plots and tables |
| `rtl/` | `rx_logic` and its modules |
| `model/` | the C++ model and lane comparison, with their tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `sweeps/` | configurations of the runs outside CI: crossed corners, doubled wire loads, late phase, block benches |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | unit tests; `tests/cases/` holds inputs written for them |
