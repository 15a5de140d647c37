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

The columns come from the clean-clone CI run of commit fa51f00 (`.ci/run` with an empty HOME on
8 cores, which runs `signoff run -j 12 signoff/rx.toml`). Its unit tests ended 452 passed, 0
failed; its spec check ended OPEN after 2 115 s with 21 of 27 rows met at every corner, the six
open rows being the flow's, which are pending; its fault check caught all four planted faults in
1 051 s; `make test` ended after 3 258 s, and the whole of `.ci/run` took 54 minutes. Every figure
below equals the one of the clean-clone run of commit 3239562, the cut before the benches shared
their runs. The wire-load runs at doubled `cwire` (`make wire2x`) and the crossed corners were
made on commit 868f469, before the trip decks, the detector searches, the fit and the logic
changed, and stay recorded in `doc/wire_loads.rst`, `doc/crossed_corners.rst` and the datasheet.
They are not rerun on this cut. The bathtub in `doc/ber_bathtub_tt.png` and the eye in
`doc/lane_eye_tt.png` were drawn from the tt `model` and `lane` benches of the run of commit
3239562.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| training, UI from reset to trained | 868 280 | 868 280 | 868 280 | model |
| training error code | 0 | 0 | 0 | model |
| gain code | 3 | 2 | 6 | model |
| CTLE offset code | 3 | 2 | 3 | model |
| detector baseline code | 39 | 32 | 49 | model |
| dither span, CTLE offset codes for one 50 mV flash cell | 18 | 22 | 17 | model |
| DFE sum and difference codes | 0, 0 | 0, 0 | 0, 0 | model |
| least margin over the 4 064 pattern and ripple-phase combinations | 109.4 mV | 111.0 mV | 89.6 mV | model |
| least margin at 60 mVpp ripple, less the budget of unmodelled terms | 65.3 mV | 61.3 mV | 48.6 mV | model |
| budget of unmodelled terms | 42.9 mV | 48.2 mV | 40.0 mV | model, hand estimates |
| m/σ at 60 mVpp ripple after the budget | 23.4 | 20.4 | 17.6 | model, estimate |
| assumed noise, rms | 2.78 mV | 3.01 mV | 2.72 mV | model, from .noise |
| bit errors in 384 bits compared | 0 | 0 | 0 | lane, schematic |
| sample margin, least over the counted bits | 106.8 mV | 111.1 mV | 87.9 mV | lane, schematic |
| sample margin on the same bits | 105.5 mV | 111.3 mV | 90.5 mV | lane, model |
| model against transistor margin | 1.2 % | 0.2 % | 3.0 % | lane |
| fit residual, PRBS9 fit run | 3.82 mV | 4.03 mV | 4.20 mV | lane |
| CTLE output against the model on the PRBS7 bits, rms | 3.0 mV | 3.5 mV | 3.2 mV | lane |
| CTLE output against the model on the PRBS7 bits, worst | −8.3 mV | −11.0 mV | −8.7 mV | lane |
| front-end energy | 0.36 pJ/bit | 0.28 pJ/bit | 0.46 pJ/bit | lane, schematic |
| supply ripple during the counted bits | 40.7 mVpp | 40.5 mVpp | 40.9 mVpp | lane, schematic |
| least capture window of the logic | 185.9 ps | 162.9 ps | 198.3 ps | lane, schematic |
| worst trimmed offset, seeds 1 and 2 | 5.5 mV | 6.7 mV | 6.5 mV | offset, schematic |
| threshold change at ±15 mV of common-mode difference | 2.7 mV | 3.0 mV | 2.7 mV | offset, schematic |
| trim reach, least of ±31 over both seeds | 129.1 mV | 145.2 mV | 106.1 mV | offset, schematic |
| largest trim gap, one-bit steps | 1.16 | 1.00 | 1.08 | offset, schematic |
| detector reading error, worst of seven droops | 1.9 mV | 1.8 mV | 1.9 mV | detector, schematic |
| detector droops read | 7 | 7 | 7 | detector, schematic |
| detector reading error on the model | 0.50 mV | 0.50 mV | 0.50 mV | detector, model |
| pad common mode within 5 mV of the centre tap after power-up | 80 416 UI | 103 166 UI | 66 516 UI | powerup deck, schematic |
| differential return loss, worst to 8 GHz | 14.1 dB | 13.2 dB | 14.1 dB | rl deck, schematic |

The margin of a bit is d·(y − T_sel) less the residual offset of the comparator that the DFE
selected and its threshold change at the bit's common-mode difference, with y the differential
CTLE output at the sampling instant. The sampling phase is 123 ps at every corner, picked at tt
from the model's pulse response. In the `lane` bench the trained code's pulse is fitted to a
clocked full-swing PRBS9 run, which the lane does not count, so the agreement on the PRBS7 bits is
a prediction rather than the fit's residual, which is printed apart. The DFE codes train to zero
at every corner.

