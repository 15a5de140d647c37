#!/usr/bin/env python3
"""Lane bench: characterise the front end at the corner, run the model, then the whole transistor lane."""

import argparse
import concurrent.futures
import functools
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_jobs import (SimulationError, check_end, read_table, run_ngspice, say,  # noqa: E402
                          slot_rank, submit)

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

# a source of no consequence puts corners every 2 ps through the first 50 ps, to hold the steps short
# while the supply's logic load starts
SPICE_OPTIONS = "klu rshunt=1e9 chgtol=1e-16"
# The segments run at ngspice's default charge tolerance: a tt segment took 395 against 466 CPU s, with
# the CTLE output within 0.05 mV rms and 0.35 mV worst and every decision the same.
SEGMENT_OPTIONS = "klu rshunt=1e9"
STARTUP_BREAKPOINTS = 25
STARTUP_BREAKPOINT_STEP = 2e-12
# a run that still stops is run once more at the step known to pass, and the bench counts it
FALLBACK_STEP = "2p"
# The lane's chain of runs ends the spec check, so its characterisation takes free cores before the
# runs that nothing waits for, and its fit and segment runs before the characterisation.
CHARACTERISATION_RANK = 1
LANE_RANK = 2
step_reruns = []

# the pulse runs at the fine step only over the cursors that the margin sees, and its slow tail comes
# from a run of the whole span at the coarse step
PULSE_SPAN = 8e-9
PULSE_FINE_SPAN = 3e-9
PULSE_FINE_STEP = "10p"
PULSE_COARSE_STEP = "40p"
PULSE_SPLICE_OVERLAP = 0.5e-9
PULSE_SPLICE_LIMIT = 1e-3

# A lone half-swing pulse from an idle line with the clocks off misses the CTLE's compression at full
# swing and the comparators' kickback, so the lane bench fits the trained gain code's pulse by least
# squares to a full-swing run with the clocks running at the lane's phase, and the model trains again.
# The fit run sends PRBS9, not PRBS7, so the lane's agreement on its PRBS7 bits is a prediction and not
# the fit's own residual. No stretch of more than 13 of its bits is also a stretch of PRBS7.
# Every code would cost one such run, so only the trained code is fitted, and a second code when the
# fitted pulse moves the training to it.
PULSE_FIT_SEED = 0x1FF
PULSE_FIT_FIRST = 8
PULSE_FIT_ROWS = 96
PULSE_FIT_STEP = 1e-12
PULSE_FIT_CODES = 2

GAIN_CODES = range(8)
CHARACTERISATION_DETECTOR_CODE = 40
RECORDED_PHASE = ROOT / "benches" / "lane_phase.txt"
MISMATCH = "circuits/mismatch.sp"
CHANNEL = "bench_channel"
LEVELS = ["circuits/rx_slice.sp", "circuits/rx_detector.sp", "circuits/rx_front_end.sp"]
PARTS = ["benches/parts/bench_tx.sp", "benches/parts/bench_channel.sp",
         "benches/parts/bench_supply.sp", "benches/parts/bench_clocks.sp", "benches/parts/bench_refs.sp"]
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
    """x^9 + x^5 + 1, the stimulus of the pulse fit run."""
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


def chosen_state(path):
    """The PRBS state and least-margin combination that the model chose, from its codes.txt."""
    values = read_named(path)
    chosen = {}
    for name, low, high in (("prbs_seed", 1, 0x7F), ("coverage_pattern", 0, PRBS_PERIOD - 1),
                            ("coverage_ripple_ui", 0, RIPPLE_UI - 1), ("coverage_bit", 0, 1 << 20)):
        if name not in values:
            raise LaneError(f"{path}: {name} is missing")
        try:
            chosen[name] = int(values[name])
        except ValueError:
            raise LaneError(f"{path}: {name} = {values[name]} is not an integer") from None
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


def code_ties(prefix, value, width, supply="avdd"):
    """Static logic levels through 1 kohm, standing in for the logic's output drivers."""
    if not 0 <= value < 1 << width:
        raise LaneError(f"code {value} does not fit {width} bits of {prefix}")
    lines = []
    for bit in range(width):
        rail = supply if (value >> bit) & 1 else "0"
        lines.append(f"r{prefix}{bit} {prefix}{bit} {rail} 1k")
    return lines


