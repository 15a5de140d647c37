#!/usr/bin/env python3
"""Writes the eye of the CTLE output over the counted bits of every lane segment, with the sampled points."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def figures(path):
    values = {}
    for line in Path(path).read_text().split("\n"):
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ", 1)
            values[name.strip()] = value.strip()
    return values


def segments(run):
    rows = []
    for line in (run / "segments.txt").read_text().split("\n"):
        if line.strip() and not line.startswith("#"):
            folder, _, warmup, counted = line.split()
            rows.append((run / folder, int(warmup), int(counted)))
    if not rows:
        sys.exit(f"{run / 'segments.txt'} lists no segments")
    return rows


def main(run, output):
    run = Path(run)
    chars, model = figures(run / "chars.txt"), figures(run / "model.txt")
    ui = float(chars["ui_s"])
    tx_start = float(chars["tx_start_s"])
    tau = float(model["tau_ps"]) * 1e-12

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    counted_total = 0
    for folder, warmup, counted in segments(run):
        start = tx_start + warmup * ui
        stop = start + counted * ui
        counted_total += counted
        with open(folder / "lane.dat") as table:
            header = table.readline().split()
        data = np.loadtxt(folder / "lane.dat", skiprows=1,
                          usecols=[header.index(name) for name in ("time", "ctlep", "ctlen")])
        time, differential = data[:, 0], (data[:, 1] - data[:, 2]) * 1e3
        window = (time >= start) & (time <= stop)
        time, differential = time[window], differential[window]

        # fold two UI around the sampling instant
        phase = (time - tx_start - tau + ui) % (2 * ui) - ui
        breaks = np.where(np.diff(phase) < 0)[0] + 1
        for segment_time, segment_value in zip(np.split(phase, breaks), np.split(differential, breaks)):
            axes.plot(segment_time * 1e12, segment_value, color="tab:blue", linewidth=0.3, alpha=0.35)

    bits = np.loadtxt(run / "lane_bits.txt", comments="#", ndmin=2)
    axes.plot(np.zeros(len(bits)), bits[:, 3], ".", color="tab:red", markersize=2, label="sampled")
    for threshold in (-150, -100, -50, 0, 50, 100, 150):
        axes.axhline(threshold, color="grey", linewidth=0.4, linestyle=":")
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("CTLE output, differential (mV)")
    axes.set_title(f"{counted_total} PRBS7 bits in {len(segments(run))} segments, transistor lane at {run.name}")
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: eye_plot.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
