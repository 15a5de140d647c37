#!/usr/bin/env python3
"""Detector bench: characterise the detector, trim and read droops on the model, then read them on transistors."""

import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import blocks
from ngspice_jobs import SimulationError, check_end, place_deck, read_table, run_ngspice, say, signoff_env

ROOT = Path(__file__).resolve().parent.parent
SEED = 1
DROOPS_MV = [0, 30, 60, 10, 40, 20, 50]
RIPPLE_VPP = 0.030
PHASES = 8
BITS = 6
CODES = 1 << BITS

# A code is held 60 ns from the end of its ramp to the clock edge. The tap settles with a time
# constant of 8 to 10 ns at tt, and a move of one code is within 0.01 mV at the edge. The clock
# stays low meanwhile, so the solver takes long steps through the settling. The first search's
# first code is in place from the operating point, and its clock edge comes at FIRST_EDGE.
FIRST_EDGE = 1e-9
CODE_RAMP = 100e-12
HOLD = 60e-9
CLOCK_RAMP = 25e-12
CLOCK_HIGH = 225e-12
READ_DELAY = 600e-12
WINDOW_START = 450e-12
WINDOW_END = 850e-12
WINDOW_RAMP = 50e-12
STEP = CODE_RAMP + HOLD + 1e-9
SEARCH = BITS * STEP
SUPPLY_RAMP = 400e-12
MAX_STEP = "2n"

# The charge tolerance lies below a wire load's charge (0.15 fF at 0.7 V is 1e-16 C), so every net's
# own capacitance holds the step through code changes, clock edges and decisions. At the default of
# 1e-14 C no net limited the step there, and a step that grew through one of these events failed and
# no shorter step recovered it. At 1e-17 C the first code change still stopped. The step marks are
# PWL corners around each event, where the solver starts again from a short step. With either alone
# every search stopped at the first code change. A search that still stops is run again at the
# next tolerance.
CHARGE_TOLERANCES = [3e-18, 7.5e-19, 1.875e-19]
CHANGE_MARKS = (-20e-12, 300e-12)
RISE_MARKS = (-20e-12, 130e-12)
FALL_MARKS = (230e-12, 360e-12)
MARK_RAMP = 10e-12
LEVEL_MARGIN = 0.2
WORKERS = int(os.environ.get("DETECTOR_WORKERS", "2"))


class DetectorError(Exception):
    pass


def supply_values(vdd, droop, ripple=True):
    """AVDD at the eight phases of the ripple that the comparator samples, one search each.

    The comparator samples every 500 ps, so a 250 MHz ripple is seen at eight phases 45 degrees apart.
    """
    amplitude = RIPPLE_VPP / 2 if ripple else 0.0
    return [vdd - droop + amplitude * math.sin(2 * math.pi * k / PHASES) for k in range(PHASES)]


def trial_code(decided, step):
    """Code tried at a search step: the bits decided so far and the next bit down set."""
    if not 0 <= step < BITS or len(decided) != step:
        raise DetectorError(f"step {step} after {len(decided)} decisions")
    code = sum(1 << (BITS - 1 - bit) for bit, above in enumerate(decided) if above)
    return code | 1 << (BITS - 1 - step)


def search_code(steps):
    """Final code of one search from its (applied code, decision) steps, each code checked
    against the decisions before it; a decision of 1 keeps the bit tried."""
    if len(steps) != BITS:
        raise DetectorError(f"{len(steps)} search steps, expected {BITS}")
    decided = []
    for step, (applied, above) in enumerate(steps):
        expected = trial_code(decided, step)
        if applied != expected:
            raise DetectorError(f"step {step}: code {applied} applied where the search asks {expected}")
        if above not in (0, 1):
            raise DetectorError(f"step {step}: decision {above} is not 0 or 1")
        decided.append(above)
    return sum(1 << (BITS - 1 - bit) for bit, above in enumerate(decided) if above)


