#!/usr/bin/env python3
"""Lane bench: characterise the front end at the corner, run the model, then the whole transistor lane."""

import argparse
import concurrent.futures
import functools
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_jobs import SimulationError, check_end, read_table, run_ngspice, say  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 125e-12
EDGE = 15e-12 / 0.8
TX_START = 300e-12
CLOCK_START = 500e-12
PRBS_SEED = 0x7F
PRBS_PERIOD = 127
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

# above 2 ps the front end stopped on "timestep too small" at the board coupling node; the tighter charge
# tolerance cured it in the clocked lane at 5 ps, and corners every 2 ps through the start-up of the
# supply's logic load cured it in the first 50 ps
SPICE_OPTIONS = "klu rshunt=1e9 chgtol=1e-16"
# a run that still stops there is run once more at the step known to pass
FALLBACK_STEP = "2p"
STARTUP_BREAKPOINTS = 100
STARTUP_BREAKPOINT_STEP = 2e-12

# the pulse runs at the fine step only over the cursors that the margin sees, and its slow tail comes
# from a run of the whole span at the coarse step
PULSE_SPAN = 8e-9
PULSE_FINE_SPAN = 3e-9
PULSE_FINE_STEP = "10p"
PULSE_COARSE_STEP = "40p"
PULSE_SPLICE_OVERLAP = 0.5e-9
PULSE_SPLICE_LIMIT = 1e-3

