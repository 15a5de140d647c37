#!/usr/bin/env python3
"""CTLE tail headroom and output common mode through a run of seven equal bits after the channel."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from block_decks import ROOT, corner, figures, header, run

import loads

UI = 125e-12
EDGE = 15e-12 / 0.8
TX_START = 300e-12
CHANNEL_DELAY = 1.0e-9
LOADS = loads.read()
PINS = 28
LEAD_BITS = [1, -1] * 6
RUN_BITS = 7
PATTERN = LEAD_BITS + [1] * RUN_BITS + [-1] * RUN_BITS + [1, -1] * 4
GATE_STEP = 1e-3
MAX_STEP = "2p"


def tail_device(circuits):
    """Model and fin count of the CTLE tail, read from the netlist so the probe devices follow it."""
    text = (Path(circuits) / "rx_ctle.sp").read_text()
    match = re.search(r"^ntail_p \S+ \S+ \S+ \S+ (\S+) .*?nfin=(\d+)", text, re.M)
    if not match:
        raise SystemExit("ctle_long_run: no ntail_p in rx_ctle.sp")
    return match.group(1), int(match.group(2))


def pattern_pwl(levels):
    points, previous = [(0.0, 0.0)], 0.0
    for index, level in enumerate(levels):
        boundary = TX_START + index * UI
        if level != previous:
            points += [(boundary - EDGE / 2, previous), (boundary + EDGE / 2, level)]
        previous = level
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def run_windows():
    """Start and end of the last bit of each equal run at the CTLE output, behind the channel."""
    windows = []
    for start in (len(LEAD_BITS), len(LEAD_BITS) + RUN_BITS):
        end = TX_START + CHANNEL_DELAY + (start + RUN_BITS) * UI
        windows.append((end - UI, end))
    return windows


def circuit(gain_code, tail, stop):
    model, fins = tail
    gains = "\n".join(f"vg{bit} g{bit} 0 {{{'vdd' if (gain_code >> bit) & 1 else 0}}}" for bit in range(3))
    codes = "\n".join(f"vos{bit} os{bit} 0 0" for bit in range(6))
    parts = ROOT / "benches" / "parts"
    return f"""
.include {parts}/bench_tx.sp
.include {parts}/bench_channel.sp
.include {parts}/bench_loads.sp

* supply, ladder references and bias current
vavdd avdd 0 {{vdd}}
vvrefh srefh 0 0.525
rvrefh srefh vrefh 20
vvrefl srefl 0 0.375
rvrefl srefl vrefl 20
iibias 0 ibias 20u

* transmitter and channel
vpat pat 0 pwl({pattern_pwl(PATTERN)})
xtx pat txp txn bench_tx
xch txp txn padp padn 0 bench_channel

* codes
{gains}
vcal_input cal_input 0 0
vfast_charge fast_charge 0 0
{codes}

xterm padp padn vtcm fast_charge avdd 0 rx_term
xctle padp padn outp outn vbn g0 g1 g2 cal_input os5 os4 os3 os2 os1 os0 avdd 0 rx_ctle
xbias outp outn t3 ibias vbn avdd 0 rx_ctle_bias
xladder vrefl t1 t2 t3 t4 t5 vrefh 0 rx_ladder
cloadp outp 0 {{{PINS}*load_comparator_input}}
cloadn outn 0 {{{PINS}*load_comparator_input}}

* tail probes without mismatch at the tail's gate and idle drain voltage, for gm/id
eprobe_gate probe_gate 0 vbn 0 1
vprobe_step probe_step probe_gate {GATE_STEP}
eprobe_drain probe_drain 0 vol='v(xctle.srcp)*0.5 + v(xctle.srcn)*0.5'
vprobe_a probe_drain drain_a 0
vprobe_b probe_drain drain_b 0
nprobe_a drain_a probe_gate 0 0 {model} l=20n nfin={fins} asej={{jn_a({fins}, 1, 0)}} adej={{jn_a({fins}, 1, 1)}} psej={{jn_p({fins}, 1, 0)}} pdej={{jn_p({fins}, 1, 1)}}
nprobe_b drain_b probe_step 0 0 {model} l=20n nfin={fins} asej={{jn_a({fins}, 1, 0)}} adej={{jn_a({fins}, 1, 1)}} psej={{jn_p({fins}, 1, 0)}} pdej={{jn_p({fins}, 1, 1)}}