Each command bench prints its own `cpu_seconds` (its ngspice runs and its own CPU) and
`shared_cpu_seconds`, the runs that it took from an identical run of another bench of the same tree
(the lane, model and offset benches share their block characterisation at a corner, so which of
them carries a shared run depends on which reached it first). The plan's budgets a corner are
2 800 CPU s for `lane`, 700 for `model`, 900 for `offset` and 600 for `detector`, 5 000 in all, and
6 000 for the faults; what stays over them is listed in `signoff/pending` with the attempts in
`doc/design_notes.rst`. The figures are from the clean-clone run of commit fa51f00, whose whole `.ci/run` took 54
minutes on 8 cores, against the specification's aim of 30 (`ci_time` in `signoff/pending`).

| bench, CPU s (shared), run of fa51f00 / of ec23c36 | tt | ss | ff |
|---|---|---|---|
| `lane` | 2 451 (683) / 2 629 (752) | 2 342 (631) / 2 636 (580) | 2 692 (565) / 3 016 (846) |
| `model` | 76 (1 119) / 51 (1 196) | 30 (1 174) / 3 (1 234) | 42 (1 117) / 88 (1 369) |
| `offset` | 1 577 (40) / 1 800 (2) | 1 603 (42) / 1 631 (43) | 1 569 (42) / 1 854 (48) |
| `detector` | 580 / 593 | 524 / 616 | 581 / 651 |
| all four | 4 684 / 5 073 | 4 499 / 4 886 | 4 884 / 5 609 |
| `logic` (no corners) | 9.4 / 9.4 | | |
| `reset` (no corners) | 0.6 / 0.6 | | |

A second clean-clone run, of commit ec23c36 (a key fix of the shared runs and documents), gave every
figure of the results table unchanged and took 59 minutes (`make test` 3 549 s: spec check 2 307 s,
fault check 1 146 s). The same decks took up to 15 % more CPU seconds in it than in the first run, so
the lane at ff and the detector at ss and ff went over their budgets there.

| fault | bench | CPU s at tt / ss / ff | caught by (schematic) |
|---|---|---|---|
| `trim_sign_swapped` | `model` | 1 271 / 1 095 / 1 097 (ec23c36: 1 189 / 1 128 / 1 158) | training error 3 at every corner |
| `weak_calibration_switch` | `offset` | 1 544 / 1 525 / 1 517 (ec23c36: 1 834 / 1 648 / 1 723) | trimmed offset 13.3 / 19.1 / 8.3 mV against 12 |
| `coupling_switch_inverted` | `powerup` deck | not printed (a plain deck) | pad settle 1 085 476 / 1 232 115 / 934 501 UI against 131 072 |
| `error_without_reset` | `reset` | 0.7 | 2 088 unknown outputs against 0 |

The faults' command benches took 8 050 CPU s in all (8 681 in the run of ec23c36), over the 6 000 of the plan, since a planted
comparator fault changes every deck and none can be shared.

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
margin and prints m/σ beside the rate. In the `lane` bench the trained gain code's pulse is
fitted to a clocked full-swing PRBS9 run, which the lane never counts, so the model's agreement
on the lane's PRBS7 bits is a prediction; the `model` bench trains on the half-swing pulses alone.

The sequencer releases reset through a synchroniser in each clock domain, the PRBS checker counts
only once `trained` has risen, the CTLE offset step fails with error 2 when the pooled fraction of
ones does not fall steeply about its code (data present during calibration), and the gain step
keeps a code outside its window when the level left after the DFE's rounding still holds the
margin, and otherwise fails with error 6. The datasheet's sequencer section gives each rule.

Every command bench prints its `cpu_seconds`. Comparators are tripped a slice to a deck, on their
own clock buffer, with the short time step held only about the clock edges, and the detector runs
each distinct search deck once. A deck that another bench of the tree has already run, or is
running, is taken from that run by the hash of its content (`benches/ngspice_jobs.py`).

Longer runs are make targets outside CI, and their results are recorded in `doc/`:

    make lane-late   # the tt lane with the sampling phase 50 ps late
    make lane-dfe    # the tt lane on a channel with open package stubs, trained onto the DFE's
                     # +-50 mV comparators
    make wire2x      # every bench with cwire doubled at every corner, then doc/wire_loads.rst against
                     # the last signoff run

The crossed corners (slow and cold, fast and hot at low supply, passives against transistors) are
run by hand with `signoff sim sweeps/rx_crossed.toml BENCH --corner NAME`, and
`doc/crossed_corners.rst` holds their results. The configurations under `sweeps/` include
`signoff/rx.toml` and add corners or benches, so the locked corners stay as they are.

Open items, each in `signoff/pending`: the flow and its layout fault are not built, no device has
junction areas yet, the CTLE bias loop leaves a large common-mode error with mismatch seed 2, the
trip decks' signal comes from an ideal source, the CTLE's headroom at ss over a long run is not
checked, the offset bench and the faults are over the plan's CPU budget, and CI takes 54 to 59 minutes
against the specification's aim of 30.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one leaf block a file, and the levels `rx_slice`, `rx_detector`, `rx_front_end` |
| `benches/` | the lane script, bench-only parts (`parts/`), the channel fit, plots and tables |
| `rtl/` | `rx_logic` and its modules |
| `model/` | the C++ model and lane comparison, with their tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `sweeps/` | configurations of the runs outside CI: crossed corners, doubled wire loads, late phase |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | unit tests; `tests/cases/` holds inputs written for them |
