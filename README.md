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

Every figure below comes from the clean-clone CI run of this cut (`.ci/run`, which runs
`signoff run signoff/rx.toml` at tt, ss and ff), on the schematic unless the source says model.
The eye in `doc/lane_eye_tt.png` was drawn from that run's tt lane.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| training, UI from reset to trained | 867 568 | 867 568 | 867 568 | model |
| training error code | 0 | 0 | 0 | model |
| gain code, CTLE offset code, detector code | 3, +3, 40 | 2, +4, 32 | 6, +3, 49 | model |
| dither span, CTLE offset codes for one 50 mV flash cell | 18 | 23 | 17 | model |
| DFE sum and difference codes | 0, 0 | 0, 0 | 1, 0 | model |
| bit errors / bits compared | 0 / 384 | 0 / 384 | 0 / 384 | lane, schematic |
| sample margin, least over the counted bits | 103.8 mV | 108.7 mV | 84.8 mV | lane, schematic |
| sample margin on the same bits | 112.4 mV | 110.2 mV | 95.1 mV | lane, model |
| model against transistor margin | 8.3 % | 1.4 % | 12.1 % | lane |
| CTLE output against the model at the sampling instants, rms and worst | 4.6, 12.0 mV | 5.7, 20.9 mV | 8.1, 18.5 mV | lane |
| front-end energy | 0.36 pJ/bit | 0.28 pJ/bit | 0.46 pJ/bit | lane, schematic |
| supply ripple during the counted bits | 40.7 mVpp | 40.6 mVpp | 40.8 mVpp | lane, schematic |
| mean differential pad voltage | 2.6 mV | 2.9 mV | 2.3 mV | lane, schematic |
| least capture window of the logic | 186.1 ps | 161.9 ps | 200.1 ps | lane, schematic |
| worst residual comparator offset of the lane's draw, trained | 3.1 mV | 4.2 mV | 3.5 mV | model from block runs |
| pad common mode within 5 mV of the centre tap after power-up | 80 411 UI | 103 160 UI | 66 511 UI | powerup deck, schematic |
| differential return loss, worst to 8 GHz | 14.1 dB | 13.2 dB | 14.1 dB | rl deck, schematic |

The margin of a bit is d·(y − T_sel) less the residual offset of the comparator that the DFE
selected, with y the differential CTLE output at the sampling instant. The sampling phase is
123 ps at every corner, picked at tt from the model's pulse response. The gain step reads the data
level through the dither and keeps the code nearest 130 mV, which at tt is code 3, one below the
code of the earlier cut, so the tt margin is about 20 mV smaller than before. At ff the LMS finds
h1 + h2 above 25 mV, and the DFE selects the ±50 mV comparators after a pair of equal bits.

| offset bench, seeds 1 and 2, 58 comparators, schematic | tt | ss | ff |
|---|---|---|---|
| worst trimmed offset (limit 12 mV) | 5.6 mV | 4.8 mV | 3.6 mV |
| worst threshold change at ±15 mV of common-mode difference | 1.6 mV | 2.1 mV | 1.4 mV |
| trim reach, least of ±31 over both seeds | 130.0 mV | 147.5 mV | 106.9 mV |
| largest gap between adjacent trim codes, in one-bit steps | 5.9 mV (1.00) | 7.2 mV (1.00) | 4.7 mV (1.14) |

| CPU and time | value |
|---|---|
| lane deck at tt | 3.0 CPU s a simulated bit, 1 729 CPU s for three segments of 192 bits |
| characterisation at tt (pulses and chars deck 791 CPU s, comparators, CTLE, detector 583 CPU s) | 1 374 CPU s |
| offset bench at tt | 1 813 CPU s |
| training and PRBS check on the model | under 1 CPU s |
| clean-clone `.ci/run` on 8 cores, empty HOME | 65 min (3 916 s), 236 unit tests passed, ending SIGNOFF OPEN with the four faults caught |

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
