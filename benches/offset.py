#!/usr/bin/env python3
"""Offset bench: characterise, trim on the model, then measure every trimmed comparator on transistors."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import blocks
import ngspice_jobs
from ngspice_jobs import SimulationError

ROOT = Path(__file__).resolve().parent.parent
SEEDS = [1, 2]
# the mismatch seed of the lane and model benches
LANE_SEED = 1
CM_STEP = blocks.CM_STEP
CM_REACH = blocks.CM_REACH

# lane timing, for the chars.txt that the model reads
UI = 125e-12
TX_START = 300e-12
CLOCK_START = 500e-12
WARMUP_BITS = 48
COUNTED_BITS = 384
PRBS_SEED = 0x7F


class OffsetError(Exception):
    pass


def write_chars(folder, vdd, rscale, seed, result):
    """The chars.txt that the model's trim reads, with this seed's taps and clock delay."""
    lines = [f"ui_s = {UI:.6e}", f"tx_start_s = {TX_START:.6e}", f"clock_start_s = {CLOCK_START:.6e}",
             f"clock_delay_s = {result['clock_delay']:.6e}", f"vdd_v = {vdd:g}", f"r_term_ohm = {50 * rscale:g}",
             f"warmup_bits = {WARMUP_BITS}", f"counted_bits = {COUNTED_BITS}", f"prbs_seed = {PRBS_SEED}"]
    lines += [f"t{k}_v = {tap:.6f}" for k, tap in enumerate(result["taps"])]
    lines.append(f"mismatch_seed = {seed}")
    (folder / "chars.txt").write_text("\n".join(lines) + "\n")


def read_codes(path):
    """The signed trims trim_0 .. trim_28 of a codes.txt."""
    values = blocks.read_named(path)
    codes = []
    for c in range(blocks.DETECTOR + 1):
        name = f"trim_{c}"
        if name not in values:
            raise OffsetError(f"{path}: no {name}")
        code = values[name]
        if code != int(code) or not -31 <= code <= 31:
            raise OffsetError(f"{path}: {name} = {code:g} is not a code of -31..31")
        codes.append(int(code))
    return codes


def trim_on_model(folder):
    binary = ROOT / "build" / "model" / "ilmora"
    if not binary.exists():
        raise OffsetError(f"{binary} is missing; run make first")
    (folder / "codes.txt").unlink(missing_ok=True)
    result = subprocess.run([str(binary), "trim", str(folder)], capture_output=True, text=True)
    (folder / "trim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise OffsetError(f"the model's trim failed (exit {result.returncode}): {result.stderr.strip()[:400]}")
    figures = dict(re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", result.stdout, re.M))
    return read_codes(folder / "codes.txt"), figures


def trained_plan(c, code, taps):
    """The trained trip at the reference common mode, then CM_STEP above and below it.

    The outer thresholds multiply offset and trim alike, so the first trip gets the reach of the
    untrimmed one. The moves at CM_REACH come from the characterisation of seed 1 at code 0, the
    table that the model reads, because two more segments in every trained deck cost about a
    fifth of the bench.
    """
    nominal = blocks.nominal_threshold(c, taps)
    return [blocks.segment(code=code, cm=0.0, start=nominal, step=0.1, decisions=11, settle=blocks.START_SETTLE),
            blocks.segment(code=code, cm=CM_STEP, start=None, step=0.032, decisions=9, settle=1),
            blocks.segment(code=code, cm=-CM_STEP, start=None, step=0.032, decisions=9, settle=1)]


def trained_rows(trips, taps):
    """Residual against the nominal threshold and the moves at +-CM_STEP of each comparator's trained trips."""
    rows = {}
    for c, found in trips.items():
        if len(found) != 3:
            raise OffsetError(f"comparator {c}: {len(found)} trained trips, expected 3")
        trip, up, down = found
        rows[c] = {"residual": trip - blocks.nominal_threshold(c, taps), "up": up - trip, "down": down - trip}
    missing = [c for c in range(blocks.DETECTOR + 1) if c not in rows]
    if missing:
        raise OffsetError(f"comparators {missing} were not measured")
    return rows


