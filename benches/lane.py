#!/usr/bin/env python3
"""Lane bench: characterise the front end at the corner, run the model, then the whole transistor lane."""

import argparse
import collections
import concurrent.futures
import functools
import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_jobs import (SimulationError, check_end, cpu_seconds, place_deck, read_table,  # noqa: E402
                          run_ngspice, say, slot_rank, submit)

ROOT = Path(__file__).resolve().parent.parent
UI = 125e-12
EDGE = 15e-12 / 0.8
TX_START = 300e-12
CLOCK_START = 500e-12
PRBS_SEED = 0x7F
PRBS_PERIOD = 127
# the bench supply's logic load switches every 4 ns
RIPPLE_UI = 32
MISMATCH_SEED = 1

# three segments of 128 counted bits count stream bits 48 to 431, the bits of the one-piece lane,
# and three corners side by side then ask nine runs of the eight core slots
WARMUP_BITS = 48
SEGMENTS = 3
SEGMENT_BITS = 128
TAIL_BITS = 16

# 5 ps moved the CTLE output at the sampling instants by 0.23 mV at most against 2 ps, for 28 % less cpu,
# and 10 ps stopped on "timestep too small"
MAX_STEP = "5p"

# a run that still stops is run once more at the step known to pass, and the bench counts it
FALLBACK_STEP = "2p"
# The lane's chain of runs ends the spec check, so its characterisation takes free cores before the
# runs that nothing waits for, and its fit and segment runs before the characterisation.
CHARACTERISATION_RANK = 1
LANE_RANK = 2
step_reruns = []

# Every gain code is modelled alike, as its linear pulse response followed by the CTLE's compression at
# full swing. The pulses come from one .ac of channel, termination and CTLE, with the comparators' signal
# pins lumped on the CTLE outputs, times the spectrum of the transmit pattern's one-UI pulse. The inverse
# transform repeats every 1/PULSE_DF, and 128 ns keeps the channel's slow tail out of the 8 ns that the
# model takes.
PULSE_SPAN = 8e-9
PULSE_DF = 7.8125e6
PULSE_BINS = 10240
PULSE_STEP = 1e-12

# The whole front end's transient pulse at the trained code checks the linear pulse, clocks off. Pulses of
# +-0.1 of a symbol keep the CTLE linear, and half their difference drops the supply's wander of the CTLE
# output. A cursor may differ by 2 % of the main cursor. The CTLE path's own transient at a 2 ps step
# meets the linear pulse within 0.1 %, but with the clocks off the 28 comparators load the CTLE as they
# do at clock low, not as the lumped mean of clock low and high, and that moved the main cursor by 1.3 %
# at ss and the pre-cursor on the rising edge by 0.7 % of the main cursor at tt.
PULSE_CHECK_LEVEL = 0.1
PULSE_CHECK_SPAN = 3e-9
PULSE_CHECK_STEP = "10p"
PULSE_CHECK_FRACTION = 0.02

# The compression y = y_lin - k y_lin^3 of each code is fitted to a full-swing run of the same blocks, clocks
# off, on a seeded random sequence, at the instants within COMPRESSION_WINDOW of the code's pulse peak,
# where the model samples. The model stops where a level lies 10 % past the largest that was fitted. The
# run goes on 2 ns past the last fitted bit, because the pulse peaks 1.1 ns after its start.
COMPRESSION_SEED = 5
COMPRESSION_FIRST = 16
COMPRESSION_BITS = 160
COMPRESSION_TAIL = 16
COMPRESSION_WINDOW = 16e-12
COMPRESSION_STEP = "5p"

# The trained code's full-swing PRBS9 run with the clocks at the lane's phase checks the model, compression
# and all, and its residual is printed apart. PRBS9 keeps the lane's agreement on its PRBS7 bits a
# prediction: no stretch of more than 13 of its bits is also a stretch of PRBS7.
PRBS9_SEED = 0x1FF
PRBS9_FIRST = 8
PRBS9_ROWS = 96

GAIN_CODES = range(8)
# 2 ns of clocks read the clock delay and the ladder taps within 0.05 mV of a 4 ns run at tt, in
# 42 against 68 CPU s
CHARS_SPAN = 2e-9
CHARACTERISATION_DETECTOR_CODE = 40
RECORDED_PHASE = ROOT / "benches" / "lane_phase.txt"
CHANNEL = "bench_channel"
SLICES, COMPARATORS = 4, 7
TRIMS = SLICES * COMPARATORS + 1
CODE_LIMIT = 31

LaneError = SimulationError


def prbs7(seed, count):
    state, bits = seed & 0x7F, []
    if state == 0:
        raise LaneError("a PRBS7 seed of zero never leaves zero")
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def prbs9(seed, count):
    """x^9 + x^5 + 1, the stimulus of the model's check run."""
    if not isinstance(seed, int) or not 0 < seed <= 0x1FF:
        raise LaneError(f"PRBS9 seed {seed!r} is not a nonzero 9-bit state")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 8) ^ (state >> 4)) & 1
        state = ((state << 1) | bit) & 0x1FF
        bits.append(bit)
    return bits


def prbs7_state(seed, steps):
    """Generator state after steps bits, so prbs7(prbs7_state(s, n), m) continues prbs7(s, n)."""
    state = seed & 0x7F
    if state == 0:
        raise LaneError("a PRBS7 seed of zero never leaves zero")
    for _ in range(steps):
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return state


def segment_plan(segments=SEGMENTS, counted=SEGMENT_BITS, warmup=WARMUP_BITS, seed=PRBS_SEED):
    """Segments of one continuous stream, each sending its warm-up from the stream's state there.

    Segment j counts stream bits warmup + j*counted onwards. Its own PRBS starts at stream bit j*counted.
    Every segment's deck starts the bench supply afresh, so a segment starts on a whole number of ripple
    periods and stream bit n sits at ripple phase n mod RIPPLE_UI in every segment.
    """
    if counted % PRBS_PERIOD == 0:
        raise LaneError(f"segments of {counted} bits would all send the same PRBS7 bits")
    if counted % RIPPLE_UI:
        raise LaneError(f"segments of {counted} bits do not start on whole ripple periods of {RIPPLE_UI} UI")
    plan = []
    for index in range(segments):
        start = index * counted
        plan.append({"index": index, "start": start, "state": prbs7_state(seed, start),
                     "first": start + warmup, "count": counted})
    return plan


def pattern_of_bit(seed, n, reference=PRBS_SEED):
    """Position in the PRBS7 period from the reference state of stream bit n of a stream from seed."""
    target = prbs7_state(seed, n)
    state = reference & 0x7F
    for steps in range(PRBS_PERIOD):
        if state == target:
            return steps
        state = prbs7_state(state, 1)
    raise LaneError(f"PRBS7 state 0x{target:02x} is not on the sequence of 0x{reference:02x}")