def sign_magnitude_ties(names, value, supply="avdd"):
    """Ties of a signed code on its pins {sign, m4 .. m0}; the sign pin is high for a negative value."""
    if not -CODE_LIMIT <= value <= CODE_LIMIT:
        raise LaneError(f"signed code {value} lies outside -{CODE_LIMIT}..{CODE_LIMIT}")
    word = (32 if value < 0 else 0) | abs(value)
    return [f"r{name} {name} {supply if (word >> (5 - place)) & 1 else '0'} 1k" for place, name in enumerate(names)]


def trim_pins(comparator):
    bits = ("s", "4", "3", "2", "1", "0")
    if comparator == SLICES * COMPARATORS:
        return [f"trd{b}" for b in bits]
    slice_, level = divmod(comparator, COMPARATORS)
    return [f"tr{slice_}_{level}{b}" for b in bits]


def trim_ports():
    return [pin for c in range(TRIMS) for pin in trim_pins(c)]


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


def includes(env):
    lines = [f".include {env['header']}", f".include {ROOT / MISMATCH}", f".include {env['netlist']}"]
    lines += [f".include {ROOT / path}" for path in LEVELS + PARTS]
    lines += [f".include {path}" for path in channel_part(env.get("channel", CHANNEL))]
    lines += [f".param mismatch_seed={MISMATCH_SEED}"]
    return "\n".join(lines) + "\n"


def front_end(codes):
    """The receiver between pads and latch outputs, with the logic's codes tied off and calibration off."""
    outputs = [f"q{s}_{k}" for s in range(SLICES) for k in range(COMPARATORS)]
    offset_pins = ["os5", "os4", "os3", "os2", "os1", "os0"]
    ports = ["padp", "padn", "vrefh", "vrefl", "vdeth", "vdetl", "ibias", "ck0", "ck1", "ck2", "ck3",
             "g2", "g1", "g0", "cal_en", "cal_input", *offset_pins, "fast_charge",
             "dc5", "dc4", "dc3", "dc2", "dc1", "dc0", *trim_ports(), *outputs, "det_out", "clk2g", "avdd", "0"]
    lines = ["xfe " + " ".join(ports) + " rx_front_end"]
    lines += code_ties("g", codes["gain_code"], 3)
    lines += code_ties("dc", codes["det_code"], 6)
    lines += sign_magnitude_ties(offset_pins, codes["ctle_offset"])
    for comparator, trim in enumerate(codes["trims"]):
        lines += sign_magnitude_ties(trim_pins(comparator), trim)
    lines += [f"r{name} {name} 0 1k" for name in ("cal_en", "cal_input", "fast_charge")]
    lines += [f"cl{name} {name} 0 1f" for name in outputs + ["det_out"]]
    lines += ["clclk2g clk2g 0 5f"]
    return "\n".join(lines) + "\n"


def bench(pattern, phase_ps, clocks_running, channel=None):
    lines = [pwl_source("vpat", "pat", pattern_pwl(pattern)),
             "xtx pat txp txn bench_tx",
             f"xch txp txn padp padn 0 {channel or CHANNEL}",
             "xsup avdd 0 bench_supply",
             "xref vrefh vrefl vdeth vdetl ibias 0 bench_refs"]
    if clocks_running:
        lines.append(f"xclk ck0 ck1 ck2 ck3 0 bench_clocks phase_ps={phase_ps:g}")
    else:
        lines += [f"rck{k} ck{k} 0 50" for k in range(4)]
    return "\n".join(lines) + "\n"


def startup_breakpoints():
    corners = " ".join(f"{n * STARTUP_BREAKPOINT_STEP:.3e} {n % 2}" for n in range(STARTUP_BREAKPOINTS + 1))
    return f"vstartup startup 0 pwl({corners})\nrstartup startup 0 1k\n"


def transient(stop, max_step, options=SPICE_OPTIONS):
    return (startup_breakpoints() + f".option {options}\n.tran 1p {stop:.6e} 0 {max_step}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\nrun\nlinearize\n")


