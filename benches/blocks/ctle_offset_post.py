#!/usr/bin/env python3
"""Offset, reach and steps of the CTLE offset DAC from the operating points that benches/blocks/ctle_offset.sp printed."""

import re
import sys

from post_figures import PostError, figures, run, supply

CODE_FIGURES = {"output": re.compile(r"output_code_(plus|minus)(\d+)_mv"),
                "centre_tap": re.compile(r"centre_tap_code_(plus|minus)(\d+)")}
CODES = range(-31, 32)
# an operating point can settle on a solution with an inner node far outside the rails and no
# warning, so each one is checked at the centre tap, which no code should move
TAP_TOLERANCE = 0.01


def code_figures(text):
    """Output in mV and centre tap in V of every code from -31 to +31; a missing, repeated, unparsed or
    stray code fails."""
    def key(printed):
        for kind, pattern in CODE_FIGURES.items():
            name = pattern.fullmatch(printed.lower())
            if name:
                code = int(name[2]) * (-1 if name[1] == "minus" else 1)
                if code not in CODES or name[1] == "minus" and code == 0:
                    raise PostError(f"{printed} is no code of the DAC")
                return kind, code
        return None

    found = {kind: {} for kind in CODE_FIGURES}
    for (kind, code), value in figures(text, key).items():
        found[kind][code] = value
    for kind, values in found.items():
        missing = [code for code in CODES if code not in values]
        if missing:
            raise PostError(f"the log prints no {kind} at {len(missing)} codes, the first {missing[0]:+d}")
    return found["output"], found["centre_tap"]


def check_taps(taps, vdd):
    for code in CODES:
        if abs(taps[code] - vdd * 5 / 7) > TAP_TOLERANCE:
            raise PostError(f"centre tap at {taps[code]} V with code {code:+d}, not a valid operating point")


def dac_figures(outputs):
    """Offset at code 0, reach to +31 and -31, and the steps between neighbouring codes, all in mV.
    The output falls as the code rises."""
    ordered = [outputs[code] for code in CODES]
    steps = [b - a for a, b in zip(ordered, ordered[1:])]
    return {"offset_mv": outputs[0],
            "reach_down_mv": outputs[0] - outputs[31],
            "reach_up_mv": outputs[-31] - outputs[0],
            "largest_step_mv": max(abs(step) for step in steps),
            "smallest_step_mv": min(abs(step) for step in steps),
            "monotonic": int(all(step < 0 for step in steps))}


def report(folder):
    outputs, taps = code_figures((folder / "run.log").read_text())
    check_taps(taps, supply())
    return [f"{name} = {value}" if name == "monotonic" else f"{name} = {value:.3f}"
            for name, value in dac_figures(outputs).items()]


if __name__ == "__main__":
    sys.exit(run("ctle_offset_post", report))
