#!/usr/bin/env python3
"""Offset bench: characterise, trim on the model, then measure every trimmed comparator on transistors."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import blocks
from ngspice_jobs import SimulationError, say, signoff_env, submit

ROOT = Path(__file__).resolve().parent.parent
SEEDS = [1, 2]
# the lane's mismatch seed, whose slice decks the lane waits for
LANE_SEED = 1


def seed_rank(seed):
    """Slot rank of a seed's runs: the lane's seed shares its slice decks with the lane's characterisation."""
    return 1 if seed == LANE_SEED else 0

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
    """The trained trip at the reference common mode.

    A trained comparator lies within a few mV of its threshold, so the servo reaches 50 mV about it;
    a trip beyond that widens the deck.
    """
    return [blocks.segment(code=code, cm=0.0, start=blocks.nominal_threshold(c, taps), step=0.025, decisions=9,
                           settle=blocks.START_SETTLE)]


def trained_residuals(trips, taps):
    """Each comparator's trained trip against its nominal threshold."""
    residuals = {}
    for c, found in trips.items():
        if len(found) != 1:
            raise OffsetError(f"comparator {c}: {len(found)} trained trips, expected 1")
        residuals[c] = found[0] - blocks.nominal_threshold(c, taps)
    missing = [c for c in range(blocks.DETECTOR + 1) if c not in residuals]
    if missing:
        raise OffsetError(f"comparators {missing} were not measured")
    return residuals


def measure_trained(env, folder, vdd, seed, codes, taps):
    jobs = {k: (blocks.run_servo_deck, (env, folder / f"trained_slice{k}", seed,
                                        {c: trained_plan(c, codes[c], taps) for c in blocks.slice_comparators(k)}, vdd))
            for k in range(blocks.SLICES)}
    results, errors = blocks.run_all(jobs, blocks.worker_count())
    if errors:
        raise OffsetError("; ".join(errors))
    trips = {c: found for result in results.values() for c, found in result[0].items()}
    return trained_residuals(trips, taps), sum(result[2] for result in results.values())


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
    result = blocks.characterise_blocks(env, sub, vdd, seed, ripple_terms=False)
    write_chars(sub, vdd, rscale, seed, result)
    codes, figures = trim_on_model(sub)
    residuals, seconds = measure_trained(env, sub, vdd, seed, codes, result["taps"])

    shifts = result["shifts"]
    gap, one_bit, side = blocks.largest_gap(shifts)
    ratios = half_steps(result["trips"], result["scales"], shifts)
    lines = [f"# seed {seed}: model trim_error {figures.get('trim_error', '?')}, trim_ui {figures.get('trim_ui', '?')}",
             f"# seed {seed}: c code trip_mission_mv residual_mv half_step_over_bit0"]
    lines += [f"#   {c:2d} {codes[c]:+3d} {result['trips'][c][0] * 1e3:8.3f} {residuals[c] * 1e3:7.3f} {ratios[c]:6.3f}"
              for c in range(blocks.DETECTOR + 1)]
    say("\n".join(lines))
    return {"residuals": residuals, "reach": blocks.trim_reach(shifts), "gap": (gap, one_bit, side, seed),
            "half_steps": ratios, "seconds": result["cpu_seconds"] + seconds}


def summarise(seeds):
    """The bench figures over all seeds, in mV."""
    residuals = [residual for seed in seeds for residual in seed["residuals"].values()]
    if not residuals:
        raise OffsetError("no comparator measured")
    gap, one_bit, _, seed = max(seed["gap"] for seed in seeds)
    if one_bit <= 0:
        raise OffsetError(f"seed {seed}: the one-bit trim step is {one_bit * 1e3:.3f} mV")
    half_steps = [ratio for seed in seeds for ratio in seed["half_steps"].values()]
    if len(half_steps) != len(residuals):
        raise OffsetError(f"{len(half_steps)} calibration shifts for {len(residuals)} comparators")
    return {"trimmed_offset_mv": max(abs(residual) for residual in residuals) * 1e3,
            "comparators": len(residuals),
            "trim_reach_mv": min(seed["reach"] for seed in seeds) * 1e3,
            "trim_largest_gap_mv": gap * 1e3,
            "trim_gap_over_step": gap / one_bit,
            "half_step_over_bit0_min": min(half_steps),
            "half_step_over_bit0_max": max(half_steps)}


def main():
    env, folder, vdd = signoff_env(OffsetError)
    rscale = float(os.environ.get("SIGNOFF_RSCALE", "1"))

    # the seeds run side by side, and one that fails does not stop the other, so one run shows every failure
    seeds, failures = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(SEEDS)) as pool:
        futures = {seed: submit(pool, run_seed, env, folder, vdd, rscale, seed, rank=seed_rank(seed))
                   for seed in SEEDS}
        for seed, future in futures.items():
            try:
                seeds.append(future.result())
            except (OffsetError, blocks.BlocksError, SimulationError) as error:
                say(f"# seed {seed} stopped: {error}")
                failures.append(f"seed {seed}: {error}")
    if failures:
        raise OffsetError("; ".join(failures))

    figures = summarise(seeds)
    worst_gap = max(seed["gap"] for seed in seeds)
    print(f"# largest trim gap on seed {worst_gap[3]}, one-bit step there {worst_gap[1] * 1e3:.3f} mV")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if name != "comparators" else f"{name} = {value}")
    blocks.print_bracket_ratio()
    print(f"cpu_seconds = {sum(seed['seconds'] for seed in seeds):.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OffsetError, blocks.BlocksError, SimulationError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