def pulse_deck(env, gain_code, stop, max_step):
    return (f"* pulse response, gain code {gain_code}, maximum step {max_step}\n" + includes(env) +
            bench([1], 0, False, env.get("channel")) + front_end(static_codes(gain_code)) + transient(stop, max_step) +
            "let vdiff = v(xfe.ctlep) - v(xfe.ctlen)\nwrdata pulse_raw.txt vdiff\necho DONE\n.endc\n.end\n")


def fit_bits(first=PULSE_FIT_FIRST, rows=PULSE_FIT_ROWS, seed=PULSE_FIT_SEED):
    return prbs9(seed, first + rows)


def fit_deck(env, gain_code, phase_ps, max_step):
    bits = fit_bits()
    levels = [1.0 if bit else -1.0 for bit in bits]
    return (f"* pulse fit run, gain code {gain_code}, full-swing PRBS9 with the clocks at phase {phase_ps:g} ps\n" +
            includes(env) + bench(levels, phase_ps, True, env.get("channel")) + front_end(static_codes(gain_code)) +
            transient(TX_START + len(bits) * UI, max_step) +
            "let vdiff = v(xfe.ctlep) - v(xfe.ctlen)\nwrdata pulse_raw.txt vdiff\necho DONE\n.endc\n.end\n")


def chars_deck(env, max_step=MAX_STEP):
    stop = CLOCK_START + 4e-9
    return ("* clock delay and ladder taps\n" + includes(env) + bench([], 0, True, env.get("channel")) +
            front_end(static_codes(3)) + transient(stop, max_step) +
            "let src = v(xclk.source0)\nlet cks = v(xfe.cks0)\n"
            "let t0 = v(vrefl)\nlet t1 = v(xfe.t1)\nlet t2 = v(xfe.t2)\nlet t3 = v(xfe.t3)\n"
            "let t4 = v(xfe.t4)\nlet t5 = v(xfe.t5)\nlet t6 = v(vrefh)\n"
            "wrdata chars_raw.txt src cks t0 t1 t2 t3 t4 t5 t6\necho DONE\n.endc\n.end\n")


LANE_COLUMNS = ["clk2g", *[f"q{s}_{k}" for s in range(SLICES) for k in range(COMPARATORS)], "ctlep", "ctlen",
                "cks0", "cks1", "cks2", "cks3", "t0", "t1", "t2", "t3", "t4", "t5", "t6", "padp", "padn", "vtcm",
                "avdd", "i_avdd", "i_vrefh", "i_vrefl", "i_vdeth", "i_vdetl", "i_bias",
                "vrefh", "vrefl", "vdeth", "vdetl", "ibias"]


def lane_deck(env, bits, phase_ps, codes, max_step=MAX_STEP):
    stop = TX_START + len(bits) * UI
    lets = ["let clk2g = v(clk2g)"]
    lets += [f"let q{s}_{k} = v(q{s}_{k})" for s in range(SLICES) for k in range(COMPARATORS)]
    lets += ["let ctlep = v(xfe.ctlep)", "let ctlen = v(xfe.ctlen)"]
    lets += [f"let cks{s} = v(xfe.cks{s})" for s in range(SLICES)]
    lets += ["let t0 = v(vrefl)"] + [f"let t{k} = v(xfe.t{k})" for k in range(1, 6)] + ["let t6 = v(vrefh)"]
    lets += ["let padp = v(padp)", "let padn = v(padn)", "let vtcm = v(xfe.vtcm)", "let avdd = v(avdd)",
             "let i_avdd = i(v.xsup.vmeter)", "let i_vrefh = -i(v.xref.vvrefh)", "let i_vrefl = -i(v.xref.vvrefl)",
             "let i_vdeth = -i(v.xref.vvdeth)", "let i_vdetl = -i(v.xref.vvdetl)", "let i_bias = i(v.xref.vmibias)",
             "let vrefh = v(vrefh)", "let vrefl = v(vrefl)", "let vdeth = v(vdeth)", "let vdetl = v(vdetl)",
             "let ibias = v(ibias)"]
    levels = [1.0 if bit else -1.0 for bit in bits]
    return ("* ilmora lane, PRBS7 through channel and transistor front end\n" + includes(env) +
            bench(levels, phase_ps, True, env.get("channel")) + front_end(codes) +
            transient(stop, max_step, SEGMENT_OPTIONS) +
            "\n".join(lets) + "\n" + f"wrdata lane.dat {' '.join(LANE_COLUMNS)}\necho DONE\n.endc\n.end\n")


