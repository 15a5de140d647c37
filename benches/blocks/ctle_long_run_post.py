#!/usr/bin/env python3
"""Tail headroom and common-mode shift of the CTLE from the runs of benches/blocks/ctle_long_run.sp."""

import math
import re
import sys
from pathlib import Path

from post_figures import PostError, number as checked_number, numbered_points, require, run

# bit timing, pattern and probe step of ctle_long_run.sp
UI = 125e-12
TX_START = 300e-12
CHANNEL_DELAY = 1.0e-9
LEAD_BITS = 12
RUN_BITS = 7
GATE_STEP = 1e-3

CODE_FIGURE = re.compile(r"(probe_current|probe_current_step|idle_common)_gain(\d+)")
NAMES = ("probe_current", "probe_current_step", "idle_common")
TAIL = re.compile(r"^ntail_p \S+ \S+ \S+ \S+ (\S+) .*?nfin=(\d+)", re.M | re.I)
PROBE = re.compile(r"^(nprobe_[ab]) \S+ \S+ \S+ \S+ (\S+) .*?nfin=(\d+)", re.M | re.I)


def code_points(text):
    """{gain code: {name: value}} of the idle operating points; a missing, repeated or unparsed figure fails."""
    points = numbered_points(text, CODE_FIGURE, "gain code")
    require(points, NAMES, "gain code")
    return points


def check_probes(netlist, deck):
    """The probe devices of the deck must be the tail's model and fins in the simulated netlist."""
    tail = TAIL.search(netlist)
    if not tail:
        raise PostError("no ntail_p in the netlist")
    probes = PROBE.findall(deck)
    if len(probes) != 2:
        raise PostError(f"the deck holds {len(probes)} tail probes, not 2")
    for name, model, fins in probes:
        if (model.lower(), fins) != (tail[1].lower(), tail[2]):
            raise PostError(f"{name} is {model} with {fins} fins, but the tail is {tail[1]} with {tail[2]}")


def read_waves(path):
    """Columns of a wrdata file with its header row; a short, ragged or non-numeric file raises."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if names[:1] != ["time"]:
        raise PostError(f"{path}: no header row")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise PostError(f"{path}: line {number} has {len(fields)} fields, not {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(checked_number(f"{path}: line {number}, {name}", field))
    if len(columns["time"]) < 5:
        raise PostError(f"{path}: too few points")
    return columns


def run_windows():
    """Start and end of the last bit of each equal run at the CTLE output, behind the channel."""
    windows = []
    for start in (LEAD_BITS, LEAD_BITS + RUN_BITS):
        end = TX_START + CHANNEL_DELAY + (start + RUN_BITS) * UI
        windows.append((end - UI, end))
    return windows


def headroom(waves, windows, idle_common):
    """Least tail VDS over the whole run and the side it falls on, and the common-mode shift (signed,
    largest magnitude) averaged over the last bit of each run against the idle operating point."""
    for name in ("time", "source_p", "source_n", "common"):
        if name not in waves:
            raise PostError(f"{name} missing from the waves")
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
            raise PostError(f"no points between {start:.3e} and {end:.3e} s")
        shifts.append(sum(inside) / len(inside) - idle_common)
    return least, side, max(shifts, key=abs)


def saturation_voltage(current, current_step, step=GATE_STEP):
    """2 I/gm of the probe, the usual edge of saturation from weak to strong inversion."""
    gm = (current_step - current) / step
    if not current > 0 or not gm > 0:
        raise PostError(f"probe currents {current} and {current_step} give no gm")
    return 2 * current / gm


def report(folder):
    check_probes((folder / "cells.spice").read_text(), (folder / "run.sp").read_text())
    margins = []
    for code, point in sorted(code_points((folder / "run.log").read_text()).items()):
        try:
            vdsat = saturation_voltage(point["probe_current"], point["probe_current_step"])
            waves = read_waves(folder / f"waves_gain{code}.txt")
            least, side, shift = headroom(waves, run_windows(), point["idle_common"])
        except (OSError, PostError) as problem:
            raise PostError(f"gain code {code}: {problem}") from None
        margins.append((least - vdsat, code, least, vdsat, shift, side))

    lines = []
    for margin, code, least, vdsat, shift, side in margins:
        lines += [f"# gain code {code}: least tail vds on the {side} side",
                  f"tail_vds_min_gain{code}_mv = {least * 1e3:.1f}",
                  f"tail_vdsat_gain{code}_mv = {vdsat * 1e3:.1f}",
                  f"tail_margin_gain{code}_mv = {margin * 1e3:.1f}",
                  f"common_shift_gain{code}_mv = {shift * 1e3:.2f}"]
    margin, code, least, vdsat, _, _ = min(margins)
    return lines + [f"tail_vds_min_mv = {least * 1e3:.1f}",
                    f"tail_vdsat_mv = {vdsat * 1e3:.1f}",
                    f"tail_margin_mv = {margin * 1e3:.1f}",
                    f"worst_gain_code = {code}",
                    f"common_shift_mv = {max((entry[4] for entry in margins), key=abs) * 1e3:.2f}"]


if __name__ == "__main__":
    sys.exit(run("ctle_long_run_post", report))