def named_number(values, path, name, kind):
    """One value of a named file as kind (int or float); a missing or garbled one fails."""
    if name not in values:
        raise LaneError(f"{path}: {name} is missing")
    try:
        return kind(values[name])
    except ValueError:
        word = "an integer" if kind is int else "a number"
        raise LaneError(f"{path}: {name} = {values[name]} is not {word}") from None


def chosen_state(path):
    """The PRBS state and least-margin combination that the model chose, from its codes.txt."""
    values = read_named(path)
    chosen = {}
    for name, low, high in (("prbs_seed", 1, 0x7F), ("coverage_pattern", 0, PRBS_PERIOD - 1),
                            ("coverage_ripple_ui", 0, RIPPLE_UI - 1), ("coverage_bit", 0, 1 << 20)):
        chosen[name] = named_number(values, path, name, int)
        if not low <= chosen[name] <= high:
            raise LaneError(f"{path}: {name} = {chosen[name]} lies outside {low}..{high}")
    return chosen


def carrying_bit(plan, seed, pattern, ripple):
    """The first counted stream bit of the plan that carries the combination, or a failure."""
    for segment in plan:
        for n in range(segment["first"], segment["first"] + segment["count"]):
            if n % RIPPLE_UI == ripple and pattern_of_bit(seed, n) == pattern:
                return n
    raise LaneError(f"no counted bit carries PRBS7 bit {pattern} at ripple phase {ripple} from state 0x{seed:02x}")


def pattern_pwl(levels):
    """PWL points of a +-1 V symbol stream starting at TX_START from 0 V, linear edges of EDGE."""
    points, previous = [(0.0, 0.0)], 0.0
    for index, level in enumerate(levels):
        boundary = TX_START + index * UI
        if level != previous:
            points += [(boundary - EDGE / 2, previous), (boundary + EDGE / 2, level)]
        previous = level
    end = TX_START + len(levels) * UI
    if previous != 0.0:
        points += [(end - EDGE / 2, previous), (end + EDGE / 2, 0.0)]
    return points


def pwl_source(name, node, points):
    body = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"{name} {node} 0 pwl({body})\n"


def code_number(name, value, low, high):
    """A code as the integer it must be; a bool, a fraction or a value outside low..high fails."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise LaneError(f"{name} = {value!r} is not an integer code")
    if not low <= value <= high:
        raise LaneError(f"{name} = {value} lies outside {low}..{high}")
    return value


def code_parameters(codes):
    """codes.sp, the codes that bench_lane_receiver ties to the front end's pins."""
    try:
        trims = list(codes["trims"])
        values = [("gain_code", codes["gain_code"], 0, 7), ("det_code", codes["det_code"], 0, 63),
                  ("ctle_offset", codes["ctle_offset"], -CODE_LIMIT, CODE_LIMIT)]
    except (KeyError, TypeError) as error:
        raise LaneError(f"the codes lack {error}") from None
    if len(trims) != TRIMS:
        raise LaneError(f"{len(trims)} comparator trims, not {TRIMS}")
    values += [(f"trim_{index}", trim, -CODE_LIMIT, CODE_LIMIT) for index, trim in enumerate(trims)]
    lines = [f".param {name}={code_number(name, value, low, high)}" for name, value, low, high in values]
    return generated(lines)


def static_codes(gain_code, detector_code=CHARACTERISATION_DETECTOR_CODE):
    return {"trims": [0] * TRIMS, "ctle_offset": 0, "gain_code": gain_code, "det_code": detector_code}


def read_named(path):
    """'name = value' lines; blank and '#' lines are skipped and anything else fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LaneError(f"{path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise LaneError(f"{path} line {number}: not a name = value line")
        if match.group(1) in values:
            raise LaneError(f"{path} line {number}: {match.group(1)} repeated")
        values[match.group(1)] = match.group(2)
    return values


def read_codes(path):
    """The trained codes that the model wrote, checked for range before any deck uses them."""
    values = read_named(path)

    def integer(name, low, high):
        if name not in values:
            raise LaneError(f"{path}: {name} is missing")
        try:
            number = int(values[name])
        except ValueError:
            raise LaneError(f"{path}: {name} = {values[name]} is not an integer") from None
        if not low <= number <= high:
            raise LaneError(f"{path}: {name} = {number} lies outside {low}..{high}")
        return number

    return {"trims": [integer(f"trim_{c}", -CODE_LIMIT, CODE_LIMIT) for c in range(TRIMS)],
            "ctle_offset": integer("ctle_offset", -CODE_LIMIT, CODE_LIMIT),
            "gain_code": integer("gain_code", 0, 7), "det_code": integer("det_code", 0, 63),
            "dfe_sum": integer("dfe_sum", -3, 3), "dfe_diff": integer("dfe_diff", -3, 3),
            "train_ui": integer("train_ui", 0, 1 << 40), "train_error": integer("train_error", 0, 15)}


def channel_part(name):
    """The bench part of a channel other than the project's own, which may instantiate bench_channel."""
    if name == CHANNEL:
        return []
    path = ROOT / "benches" / "parts" / f"{name}.sp"
    if not re.fullmatch(r"bench_channel_\w+", name) or not path.is_file():
        raise LaneError(f"channel {name} is not a bench part benches/parts/bench_channel_*.sp")
    if not re.search(rf"^\.subckt\s+{name}\s", path.read_text(), re.MULTILINE | re.IGNORECASE):
        raise LaneError(f"{path.name} defines no subcircuit {name}")
    return [path]


# a plain deck of benches/decks by name, its run's kit and its data files {file name: text}
PlainDeck = collections.namedtuple("PlainDeck", "name env data")


def generated(lines):
    return "\n".join(["* generated by benches/lane.py", *lines]) + "\n"


def step_text(step):
    if not isinstance(step, str) or not re.fullmatch(r"[0-9]+(\.[0-9]+)?p", step):
        raise LaneError(f"a maximum step of {step!r} is not a number of ps such as 5p")
    return step


def run_parameters(stop=None, max_step=None, **values):
    """run.sp: the mismatch seed, the transient's stop and maximum step, and any other numbers of the run."""
    lines = [f".param mismatch_seed={MISMATCH_SEED}"]
    if stop is not None:
        if not (isinstance(stop, float) and math.isfinite(stop) and stop > 0):
            raise LaneError(f"a stop time of {stop!r} s is not a positive number")
        lines.append(f".param stop={stop:.6e} max_step={step_text(max_step)}")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LaneError(f"{name} = {value!r} is not a number")
        lines.append(f".param {name}={value:g}")
    return generated(lines)


def pattern_source(levels):
    """pattern.sp, the transmit pattern's PWL source."""
    return generated([pwl_source("vpat", "pat", pattern_pwl(levels)).rstrip("\n")])


