#!/usr/bin/env python3
"""Generates doc/channel.png from ngspice runs of the channel test decks."""
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
import test_channel  # noqa: E402
from channel_fit import target_loss_db  # noqa: E402

OUTPUT = ROOT / "doc" / "channel.png"


def main():
    with tempfile.TemporaryDirectory() as folder:
        run = test_channel.simulate(folder)

    band = run["frequency"] <= 8e9
    ghz = run["frequency"][band] / 1e9
    figure, (loss, pulse) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)

    loss.plot(ghz, -20 * np.log10(np.abs(run["s21_trace"][band])), label="trace")
    loss.plot(ghz, -20 * np.log10(np.abs(run["s21_channel"][band])), label="with pads and coupling")
    loss.plot(ghz, target_loss_db(run["frequency"][band]), "k:", label="target")
    loss.set_xlim(0, 8)
    loss.set_xlabel("frequency (GHz)")
    loss.set_ylabel("insertion loss (dB)")
    loss.invert_yaxis()
    loss.grid(alpha=0.3)
    loss.legend()

    window = (run["time"] >= 0.9e-9) & (run["time"] <= 2.2e-9)
    ps = run["time"][window] * 1e12
    pulse.plot(ps, run["tran"][window] * 1e3, label="transient")
    pulse.plot(ps, run["ifft"][window] * 1e3, "--", label="ifft of S21")
    pulse.set_xlabel("time (ps)")
    pulse.set_ylabel("differential output (mV)")
    pulse.set_title("1 V, 125 ps pulse", fontsize=10)
    pulse.grid(alpha=0.3)
    pulse.legend()

    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT} ({OUTPUT.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
