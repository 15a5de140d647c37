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
rate under noise, and the model's error rate is an estimate with the noise and jitter printed
beside it.

The tt, ss and ff columns come from the clean-clone CI run of commit 54fb868 (`.ci/run`, which
runs `signoff run signoff/rx.toml`). The 2× columns come from `make wire2x` on commit 868f469,
with `cwire` doubled at every corner (the wire-load configuration then sat under `signoff/`); the
code between the two commits differs only in the detector bench's last solver fallback, the test
harness and the place of the sweep configurations. The datasheet's wire-load section has the same
figures, and `doc/crossed_corners.rst` the crossed corners. The eye in `doc/lane_eye_tt.png` and the
bathtub in `doc/ber_bathtub_tt.png` were drawn from the tt runs of the CI run.

| figure | tt | ss | ff | tt 2× | ss 2× | ff 2× | source |
|---|---|---|---|---|---|---|---|
| training, UI from reset to trained | 867 568 | 867 568 | 867 568 | 867 568 | 867 568 | 867 568 | model |
| training error code | 0 | 0 | 0 | 0 | 0 | 0 | model |
| gain code | 3 | 2 | 6 | 3 | 2 | 6 | model |
| CTLE offset code | 3 | 4 | 3 | 3 | 2 | 3 | model |
| detector baseline code | 40 | 32 | 49 | 40 | 31 | 48 | model |
| dither span, CTLE offset codes for one 50 mV flash cell | 18 | 23 | 17 | 19 | 21 | 17 | model |
| DFE sum and difference codes | 0 | 0 | 0 | 0 | 0 | 0 | model |
| least margin over the 4 064 pattern and ripple-phase combinations | 106.2 mV | 107.9 mV | 91.6 mV | 103.0 mV | 105.5 mV | 89.5 mV | model |
| estimated error rate at 60 mVpp ripple, log10 | −290.4 | −269.6 | −216.0 | −309.3 | −308.6 | −232.4 | model, estimate |
| assumed noise, rms | 2.80 mV | 3.03 mV | 2.75 mV | 2.57 mV | 2.77 mV | 2.54 mV | model, from .noise |
| bit errors in 384 bits compared | 0 | 0 | 0 | 0 | not run | not run | lane, schematic |
| sample margin, least over the counted bits | 106.4 mV | 110.0 mV | 89.1 mV | 101.2 mV | not run | not run | lane, schematic |
| sample margin on the same bits | 106.2 mV | 107.8 mV | 91.5 mV | 102.9 mV | not run | not run | lane, model |
| model against transistor margin | 0.2 % | 2.0 % | 2.8 % | 1.7 % | not run | not run | lane |
| CTLE output against the model, rms | 2.9 mV | 3.9 mV | 3.4 mV | 3.3 mV | not run | not run | lane |
| CTLE output against the model, worst | 9.6 mV | 12.2 mV | 11.7 mV | 9.2 mV | not run | not run | lane |
| front-end energy | 0.35 pJ/bit | 0.28 pJ/bit | 0.46 pJ/bit | 0.38 pJ/bit | not run | not run | lane, schematic |
| supply ripple during the counted bits | 40.7 mVpp | 40.6 mVpp | 40.9 mVpp | 40.6 mVpp | not run | not run | lane, schematic |
| least capture window of the logic | 187.2 ps | 161.9 ps | 200.1 ps | 172.9 ps | not run | not run | lane, schematic |
| worst trimmed offset, seeds 1 and 2 | 5.6 mV | 4.8 mV | 3.6 mV | 3.6 mV | 4.0 mV | 3.0 mV | offset, schematic |
| threshold change at ±15 mV of common-mode difference | 1.6 mV | 2.1 mV | 1.4 mV | 1.6 mV | 2.5 mV | 1.2 mV | offset, schematic |
| trim reach, least of ±31 over both seeds | 130.0 mV | 147.5 mV | 106.9 mV | 71.2 mV | 80.1 mV | 56.9 mV | offset, schematic |
| largest trim gap, one-bit steps | 1.00 | 1.00 | 1.14 | 1.64 | 1.76 | 1.71 | offset, schematic |
| detector reading error, worst of seven droops | 1.9 mV | 1.8 mV | 1.9 mV | 1.9 mV | 1.8 mV | 2.4 mV | detector, schematic |
| detector droops read | 7 | 7 | 7 | 7 | 7 | 7 | detector, schematic |
| detector reading error on the model | 0.25 mV | 0.25 mV | 0.75 mV | 0.50 mV | 0.50 mV | 0.75 mV | detector, model |
| pad common mode within 5 mV of the centre tap after power-up | 80 411 UI | 103 160 UI | 66 511 UI | 80 411 UI | 103 160 UI | 66 511 UI | powerup deck, schematic |
| differential return loss, worst to 8 GHz | 14.1 dB | 13.2 dB | 14.1 dB | 14.1 dB | 13.2 dB | 14.1 dB | rl deck, schematic |

The margin of a bit is d·(y − T_sel) less the residual offset of the comparator that the DFE
selected and its threshold change at the bit's common-mode difference, with y the differential
CTLE output at the sampling instant. The sampling phase is 123 ps at every corner, picked at tt
from the model's pulse response. With the trained code's pulse fitted to a clocked full-swing run,
the DFE codes train to zero at every corner, and the model agrees with the transistors within a
few percent.

| CPU and time | value |
|---|---|
| lane deck at tt, three segments of 192 bits | 2 550 CPU s (6.6 CPU s a counted bit) |
| offset bench at tt | 1 976 CPU s |
| detector bench at tt, ss, ff | 1 646, 1 514, 2 728 CPU s |
| training and PRBS check on the model, with the 4 064-combination sweep | a few CPU s |
| clean-clone `.ci/run` on 8 cores, empty HOME | 388 unit tests passed; the benches took 5 828 s (97 min) before the four faults, with the wire-load and late-phase runs sharing the cores for the first 45 min |

What is not met yet is listed in `signoff/pending`. The channel's loss and pulse response are in
`doc/channel.png`.

## Set-up

The machine needs ngspice 45 with the BSIM-CMG OSDI model, Verilator 5, Icarus Verilog, Yosys,
g++, Python 3 with NumPy, SciPy and Matplotlib, the ASAP7 kit under `$PDK_ROOT`, and the
sign-off command `signoff`. `.ci/run` installs the packages and checks for the rest.

    make lane     # the lane at tt: follows the bench's log, prints its figures, writes doc/lane_eye_tt.png
    make test     # what CI runs: unit tests, then signoff run signoff/rx.toml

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
The trained gain code's pulse is fitted to a clocked full-swing PRBS7 run.

Longer runs are make targets outside CI, and their results are recorded in `doc/`:

    make lane-late   # the tt lane with the sampling phase 50 ps late
    make wire2x      # every bench with cwire doubled at every corner, then doc/wire_loads.rst against
                     # the last signoff run

The crossed corners (slow and cold, fast and hot at low supply, passives against transistors) are
run by hand with `signoff sim sweeps/rx_crossed.toml BENCH --corner NAME`, and
`doc/crossed_corners.rst` holds their results. The configurations under `sweeps/` include
`signoff/rx.toml` and add corners or benches, so the locked corners stay as they are.

Open items, each in `signoff/pending`: the CTLE bias loop leaves a large common-mode error with
mismatch seed 2, and the flow and its layout fault are not built.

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