def channel_instance(env):
    """channel.sp, the channel between transmitter and pads that --channel names."""
    name = env.get("channel") or CHANNEL
    lines = [f".include {path}" for path in channel_part(name)]
    return generated(lines + [f"xch txp txn padp padn 0 {name}"])


def pulse_deck(env, gain_code, stop, max_step, level=1.0):
    """Pulse of one symbol of the given level through the whole front end, clocks held low."""
    return PlainDeck("lane_pulse", env, {"run.sp": run_parameters(stop, max_step),
                                         "codes.sp": code_parameters(static_codes(gain_code)),
                                         "pattern.sp": pattern_source([level]), "channel.sp": channel_instance(env)})


def check_bits(first=PRBS9_FIRST, rows=PRBS9_ROWS, seed=PRBS9_SEED):
    return prbs9(seed, first + rows)


def prbs9_deck(env, gain_code, phase_ps, max_step):
    bits = check_bits()
    levels = [1.0 if bit else -1.0 for bit in bits]
    run = run_parameters(TX_START + len(bits) * UI, max_step, phase_ps=phase_ps)
    return PlainDeck("lane_prbs9", env, {"run.sp": run, "codes.sp": code_parameters(static_codes(gain_code)),
                                         "pattern.sp": pattern_source(levels), "channel.sp": channel_instance(env)})


def pulses_deck(env):
    """The .ac of every gain code in one ngspice run."""
    return PlainDeck("ctle_path_ac", env, {"run.sp": run_parameters(), "channel.sp": channel_instance(env)})


def compression_bits(seed=COMPRESSION_SEED, count=COMPRESSION_FIRST + COMPRESSION_BITS + COMPRESSION_TAIL):
    draw = random.Random(seed)
    return [draw.getrandbits(1) for _ in range(count)]


def compression_deck(env, code, max_step):
    """One code a deck, so that the codes run side by side."""
    bits = compression_bits()
    levels = [1.0 if bit else -1.0 for bit in bits]
    run = run_parameters(TX_START + len(bits) * UI, max_step, gain_code=code_number("gain_code", code, 0, 7))
    return PlainDeck("ctle_path_compression", env, {"run.sp": run, "pattern.sp": pattern_source(levels),
                                                    "channel.sp": channel_instance(env)})


def chars_deck(env, max_step=MAX_STEP):
    run = run_parameters(CLOCK_START + CHARS_SPAN, max_step, phase_ps=0)
    return PlainDeck("lane_chars", env, {"run.sp": run, "codes.sp": code_parameters(static_codes(3)),
                                         "channel.sp": channel_instance(env)})


# the columns of lane.dat that the model reads, in the order that benches/decks/lane_segment.sp writes them
LANE_COLUMNS = ["clk2g", *[f"q{s}_{k}" for s in range(SLICES) for k in range(COMPARATORS)], "ctlep", "ctlen",
                "cks0", "cks1", "cks2", "cks3", "t0", "t1", "t2", "t3", "t4", "t5", "t6", "padp", "padn", "vtcm",
                "avdd", "i_avdd", "i_vrefh", "i_vrefl", "i_vdeth", "i_vdetl", "i_bias",
                "vrefh", "vrefl", "vdeth", "vdetl", "ibias"]


def lane_deck(env, bits, phase_ps, codes, max_step=MAX_STEP):
    levels = [1.0 if bit else -1.0 for bit in bits]
    run = run_parameters(TX_START + len(bits) * UI, max_step, phase_ps=phase_ps)
    return PlainDeck("lane_segment", env, {"run.sp": run, "codes.sp": code_parameters(codes),
                                           "pattern.sp": pattern_source(levels), "channel.sp": channel_instance(env)})


def first_crossing(times, values, level, after):
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        if values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise LaneError(f"no rising crossing of {level:g} V after {after:g} s")


def place(path, deck):
    """The plain deck into its run folder as path, beside its kit and data files."""
    return place_deck(deck.name, path.parent, deck.env, deck.data, path.name)


def stop_place(line):
    """Where ngspice's step fell below its minimum, in the bench's words. Sign-off read the simulator's
    own line, quoted in a note, as a failed run and dropped the figures of a bench whose rerun was clean."""
    time = re.search(r"\btime = ([-+0-9.eE]+)", line)
    node = re.search(r'node "([^"]+)"', line)
    if not time:
        return "its step cut below the minimum"
    where = f" on node {node.group(1)}" if node else ""
    return f"its step cut below the minimum at {float(time.group(1)) * 1e9:.3f} ns{where}"


def run_deck(path, deck, step, label=None, rank=None):
    """Places deck(step) and runs it at the given slot rank; a stop on "Timestep too small" reruns it at
    FALLBACK_STEP.

    Returns the CPU seconds of the run that passed. The stopped run's time is left out of these
    seconds but not out of cpu_seconds(), and the rerun is counted in step_reruns.
    """
    label = label or f"{path.parent.name}/{path.name}"
    placed = deck(step)
    place(path, placed)
    try:
        return run_ngspice(path, label, rank=rank)[1]
    except SimulationError:
        log = path.with_suffix(".log")
        lines = log.read_text(errors="replace").split("\n") if log.exists() else []
        stops = [line.strip() for line in lines if "Timestep too small" in line]
        if not stops or step == FALLBACK_STEP:
            raise
    # the rerun writes over the log, so the stopped run's log is kept beside it
    log.replace(path.with_name(path.stem + "_stopped.log"))
    say(f"# note: {label} stopped at a {step} step, {stop_place(stops[0])}; it runs again at {FALLBACK_STEP}, and the "
        f"stopped run's log is {path.stem}_stopped.log")
    step_reruns.append(label)
    # the folder keeps its deck and kit, and the data files take the fallback step
    for name in placed.data:
        (path.parent / name).unlink()
    place(path, deck(FALLBACK_STEP))
    return run_ngspice(path, label, rank=rank)[1]


def blocks_module():
    try:
        import blocks
    except ImportError as error:
        raise LaneError(f"benches/blocks.py cannot be loaded: {error}") from None
    return blocks