def first_crossing(times, values, level, after):
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        if values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise LaneError(f"no rising crossing of {level:g} V after {after:g} s")


def interpolate(times, values, t):
    """Linear interpolation inside a table with increasing times."""
    low, high = 0, len(times) - 1
    if not times[0] <= t <= times[high]:
        raise LaneError(f"{t:.4e} s lies outside the table's {times[0]:.4e} to {times[high]:.4e} s")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    return values[low] + (values[high] - values[low]) * (t - times[low]) / (times[high] - times[low])


def splice_pulse(fine, coarse, at, overlap=PULSE_SPLICE_OVERLAP, limit=PULSE_SPLICE_LIMIT, rms=False):
    """Fine samples up to at, coarse samples after it; both (times, values) from the same start.

    Fails when the two runs differ by more than limit anywhere over the overlap before the joint,
    so a coarse tail that has not caught up with the fine run never enters the model. With rms the
    rms difference over the overlap is held to limit instead, for a fine pulse that scatters.
    """
    fine_times, fine_values = fine
    coarse_times, coarse_values = coarse
    if fine_times[-1] < at or coarse_times[-1] <= at:
        raise LaneError(f"the splice at {at:.4e} s lies past the end of a run")
    differences = [v - interpolate(coarse_times, coarse_values, t)
                   for t, v in zip(fine_times, fine_values) if at - overlap <= t <= at]
    if not differences:
        raise LaneError(f"no fine samples over the overlap before the splice at {at:.4e} s")
    if rms:
        worst = (sum(d * d for d in differences) / len(differences)) ** 0.5
    else:
        worst = max(abs(d) for d in differences)
    if worst > limit:
        raise LaneError(f"fine and coarse pulse runs differ by {worst * 1e3:.3f} mV{' rms' if rms else ''} before "
                        f"the splice at {at * 1e9:.3f} ns, against {limit * 1e3:.3f} mV")
    # the two time axes can put one instant a rounding apart on either side of the joint
    joint = max(t for t in fine_times if t <= at)
    after = [(t, v) for t, v in zip(coarse_times, coarse_values) if t > at and t > joint + 0.1e-12]
    times = [t for t in fine_times if t <= at] + [t for t, _ in after]
    values = [v for t, v in zip(fine_times, fine_values) if t <= at] + [v for _, v in after]
    return times, values, worst