def half_supply(codes, tap0, tap_step):
    """Mean half supply over the searches of one reading: the tap between each code and the next.

    A search ends on the highest code whose tap lies below the half supply, so the half supply lies
    half a step above that tap on average, and the offset cancels against the baseline.
    """
    if not codes:
        raise DetectorError("no codes")
    if any(not 0 <= code < CODES for code in codes):
        raise DetectorError(f"codes {codes} outside 0..{CODES - 1}")
    if not tap_step > 0:
        raise DetectorError(f"tap step {tap_step} is not positive")
    return tap0 + tap_step * (sum(codes) / len(codes) + 0.5)


def droop_reading(baseline_half, half):
    """Droop referred to the supply, positive when the supply has fallen."""
    return 2 * (baseline_half - half)


def worst_error(readings):
    """Signed reading error of largest magnitude over (injected, read) pairs, and its droop."""
    if not readings:
        raise DetectorError("no readings")
    worst = None
    for injected, read in readings:
        error = read - injected
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, injected)
    return worst


def sensible(code):
    """A search that ends at either end of the string has not found the trip."""
    return 0 < code < CODES - 1


# model

def write_model_inputs(folder, vdd, seed, detector, trips, shifts, clock_delay):
    with open(folder / "detector_comparator.txt", "w") as out:
        out.write(f"# detector comparator, mismatch seed {seed}, trips in V at trim code 0\n")
        out.write(f"trip_mission_v = {trips[0]:.6e}\ntrip_cal_v = {trips[1]:.6e}\n")
        for name, index, code in (("plus", 2, blocks.SCALE_CODE), ("minus", 3, -blocks.SCALE_CODE)):
            out.write(f"trim_scale_{name} = {(trips[index] - trips[1]) / shifts[code]:.5f}\n")
        out.write(f"vdd_v = {vdd:g}\nclock_delay_s = {clock_delay:.6e}\n")
    with open(folder / "trim_steps.txt", "w") as out:
        out.write(f"# detector comparator, mismatch seed {seed}; code shift_v against code 0\n")
        for code in blocks.TRIM_CODES:
            out.write(f"{code} {shifts[code]:.6e}\n")
    with open(folder / "detector.txt", "w") as out:
        out.write(f"divider_ratio = {detector['half'] / detector['vdd']:.6f}\n")
        out.write(f"tap0_v = {detector['tap0']:.6e}\n")
        out.write(f"tap_step_v = {(detector['tap63'] - detector['tap0']) / 63:.6e}\n")


def parse_model(text):
    """Trim, baseline and the reading of each droop from the model's output."""
    figures = {}
    for line in text.split("\n"):
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise DetectorError(f"model figure {name} = '{value}' is not a number") from None
    needed = ["detector_trim", "baseline_code", "sweeps_per_reading_ok"] + [f"reading_{d}_mv" for d in DROOPS_MV]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise DetectorError(f"the model printed no {' '.join(missing)}")
    trim = figures["detector_trim"]
    if trim != int(trim) or not -31 <= trim <= 31:
        raise DetectorError(f"detector_trim = {trim:g} is not a code of -31..31")
    if figures["sweeps_per_reading_ok"] != 1:
        raise DetectorError("the model's sweep counter did not advance exactly once a reading")
    return {"trim": int(trim), "baseline": figures["baseline_code"],
            "readings": {d: figures[f"reading_{d}_mv"] * 1e-3 for d in DROOPS_MV}, "figures": figures}


def run_model(folder):
    """The model's detector run; returns its figures and its CPU seconds."""
    binary = ROOT / "build" / "model" / "ilmora"
    if not binary.exists():
        raise DetectorError(f"{binary} is missing; run make first")
    output, errors = folder / "model.log", folder / "model_errors.log"
    with open(output, "w") as out, open(errors, "w") as err:
        process = subprocess.Popen([str(binary), "detector", str(folder)], stdout=out, stderr=err,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise DetectorError(f"the model's detector run failed (exit {code}): "
                            f"{errors.read_text(errors='replace').strip()[:400]}")
    return parse_model(output.read_text()), usage.ru_utime + usage.ru_stime


# transistors

def search_start(search):
    """The first code change of a search; the first search's lies before time 0."""
    return FIRST_EDGE - CODE_RAMP - HOLD + search * SEARCH


def code_change(search, step):
    return search_start(search) + step * STEP


def clock_edge(search, step):
    return code_change(search, step) + CODE_RAMP + HOLD


def written(value):
    """A level as the decks print it."""
    return f"{value:.9g}"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {written(v)}" for t, v in points) + ")"


