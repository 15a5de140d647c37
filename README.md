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
counts 384 PRBS7 bits in three segments of 128, each after its own 48 UI of warm-up. Devices are
silent in transient, so zero errors in 384 bits says nothing about the error rate under noise.

The tt column comes from one `make lane` (`signoff sim signoff/rx.toml lane --corner tt`), the
ss and ff columns from `signoff sim` of the lane at those corners, the offset figures from
`signoff sim signoff/rx.toml offset --corner tt`, and the power-up and return-loss figures from
`signoff sim` of those decks, all run on this cut before its CI run.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| training, UI from reset to trained | 866 480 | 866 480 | 866 480 | model |
| training error code | 0 | 0 | 0 | model |
| gain code, CTLE offset code, detector code | 4, +2, 39 | 2, 0, 29 | 6, +2, 47 | model |
| DFE sum and difference codes | 0, 0 | 0, 0 | 0, 0 | model |
| bit errors / bits compared | 0 / 384 | 0 / 384 | 0 / 384 | lane, schematic |
| sample margin, least over the counted bits | 123.5 mV | 123.8 mV | 99.6 mV | lane, schematic |
| sample margin on the same bits | 126.3 mV | 124.5 mV | 101.7 mV | lane, model |
| model against transistor margin | 2.3 % | 0.6 % | 2.1 % | lane |
| CTLE output against the model at the sampling instants, rms and worst | 4.9, 13.0 mV | 5.2, 23.2 mV | 8.0, 18.7 mV | lane |
| front-end energy | 0.36 pJ/bit | 0.28 pJ/bit | 0.46 pJ/bit | lane, schematic |
| supply ripple during the counted bits | 40.7 mVpp | 40.5 mVpp | 40.9 mVpp | lane, schematic |
| mean differential pad voltage | 2.6 mV | 2.9 mV | 2.3 mV | lane, schematic |
| least capture window of the logic | 183.6 ps | 163.9 ps | 202.0 ps | lane, schematic |
| worst residual comparator offset of the lane's draw, trained | 11.3 mV | 11.1 mV | 9.4 mV | model from block runs |
| pad common mode within 5 mV of the centre tap after power-up | 80 411 UI | 103 160 UI | 66 511 UI | powerup deck, schematic |
| differential return loss, worst to 8 GHz | 14.1 dB | 13.2 dB | 14.1 dB | rl deck, schematic |

The margin of a bit is d·(y − T_sel) less the residual offset of the comparator that the DFE
selected, with y the differential CTLE output at the sampling instant. The sampling phase is
123 ps at every corner, picked at tt from the model's pulse response.

| offset bench at tt, seeds 1 and 2, 58 comparators | value | source |
|---|---|---|
| worst trimmed offset (limit 12 mV) | 16.9 mV, unmet | schematic |
| worst threshold change at ±15 mV of common-mode difference | 2.6 mV | schematic |
| trim reach, least of ±31 over both seeds | 131.3 mV | schematic |
| largest gap between adjacent trim codes | 6.0 mV (1.14 one-bit steps) | schematic |

| CPU and time | value |
|---|---|
| lane deck at tt | 4.5 CPU s a simulated bit, 2 592 CPU s for three segments of 192 bits |
| characterisation at tt (pulses, chars deck, comparators, CTLE, detector) | 1 530 CPU s |
| offset bench at tt | 1 847 CPU s |
| training and PRBS check on the model | under 1 CPU s |
| clean-clone `.ci/run` on 8 cores, empty HOME | 59 min (3 561 s), ending SIGNOFF OPEN with the three faults caught |

What is not met yet is listed in `signoff/pending`. The eye of the tt run is in
`doc/lane_eye_tt.png`, and the channel's loss and pulse response are in `doc/channel.png`.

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

Each comparator is trimmed at its own threshold, with its signal gates on its own taps, and the
LMS is dithered through the CTLE offset DAC, so that it measures levels finer than the 50 mV flash
cells.

Open items, each in `signoff/pending`: the CTLE bias loop leaves a large common-mode error with
mismatch seed 2, and the detector bench, the model's ripple, noise and error-rate terms, the
doubled wire loads, the flow and its layout fault are not built.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one leaf block a file, and the levels `rx_slice`, `rx_detector`, `rx_front_end` |
| `benches/` | the lane script, bench-only parts (`parts/`), the channel fit, plots and tables |
| `rtl/` | `rx_logic` and its modules |
| `model/` | the C++ model and lane comparison, with their tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | unit tests; `tests/cases/` holds inputs written for them |
