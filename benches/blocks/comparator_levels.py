#!/usr/bin/env python3
"""Trip of each comparator of one slice at its own threshold and at zero threshold, with the lane's draws."""

import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

from block_decks import ROOT, SPICEINIT, corner

import blocks
from blocks import BlocksError, segment
from ngspice_jobs import SimulationError

LEVELS = 7
STEP_MV = 50.0


def threshold(level):
    return (level - 3) * STEP_MV * 1e-3


def write_environment(folder, corner_name, mismatch, circuits):
    """Corner header and leaf netlist as the signoff bench includes them, for the servo decks of blocks."""
    entry = corner(corner_name)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    params = " ".join(f"{key}={value}" for key, value in entry["params"].items())
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm\n"
                      f".temp {entry['temp']}\n.param vdd={entry['vdd']} {params}\n")
    netlist = folder / "netlist.sp"
    leaves = ["rx_ladder", "rx_comparator", "rx_sr_latch", "rx_clock_buffer"]
    netlist.write_text("".join(f".include {circuits}/{leaf}.sp\n" for leaf in leaves) +
                       f".param mismatch={mismatch}\n")
    return {"header": header, "netlist": netlist}, entry["vdd"]


def measure(env, folder, seed, c, level, code, vdd):
    """Zero-threshold trip first (calibration), then the trip at the comparator's own threshold."""
    segments = [segment(cal_en=1, code=code, start=0.0, step=0.05, decisions=10, settle=2),
                segment(cal_en=0, code=code, start=threshold(level), step=0.1, decisions=11, settle=2)]
    run_folder = folder / f"seed{seed}_c{c}_code{code:+d}"
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / ".spiceinit").write_text(SPICEINIT.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")))
    # a rerun replaces the last run's deck in its own folder
    for name in blocks.SERVO_FILES:
        (run_folder / name).unlink(missing_ok=True)
    try:
        trips, _, seconds = blocks.run_trip_deck(env, run_folder, seed, c, segments, vdd)
    except (BlocksError, SimulationError) as error:
        return dict(seed=seed, c=c, level=level, code=code, error=str(error), seconds=0.0)
    return dict(seed=seed, c=c, level=level, code=code, cal=trips[0], mission=trips[1], seconds=seconds)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", default="1,2")
    parser.add_argument("--slice", type=int, default=0)
    parser.add_argument("--levels", default="0,1,2,3,4,5,6")
    parser.add_argument("--codes", default="0", help="trim codes; a second code shows the trim shift at each level")
    parser.add_argument("--mismatch", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--circuits", default=None, help="folder of the circuits, for a trial copy")
    arguments = parser.parse_args()

    circuits = Path(arguments.circuits or ROOT / "circuits").resolve()
    folder = Path(arguments.folder or f"/tmp/ilmora-blocks/levels_{arguments.corner}").resolve()
    env, vdd = write_environment(folder, arguments.corner, arguments.mismatch, circuits)
    seeds = [int(seed) for seed in arguments.seeds.split(",")]
    levels = [int(level) for level in arguments.levels.split(",")]
    codes = [int(code) for code in arguments.codes.split(",")]
    jobs = [(seed, LEVELS * arguments.slice + level, level, code) for seed in seeds for level in levels
            for code in codes]
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(arguments.jobs, 2)) as pool:
        results = list(pool.map(lambda job: measure(env, folder, job[0], job[1], job[2], job[3], vdd), jobs))

    print(f"# {arguments.corner}, circuits {circuits}, mismatch {arguments.mismatch}")
    print("# seed  c  level code  threshold_mv  trip_cal_mv  trip_mv  error_mv  error_less_cal_mv")
    failures, worst = 0, None
    for row in results:
        if "error" in row:
            failures += 1
            print(f"# {row['seed']:4d} {row['c']:3d} {row['level']:5d} {row['code']:+4d}  no trip: {row['error']}")
            continue
        error = row["mission"] - threshold(row["level"])
        tracking = error - row["cal"]
        row["tracking"] = tracking
        if row["code"] == codes[0] and (worst is None or abs(tracking) > abs(worst["tracking"])):
            worst = row
        print(f"  {row['seed']:4d} {row['c']:3d} {row['level']:5d} {row['code']:+4d} {threshold(row['level']) * 1e3:13.1f} "
              f"{row['cal'] * 1e3:12.2f} {row['mission'] * 1e3:8.2f} {error * 1e3:9.2f} {tracking * 1e3:18.2f}")
    if len(codes) > 1:
        print("# trim shift at the threshold and at zero, mV")
        found = {(row["seed"], row["level"], row["code"]): row for row in results if "error" not in row}
        for seed in seeds:
            for level in levels:
                base, moved = found.get((seed, level, codes[0])), found.get((seed, level, codes[1]))
                if base and moved:
                    at_level = (moved["mission"] - base["mission"]) * 1e3
                    at_zero = (moved["cal"] - base["cal"]) * 1e3
                    print(f"  seed {seed} level {level}: {at_level:.2f} at the threshold, {at_zero:.2f} at zero, "
                          f"ratio {at_level / at_zero:.3f}")
    if worst is not None:
        print(f"worst_tracking_mv = {worst['tracking'] * 1e3:.2f} (seed {worst['seed']}, c {worst['c']})")
    print(f"no_trip = {failures}")
    print(f"cpu_s = {sum(row['seconds'] for row in results):.1f}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