def pulses(intervals, ramp):
    """PWL of 0 with a 1 over each (start, end), ramps inside the interval. A first interval that
    starts before time 0 is at 1 from the operating point."""
    points = [(0.0, 0.0)]
    for index, (start, end) in enumerate(intervals):
        if start > 0:
            points += [(start, 0.0), (start + ramp, 1.0), (end, 1.0), (end + ramp, 0.0)]
        elif index == 0 and end > 0:
            points = [(0.0, 1.0), (end, 1.0), (end + ramp, 0.0)]
        else:
            raise DetectorError(f"pulse {index} from {start:.4e} to {end:.4e} s starts before time 0")
    return pwl(points)


def timing_parameters():
    """The step clock and copy windows of the search deck in ps: a step's length, the first code
    change, and the copy window after the clock edge with its ramps."""
    edge = (CODE_RAMP + HOLD) * 1e12
    return {"step_ps": f"{STEP * 1e12:.6g}", "start_ps": f"{search_start(0) * 1e12:.6g}",
            "copy_from_ps": f"{edge + WINDOW_START * 1e12:.6g}", "copy_to_ps": f"{edge + WINDOW_END * 1e12:.6g}",
            "copy_ramp_ps": f"{WINDOW_RAMP * 1e12:.6g}"}


def search_deck(seed, trim, supplies, vdd, charge_tolerance=CHARGE_TOLERANCES[0]):
    """Data files of the plain deck detector_search, one search per supply value: the run's parameters
    and the supply, clock, step mark and code sources. Returns them and the stop time."""
    searches = len(supplies)
    stop = search_start(searches)
    blocks.sign_magnitude(trim)
    parameters = {"mismatch_seed": seed, "trim": int(trim), "chgtol": f"{charge_tolerance:g}", "stop": f"{stop:.6e}",
                  "first_supply": written(supplies[0]), "clock_pin": f"{blocks.CLOCK_PIN_F:.6g}",
                  **timing_parameters()}
    points = [(0.0, supplies[0])]
    for search in range(1, searches):
        moment = search_start(search)
        points += [(moment, supplies[search - 1]), (moment + SUPPLY_RAMP, supplies[search])]
    lines = [f"vavdd avdd 0 {pwl(points)}"]
    points = [(0.0, 0.0)]
    for search in range(searches):
        for step in range(BITS):
            edge = clock_edge(search, step)
            points += [(edge, 0.0), (edge + CLOCK_RAMP, vdd), (edge + CLOCK_RAMP + CLOCK_HIGH, vdd),
                       (edge + 2 * CLOCK_RAMP + CLOCK_HIGH, 0.0)]
    lines.append(f"vck cksrc 0 {pwl(points)}")
    marks = [("change", code_change, *CHANGE_MARKS), ("rise", clock_edge, *RISE_MARKS), ("fall", clock_edge, *FALL_MARKS)]
    for name, at, begin, end in marks:
        windows = [(at(search, step) + begin, at(search, step) + end) for search in range(searches)
                   for step in range(BITS) if at(search, step) + begin > 0]
        lines.append(f"v{name}mark {name}mark 0 {pulses(windows, MARK_RAMP)}")
    for bit in range(BITS):
        step = BITS - 1 - bit
        tried = [(code_change(s, step), code_change(s, step + 1)) for s in range(searches)]
        lines.append(f"vtried{bit} tried{bit} 0 {pulses(tried, CODE_RAMP)}")
        # bit 0 is tried at the last step and kept by no later one, so the deck ties its kept level
        if step < BITS - 1:
            kept = [(code_change(s, step + 1), search_start(s + 1)) for s in range(searches)]
            lines.append(f"vkept{bit} kept{bit} 0 {pulses(kept, CODE_RAMP)}")
    run = "".join(f".param {name}={value}\n" for name, value in parameters.items())
    return {"run.sp": run, "stimulus.sp": "\n".join(lines) + "\n"}, stop


