#!/usr/bin/env python3
"""Trip of each comparator of one slice at its own threshold and at zero threshold, with the lane's draws."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import blocks  # noqa: E402
from blocks import BlocksError, segment  # noqa: E402
from ngspice_jobs import SimulationError, cpu_seconds, say, signoff_env  # noqa: E402

LEVELS = 7
STEP_MV = 50.0


def threshold(level):
    return (level - 3) * STEP_MV * 1e-3


def measure(env, folder, seed, c, level, code, vdd, mismatch):
    """Zero-threshold trip first (calibration), then the trip at the comparator's own threshold."""
    segments = [segment(cal_en=1, code=code, start=0.0, step=0.05, decisions=10, settle=2),
                segment(cal_en=0, code=code, start=threshold(level), step=0.1, decisions=11, settle=2)]
    run_folder = folder / f"seed{seed}_c{c}_code{code:+d}"
    try:
        trips, _, seconds = blocks.run_trip_deck(env, run_folder, seed, c, segments, vdd, mismatch)
    except (BlocksError, SimulationError) as error:
        return dict(seed=seed, c=c, level=level, code=code, error=str(error), seconds=0.0)
    return dict(seed=seed, c=c, level=level, code=code, cal=trips[0], mission=trips[1], seconds=seconds)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", default="1,2")
    parser.add_argument("--slice", type=int, default=0)
    parser.add_argument("--levels", default="0,1,2,3,4,5,6")
    parser.add_argument("--codes", default="0", help="trim codes; a second code shows the trim shift at each level")
    parser.add_argument("--mismatch", type=float, default=1, help="mismatch scale, 0 for nominal devices")
    arguments = parser.parse_args()
    env, folder, vdd = signoff_env(BlocksError)

    seeds = [int(seed) for seed in arguments.seeds.split(",")]
    levels = [int(level) for level in arguments.levels.split(",")]
    codes = [int(code) for code in arguments.codes.split(",")]
    jobs = {(seed, level, code): (measure, (env, folder, seed, LEVELS * arguments.slice + level, level, code, vdd,
                                            arguments.mismatch))
            for seed in seeds for level in levels for code in codes}
    found, errors = blocks.run_all(jobs, 2)
    if errors:
        raise BlocksError("; ".join(errors))
    results = [found[key] for key in jobs]

    say(f"# mismatch {arguments.mismatch:g}")
    say("# seed  c  level code  threshold_mv  trip_cal_mv  trip_mv  error_mv  error_less_cal_mv")
    failures, worst = 0, None
    for row in results:
        if "error" in row:
            failures += 1
            say(f"# {row['seed']:4d} {row['c']:3d} {row['level']:5d} {row['code']:+4d}  no trip: {row['error']}")
            continue
        error = row["mission"] - threshold(row["level"])
        tracking = error - row["cal"]
        row["tracking"] = tracking
        if row["code"] == codes[0] and (worst is None or abs(tracking) > abs(worst["tracking"])):
            worst = row
        say(f"# {row['seed']:4d} {row['c']:3d} {row['level']:5d} {row['code']:+4d} {threshold(row['level']) * 1e3:13.1f} "
            f"{row['cal'] * 1e3:12.2f} {row['mission'] * 1e3:8.2f} {error * 1e3:9.2f} {tracking * 1e3:18.2f}")
    if len(codes) > 1:
        say("# trim shift at the threshold and at zero, mV")
        trips = {(row["seed"], row["level"], row["code"]): row for row in results if "error" not in row}
        for seed in seeds:
            for level in levels:
                base, moved = trips.get((seed, level, codes[0])), trips.get((seed, level, codes[1]))
                if base and moved:
                    at_level = (moved["mission"] - base["mission"]) * 1e3
                    at_zero = (moved["cal"] - base["cal"]) * 1e3
                    say(f"#   seed {seed} level {level}: {at_level:.2f} at the threshold, {at_zero:.2f} at zero, "
                        f"ratio {at_level / at_zero:.3f}")
    if worst is not None:
        print(f"worst_tracking_mv = {worst['tracking'] * 1e3:.2f}")
        print(f"worst_tracking_seed = {worst['seed']}")
        print(f"worst_tracking_comparator = {worst['c']}")
    print(f"no_trip = {failures}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlocksError, SimulationError) as error:
        print(f"comparator_levels: {error}", file=sys.stderr)
        sys.exit(1)