def solve(matrix, vectors):
    """x with matrix x = v for every v in vectors, by Gauss-Jordan elimination with partial pivoting."""
    size = len(matrix)
    rows = [list(map(float, matrix[i])) + [float(v[i]) for v in vectors] for i in range(size)]
    scale = max((abs(x) for row in matrix for x in row), default=0.0)
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) <= 1e-12 * scale:
            raise LaneError("the pulse fit's equations are singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        lead = rows[column][column]
        rows[column] = [x / lead for x in rows[column]]
        for r in range(size):
            if r != column and rows[r][column] != 0.0:
                factor = rows[r][column]
                rows[r] = [x - factor * y for x, y in zip(rows[r], rows[column])]
    return [[rows[i][size + k] for i in range(size)] for k in range(len(vectors))]


def fit_pulse(times, values, symbols, first, count, span, known=None, lead=0, step=PULSE_FIT_STEP):
    """Pulse on [lead*UI, span*UI) fitted by least squares to the response of a symbol stream from TX_START.

    Bit n's level at TX_START + n*UI + tau is taken as c(tau) + sum over j of p(tau + j*UI)*a(n-j), over
    the bits first .. first+count-1, at every tau on a grid of step within one UI; c takes the offset.
    known(t), when given, is the pulse outside the fitted span, and its part of each level is taken off
    first. Returns times, pulse values, the offset c averaged over the UI and the rms misfit over all
    levels fitted.
    """
    fitted = span - lead
    if lead < 0 or fitted < 1:
        raise LaneError(f"no cursors to fit from {lead} to {span}")
    if count < 2 * (fitted + 1):
        raise LaneError(f"{count} bits are too few to fit {fitted} cursors and an offset")
    if first < 0 or first + count > len(symbols):
        raise LaneError(f"bits {first} to {first + count - 1} lie outside the {len(symbols)} sent")
    if times[-1] < TX_START + (first + count) * UI - step:
        raise LaneError(f"the fit run ends at {times[-1]:.4e} s, before its last bit")
    steps = int(round(UI / step))
    matrix = [[(symbols[n - j] if 0 <= n - j else 0) for j in range(lead, span)] + [1]
              for n in range(first, first + count)]
    gram = [[sum(row[a] * row[b] for row in matrix) for b in range(fitted + 1)] for a in range(fitted + 1)]
    levels = []
    for k in range(steps):
        tau = k * step
        level = []
        for n in range(first, first + count):
            y = interpolate(times, values, min(TX_START + n * UI + tau, times[-1]))
            if known:
                y -= sum(symbols[n - j] * known(tau + j * UI) for j in range(n + 1) if not lead <= j < span)
            level.append(y)
        levels.append(level)
    projections = [[sum(row[a] * y for row, y in zip(matrix, level)) for a in range(fitted + 1)] for level in levels]
    solutions = solve(gram, projections)

    misfit = 0.0
    for level, solution in zip(levels, solutions):
        for row, y in zip(matrix, level):
            misfit += (y - sum(a * x for a, x in zip(row, solution))) ** 2
    pulse = {}
    for k, solution in enumerate(solutions):
        for j in range(fitted):
            pulse[(lead + j) * steps + k] = solution[j]
    fitted_times = [i * step for i in sorted(pulse)]
    offset = sum(solution[fitted] for solution in solutions) / steps
    return fitted_times, [pulse[i] for i in sorted(pulse)], offset, (misfit / (steps * count)) ** 0.5


def pulse_baseline(times, values, code):
    baseline = [v for t, v in zip(times, values) if t < TX_START]
    if not baseline:
        raise LaneError(f"pulse_g{code}: no samples before the pulse")
    return sum(baseline) / len(baseline)


def write_deck(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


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
    """Writes deck(step) and runs it at the given slot rank; a stop on "Timestep too small" reruns it at
    FALLBACK_STEP.

    Returns the CPU seconds of the run that passed. The stopped run's time is left out of these
    seconds but not out of cpu_seconds(), and the rerun is counted in step_reruns.
    """
    label = label or f"{path.parent.name}/{path.name}"
    write_deck(path, deck(step))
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
    write_deck(path, deck(FALLBACK_STEP))
    return run_ngspice(path, label, rank=rank)[1]


def blocks_module():
    try:
        import blocks
    except ImportError as error:
        raise LaneError(f"benches/blocks.py cannot be loaded: {error}") from None
    return blocks


def characterise(env, folder, vdd):
    """Pulse responses, clock delay and taps here, the blocks through blocks.py, all side by side."""
    runs = []
    for code in GAIN_CODES:
        for name, span, step in (("fine", PULSE_FINE_SPAN, PULSE_FINE_STEP), ("coarse", PULSE_SPAN, PULSE_COARSE_STEP)):
            deck = functools.partial(pulse_deck, env, code, TX_START + span)
            runs.append((folder / f"pulse_g{code}" / name / "pulse.sp", deck, step, f"pulse_g{code}/{name}"))
    runs.append((folder / "chars" / "chars.sp", functools.partial(chars_deck, env), MAX_STEP, "chars"))
    blocks = blocks_module()

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs) + 1) as pool:
        block_job = submit(pool, blocks.characterise_blocks, env, folder, vdd, MISMATCH_SEED)
        jobs = [submit(pool, run_deck, *run) for run in runs]
        seconds = sum(job.result() for job in jobs)
        try:
            block_seconds = block_job.result()["cpu_seconds"]
        except blocks.BlocksError as error:
            raise LaneError(f"block characterisation: {error}") from None
    print(f"# pulse and chars decks took {seconds:.1f} CPU s together, the blocks {block_seconds:.1f} CPU s",
          flush=True)

    for code in GAIN_CODES:
        joint = write_pulse(folder, code, folder / f"pulse_g{code}" / "fine", folder / f"pulse_g{code}" / "coarse")
        print(f"# pulse_g{code}: fine and coarse runs within {joint * 1e3:.3f} mV before the splice", flush=True)

    check_end(folder / "chars" / "chars_raw.txt", CLOCK_START + 4e-9)
    table = read_table(folder / "chars" / "chars_raw.txt", ["src", "cks"] + [f"t{k}" for k in range(7)])
    times = table["time"]
    after = CLOCK_START + 1e-9
    source_edge = first_crossing(times, table["src"], vdd / 2, after)
    buffered_edge = first_crossing(times, table["cks"], vdd / 2, source_edge - 5e-12)
    taps = {f"t{k}_v": sum(table[f"t{k}"][-200:]) / 200 for k in range(7)}
    return buffered_edge - source_edge, taps