def characterise(env, folder, vdd):
    """Pulses, compression, clock delay and taps here, the blocks through blocks.py, all side by side."""
    runs = [(folder / "pulses" / "pulses.sp", lambda step: pulses_deck(env), MAX_STEP, "pulses"),
            (folder / "chars" / "chars.sp", functools.partial(chars_deck, env), MAX_STEP, "chars")]
    for code in GAIN_CODES:
        runs.append((folder / f"compression_g{code}" / "compression.sp", functools.partial(compression_deck, env, code),
                     COMPRESSION_STEP, f"compression_g{code}"))
    blocks = blocks_module()

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs) + 1) as pool:
        block_job = submit(pool, blocks.characterise_blocks, env, folder, vdd, MISMATCH_SEED)
        jobs = [submit(pool, run_deck, *run) for run in runs]
        seconds = [job.result() for job in jobs]
        try:
            block_seconds = block_job.result()["cpu_seconds"]
        except blocks.BlocksError as error:
            raise LaneError(f"block characterisation: {error}") from None
    print(f"# pulses {seconds[0]:.1f} CPU s, chars {seconds[1]:.1f} CPU s, compression {sum(seconds[2:]):.1f} CPU s, "
          f"the blocks {block_seconds:.1f} CPU s", flush=True)

    pulses = {}
    for code in GAIN_CODES:
        frequencies, response = read_response(folder / "pulses" / f"ac_g{code}.txt")
        times, pulses[code] = linear_pulse(frequencies, response)
        write_linear_pulse(folder / f"pulse_g{code}.txt", code, times, pulses[code])
    bits = compression_bits()
    symbols = [1 if bit else -1 for bit in bits]
    fits = {}
    for code in GAIN_CODES:
        path = folder / f"compression_g{code}" / f"compression_g{code}.txt"
        check_end(path, TX_START + len(bits) * UI)
        table = read_table(path, ["vdiff"])
        fits[code] = fit_compression(table["time"], table["vdiff"], pulses[code], symbols, COMPRESSION_FIRST,
                                     COMPRESSION_BITS)
        reach = prbs7_reach(pulses[code])
        peak = int(np.argmax(pulses[code]))
        print(f"# pulse_g{code}: linear peak {pulses[code][peak] * 1e3:.2f} mV at {peak * PULSE_STEP * 1e12:.0f} ps; "
              f"compression k = {fits[code]['k']:.3f} /V^2 up to {fits[code]['y_max'] * 1e3:.1f} mV, where PRBS7 "
              f"reaches {reach * 1e3:.1f} mV, fit {fits[code]['rms'] * 1e3:.2f} mV rms against "
              f"{fits[code]['linear_rms'] * 1e3:.2f} mV rms without it", flush=True)
    write_compression(folder / "compression.txt", fits)

    check_end(folder / "chars" / "chars_raw.txt", CLOCK_START + CHARS_SPAN)
    table = read_table(folder / "chars" / "chars_raw.txt", ["src", "cks"] + [f"t{k}" for k in range(7)])
    times = table["time"]
    after = CLOCK_START + 1e-9
    source_edge = first_crossing(times, table["src"], vdd / 2, after)
    buffered_edge = first_crossing(times, table["cks"], vdd / 2, source_edge - 5e-12)
    taps = {f"t{k}_v": sum(table[f"t{k}"][-200:]) / 200 for k in range(7)}
    return buffered_edge - source_edge, taps


def read_response(path, bins=PULSE_BINS, df=PULSE_DF):
    """Frequencies and complex response of one code's .ac table, which must start at df."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise LaneError(f"{path}: {error.strerror}") from None
    if lines[0].split() != ["frequency", "hr", "hi"]:
        raise LaneError(f"{path}: expected columns frequency hr hi, found {lines[0].strip()!r}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise LaneError(f"{path}: a row is not numbers") from None
    if rows.ndim != 2 or rows.shape != (bins, 3) or not np.all(np.isfinite(rows)):
        raise LaneError(f"{path}: expected {bins} finite rows of three columns")
    if not math.isclose(rows[0, 0], df, rel_tol=1e-9):
        raise LaneError(f"{path}: the first frequency is {rows[0, 0]:g} Hz, not {df:g} Hz")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


def linear_pulse(frequencies, response, ui=UI, edge=EDGE, step=PULSE_STEP, span=PULSE_SPAN):
    """Response to the transmit pattern's one-UI pulse of one symbol, on a grid of step from its start.

    The pulse is the trapezoid that pattern_pwl draws, its edges centred on 0 and ui. The response is
    sampled at k * df, k = 1, 2, ..., and transformed back over a period of 1/df.
    """
    df = frequencies[0]
    if not df > 0 or not np.allclose(frequencies, df * np.arange(1, len(frequencies) + 1), rtol=1e-6, atol=0):
        raise LaneError("the response is not on an even frequency grid from its first step")
    count = int(round(1 / (df * step)))
    if count // 2 + 1 <= len(frequencies) or span >= count * step / 2:
        raise LaneError(f"a {step * 1e12:g} ps step over {1 / df * 1e9:g} ns cannot hold the response or the span")
    grid = np.concatenate([[0.0], frequencies])
    # the coupling capacitors put zero at DC, but they hold their charge over a pulse, so the DC bin
    # takes the lowest frequency's real part, or the transform would shift the pulse by its area over 1/df
    spectrum = np.concatenate([[response[0].real], response])
    pattern = ui * np.sinc(grid * ui) * np.sinc(grid * edge) * np.exp(-1j * np.pi * grid * ui)
    bins = np.zeros(count // 2 + 1, dtype=complex)
    bins[:len(grid)] = spectrum * pattern
    values = np.fft.irfft(bins, count) * count * df
    points = int(round(span / step)) + 1
    return np.arange(points) * step, values[:points]


def write_linear_pulse(path, code, times, values):
    lines = [f"# gain code {code}, generated by benches/lane.py from one .ac of channel, termination and CTLE, "
             "time from the pulse start"]
    lines += [f"{t:.6e} {v:.6e}" for t, v in zip(times, values)]
    Path(path).write_text("\n".join(lines) + "\n")


def superposed(pulse, symbols, step=PULSE_STEP, ui=UI):
    """Linear level on the pulse's grid of a symbol stream whose first symbol starts at time 0."""
    per_ui = int(round(ui / step))
    if abs(per_ui * step - ui) > 1e-6 * ui:
        raise LaneError(f"a UI of {ui * 1e12:g} ps is not a whole number of {step * 1e12:g} ps steps")
    pulse = np.asarray(pulse, dtype=float)
    level = np.zeros(len(symbols) * per_ui + len(pulse))
    for index, symbol in enumerate(symbols):
        level[index * per_ui:index * per_ui + len(pulse)] += symbol * pulse
    return level


def prbs7_reach(pulse, window=COMPRESSION_WINDOW, step=PULSE_STEP, ui=UI):
    """Largest linear level of the repeating PRBS7 within window of the pulse peak."""
    periods = len(pulse) // (PRBS_PERIOD * int(round(ui / step))) + 2
    symbols = [1 if bit else -1 for bit in prbs7(PRBS_SEED, periods * PRBS_PERIOD)]
    level = superposed(pulse, symbols, step, ui)
    per_ui, peak, half = int(round(ui / step)), int(np.argmax(pulse)), int(round(window / step))
    indices = [(n * per_ui + peak + shift) for n in range((periods - 1) * PRBS_PERIOD, periods * PRBS_PERIOD)
               for shift in range(-half, half + 1)]
    return float(np.max(np.abs(level[indices])))


