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

All figures are from schematic runs on nominal devices (no mismatch, trims at zero). The lane
figures come from one run of `make test` in a clean clone, whose `signoff run signoff/rx.toml`
ran the lane at each corner and counted 384 PRBS7 bits after 48 UI of warm-up. Devices are
silent in transient, so zero errors in 384 bits says nothing about the error rate under noise.

| figure at tt | value | source |
|---|---|---|
| bits compared | 384 | lane, schematic |
| bit errors | 0 | lane, schematic |
| sample margin, least over the counted bits | 121.1 mV | lane, schematic |
| sample margin on the same bits | 124.6 mV | lane, model |
| model against transistor margin | 2.9 % | lane |
| front-end energy | 0.30 pJ/bit | lane, schematic |
| supply ripple during the counted bits | 40.4 mVpp | lane, schematic |
| mean differential pad voltage | 2.8 mV | lane, schematic |
| least capture window of the logic | 197.9 ps | lane, schematic |
| CPU time of the lane deck | 2.17 s a simulated bit | lane |
| CTLE gain code, sampling phase | 3, 123 ps | lane, model from tt pulse responses |
| main cursor, h1, h2 | 134.1, 4.6, −0.7 mV | lane, model from tt pulse responses |
| differential return loss, worst to 8 GHz | 14.1 dB | rl deck, schematic |
| pad common mode within 5 mV of the centre tap after power-up | 13.2 ms, against 8 192 UI (1.02 µs), unmet | powerup deck, schematic |

The same run at the other corners, with the phase fixed at tt and the gain code picked from
each corner's own pulse responses:

| corner | gain code | errors / bits | margin, schematic | margin, model | energy | ripple | pad mean | return loss |
|---|---|---|---|---|---|---|---|---|
| ss | 1 | 0 / 384 | 113.5 mV | 115.3 mV | 0.24 pJ/bit | 40.4 mVpp | 3.1 mV | 13.1 dB |
| ff | 6 | 0 / 384 | 103.0 mV | 107.1 mV | 0.40 pJ/bit | 40.5 mVpp | 2.5 mV | 14.1 dB |

What is not met yet is listed in `signoff/pending`. The eye of the tt run is in
`doc/lane_eye_tt.png`, and the channel's loss and pulse response are in `doc/channel.png`.

## Set-up

The machine needs ngspice 45 with the BSIM-CMG OSDI model, Verilator 5, Icarus Verilog, Yosys,
g++, Python 3 with NumPy, SciPy and Matplotlib, the ASAP7 kit under `$PDK_ROOT`, and the
sign-off command `signoff`. `.ci/run` installs the packages and checks for the rest.

    make lane     # the lane at tt: prints its figures and writes doc/lane_eye_tt.png
    make test     # what CI runs: unit tests, then signoff run signoff/rx.toml

`signoff` is the project's sign-off tool. It runs every bench at the corners of
`signoff/rx.limits.toml` and holds each figure to the specification's limits. Only a run whose
last line is `SIGNOFF PASS` is signed off. Rows not met yet, and parts not built yet, are listed
with their reasons in `signoff/pending`, which `signoff run` prints, and a run with open items
ends `SIGNOFF OPEN`.

## State of this cut

The lane runs with nominal devices: no mismatch is applied and every trim code is zero. The
sequencer, offset trim, sign-sign LMS adaptation and noise scan are not built yet, so the model
picks the CTLE gain code and the DFE thresholds from the corner's own pulse responses, and the
lane writes them as static codes. The offset, detector, model, logic, reset and
flow benches are not built yet. Each of these is listed in `signoff/pending`.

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