def pulse_run(run_folder, stop):
    check_end(run_folder / "pulse_raw.txt", stop)
    table = read_table(run_folder / "pulse_raw.txt", ["vdiff"])
    return table["time"], table["vdiff"]


def write_pulse(folder, code, fine_folder, coarse_folder):
    """Splices the two runs of one gain code into pulse_g{code}.txt, baseline removed, time from the pulse start."""
    fine = pulse_run(fine_folder, TX_START + PULSE_FINE_SPAN)
    coarse = pulse_run(coarse_folder, TX_START + PULSE_SPAN)
    fine_offset = pulse_baseline(*fine, code)
    coarse_offset = pulse_baseline(*coarse, code)
    if abs(fine_offset - coarse_offset) > PULSE_SPLICE_LIMIT:
        raise LaneError(f"pulse_g{code}: the fine and coarse runs start {abs(fine_offset - coarse_offset) * 1e3:.3f} mV "
                        "apart before the pulse")
    times, values, joint = splice_pulse(fine, coarse, TX_START + PULSE_FINE_SPAN)
    with open(folder / f"pulse_g{code}.txt", "w") as out:
        out.write(f"# gain code {code}, baseline {fine_offset * 1e3:.3f} mV removed, time from pulse start\n")
        out.write(f"# fine run to {PULSE_FINE_SPAN * 1e9:g} ns after the pulse start, coarse run after it, "
                  f"{joint * 1e3:.3f} mV apart before the joint\n")
        for t, v in zip(times, values):
            if t >= TX_START:
                out.write(f"{t - TX_START:.6e} {v - fine_offset:.6e}\n")
    return joint


def tail_of(times, values, start, baseline):
    """p(t) of a run whose pulse starts at start, baseline removed, zero outside the run."""
    def tail(t):
        at = start + t
        return interpolate(times, values, at) - baseline if times[0] <= at <= times[-1] else 0.0
    return tail


def write_fitted_pulse(folder, code, fit_folder, coarse_folder):
    """Fitted pulse up to PULSE_FINE_SPAN and the coarse run's tail after it into pulse_g{code}.txt.

    The half-swing pulse moves to pulse_g{code}_half.txt. Time runs from the pulse start and the offset
    is removed. Returns the fit's misfit and offset, the idle line's baseline and the largest difference
    of fit and coarse run before the joint.
    """
    span = int(round(PULSE_FINE_SPAN / UI)) + 1
    bits = fit_bits()
    coarse = pulse_run(coarse_folder, TX_START + PULSE_SPAN)
    baseline = pulse_baseline(*coarse, code)
    fit_times, fit_values = pulse_run(fit_folder, TX_START + len(bits) * UI)
    symbols = [1 if bit else -1 for bit in bits]
    times, values, offset, misfit = fit_pulse(fit_times, fit_values, symbols, PULSE_FIT_FIRST, PULSE_FIT_ROWS, span,
                                              tail_of(*coarse, TX_START, baseline))
    fitted = ([TX_START + t for t in times], [v + baseline for v in values])
    # the fitted cursors scatter by about misfit / sqrt(rows), 0.5 mV a point, so their peak
    # difference from the coarse run over 500 points would fail on the scatter alone
    try:
        times, values, joint = splice_pulse(fitted, coarse, TX_START + PULSE_FINE_SPAN, rms=True)
    except LaneError as error:
        raise LaneError(f"pulse_g{code}: {error}") from None
    path = folder / f"pulse_g{code}.txt"
    if path.exists():
        path.replace(folder / f"pulse_g{code}_half.txt")
    with open(path, "w") as out:
        out.write(f"# gain code {code}, time from pulse start, fitted over bits {PULSE_FIT_FIRST} to "
                  f"{PULSE_FIT_FIRST + PULSE_FIT_ROWS - 1} of a full-swing PRBS9 run with the clocks running, "
                  f"offset {offset * 1e3:.3f} mV removed, misfit {misfit * 1e3:.3f} mV rms\n")
        out.write(f"# half-swing run after {PULSE_FINE_SPAN * 1e9:g} ns, baseline {baseline * 1e3:.3f} mV removed, "
                  f"{joint * 1e3:.3f} mV rms apart before the joint\n")
        for t, v in zip(times, values):
            if t >= TX_START:
                out.write(f"{t - TX_START:.6e} {v - baseline:.6e}\n")
    return {"misfit": misfit, "offset": offset, "baseline": baseline, "joint": joint}