def fit_compression(times, values, pulse, symbols, first, count, window=COMPRESSION_WINDOW, step=PULSE_STEP,
                    start=TX_START):
    """k and offset c of y = c + y_lin - k y_lin^3 by least squares over bits first .. first+count-1.

    values(times) is the CTLE output of a symbol stream from start, y_lin the pulse's superposition. The
    instants lie within window of the pulse peak of each bit. Returns k, c, the largest |y_lin| fitted
    and the rms misfit, with and without k.
    """
    if first < 0 or count < 8 or first + count > len(symbols):
        raise LaneError(f"bits {first} to {first + count - 1} lie outside the {len(symbols)} sent")
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    per_ui, peak, half = int(round(UI / step)), int(np.argmax(pulse)), int(round(window / step))
    indices = np.array([n * per_ui + peak + shift for n in range(first, first + count)
                        for shift in range(-half, half + 1)])
    instants = start + indices * step
    if times[0] > instants[0] or times[-1] < instants[-1]:
        raise LaneError(f"the run from {times[0]:.4e} to {times[-1]:.4e} s misses the fitted instants")
    linear = superposed(pulse, symbols, step)[indices]
    measured = np.interp(instants, times, values)
    matrix = np.column_stack([np.ones_like(linear), -linear ** 3])
    if np.linalg.matrix_rank(matrix) < 2:
        raise LaneError("the fitted levels cannot separate an offset from a compression")
    (offset, k), *_ = np.linalg.lstsq(matrix, measured - linear, rcond=None)
    misfit = measured - linear - offset + k * linear ** 3
    plain = measured - linear - np.mean(measured - linear)
    return {"k": float(k), "offset": float(offset), "y_max": float(np.max(np.abs(linear))),
            "rms": float(np.sqrt(np.mean(misfit ** 2))), "linear_rms": float(np.sqrt(np.mean(plain ** 2)))}


def write_compression(path, fits):
    lines = ["# generated by benches/lane.py: y = y_lin - k y_lin^3 of each gain code, fitted to a full-swing run "
             "up to |y_lin| = y_max"]
    for code in sorted(fits):
        lines += [f"k_g{code}_per_v2 = {fits[code]['k']:.6g}", f"y_max_g{code}_v = {fits[code]['y_max']:.6g}",
                  f"fit_rms_g{code}_mv = {fits[code]['rms'] * 1e3:.4f}"]
    Path(path).write_text("\n".join(lines) + "\n")


def read_compression(path):
    """k and y_max of every gain code from compression.txt; a missing or garbled one fails."""
    values = read_named(path)
    fits = {}
    for code in GAIN_CODES:
        fit = {}
        for key, name in (("k", f"k_g{code}_per_v2"), ("y_max", f"y_max_g{code}_v")):
            fit[key] = named_number(values, path, name, float)
            if not math.isfinite(fit[key]):
                raise LaneError(f"{path}: {name} is not finite")
        fits[code] = fit
    return fits


def transient_pulse(run_folder, stop):
    check_end(run_folder / "pulse_raw.txt", stop)
    table = read_table(run_folder / "pulse_raw.txt", ["vdiff"])
    return np.array(table["time"]) - TX_START, np.array(table["vdiff"])


def pulse_differences(linear, plus, minus, level, tau, span=PULSE_CHECK_SPAN, step=PULSE_STEP):
    """Cursors j, linear and transient, at tau + j UI over the span.

    The transient pulse is half the difference of the runs of +level and -level, each (times, values)
    with time from the pulse start, divided by level.
    """
    if not level > 0:
        raise LaneError(f"a check level of {level:g} is not positive")
    (plus_times, plus_values), (minus_times, minus_values) = plus, minus
    first, last = math.ceil(-tau / UI), math.floor((span - tau) / UI)
    if last < first or min(plus_times[-1], minus_times[-1]) < tau + last * UI:
        raise LaneError("the transient pulses do not reach the cursors of the span")
    grid = np.arange(len(linear)) * step
    rows = []
    for j in range(first, last + 1):
        t = tau + j * UI
        transient = (np.interp(t, plus_times, plus_values) - np.interp(t, minus_times, minus_values)) / (2 * level)
        rows.append((j, float(np.interp(t, grid, linear)), float(transient)))
    return rows


def check_pulse(folder, code, tau, runs):
    """Worst cursor difference of the linear pulse from the transient one; past PULSE_CHECK_FRACTION of the
    linear main cursor it fails."""
    stop = TX_START + PULSE_CHECK_SPAN
    linear = [float(line.split()[1]) for line in (folder / f"pulse_g{code}.txt").read_text().split("\n")
              if line.strip() and not line.startswith("#")]
    rows = pulse_differences(linear, transient_pulse(runs[0], stop), transient_pulse(runs[1], stop),
                             PULSE_CHECK_LEVEL, tau)
    j, lin, tran = max(rows, key=lambda row: abs(row[1] - row[2]))
    main = [row for row in rows if row[0] == 0]
    if not main:
        raise LaneError(f"the check's span holds no main cursor at tau {tau * 1e12:.1f} ps")
    limit = PULSE_CHECK_FRACTION * abs(main[0][1])
    print(f"pulse_check_mv = {abs(lin - tran) * 1e3:.2f}")
    print(f"# pulse check at gain code {code}: cursor {j} differs most, {lin * 1e3:.2f} mV linear against "
          f"{tran * 1e3:.2f} mV transient, limit {limit * 1e3:.2f} mV; main cursor {main[0][1] * 1e3:.2f} against "
          f"{main[0][2] * 1e3:.2f} mV", flush=True)
    if abs(lin - tran) > limit:
        raise LaneError(f"the linear pulse of gain code {code} misses the transient one by {abs(lin - tran) * 1e3:.2f} mV "
                        f"at cursor {j}, against {limit * 1e3:.2f} mV")
    return abs(lin - tran)


def pulse_check_runs(env, folder, code):
    """The two transient pulses of the check, +-PULSE_CHECK_LEVEL, as (path, deck, step, label) runs."""
    runs = []
    for name, level in (("plus", PULSE_CHECK_LEVEL), ("minus", -PULSE_CHECK_LEVEL)):
        deck = functools.partial(pulse_deck, env, code, TX_START + PULSE_CHECK_SPAN, level=level)
        runs.append((folder / "pulse_check" / name / "pulse.sp", deck, PULSE_CHECK_STEP, f"pulse_check/{name}"))
    return runs