def measure_trained(env, folder, vdd, seed, codes, taps):
    jobs = {k: (blocks.run_servo_deck, (env, folder / f"trained_slice{k}", seed,
                                        {c: trained_plan(c, codes[c], taps) for c in blocks.slice_comparators(k)}, vdd))
            for k in range(blocks.SLICES)}
    results, errors = blocks.run_all(jobs, blocks.worker_count())
    if errors:
        raise OffsetError("; ".join(errors))
    trips = {c: found for result in results.values() for c, found in result[0].items()}
    return trained_rows(trips, taps), sum(result[2] for result in results.values())


def half_steps(trips, scales, shifts):
    """Calibration trip less mission trip of each comparator, in its own bit-0 steps.

    A comparator's bit-0 step is the reference comparator's shift at code +1 times the comparator's
    positive trim scale. Code 0 shares the positive sign select, and the step from it to -1 also
    holds the difference between the two selects, so that side is not used.
    """
    if not shifts.get(1, 0.0) > 0.0:
        raise OffsetError(f"the reference shift at code +1 is {shifts.get(1)} V, where it must raise the trip")
    ratios = {}
    for c in range(blocks.DETECTOR + 1):
        if c not in trips or c not in scales:
            raise OffsetError(f"comparator {c} has no calibration trip or trim scale")
        (mission, calibration), (plus, _) = trips[c], scales[c]
        bit0 = plus * shifts[1]
        if not math.isfinite(calibration - mission) or not bit0 > 0.0:
            raise OffsetError(f"comparator {c}: shift {calibration - mission} V over a bit-0 step of {bit0} V")
        ratios[c] = (calibration - mission) / bit0
    return ratios


def run_seed(env, folder, vdd, rscale, seed):
    """Characterise, trim on the model and measure the trained comparators of one mismatch seed."""
    sub = folder / f"seed{seed}"
    # the lane's mismatch seed runs the lane's slice decks, common-mode segments and all, so that
    # they are taken from the lane's runs at this corner
    result = blocks.characterise_blocks(env, sub, vdd, seed, ripple_terms=False, cm_segments=seed == LANE_SEED)
    write_chars(sub, vdd, rscale, seed, result)
    codes, figures = trim_on_model(sub)
    rows, seconds = measure_trained(env, sub, vdd, seed, codes, result["taps"])

    shifts = result["shifts"]
    gap, one_bit, side = blocks.largest_gap(shifts)
    print(f"# seed {seed}: model trim_error {figures.get('trim_error', '?')}, trim_ui {figures.get('trim_ui', '?')}")
    ratios = half_steps(result["trips"], result["scales"], shifts)
    far = reach_moves(result["measured"]) if seed == LANE_SEED else {}
    print(f"# seed {seed}: c code trip_mission_mv residual_mv cm_plus15_mv cm_minus15_mv half_step_over_bit0"
          + (" cm_plus80_mv cm_minus80_mv (code 0)" if far else ""))
    for c in range(blocks.DETECTOR + 1):
        row = rows[c]
        line = (f"#   {c:2d} {codes[c]:+3d} {result['trips'][c][0] * 1e3:8.3f} {row['residual'] * 1e3:7.3f} "
                f"{row['up'] * 1e3:+7.3f} {row['down'] * 1e3:+7.3f} {ratios[c]:6.3f}")
        if c in far:
            line += f" {far[c][0] * 1e3:+8.3f} {far[c][1] * 1e3:+8.3f}"
        print(line)
    return {"rows": rows, "reach": blocks.trim_reach(shifts), "gap": (gap, one_bit, side, seed),
            "half_steps": ratios, "far": far, "seconds": result["cpu_seconds"] + seconds}


