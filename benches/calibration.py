#!/usr/bin/env python3
"""Calibration bench: how far each comparator of one slice trips in mission from where it trips in calibration."""

import math
import sys

import blocks
from ngspice_jobs import SimulationError, cpu_seconds, say, signoff_env

SEED = 1
SLICE = 0


class CalibrationError(Exception):
    pass


def plan(c):
    """Code-0 mission trip, then the code-0 calibration trip on the comparator's own taps."""
    return [blocks.segment(start=blocks.nominal_threshold(c, blocks.NOMINAL_TAPS), step=0.1, decisions=11,
                           settle=blocks.START_SETTLE),
            blocks.segment(cal_en=1, start=0.0, step=0.05, decisions=10, settle=2)]


def taps_deck(env, seed):
    lines = [f"* ladder taps, mismatch seed {seed}",
             blocks.includes(env, seed).rstrip(),
             "vavdd avdd 0 {vdd}",
             "xref t6 t0 vdeth vdetl ibias 0 bench_refs",
             "xladder t0 t1 t2 t3 t4 t5 t6 0 rx_ladder",
             ""]
    steps = [([], f"t{k}", f"v(t{k})") for k in range(blocks.LEVELS)]
    return "\n".join(lines + blocks.control_block(steps))


def thresholds(trips, taps):
    """Mission and calibration trips of each comparator of the slice, both as differential thresholds.

    The calibration servo moves the inputs about the comparator's own taps, so its trip is taken
    from the tap difference. The measured taps are used because the ladder's 20 ohm feeds squeeze
    the outer tap difference by about 0.7 mV.
    """
    if len(taps) != blocks.LEVELS:
        raise CalibrationError(f"{len(taps)} ladder taps, expected {blocks.LEVELS}")
    found = {}
    for c in blocks.slice_comparators(SLICE):
        if c not in trips:
            raise CalibrationError(f"comparator {c} was not measured")
        if len(trips[c]) != 2:
            raise CalibrationError(f"comparator {c}: {len(trips[c])} trips, expected mission and calibration")
        mission, calibration = trips[c][0], trips[c][1] + blocks.nominal_threshold(c, taps)
        if not math.isfinite(mission - calibration):
            raise CalibrationError(f"comparator {c}: trips {trips[c]}")
        found[c] = (mission, calibration)
    return found


def shifts(found):
    """Mission trip less calibration trip of each comparator."""
    return {c: mission - calibration for c, (mission, calibration) in found.items()}


def worst_shift(shift):
    """The comparator with the largest shift of either sign, and that shift."""
    if not shift:
        raise CalibrationError("no comparator shift")
    c = max(shift, key=lambda key: abs(shift[key]))
    return c, shift[c]


def main():
    env, folder, vdd = signoff_env(CalibrationError)

    comparators = blocks.slice_comparators(SLICE)
    jobs = {"taps": (blocks.run_static, (blocks.write_deck(folder, "taps", taps_deck(env, SEED)),
                                         [f"t{k}" for k in range(blocks.LEVELS)])),
            "slice": (blocks.run_servo_deck, (env, folder / f"slice{SLICE}", SEED, {c: plan(c) for c in comparators}, vdd))}
    results, errors = blocks.run_all(jobs, 2)
    if errors:
        raise CalibrationError("; ".join(errors))
    values = blocks.check_levels(results["taps"][0], vdd)
    taps = [values[f"t{k}"] for k in range(blocks.LEVELS)]
    trips = results["slice"][0]

    found = thresholds(trips, taps)
    shift = shifts(found)
    c, worst = worst_shift(shift)
    say(f"# slice {SLICE}, mismatch seed {SEED}, trim code 0; c level trip_mission_mv trip_calibration_mv shift_mv")
    for member, (mission, calibration) in found.items():
        level = "-" if member == blocks.DETECTOR else blocks.comparator_place(member)[1]
        say(f"#   {member:2d} {level} {mission * 1e3:8.3f} {calibration * 1e3:8.3f} {shift[member] * 1e3:7.3f}")
    say(f"# worst shift {worst * 1e3:+.3f} mV on comparator {c}")
    print(f"calibration_shift_mv = {abs(worst) * 1e3:.3f}")
    print(f"calibration_shift_comparator = {c}")
    blocks.print_bracket_ratio()
    print(f"cpu_seconds = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CalibrationError, blocks.BlocksError, SimulationError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        sys.exit(1)