def prbs9_residual(times, values, pulse, k, tau, first=PRBS9_FIRST, rows=PRBS9_ROWS, step=PULSE_STEP):
    """Transient level less the model's, c + f(y_lin), at the sampling instants of the PRBS9 run.

    The run ends with its last bit, so the bits sampled after its end are left out, and fewer than half
    the rows fail. c, the mean difference, takes the CTLE output offset. Returns rms and worst of the
    residual with and without the compression, c and the bits compared.
    """
    bits = check_bits(first, rows)
    symbols = [1 if bit else -1 for bit in bits]
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    end = min(first + rows, math.floor((times[-1] - TX_START - tau) / UI + 1e-9) + 1)
    if end - first < rows / 2 or times[0] > TX_START + first * UI + tau:
        raise LaneError(f"the PRBS9 run from {times[0]:.4e} to {times[-1]:.4e} s samples fewer than half its "
                        f"{rows} bits at tau {tau * 1e12:.1f} ps")
    instants = TX_START + np.arange(first, end) * UI + tau
    level = superposed(pulse, symbols, step)
    linear = np.interp(instants - TX_START, np.arange(len(level)) * step, level)
    measured = np.interp(instants, times, values)
    figures = {}
    for name, model in (("compressed", linear - k * linear ** 3), ("linear", linear)):
        difference = measured - model
        residual = difference - np.mean(difference)
        figures[name] = {"rms": float(np.sqrt(np.mean(residual ** 2))), "worst": float(np.max(np.abs(residual))),
                         "offset": float(np.mean(difference))}
    figures["bits"] = (first, end - 1)
    return figures


def run_checks(runs):
    """Every check deck side by side; returns their CPU seconds."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = [submit(pool, run_deck, *run) for run in runs]
        return sum(job.result() for job in jobs)


def check_model(folder, code, tau, run_folder):
    """Residual of the model at the trained code against the full-swing PRBS9 run."""
    bits = check_bits()
    check_end(run_folder / "prbs9_raw.txt", TX_START + len(bits) * UI)
    table = read_table(run_folder / "prbs9_raw.txt", ["vdiff"])
    pulse = [float(line.split()[1]) for line in (folder / f"pulse_g{code}.txt").read_text().split("\n")
             if line.strip() and not line.startswith("#")]
    k = read_compression(folder / "compression.txt")[code]["k"]
    figures = prbs9_residual(table["time"], table["vdiff"], pulse, k, tau)
    compressed, linear = figures["compressed"], figures["linear"]
    print(f"prbs9_residual_mv = {compressed['rms'] * 1e3:.2f}")
    print(f"# PRBS9 check at gain code {code}, bits {figures['bits'][0]} to {figures['bits'][1]} at tau "
          f"{tau * 1e12:.1f} ps: {compressed['rms'] * 1e3:.2f} mV rms and {compressed['worst'] * 1e3:.2f} mV worst, "
          f"{linear['rms'] * 1e3:.2f} mV rms without the compression, offset {compressed['offset'] * 1e3:.2f} mV",
          flush=True)
    return figures


def write_chars(folder, vdd, rscale, clock_delay, taps, phase_ps=None, gain_code=None,
                seed=PRBS_SEED, counted=SEGMENTS * SEGMENT_BITS):
    lines = [f"ui_s = {UI:.6e}", f"tx_start_s = {TX_START:.6e}", f"clock_start_s = {CLOCK_START:.6e}",
             f"clock_delay_s = {clock_delay:.6e}", f"vdd_v = {vdd:g}", f"r_term_ohm = {50 * rscale:g}",
             f"warmup_bits = {WARMUP_BITS}", f"counted_bits = {counted}", f"prbs_seed = {seed}",
             f"mismatch_seed = {MISMATCH_SEED}"]
    lines += [f"{name} = {value:.6f}" for name, value in taps.items()]
    if phase_ps is not None:
        lines += [f"phase_ps = {phase_ps:g}", f"gain_code = {gain_code}"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chars.txt").write_text("\n".join(lines) + "\n")


def read_figures(text):
    figures = {}
    for line in text.split("\n"):
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def model_binary():
    binary = ROOT / "build" / "model" / "ilmora"
    if not binary.exists():
        raise LaneError(f"{binary} is missing; run make first")
    return binary


def recorded_phase(path=RECORDED_PHASE):
    try:
        words = Path(path).read_text().split()
    except OSError as error:
        raise LaneError(f"{path}: {error.strerror}") from None
    try:
        phase = float(words[0])
    except (IndexError, ValueError):
        raise LaneError(f"{path}: the first word is not a phase in ps") from None
    if not 0 <= phase < round(UI * 1e12):
        raise LaneError(f"{path}: phase {phase:g} ps lies outside one UI")
    return phase


def moved_phase(recorded, move_ps):
    """The recorded phase moved by move_ps, wrapped into one UI.

    A move of half a UI or more would put the model's sampling instant (the one nearest the pulse
    peak) on the other side of the peak, so it fails rather than sample another bit.
    """
    ui_ps = round(UI * 1e12)
    if not abs(move_ps) < ui_ps / 2:
        raise LaneError(f"a phase move of {move_ps:g} ps is not within half a UI")
    return (recorded + move_ps) % ui_ps


def run_model(binary, folder, phase_ps=None):
    command = [str(binary), "model", str(folder)]
    if phase_ps is not None:
        command += ["--phase-ps", f"{phase_ps:g}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise LaneError("the model failed" + ("" if phase_ps is not None else " to pick a phase"))
    return result.stdout


def picked_phase(folder):
    """The phase that the model picks at the peak of its pulses, where no phase is given to it."""
    picked = read_figures(run_model(model_binary(), folder)).get("phase_ps")
    if picked is None:
        raise LaneError("the model printed no phase_ps")
    try:
        phase = float(picked)
    except ValueError:
        raise LaneError(f"the model printed phase_ps = {picked}") from None
    if not 0 <= phase < round(UI * 1e12):
        raise LaneError(f"the model picked phase {phase:g} ps, outside one UI")
    return phase


def model_stage(folder, corner, stage, phase_move_ps=0.0, phase_ps=None):
    """Trains the model at the recorded phase moved by phase_move_ps, and prints its figures.

    Returns the codes and the model's tau in seconds. A phase_ps given takes the place of the recorded phase.
    """
    binary = model_binary()
    recorded = recorded_phase()
    if phase_ps is not None:
        print(f"# note: sampled at phase {phase_ps:g} ps, which the model picks on this channel, "
              f"not at the recorded {recorded:g} ps", flush=True)
    elif corner == "tt":
        picked = read_figures(run_model(binary, folder)).get("phase_ps")
        if picked is None:
            raise LaneError("the model printed no phase_ps")
        move = (float(picked) - recorded + 62.5) % 125 - 62.5
        if abs(move) > 1.0:
            print(f"# note: the model now picks phase {picked} ps against the recorded {recorded:g} ps, "
                  f"{move:+g} ps away")
    if phase_move_ps:
        print(f"# note: phase moved {phase_move_ps:+g} ps from the recorded {recorded:g} ps", flush=True)
    if phase_ps is None:
        phase_ps = moved_phase(recorded, phase_move_ps)
    text = run_model(binary, folder, phase_ps)
    tau = read_figures(text).get("tau_ps")
    try:
        tau = float(tau) * 1e-12
    except (TypeError, ValueError):
        raise LaneError(f"the model printed tau_ps = {tau}") from None

    # the lane prints figures of the same names, so there the model's lines become comments
    if stage == "model":
        sys.stdout.write(text)
    else:
        sys.stdout.write("".join(f"# model: {line}\n" for line in text.split("\n") if line.strip()))
    return read_codes(folder / "codes.txt"), tau


def trained_codes(codes):
    """The lane runs only the codes of a training that ended trained; the error is the bench's figure."""
    print(f"train_error = {codes['train_error']}", flush=True)
    if codes["train_error"]:
        raise LaneError(f"training ended with error {codes['train_error']}, so there are no trained codes "
                        "for the lane to run")
    return codes