def level(table, name, moment):
    """A logic level at one instant, as 0 or 1; a level between the rails fails."""
    value = blocks.sample(table["time"], table[name], moment) / blocks.sample(table["time"], table["avdd"], moment)
    if LEVEL_MARGIN < value < 1 - LEVEL_MARGIN:
        raise DetectorError(f"{name} at {value:.2f} of the supply at {moment * 1e9:.3f} ns")
    return 1 if value > 0.5 else 0


def applied_code(table, moment):
    return sum(level(table, f"c{bit}", moment) << bit for bit in range(BITS))


def read_searches(table, searches, tap0, tap_step):
    """Final code of each search, and the worst distance of the tap from its code's level at a clock edge."""
    codes, settling = [], 0.0
    for search in range(searches):
        steps = []
        for step in range(BITS):
            settled = max(0.0, code_change(search, step) + CODE_RAMP + 50e-12)
            edge = clock_edge(search, step)
            code = applied_code(table, settled)
            if applied_code(table, edge) != code:
                raise DetectorError(f"search {search} step {step}: the code moved during its hold")
            steps.append((code, level(table, "q", edge + READ_DELAY)))
            tap = blocks.sample(table["time"], table["tap"], edge)
            settling = max(settling, abs(tap - (tap0 + tap_step * code)))
        try:
            codes.append(search_code(steps))
        except DetectorError as error:
            raise DetectorError(f"search {search}: {error}") from None
    return codes, settling


def search_key(supply, trim, seed, charge_tolerance):
    """What makes a search deck: the supply as written into it, the trim, the seed and the solver's
    first charge tolerance."""
    if isinstance(supply, bool) or not isinstance(supply, (int, float)) or not math.isfinite(supply) or supply <= 0:
        raise DetectorError(f"supply value {supply!r} is not a positive number")
    if trim != int(trim) or not -31 <= trim <= 31:
        raise DetectorError(f"trim {trim!r} is not a code of -31..31")
    return written(supply), int(trim), seed, charge_tolerance


def distinct_searches(readings, trim, seed, charge_tolerance=CHARGE_TOLERANCES[0]):
    """The distinct search decks of every reading, in the order first needed, and the deck that
    each (reading, phase) takes its code from."""
    decks, needs = {}, {}
    for name, supplies in readings:
        if not supplies:
            raise DetectorError(f"{name}: no supply values")
        if any(reading == name for reading, _ in needs):
            raise DetectorError(f"reading {name} given twice")
        for phase, supply in enumerate(supplies):
            key = search_key(supply, trim, seed, charge_tolerance)
            decks.setdefault(key, supply)
            needs[(name, phase)] = key
    return decks, needs


def run_search(env, folder, seed, trim, supply, vdd, tap0, tap_step):
    """Runs one search, at a tighter charge tolerance after a stop, each run in its own folder;
    returns its code, the settling figure, the CPU seconds of the run that finished and the number
    of stops."""
    seconds, stops = 0.0, []
    for attempt, tolerance in enumerate(CHARGE_TOLERANCES):
        data, stop = search_deck(seed, trim, [supply], vdd, tolerance)
        run_folder = folder if attempt == 0 else folder / f"retry{attempt}"
        path = place_deck("detector_search", run_folder, env, data, "search.sp")
        try:
            _, used = run_ngspice(path, label=f"{folder.parent.name}/{run_folder.relative_to(folder.parent)}", quiet=True)
        except SimulationError as error:
            stops.append(f"chgtol {tolerance:g}: {error}")
            say(f"# {folder.name}: stopped at chgtol {tolerance:g}, run again")
            continue
        seconds += used
        table_path = run_folder / "search.txt"
        check_end(table_path, stop)
        table = read_table(table_path, ["q", "avdd", "tap", "half", *[f"c{bit}" for bit in range(BITS)]])
        try:
            codes, settling = read_searches(table, 1, tap0, tap_step)
        except (DetectorError, blocks.BlocksError) as error:
            raise DetectorError(f"{folder.name}: {error}") from None
        return codes[0], settling, seconds, len(stops)
    raise DetectorError(f"{folder.name}: every run stopped; " + "; ".join(stops))