def reach_moves(trips):
    """Moves at +CM_REACH and -CM_REACH against the mission trip of every slice comparator, from the
    characterisation at code 0, whose plan ends on those two segments."""
    moves = {}
    for c in range(blocks.DETECTOR):
        found = trips.get(c)
        if found is None or len(found) != len(blocks.comparator_plan(c)):
            raise OffsetError(f"comparator {c}: no common-mode trips in the characterisation")
        moves[c] = (found[-2] - found[0], found[-1] - found[0])
        if not all(math.isfinite(move) for move in moves[c]):
            raise OffsetError(f"comparator {c}: common-mode moves {moves[c]}")
    return moves


def summarise(seeds):
    """The bench figures over all seeds, in mV."""
    rows = [row for seed in seeds for row in seed["rows"].values()]
    slice_rows = [row for seed in seeds for c, row in seed["rows"].items() if c != blocks.DETECTOR]
    if not rows or not slice_rows:
        raise OffsetError("no comparator measured")
    gap, one_bit, _, seed = max(seed["gap"] for seed in seeds)
    if one_bit <= 0:
        raise OffsetError(f"seed {seed}: the one-bit trim step is {one_bit * 1e3:.3f} mV")
    half_steps = [ratio for seed in seeds for ratio in seed["half_steps"].values()]
    if not any(seed["far"] for seed in seeds):
        raise OffsetError("no seed carries the common-mode trips at CM_REACH")
    if len(half_steps) != len(rows):
        raise OffsetError(f"{len(half_steps)} calibration shifts for {len(rows)} comparators")
    return {"trimmed_offset_mv": max(abs(row["residual"]) for row in rows) * 1e3,
            "comparators": len(rows),
            "cm_threshold_error_mv": max(max(abs(row["up"]), abs(row["down"])) for row in slice_rows) * 1e3,
            "cm80_threshold_error_mv": max(abs(move) for seed in seeds for moves in seed["far"].values()
                                           for move in moves) * 1e3,
            "trim_reach_mv": min(seed["reach"] for seed in seeds) * 1e3,
            "trim_largest_gap_mv": gap * 1e3,
            "trim_gap_over_step": gap / one_bit,
            "half_step_over_bit0_min": min(half_steps),
            "half_step_over_bit0_max": max(half_steps)}


def main():
    env = {"header": os.environ.get("SIGNOFF_HEADER"), "netlist": os.environ.get("SIGNOFF_NETLIST")}
    if not env["header"] or not env["netlist"]:
        raise OffsetError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run through signoff sim or signoff run")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    rscale = float(os.environ.get("SIGNOFF_RSCALE", "1"))

    # a seed that fails does not stop the other, so one run shows every failure
    seeds, failures = [], []
    for seed in SEEDS:
        try:
            seeds.append(run_seed(env, folder, vdd, rscale, seed))
        except (OffsetError, blocks.BlocksError, SimulationError) as error:
            print(f"# seed {seed} stopped: {error}", flush=True)
            failures.append(f"seed {seed}: {error}")
    if failures:
        raise OffsetError("; ".join(failures))

    figures = summarise(seeds)
    worst_gap = max(seed["gap"] for seed in seeds)
    print("# detector comparator: common mode of its whole input moved, not counted in cm_threshold_error_mv "
          "or cm80_threshold_error_mv")
    print(f"# largest trim gap on seed {worst_gap[3]}, one-bit step there {worst_gap[1] * 1e3:.3f} mV")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if name != "comparators" else f"{name} = {value}")
    print(f"cpu_seconds = {sum(seed['seconds'] for seed in seeds):.0f}")
    print(f"shared_cpu_seconds = {ngspice_jobs.shared_seconds():.0f}")
    print(f"# shared_cpu_seconds: {len(ngspice_jobs.shared_runs)} runs taken from identical runs of another bench, "
          "not counted in cpu_seconds")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OffsetError, blocks.BlocksError, SimulationError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