def segment_bits(segment):
    return prbs7(segment["state"], WARMUP_BITS + segment["count"] + TAIL_BITS)


def run_segments(env, folder, plan, phase_ps, codes, chars):
    """The whole lane deck once a segment, side by side; returns the CPU seconds and simulated bits."""
    runs = []
    for segment in plan:
        run_folder = folder / f"segment{segment['index']}"
        bits = segment_bits(segment)
        deck = functools.partial(lane_deck, env, bits, phase_ps, codes)
        runs.append((run_folder / "lane.sp", deck, MAX_STEP, len(bits)))
        write_chars(run_folder, seed=segment["state"], counted=segment["count"], **chars)
        print(f"# segment {segment['index']}: stream bits {segment['first']} to "
              f"{segment['first'] + segment['count'] - 1} counted, PRBS state 0x{segment['state']:02x} "
              f"at stream bit {segment['start']}", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = [submit(pool, run_deck, path, deck, step, None, LANE_RANK) for path, deck, step, _ in runs]
        seconds = sum(job.result() for job in jobs)
    for path, _, _, count in runs:
        check_end(path.parent / "lane.dat", TX_START + count * UI)
    return seconds, sum(count for *_, count in runs)



def rise_times(times, values, vdd, low=0.1, high=0.9):
    """10-90 % time of every whole rising edge of a clock; an edge that falls back below low is dropped."""
    rises, start = [], None
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if not (math.isfinite(before) and math.isfinite(after)):
            raise LaneError(f"clock sample at {times[index] * 1e9:.4f} ns is not a number")
        crossing = lambda level: times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])
        if before < low * vdd <= after:
            start = crossing(low * vdd)
        elif after < low * vdd <= before:
            start = None
        if start is not None and before < high * vdd <= after:
            rises.append(crossing(high * vdd) - start)
            start = None
    return rises


def clock_edge(tables, vdd):
    """Mean 10-90 % rise of each slice's buffered clock over the tables, and the worst slice."""
    means = {}
    for s in range(SLICES):
        column = f"cks{s}"
        if any(column not in table or "time" not in table for table in tables) or not tables:
            raise LaneError(f"no {column} waveform for the clock edge")
        rises = [rise for table in tables for rise in rise_times(table["time"], table[column], vdd)]
        if not rises:
            raise LaneError(f"slice {s}: the buffered clock has no whole rising edge")
        means[s] = sum(rises) / len(rises)
    worst = max(means, key=lambda s: means[s])
    return means[worst], worst, means


def write_segments(folder, plan):
    """segments.txt, which has the lane command compare every segment in one call."""
    lines = ["# folder prbs_seed warmup_bits counted_bits"]
    lines += [f"segment{s['index']} {s['state']} {WARMUP_BITS} {s['count']}" for s in plan]
    (folder / "segments.txt").write_text("\n".join(lines) + "\n")


LADDER_STEP_MV = 50.0
BIT_COLUMNS = ["index", "sent", "decided", "y_mv", "t_sel_mv", "margin_mv", "sample_ps", "level", "model_margin_mv"]


def dfe_steps(codes):
    """Ladder steps from the centre comparator that the DFE codes select, over the four histories."""
    return sorted({min(3, max(-3, step)) for step in (codes["dfe_sum"], -codes["dfe_sum"],
                                                      codes["dfe_diff"], -codes["dfe_diff"])})


def dfe_selects_first_step(codes):
    """The run's DFE codes must put some bits on the +-50 mV comparators, or the run shows nothing."""
    print(f"dfe_sum = {codes['dfe_sum']}\ndfe_diff = {codes['dfe_diff']}", flush=True)
    steps = dfe_steps(codes)
    if -1 not in steps:
        raise LaneError(f"training left the DFE codes at sum {codes['dfe_sum']} and difference {codes['dfe_diff']}, "
                        "so the +-50 mV comparators decide no bit and the lane is not run")
    return steps