def fit_gain_code(env, folder, phase_ps, code):
    """Runs the clocked full-swing fit run of one gain code and writes its fitted pulse."""
    run_folder = folder / f"pulse_g{code}" / "fit"
    seconds = run_deck(run_folder / "pulse.sp", functools.partial(fit_deck, env, code, phase_ps), MAX_STEP,
                       f"pulse_g{code}/fit", rank=LANE_RANK)
    fit = write_fitted_pulse(folder, code, run_folder, folder / f"pulse_g{code}" / "coarse")
    print(f"# pulse_g{code}: fitted to a full-swing PRBS9 run with the clocks at {phase_ps:g} ps in {seconds:.1f} CPU s, "
          f"misfit {fit['misfit'] * 1e3:.2f} mV rms, offset {fit['offset'] * 1e3:.2f} mV against "
          f"{fit['baseline'] * 1e3:.2f} mV on the idle line, {fit['joint'] * 1e3:.3f} mV rms from the coarse run "
          "before the joint", flush=True)
    return fit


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


def model_stage(folder, corner, stage, phase_move_ps=0.0, fit=None, phase_ps=None):
    """Trains the model at the recorded phase moved by phase_move_ps, and prints its figures.

    fit(code), when given, replaces the pulse of the trained gain code by its fitted one, and the model
    trains again, up to PULSE_FIT_CODES codes. Returns the codes and the fit of the code trained last.
    A phase_ps given takes the place of the recorded phase.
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
    fits = {}
    while fit:
        code = read_codes(folder / "codes.txt")["gain_code"]
        if code in fits:
            break
        if len(fits) == PULSE_FIT_CODES:
            print(f"# note: training ended on gain code {code} after the pulses of codes "
                  f"{' '.join(map(str, fits))} were fitted, and code {code} keeps its half-swing pulse")
            break
        fits[code] = fit(code)
        text = run_model(binary, folder, phase_ps)

    # the lane prints figures of the same names, so there the model's lines become comments
    if stage == "model":
        sys.stdout.write(text)
    else:
        sys.stdout.write("".join(f"# model: {line}\n" for line in text.split("\n") if line.strip()))
    codes = read_codes(folder / "codes.txt")
    return codes, fits.get(codes["gain_code"])


def trained_codes(codes):
    """The lane runs only the codes of a training that ended trained; the error is the bench's figure."""
    print(f"train_error = {codes['train_error']}", flush=True)
    if codes["train_error"]:
        raise LaneError(f"training ended with error {codes['train_error']}, so there are no trained codes "
                        "for the lane to run")
    return codes


def cpu_seconds():
    """The script's own CPU and that of every run it waited for: ngspice, the model and the comparison."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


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

    # model
    if args.stage == "model":
        model_stage(folder, corner, args.stage, args.phase_move_ps, phase_ps=own_phase)
        return 0
    fit = functools.partial(fit_gain_code, env, folder, phase_ps)
    codes, fitted = model_stage(folder, corner, args.stage, args.phase_move_ps, fit, own_phase)
    if fitted:
        print(f"fit_residual_mv = {fitted['misfit'] * 1e3:.2f}")
    else:
        print(f"# note: gain code {codes['gain_code']} runs its half-swing pulse, so no fit residual is printed")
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
    seconds, simulated = run_segments(env, folder, plan, phase_ps, codes, chars)
    write_segments(folder, plan)
    tables = [read_table(folder / f"segment{segment['index']}" / "lane.dat", [f"cks{s}" for s in range(SLICES)])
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