# characterisation

def characterisation_plan():
    """Mission and calibration trips at code 0, calibration at +-16, and mission at every trim code
    that the model's trim steps need."""
    plan = [blocks.segment(start=0.0, step=0.1, decisions=11, settle=1),
            blocks.segment(cal_en=1, start=0.0, step=0.05, decisions=10, settle=2),
            blocks.segment(cal_en=1, code=blocks.SCALE_CODE, start=None, step=0.1, decisions=11, settle=1),
            blocks.segment(cal_en=1, code=-blocks.SCALE_CODE, start=None, step=0.2, decisions=12, settle=1)]
    return plan + [blocks.segment(code=code, start=0.0, step=0.1, decisions=12, settle=1) for code in blocks.TRIM_CODES]


def characterise(env, folder, vdd, seed):
    jobs = {"detector": (blocks.run_static, (blocks.detector_deck(env, folder, seed), blocks.DETECTOR_NAMES)),
            "comparator": (blocks.run_trip_deck, (env, folder / "blocks_comparator28", seed, blocks.DETECTOR,
                                                  characterisation_plan(), vdd))}
    results, errors = blocks.run_all(jobs, WORKERS)
    if errors:
        raise DetectorError("; ".join(errors))
    detector = blocks.check_levels(results["detector"][0], vdd)
    trips, table, _ = results["comparator"]
    shifts = {code: trip - trips[0] for code, trip in zip(blocks.TRIM_CODES, trips[4:])}
    delay = blocks.clock_delay(table, vdd)
    seconds = results["detector"][1] + results["comparator"][2]
    return detector, trips, shifts, delay, seconds


def main():
    env, folder, vdd = signoff_env(DetectorError)

    # characterise and train on the model
    detector, trips, shifts, delay, characterisation_seconds = characterise(env, folder, vdd, SEED)
    write_model_inputs(folder, vdd, SEED, detector, trips, shifts, delay)
    tap0 = detector["tap0"]
    tap_step = (detector["tap63"] - detector["tap0"]) / 63
    model, model_seconds = run_model(folder)
    say(f"# detector comparator trips {trips[0] * 1e3:.3f} mV mission, {trips[1] * 1e3:.3f} mV calibration; "
        f"trim {model['trim']:+d} from the model, baseline {model['baseline']:.3f} codes on the model")

    # baseline and droops on transistors, each distinct search deck run once
    decks, needs = distinct_searches(readings_plan(vdd), model["trim"], SEED)
    folders = {key: folder / f"search{index:02d}" for index, key in enumerate(decks)}
    for key, supply in decks.items():
        users = ", ".join(f"{name} phase {phase}" for (name, phase), need in needs.items() if need == key)
        say(f"# {folders[key].name}: AVDD {key[0]} V for {users}")
    say(f"# {len(decks)} distinct search decks for {len(needs)} searches")
    jobs = {key: (run_search, (env, folders[key], SEED, model["trim"], supply, vdd, tap0, tap_step))
            for key, supply in decks.items()}
    results, errors = run_jobs(jobs)
    searches = reading_codes(needs, {key: result[0] for key, result in results.items()})
    for name, codes in searches.items():
        say(f"# {name}: codes {' '.join(str(code) for code in codes)}")
    if "baseline" not in searches or not sensible_codes(searches["baseline"]):
        raise DetectorError("no baseline: " + "; ".join(errors or ["a baseline search ended at an end of the string"]))
    seconds = {"characterisation": characterisation_seconds, "model": model_seconds,
               "searches": sum(result[2] for result in results.values())}
    return report(searches, list(results.values()), errors, model, tap0, tap_step, seconds)