.option klu rshunt=1e9 chgtol=1e-16
.control
set noaskquit
op
echo probe_current = $&i(vprobe_a)
echo probe_current_step = $&i(vprobe_b)
let common = (v(outp) + v(outn)) / 2
echo idle_common = $&common
echo idle_source_p = $&v(xctle.srcp)
echo idle_source_n = $&v(xctle.srcn)
tran 1p {stop:.4e} 0 {MAX_STEP}
let common = (v(outp) + v(outn)) / 2
let source_p = v(xctle.srcp)
let source_n = v(xctle.srcn)
let difference = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt source_p source_n common difference
echo DONE
.endc
.end
"""


def read_waves(path):
    """Columns of a wrdata file with its header row; a short, ragged or non-numeric file raises."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if names[:1] != ["time"]:
        raise ValueError(f"{path}: no header row")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, not {len(names)}")
        for name, field in zip(names, fields):
            value = float(field)
            if not math.isfinite(value):
                raise ValueError(f"{path}: line {number} is not finite")
            columns[name].append(value)
    if len(columns["time"]) < 5:
        raise ValueError(f"{path}: too few points")
    return columns


def headroom(waves, windows, idle_common):
    """Least tail VDS over the whole run and the side it falls on, and the common-mode shift (signed,
    largest magnitude) averaged over the last bit of each run against the idle operating point."""
    for name in ("time", "source_p", "source_n", "common"):
        if name not in waves:
            raise ValueError(f"{name} missing from the waves")
    times = waves["time"]
    least, side = math.inf, None
    for name in ("source_p", "source_n"):
        low = min(waves[name])
        if low < least:
            least, side = low, name[-1]
    shifts = []
    for start, end in windows:
        inside = [value for t, value in zip(times, waves["common"]) if start <= t <= end]
        if len(inside) < 2:
            raise ValueError(f"no points between {start:.3e} and {end:.3e} s")
        shifts.append(sum(inside) / len(inside) - idle_common)
    return least, side, max(shifts, key=abs)


def saturation_voltage(current, current_step, step=GATE_STEP):
    """2 I/gm of the probe, the usual edge of saturation from weak to strong inversion."""
    gm = (current_step - current) / step
    if not current > 0 or not gm > 0:
        raise ValueError(f"probe currents {current} and {current_step} give no gm")
    return 2 * current / gm


def run_code(corner_name, seed, gain_code, folder, circuits):
    stop = TX_START + CHANNEL_DELAY + (len(PATTERN) + 2) * UI
    deck = (f"* ctle through a run of seven equal bits, {corner_name}, gain code {gain_code}\n" +
            header(corner_name, seed, circuits=circuits) + circuit(gain_code, tail_device(circuits), stop))
    place = Path(folder) / f"code{gain_code}"
    text, seconds = run(place, "long_run.sp", deck)
    return figures(text), read_waves(place / "waves.txt"), seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--gain-codes", default="0,7")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--circuits", default=None, help="folder of the circuits, for a trial copy")
    arguments = parser.parse_args()

    circuits = arguments.circuits or ROOT / "circuits"
    codes = [int(code) for code in arguments.gain_codes.split(",")]
    folder = arguments.folder or f"/tmp/ilmora-blocks/ctle_long_run_{arguments.corner}_s{arguments.seed}"
    corner(arguments.corner)
    load = PINS * LOADS["load_comparator_input"]
    print(f"load_ff = {load * 1e15:.1f}")
    print(f"measured_node_ff = {(LOADS['load_ctle_output'] + load) * 1e15:.1f}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda code: run_code(arguments.corner, arguments.seed, code, folder, circuits),
                                codes))

    margins = []
    for code, (values, waves, _) in zip(codes, results):
        try:
            vdsat = saturation_voltage(values["probe_current"], values["probe_current_step"])
            least, side, shift = headroom(waves, run_windows(), values["idle_common"])
        except (KeyError, ValueError) as problem:
            print(f"ctle_long_run: gain code {code}: {problem}", file=sys.stderr)
            return 1
        margins.append((least - vdsat, code, least, vdsat, shift))
        print(f"gain code {code}  tail vds min {least * 1e3:6.1f} mV ({side} side)  vdsat {vdsat * 1e3:5.1f} mV  "
              f"margin {(least - vdsat) * 1e3:+6.1f} mV  common shift {shift * 1e3:+6.2f} mV")
    margin, code, least, vdsat, _ = min(margins)
    print(f"tail_vds_min_mv = {least * 1e3:.1f}")
    print(f"tail_vdsat_mv = {vdsat * 1e3:.1f}")
    print(f"tail_margin_mv = {margin * 1e3:.1f}")
    print(f"worst_gain_code = {code}")
    print(f"common_shift_mv = {max((entry[4] for entry in margins), key=abs) * 1e3:.2f}")
    print(f"cpu_s = {sum(entry[2] for entry in results):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
