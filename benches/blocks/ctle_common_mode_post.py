#!/usr/bin/env python3
"""Error of the CTLE output common mode against t3 over the seeds that benches/blocks/ctle_common_mode.sp ran."""

import math
import re
import sys

from post_figures import PostError, numbered_points, require, run, supply

SEED_FIGURE = re.compile(r"(common|midpoint|centre_tap|bias)_seed(\d+)_mv")
NAMES = ("common", "midpoint", "centre_tap", "bias")


def seed_points(text):
    """{seed: {name: volts}} for seeds 1 to N, each with all four nodes; a missing, repeated, unparsed or
    non-finite figure, or a gap in the seeds, fails."""
    points = numbered_points(text, SEED_FIGURE, "seed", 1e-3)
    if sorted(points) != list(range(1, len(points) + 1)):
        raise PostError(f"the seeds run {sorted(points)}, not 1 to N")
    require(points, NAMES, "seed")
    return points


def seed_error(values, vdd):
    """Output common mode less t3 in volts from one seed's point; a missing or implausible point raises."""
    for name in ("common", "midpoint", "centre_tap"):
        if name not in values or not math.isfinite(values[name]):
            raise PostError(f"{name} missing from the run")
    # a solution with an inner node far outside the rails shows first as a wrong centre tap
    if abs(values["centre_tap"] - vdd * 5 / 7) > 0.01:
        raise PostError(f"centre tap at {values['centre_tap']} V, not a valid operating point")
    if not 0 < values["common"] < vdd or not 0 < values["midpoint"] < vdd:
        raise PostError("common mode or midpoint outside the supply")
    return values["common"] - values["midpoint"]


def summary(errors):
    """Worst error (signed, largest magnitude), sample sigma and mean, all in volts."""
    if len(errors) < 2:
        raise PostError("at least two seeds are needed for a sigma")
    worst = max(errors, key=abs)
    mean = sum(errors) / len(errors)
    sigma = math.sqrt(sum((error - mean) ** 2 for error in errors) / (len(errors) - 1))
    return worst, sigma, mean


def report(folder):
    vdd = supply()
    points = seed_points((folder / "run.log").read_text())
    errors = {}
    for seed, point in points.items():
        try:
            errors[seed] = seed_error(point, vdd)
        except PostError as problem:
            raise PostError(f"seed {seed}: {problem}") from None
    worst, sigma, mean = summary(list(errors.values()))

    lines = [f"error_seed{seed}_mv = {error * 1e3:+.2f}" for seed, error in errors.items()]
    return lines + [f"worst_error_mv = {worst * 1e3:.2f}",
                    f"sigma_mv = {sigma * 1e3:.2f}",
                    f"mean_mv = {mean * 1e3:.2f}",
                    f"seeds = {len(errors)}"]


if __name__ == "__main__":
    sys.exit(run("ctle_common_mode_post", report))
