#!/usr/bin/env python3
"""Generates the bathtub PNG of the model's error-rate estimate at 60 mVpp of ripple from a model run.

The PNG under doc/ is written by this script from the run's bathtub.txt and model.txt, never by hand.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from eye_plot import figures  # noqa: E402

FLOOR = -40


def bathtub(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            shift, log10_ber, margin = (float(word) for word in line.split())
        except ValueError:
            sys.exit(f"{path} line {number}: expected shift_ps log10_ber least_margin_mv")
        rows.append((shift, log10_ber, margin))
    if len(rows) < 3:
        sys.exit(f"{path}: fewer than three points")
    return rows


def main(run, corner, output):
    run = Path(run)
    model = figures(run / "model.txt")
    rows = bathtub(run / "bathtub.txt")
    shifts = [row[0] for row in rows]

    figure, (rate, margin) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    rate.plot(shifts, [max(row[1], FLOOR) for row in rows], color="tab:blue")
    rate.axhline(-12, color="tab:red", linewidth=0.8, linestyle="--", label="1e-12")
    rate.set_ylim(FLOOR, 0.5)
    rate.set_ylabel("log10 error rate, estimate")
    rate.legend(loc="lower right", fontsize=8)
    rate.set_title(f"model at {corner}, 60 mVpp ripple, noise {model['noise_mv_rms']} mV rms, "
                   f"jitter {model['jitter_ps_rms']} ps rms", fontsize=9)
    rate.text(0.02, 0.05, f"at the sampling instant {model['log10_ber_ripple60']} (clipped at {FLOOR})",
              transform=rate.transAxes, fontsize=8)

    margin.plot(shifts, [row[2] for row in rows], color="tab:green")
    margin.axhline(0, color="grey", linewidth=0.5)
    margin.set_ylabel("least margin (mV)")
    margin.set_xlabel("sampling instant moved from the lane's, codes held (ps)")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: ber_plot.py MODEL_RUN_FOLDER CORNER OUTPUT.png")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