def read_bits(path):
    """Rows of lane_bits.txt as dicts, every column present and numeric, levels 0 to 6."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LaneError(f"{path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != len(BIT_COLUMNS):
            raise LaneError(f"{path} line {number}: {len(words)} columns, not {len(BIT_COLUMNS)}")
        try:
            row = {name: float(word) for name, word in zip(BIT_COLUMNS, words)}
        except ValueError:
            raise LaneError(f"{path} line {number}: a column is not a number") from None
        if not all(map(math.isfinite, row.values())):
            raise LaneError(f"{path} line {number}: a column is not finite")
        if row["level"] not in range(7):
            raise LaneError(f"{path} line {number}: comparator level {words[7]} is not 0 to 6")
        rows.append(row)
    if not rows:
        raise LaneError(f"{path}: no bits")
    return rows


def dfe_agreement(rows, step=1):
    """Least transistor and model margins over the bits decided `step` ladder steps off centre.

    Each least is taken on its own, so the two may fall on different bits, as in the lane's own
    agreement. The threshold of every such bit must lie within a quarter step of +-step * 50 mV.
    """
    chosen = [row for row in rows if abs(row["level"] - 3) == step]
    if not chosen:
        raise LaneError(f"no bit was decided by the +-{step * LADDER_STEP_MV:g} mV comparators")
    for row in chosen:
        expected = (row["level"] - 3) * LADDER_STEP_MV
        if abs(row["t_sel_mv"] - expected) > LADDER_STEP_MV / 4:
            raise LaneError(f"bit {row['index']:.0f} on level {row['level']:.0f} has a threshold of "
                            f"{row['t_sel_mv']:g} mV, not near {expected:g} mV")
    least = min(chosen, key=lambda row: row["margin_mv"])
    model = min(chosen, key=lambda row: row["model_margin_mv"])
    if least["margin_mv"] == 0:
        raise LaneError("the transistor margin is exactly zero, so the model's error in percent is undefined")
    everywhere = min(rows, key=lambda row: row["margin_mv"])
    return {"bits": len(chosen), "margin_mv": least["margin_mv"], "margin_bit": int(least["index"]),
            "model_margin_mv": model["model_margin_mv"], "model_margin_bit": int(model["index"]),
            "error_pct": 100 * abs(model["model_margin_mv"] - least["margin_mv"]) / abs(least["margin_mv"]),
            "least_threshold_mv": (everywhere["level"] - 3) * LADDER_STEP_MV}


def report_dfe_agreement(folder):
    agreement = dfe_agreement(read_bits(folder / "lane_bits.txt"))
    print(f"dfe_first_step_bits = {agreement['bits']}")
    print(f"dfe_first_step_margin_mv = {agreement['margin_mv']:.2f}")
    print(f"dfe_first_step_margin_bit = {agreement['margin_bit']}")
    print(f"dfe_first_step_model_margin_mv = {agreement['model_margin_mv']:.2f}")
    print(f"dfe_first_step_model_margin_bit = {agreement['model_margin_bit']}")
    print(f"dfe_first_step_margin_error_pct = {agreement['error_pct']:.2f}")
    print(f"least_margin_threshold_mv = {agreement['least_threshold_mv']:g}")
    return agreement


LANE_FIGURES = ["bit_errors", "bits_compared", "margin_mv", "model_margin_error_pct", "energy_pj_per_bit",
                "supply_ripple_mvpp", "pad_mean_mv", "y_error_rms_mv", "y_error_worst_mv"]


def compare(binary, folder):
    result = subprocess.run([str(binary), "lane", str(folder)], capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise LaneError("the lane comparison failed")
    figures = read_figures(result.stdout)
    missing = [name for name in LANE_FIGURES if name not in figures]
    if missing:
        raise LaneError(f"the lane comparison printed no {' '.join(missing)}")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("stage", choices=["model", "lane"])
    parser.add_argument("--phase-move-ps", type=float, default=0.0,
                        help="sampling phase moved from the recorded one, for recorded runs off the CI phase")
    parser.add_argument("--channel", default=CHANNEL, help="bench part of the channel, for recorded runs")
    parser.add_argument("--model-phase", action="store_true",
                        help="sample at the phase that the model picks on this channel, not the recorded one")
    parser.add_argument("--dfe", action="store_true",
                        help="stop unless training puts bits on the +-50 mV comparators, and print their margins")
    args = parser.parse_args()
    slot_rank.set(CHARACTERISATION_RANK)
    if args.model_phase and args.phase_move_ps:
        raise LaneError("--model-phase takes the model's phase, so --phase-move-ps has nothing to move")
    env = {"header": os.environ.get("SIGNOFF_HEADER"), "netlist": os.environ.get("SIGNOFF_NETLIST"),
           "channel": args.channel}
    channel_part(args.channel)
    if not env["header"] or not env["netlist"]:
        raise LaneError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run through signoff sim or signoff run")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    rscale = float(os.environ.get("SIGNOFF_RSCALE", "1"))

    # characterisation
    phase_ps = moved_phase(recorded_phase(), args.phase_move_ps)
    clock_delay, taps = characterise(env, folder, vdd)
    write_chars(folder, vdd, rscale, clock_delay, taps)
    print(f"# clock delay {clock_delay * 1e12:.2f} ps, ladder taps " +
          " ".join(f"{v:.4f}" for v in taps.values()), flush=True)
    if args.channel != CHANNEL:
        print(f"# channel {args.channel}, not the project's board trace alone", flush=True)
    own_phase = picked_phase(folder) if args.model_phase else None
    if own_phase is not None:
        phase_ps = own_phase

    # model, then the transient pulse at its trained code
    codes, tau = model_stage(folder, corner, args.stage, args.phase_move_ps, own_phase)
    code = codes["gain_code"]
    rank = LANE_RANK if args.stage == "lane" else None
    checks = [(path, deck, step, label, rank) for path, deck, step, label in pulse_check_runs(env, folder, code)]
    if args.stage == "model":
        run_checks(checks)
        check_pulse(folder, code, tau, [path.parent for path, *_ in checks])
        return 0
    trained_codes(codes)
    if args.dfe:
        dfe_selects_first_step(codes)

    # lane
    chars = {"vdd": vdd, "rscale": rscale, "clock_delay": clock_delay, "taps": taps,
             "phase_ps": phase_ps, "gain_code": codes["gain_code"]}
    write_chars(folder, **chars)
    # PRBS state that the model chose from its sweep of pattern and ripple phase
    chosen = chosen_state(folder / "codes.txt")
    plan = segment_plan(seed=chosen["prbs_seed"])
    carrier = carrying_bit(plan, chosen["prbs_seed"], chosen["coverage_pattern"], chosen["coverage_ripple_ui"])
    print(f"# PRBS state 0x{chosen['prbs_seed']:02x}: stream bit {carrier} carries the model's least-margin "
          f"combination, PRBS7 bit {chosen['coverage_pattern']} at ripple phase {chosen['coverage_ripple_ui']} UI",
          flush=True)
    # the model's checks run beside the segments, which do not wait for them
    prbs9_folder = folder / "prbs9"
    checks.append((prbs9_folder / "prbs9.sp", functools.partial(prbs9_deck, env, code, phase_ps), MAX_STEP,
                   "prbs9", LANE_RANK))
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        checked = submit(pool, run_checks, checks)
        seconds, simulated = run_segments(env, folder, plan, phase_ps, codes, chars)
        checked.result()
    check_pulse(folder, code, tau, [path.parent for path, *_ in checks[:2]])
    check_model(folder, code, tau, prbs9_folder)
    write_segments(folder, plan)
    tables = [read_table(folder / f"segment{segment['index']}" / "lane.dat", LANE_COLUMNS)
              for segment in plan]
    edge, worst, means = clock_edge(tables, vdd)
    print(f"clock_edge_ps = {edge * 1e12:.2f}")
    print("# buffered clock 10-90 % rise by slice: " + " ".join(f"{means[s] * 1e12:.2f}" for s in range(SLICES)) +
          f" ps, slice {worst} slowest", flush=True)
    figures = compare(model_binary(), folder)
    if args.dfe:
        report_dfe_agreement(folder)
    print(f"cpu_seconds_per_bit = {seconds / simulated:.3f}")
    print(f"# {seconds:.0f} CPU s over {len(plan)} segments of {simulated // len(plan)} simulated bits, "
          f"{seconds / float(figures['bits_compared']):.3f} CPU s a counted bit")
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except LaneError as error:
        print(f"lane: {error}", file=sys.stderr)
        status = 1
    print(f"step_reruns = {len(step_reruns)}")
    if "blocks" in sys.modules:
        sys.modules["blocks"].print_bracket_ratio()
    print(f"cpu_seconds = {cpu_seconds():.0f}")
    sys.exit(status)