GAIN_CODES = range(8)
CHARACTERISATION_DETECTOR_CODE = 40
RECORDED_PHASE = ROOT / "benches" / "lane_phase.txt"
MISMATCH = "circuits/mismatch.sp"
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
    """
    if counted % PRBS_PERIOD == 0:
        raise LaneError(f"segments of {counted} bits would all send the same PRBS7 bits")
    plan = []
    for index in range(segments):
        start = index * counted
        plan.append({"index": index, "start": start, "state": prbs7_state(seed, start),
                     "first": start + warmup, "count": counted})
    return plan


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


def includes(env):
    lines = [f".include {env['header']}", f".include {ROOT / MISMATCH}", f".include {env['netlist']}"]
    lines += [f".include {ROOT / path}" for path in LEVELS + PARTS]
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


def bench(pattern, phase_ps, clocks_running):
    lines = [pwl_source("vpat", "pat", pattern_pwl(pattern)),
             "xtx pat txp txn bench_tx",
             "xch txp txn padp padn 0 bench_channel",
             "xsup avdd 0 bench_supply",
             "xref vrefh vrefl vdeth vdetl ibias 0 bench_refs"]
    if clocks_running:
        lines.append(f"xclk ck0 ck1 ck2 ck3 0 bench_clocks phase_ps={phase_ps:g}")
    else:
        lines += [f"rck{k} ck{k} 0 50" for k in range(4)]
    return "\n".join(lines) + "\n"


def startup_breakpoints():
    """A source of no consequence whose corners hold the first steps short."""
    corners = " ".join(f"{n * STARTUP_BREAKPOINT_STEP:.3e} {n % 2}" for n in range(STARTUP_BREAKPOINTS + 1))
    return f"vstartup startup 0 pwl({corners})\nrstartup startup 0 1k\n"


def transient(stop, max_step):
    return (startup_breakpoints() + f".option {SPICE_OPTIONS}\n.tran 1p {stop:.6e} 0 {max_step}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\nrun\nlinearize\n")


def pulse_deck(env, gain_code, stop, max_step):
    return (f"* pulse response, gain code {gain_code}, maximum step {max_step}\n" + includes(env) +
            bench([1], 0, False) + front_end(static_codes(gain_code)) + transient(stop, max_step) +
            "let vdiff = v(xfe.ctlep) - v(xfe.ctlen)\nwrdata pulse_raw.txt vdiff\necho DONE\n.endc\n.end\n")


def chars_deck(env, max_step=MAX_STEP):
    stop = CLOCK_START + 4e-9
    return ("* clock delay and ladder taps\n" + includes(env) + bench([], 0, True) +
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
            bench(levels, phase_ps, True) + front_end(codes) + transient(stop, max_step) +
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


def splice_pulse(fine, coarse, at, overlap=PULSE_SPLICE_OVERLAP, limit=PULSE_SPLICE_LIMIT):
    """Fine samples up to at, coarse samples after it; both (times, values) from the same start.

    Fails when the two runs differ by more than limit anywhere over the overlap before the joint,
    so a coarse tail that has not caught up with the fine run never enters the model.
    """
    fine_times, fine_values = fine
    coarse_times, coarse_values = coarse
    if fine_times[-1] < at or coarse_times[-1] <= at:
        raise LaneError(f"the splice at {at:.4e} s lies past the end of a run")
    worst = 0.0
    for t, v in zip(fine_times, fine_values):
        if at - overlap <= t <= at:
            worst = max(worst, abs(v - interpolate(coarse_times, coarse_values, t)))
    if worst > limit:
        raise LaneError(f"fine and coarse pulse runs differ by {worst * 1e3:.3f} mV before the splice at "
                        f"{at * 1e9:.3f} ns, against {limit * 1e3:.3f} mV")
    times = [t for t in fine_times if t <= at] + [t for t in coarse_times if t > at]
    values = [v for t, v in zip(fine_times, fine_values) if t <= at] + \
             [v for t, v in zip(coarse_times, coarse_values) if t > at]
    return times, values, worst


def pulse_baseline(times, values, code):
    baseline = [v for t, v in zip(times, values) if t < TX_START]
    if not baseline:
        raise LaneError(f"pulse_g{code}: no samples before the pulse")
    return sum(baseline) / len(baseline)


def write_deck(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def run_deck(path, deck, step, label=None):
    """Writes deck(step) and runs it; a stop on "Timestep too small" reruns it at FALLBACK_STEP.

    Returns the CPU seconds of the run that passed; the stopped run's time is not counted.
    """
    label = label or f"{path.parent.name}/{path.name}"
    write_deck(path, deck(step))
    try:
        return run_ngspice(path, label)[1]
    except SimulationError:
        log = path.with_suffix(".log")
        stopped = log.exists() and "Timestep too small" in log.read_text(errors="replace")
        if not stopped or step == FALLBACK_STEP:
            raise
    say(f"# note: {label} stopped on timestep too small at a {step} step and runs again at {FALLBACK_STEP}")
    write_deck(path, deck(FALLBACK_STEP))
    return run_ngspice(path, label)[1]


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
        block_job = pool.submit(blocks.characterise_blocks, env, folder, vdd, MISMATCH_SEED)
        jobs = [pool.submit(run_deck, *run) for run in runs]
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


def run_model(binary, folder, phase_ps=None):
    command = [str(binary), "model", str(folder)]
    if phase_ps is not None:
        command += ["--phase-ps", f"{phase_ps:g}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise LaneError("the model failed" + ("" if phase_ps is not None else " to pick a phase"))
    return result.stdout


def model_stage(folder, corner, stage):
    binary = model_binary()
    recorded = recorded_phase()
    if corner == "tt":
        picked = read_figures(run_model(binary, folder)).get("phase_ps")
        if picked is None:
            raise LaneError("the model printed no phase_ps")
        move = (float(picked) - recorded + 62.5) % 125 - 62.5
        if abs(move) > 1.0:
            print(f"# note: the model now picks phase {picked} ps against the recorded {recorded:g} ps, "
                  f"{move:+g} ps away")
    text = run_model(binary, folder, recorded)
    # the lane prints figures of the same names, so there the model's lines become comments
    if stage == "model":
        sys.stdout.write(text)
    else:
        sys.stdout.write("".join(f"# model: {line}\n" for line in text.split("\n") if line.strip()))
    return read_codes(folder / "codes.txt")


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
        jobs = [pool.submit(run_deck, path, deck, step) for path, deck, step, _ in runs]
        seconds = sum(job.result() for job in jobs)
    for path, _, _, count in runs:
        check_end(path.parent / "lane.dat", TX_START + count * UI)
    return seconds, sum(count for *_, count in runs)


def write_segments(folder, plan):
    """segments.txt, which has the lane command compare every segment in one call."""
    lines = ["# folder prbs_seed warmup_bits counted_bits"]
    lines += [f"segment{s['index']} {s['state']} {WARMUP_BITS} {s['count']}" for s in plan]
    (folder / "segments.txt").write_text("\n".join(lines) + "\n")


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
    args = parser.parse_args()
    env = {"header": os.environ.get("SIGNOFF_HEADER"), "netlist": os.environ.get("SIGNOFF_NETLIST")}
    if not env["header"] or not env["netlist"]:
        raise LaneError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run through signoff sim or signoff run")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    rscale = float(os.environ.get("SIGNOFF_RSCALE", "1"))

    # characterisation
    clock_delay, taps = characterise(env, folder, vdd)
    write_chars(folder, vdd, rscale, clock_delay, taps)
    print(f"# clock delay {clock_delay * 1e12:.2f} ps, ladder taps " +
          " ".join(f"{v:.4f}" for v in taps.values()), flush=True)

    # model
    codes = model_stage(folder, corner, args.stage)
    if args.stage == "model":
        return 0
    if codes["train_error"]:
        print(f"# note: training ended with error {codes['train_error']}, and the lane runs its codes as they are")

    # lane
    phase_ps = recorded_phase()
    chars = {"vdd": vdd, "rscale": rscale, "clock_delay": clock_delay, "taps": taps,
             "phase_ps": phase_ps, "gain_code": codes["gain_code"]}
    write_chars(folder, **chars)
    plan = segment_plan()
    seconds, simulated = run_segments(env, folder, plan, phase_ps, codes, chars)
    write_segments(folder, plan)
    figures = compare(model_binary(), folder)
    print(f"cpu_seconds_per_bit = {seconds / simulated:.3f}")
    print(f"# {seconds:.0f} CPU s over {len(plan)} segments of {simulated // len(plan)} simulated bits, "
          f"{seconds / float(figures['bits_compared']):.3f} CPU s a counted bit")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LaneError as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