def reading_codes(needs, codes):
    """The codes of each reading, phase by phase, from the codes of the distinct decks; a reading
    with a deck that gave no code is left out."""
    phases = {}
    for (name, phase), key in needs.items():
        phases.setdefault(name, {})[phase] = key
    readings = {}
    for name, keys in phases.items():
        if sorted(keys) != list(range(len(keys))):
            raise DetectorError(f"{name}: phases {sorted(keys)}")
        if all(keys[phase] in codes for phase in keys):
            readings[name] = [codes[keys[phase]] for phase in range(len(keys))]
    return readings


def readings_plan(vdd):
    """The quiet baseline and each droop, as the supply values of their searches."""
    return [("baseline", supply_values(vdd, 0.0, ripple=False))] + \
        [(f"droop{droop}", supply_values(vdd, droop * 1e-3)) for droop in DROOPS_MV]


def sensible_codes(codes):
    return len(codes) == PHASES and all(sensible(code) for code in codes)


def run_jobs(jobs):
    """Runs (function, arguments) jobs two at a time; returns the results and every failure."""
    results, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in jobs.items()}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (SimulationError, blocks.BlocksError, DetectorError) as error:
                errors.append(str(error))
    return results, errors


def report(searches, runs, errors, model, tap0, tap_step, seconds):
    baseline_codes = searches["baseline"]
    baseline_half = half_supply(baseline_codes, tap0, tap_step)
    pairs, read = [], 0
    print(f"# baseline codes {' '.join(str(c) for c in baseline_codes)}, half supply {baseline_half * 1e3:.2f} mV")
    print("# droop_mv transistor_mv model_mv codes")
    for droop in DROOPS_MV:
        name = f"droop{droop}"
        if name not in searches:
            print(f"#   {droop:3d} not read")
            continue
        codes = searches[name]
        if not sensible_codes(codes):
            print(f"#   {droop:3d} codes {' '.join(str(c) for c in codes)} reach an end of the string, not counted")
            continue
        reading = droop_reading(baseline_half, half_supply(codes, tap0, tap_step))
        pairs.append((droop * 1e-3, reading))
        read += 1
        print(f"#   {droop:3d} {reading * 1e3:7.2f} {model['readings'][droop] * 1e3:7.2f}   "
              f"{' '.join(str(c) for c in codes)}")
    for error in errors:
        print(f"# failed: {error}")
    if not pairs:
        raise DetectorError("no droop was read")
    worst, at = worst_error(pairs)
    model_worst, model_at = worst_error([(d * 1e-3, r) for d, r in model["readings"].items()])
    settling = max(run[1] for run in runs)
    reruns = sum(run[3] for run in runs)
    # a stopped run returns no CPU figure, so its share is what the children used beyond the others
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    finished = seconds["characterisation"] + seconds["searches"]
    stopped = max(0.0, usage.ru_utime + usage.ru_stime - finished - seconds["model"])
    print(f"# worst transistor error at {at * 1e3:.0f} mV droop, worst model error at {model_at * 1e3:.0f} mV")
    print(f"# tap against its code's level at the clock edges, worst {settling * 1e3:.3f} mV")
    print(f"# search runs that stopped and were run again at a tighter charge tolerance: {reruns}")
    print(f"# cpu: characterisation {seconds['characterisation']:.1f} s, {len(runs)} searches "
          f"{seconds['searches']:.1f} s, stopped runs and rounding {stopped:.1f} s, model {seconds['model']:.1f} s")
    print(f"reading_error_mv = {abs(worst) * 1e3:.3f}")
    print(f"droops = {read}")
    print(f"baseline_code = {sum(baseline_codes) / len(baseline_codes):.3f}")
    print(f"model_reading_error_mv = {abs(model_worst) * 1e3:.3f}")
    print(f"model_baseline_code = {model['baseline']:.3f}")
    print(f"detector_trim = {model['trim']}")
    blocks.print_bracket_ratio()
    print(f"cpu_seconds = {finished + stopped + seconds['model']:.0f}")
    return 1 if errors else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DetectorError, blocks.BlocksError, SimulationError) as error:
        print(f"detector: {error}", file=sys.stderr)
        sys.exit(1)
