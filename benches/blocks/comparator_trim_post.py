#!/usr/bin/env python3
"""Calibration half step from the trips that benches/blocks/comparator_trim.sp printed."""

import sys

from post_figures import PostError, figures, run

TRIPS = ("trip_code_plus0_mv", "trip_code_plus1_mv", "trip_cal_mv")


def trips(text):
    """The trips at codes 0 and +1 and in calibration, in mV; a missing, repeated or unparsed one fails."""
    found = figures(text, lambda name: name.lower() if name.lower() in TRIPS else None)
    missing = [name for name in TRIPS if name not in found]
    if missing:
        raise PostError(f"the log prints no {', '.join(missing)}")
    return found


def half_step(values):
    """Calibration trip less the trip at code 0, in mV and in steps from code 0 to +1.

    The step is taken from code 0 to +1, which share the sign select, because code 0 lies off the
    middle of codes -1 and +1."""
    step = values["trip_code_plus1_mv"] - values["trip_code_plus0_mv"]
    if not step > 0:
        raise PostError(f"the trip at code +1 lies {step:.3f} mV from code 0, not above it")
    half = values["trip_cal_mv"] - values["trip_code_plus0_mv"]
    return half, half / step


def report(folder):
    half, ratio = half_step(trips((folder / "run.log").read_text()))
    return [f"half_step_mv = {half:.3f}", f"half_step_over_bit0 = {ratio:.3f}"]


if __name__ == "__main__":
    sys.exit(run("comparator_trim_post", report))
