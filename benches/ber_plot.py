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

# Q(7.03) is 1e-12, and no Gaussian tail is known far past it, so the plot shows m/sigma
TARGET = 7.03


def bathtub(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            shift, log10_ber, margin, m_over_sigma = (float(word) for word in line.split())
        except ValueError:
            sys.exit(f"{path} line {number}: expected shift_ps log10_ber least_margin_mv m_over_sigma")
        rows.append((shift, log10_ber, margin, m_over_sigma))
    if len(rows) < 3:
        sys.exit(f"{path}: fewer than three points")
    return rows


def rate_text(m_over_sigma, log10_ber):
    if m_over_sigma > TARGET:
        return f"below 1e-12 at m/σ = {m_over_sigma:.1f}"
    return f"1e{log10_ber:.1f} at m/σ = {m_over_sigma:.2f}"


def main(run, corner, output):
    run = Path(run)
    model = figures(run / "model.txt")
    try:
        m_over_sigma = float(model["m_over_sigma"])
        log10_ber = float(model["log10_ber_ripple60"])
        budget = float(model["margin_budget_mv"])
    except (KeyError, ValueError) as error:
        sys.exit(f"{run / 'model.txt'}: no usable {error}")
    rows = bathtub(run / "bathtub.txt")
    shifts = [row[0] for row in rows]

    figure, (ratio, margin) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    ratio.plot(shifts, [row[3] for row in rows], color="tab:blue")
    ratio.axhline(TARGET, color="tab:red", linewidth=0.8, linestyle="--", label="m/σ = 7.03, 1e-12")
    ratio.axhline(0, color="grey", linewidth=0.5)
    ratio.set_ylabel("least m/σ, after the budget")
    ratio.legend(loc="upper right", fontsize=8)
    ratio.set_title(f"model at {corner}, 60 mVpp ripple, noise {model['noise_mv_rms']} mV rms, "
                    f"jitter {model['jitter_ps_rms']} ps rms, budget {budget:.1f} mV", fontsize=9)
    ratio.text(0.3, 0.05, f"estimate at the lane's instant: {rate_text(m_over_sigma, log10_ber)}",
               transform=ratio.transAxes, fontsize=8)

    margin.plot(shifts, [row[2] for row in rows], color="tab:green", label="least margin")
    margin.plot(shifts, [row[2] - budget for row in rows], color="tab:green", linestyle=":",
                label="less the budget")
    margin.axhline(0, color="grey", linewidth=0.5)
    margin.set_ylabel("margin (mV)")
    margin.set_xlabel("sampling instant moved from the lane's, codes held (ps)")
    margin.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: ber_plot.py MODEL_RUN_FOLDER CORNER OUTPUT.png")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
