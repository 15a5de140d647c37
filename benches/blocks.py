"""Block characterisation for the model: comparator trips, trim steps, CTLE offsets and detector string."""

import concurrent.futures
import math
import os
import re
from pathlib import Path

import loads
from ngspice_jobs import SimulationError, check_end, place_deck, read_table, run_ngspice, say, submit

ROOT = Path(__file__).resolve().parent.parent
SLICES, LEVELS = 4, 7
DETECTOR = SLICES * LEVELS
TRIM_CODES = [-31, -16, -8, -4, -2, -1, 1, 2, 4, 8, 16, 31]
TRIM_COMPARATOR = 3
SCALE_CODE = 16
# the common-mode table is systematic, so one slice gives it for every slice
TABLE_SLICE = 0
DAC_CODES = range(-31, 32)
GAIN_CODES = range(8)

# servo timing: the comparator samples on each rising clock edge, its latch holds the decision,
# and the input moves in a window after the decision and well before the next edge
CYCLE = 500e-12
FIRST_EDGE = 500e-12
WINDOW_START = 280e-12
WINDOW_RAMP = 10e-12
READ_DELAY = 330e-12
# the servo's step, reset and target change on the source clock's falling ramp, whose corners are
# breakpoints already, because every other breakpoint costs about four short steps after it
MOVE_DELAY = 237.5e-12
CLOCK_RAMP = 25e-12
CONDITION_DELAY = 400e-12
# 5 ps and 3 ps stalled on most comparators with mismatch
MAX_STEP = "2p"

# the servo decks: benches/decks/blocks_servo.sp with the comparators of benches/parts/bench_servo.sp
SERVO_DECK = "blocks_servo"
SERVO_FILES = ("trip.sp", "trip.log", "trip.txt", "comparators.sp", "columns.sp")
SERVO_PINS = ("dcal_en", "dtrs", "dtr4", "dtr3", "dtr2", "dtr1", "dtr0", "step", "reset", "target", "cm", "x", "q", "qb")

# a comparator's signal inputs see the CTLE's load resistor (rload of rx_ctle, scaled with rscale) and
# a lumped node: the CTLE output's own capacitance and the input pins of the other 27 comparators on
# it, from the design constants of benches/parts/bench_loads.sp
LOADS = loads.read()
CTLE_OUTPUT_F = LOADS["load_ctle_output"]
COMPARATOR_INPUT_F = LOADS["load_comparator_input"]
SHARED_INPUTS = SLICES * LEVELS - 1
SIGNAL_LOAD_F = CTLE_OUTPUT_F + SHARED_INPUTS * COMPARATOR_INPUT_F
# The fitted clock pin below differs from its design constant by more than 2 %, so it keeps the value
# that every characterisation was made with until it is rerun.
# a lumped clock pin of 5.5 fF gives a lone deck's buffer the edge of its eight real pins (26.3 and
# 29.7 ps at 5 and 6 fF against 28.0 ps real at tt, 38.4 and 43.4 against 40.3 ps at ss)
CLOCK_PIN_F = 5.5e-15
UNDECIDED_MARGIN = 0.2
# a deck's second decision after the operating point once fell 0.45 mV on the wrong side of a trip,
# so the first segment of a plan discards two
START_SETTLE = 2
OVERLAP_LIMIT = 0.3e-3
# A decision just after the servo input jumped carries the comparator's memory of the opposite
# overdrive (0.82 mV after a 204 mV jump at ss), so it steers the servo but does not bound the trip.
MEMORY_MOVE = 0.03
SLICE_CM = 0.45
NOMINAL_TAPS = [0.375 + 0.025 * k for k in range(7)]


class BlocksError(Exception):
    pass


class OutOfReach(BlocksError):
    """Every decision of a segment fell on one side: the trip lies beyond the servo's reach."""


def comparator_place(c):
    """Slice, level, and the units of comparator, latch and clock buffer, as the lane numbers them."""
    if c == DETECTOR:
        return 4, 0, 100 + c, 200 + c, 10
    if not 0 <= c < DETECTOR:
        raise BlocksError(f"no comparator {c}")
    return c // LEVELS, c % LEVELS, 100 + c, 200 + c, 10 + c // LEVELS


def sign_magnitude(code):
    if not -31 <= code <= 31 or code != int(code):
        raise BlocksError(f"code {code} outside -31..31")
    return (1 if code < 0 else 0), abs(int(code))


def edge_time(cycle):
    return FIRST_EDGE + cycle * CYCLE


def step_pwl(values, change_at, ramp=10e-12):
    """PWL of a value held per slot, moving over a ramp at the times change_at(slot)."""
    points = [(0.0, values[0])]
    for slot in range(1, len(values)):
        if values[slot] != values[slot - 1]:
            moment = change_at(slot)
            points += [(moment, values[slot - 1]), (moment + ramp, values[slot])]
    return "pwl(" + " ".join(f"{t:.6e} {v:.9g}" for t, v in points) + ")"


def segment(cal_en=0, code=0, cm=0.0, start=None, step=0.05, decisions=10, settle=1):
    """One servo measurement: its conditions, first input (None carries on from the last trip),
    first step, number of decisions, and the cycles held at the start while the conditions settle.

    The servo reaches twice the first step from its start, and after n decisions the trip lies in a
    bracket no wider than step / 2**(n - 2).
    """
    return dict(cal_en=cal_en, code=code, cm=cm, start=start, step=step, decisions=decisions, settle=settle)


def servo_schedule(segments):
    """Per-cycle step, reset flag and start value, and the first cycle of each segment's decisions."""
    if not segments or segments[0]["start"] is None:
        raise BlocksError("the first segment needs a start")
    steps, resets, targets, firsts = [], [], [], []
    target = 0.0
    for part in segments:
        if part["start"] is not None:
            target = part["start"]
        hold = 1.0 if part["start"] is not None else 0.0
        steps += [0.0] * part["settle"] + [part["step"] / 2 ** n for n in range(part["decisions"])]
        resets += [hold] * part["settle"] + [0.0] * part["decisions"]
        targets += [target] * (part["settle"] + part["decisions"])
        firsts.append(len(steps) - part["decisions"])
    return steps, resets, targets, firsts


def comparator_servo(c, segments, vdd, signal_load=SIGNAL_LOAD_F):
    """Comparator c with its latch, code drives and servo, as lines of the servo deck's data: the PWL
    drives and one instance of the servo part of benches/parts/bench_servo.sp on the deck's clock ck
    and ladder. signal_load is the capacitance on its signal nodes.

    The servo state x_c is the differential input behind the source resistors. In each segment it
    is held at the start while the conditions settle, then moves by halving steps against each
    latched decision. Returns the lines, the node sets, the stop time and the first decision cycles.
    """
    level, unit, latch_unit = comparator_place(c)[1:4]
    steps, resets, targets, firsts = servo_schedule(segments)
    starts = [first - part["settle"] for first, part in zip(firsts, segments)]
    on_cycle = lambda slot: edge_time(slot) + MOVE_DELAY
    on_segment = lambda slot: edge_time(starts[slot] - 1) + CONDITION_DELAY
    lines = [f"* comparator {c}"]

    drives = {"cal_en": [part["cal_en"] for part in segments]}
    bits = [sign_magnitude(part["code"]) for part in segments]
    drives["trs"] = [sign for sign, _ in bits]
    for bit in range(5):
        drives[f"tr{bit}"] = [(magnitude >> bit) & 1 for _, magnitude in bits]
    for pin, levels in drives.items():
        lines.append(f"v{pin}_{c} d{pin}_{c} 0 {step_pwl([level * vdd for level in levels], on_segment)}")
    lines += [f"vstep_{c} step_{c} 0 {step_pwl(steps, on_cycle, CLOCK_RAMP)}",
              f"vreset_{c} reset_{c} 0 {step_pwl(resets, on_cycle, CLOCK_RAMP)}",
              f"vtarget_{c} target_{c} 0 {step_pwl(targets, on_cycle, CLOCK_RAMP)}",
              f"vcm_{c} cm_{c} 0 {step_pwl([part['cm'] for part in segments], on_segment)}"]

    pins = " ".join(f"{pin}_{c}" for pin in SERVO_PINS)
    if c == DETECTOR:
        lines.append(f"xservo{c} inp_{c} tap_{c} ck window {pins} avdd 0 bench_servo_detector "
                     f"unit={unit} latch_unit={latch_unit}")
    else:
        lines.append(f"xservo{c} inp_{c} inn_{c} t{level} t{6 - level} ck window {pins} avdd 0 bench_servo "
                     f"unit={unit} latch_unit={latch_unit} common={SLICE_CM} load={signal_load:.6g} "
                     f"lead_load={SIGNAL_LOAD_F:.6g}")
    # the latch holds its state through the reset phase, so the operating point has two answers and
    # the solver can wander between them
    nodesets = [f"v(q_{c})=0", f"v(qb_{c})={vdd:g}"]
    stop = edge_time(len(steps) - 1) + READ_DELAY + 50e-12
    return lines + [""], nodesets, stop, firsts


def servo_deck(seed, plans, vdd, lumped_pins=0, paced=True, signal_loads=None, mismatch=None):
    """Data files of the servo deck (benches/decks/blocks_servo.sp) for comparators of one clock buffer
    on the ladder, each with its own latch and servo.

    plans maps each comparator to its segments. The buffer drives their real clock pins and
    lumped_pins more as capacitors. signal_loads maps a comparator to the lumped capacitance of its
    signal nodes where that differs from SIGNAL_LOAD_F. paced=False gives the fixed-step reference.
    A mismatch scale, where given, follows the kit and so overrides its own (0 for nominal devices).
    Returns the data files {name: text}, the stop time and each comparator's first decision cycles.
    """
    if not plans:
        raise BlocksError("a servo deck needs a comparator")
    clock_units = sorted({comparator_place(c)[4] for c in plans})
    if len(clock_units) != 1:
        raise BlocksError(f"comparators {sorted(plans)} sit on clock buffers {clock_units}, not on one")
    body, nodesets, stops, firsts = [], [], [], {}
    for c, segments in plans.items():
        lines, sets, stop, firsts[c] = comparator_servo(c, segments, vdd, (signal_loads or {}).get(c, SIGNAL_LOAD_F))
        body += lines
        nodesets += sets
        stops.append(stop)
    stop = max(stops)
    names = " ".join(str(c) for c in plans)
    head = [f"* generated by benches/blocks.py: comparator{'s' if len(plans) > 1 else ''} {names} "
            f"trip servo, mismatch seed {seed}",
            f".param mismatch_seed={seed} clock_unit={clock_units[0]} clock_load={lumped_pins * CLOCK_PIN_F:.4g} "
            f"paced={1 if paced else 0} stop={stop:.6e}", ""]
    scale = [] if mismatch is None else [f".param mismatch={mismatch:g}", ""]
    comparators = "\n".join(head + body + [f".nodeset {' '.join(nodesets)}", ""] + scale)
    columns = (f"* generated by benches/blocks.py: servo columns of trip.txt\n"
               f"set servos = ( {' '.join(servo_columns(plans)[:-2])} )\n")
    return {"comparators.sp": comparators, "columns.sp": columns}, stop, firsts


def servo_columns(plans):
    """The columns of a servo deck's trip.txt beside time: x_c and q_c of each comparator, then ck and cksrc."""
    return [f"{name}_{c}" for c in plans for name in ("x", "q")] + ["ck", "cksrc"]


def place_servo(folder, env, data):
    """The servo deck in its run folder as trip.sp, beside its kit and data files; returns its path."""
    return place_deck(SERVO_DECK, folder, env, data, "trip.sp")


def lone_pins(c):
    """Clock pins of the other comparators on c's buffer: slice 0's carries the detector comparator too."""
    return LEVELS if comparator_place(c)[0] in (0, 4) else LEVELS - 1


def trip_deck(seed, c, segments, vdd, paced=True, mismatch=None):
    """One comparator alone on its clock buffer, the other comparators' clock pins lumped."""
    data, stop, firsts = servo_deck(seed, {c: segments}, vdd, lumped_pins=lone_pins(c), paced=paced,
                                    mismatch=mismatch)
    return data, stop, firsts[c]


def sample(times, values, moment):
    """Linear interpolation of a waveform at one instant inside it."""
    if not times or moment < times[0] or moment > times[-1]:
        raise BlocksError(f"instant {moment:.4e} s outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= moment:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    fraction = (moment - times[low]) / (times[high] - times[low])
    return values[low] + fraction * (values[high] - values[low])


def decisions(times, x, q, first_cycle, count, vdd):
    """(input, decision) of each cycle: the servo input at the clock edge and the latched output after it."""
    pairs = []
    for cycle in range(first_cycle, first_cycle + count):
        edge = edge_time(cycle)
        level = sample(times, q, edge + READ_DELAY) / vdd
        if UNDECIDED_MARGIN < level < 1 - UNDECIDED_MARGIN:
            raise BlocksError(f"cycle {cycle}: latch at {level * vdd:.3f} V, no decision")
        pairs.append((sample(times, x, edge), 1 if level > 0.5 else 0))
    return pairs


def settled_decisions(times, x, q, first_cycle, count, vdd, limit=MEMORY_MOVE):
    """A segment's decisions less those taken just after the input moved by more than limit that a
    decision taken after a smaller move contradicts by more than OVERLAP_LIMIT."""
    settled, jumped = [], []
    for offset, pair in enumerate(decisions(times, x, q, first_cycle, count, vdd)):
        cycle = first_cycle + offset
        before = sample(times, x, edge_time(cycle - 1)) if cycle > 0 else pair[0]
        (settled if abs(pair[0] - before) <= limit else jumped).append(pair)
    zeros = [value for value, decision in settled if decision == 0]
    ones = [value for value, decision in settled if decision == 1]

    def contradicted(value, decision):
        if decision == 0:
            return any(value - one > OVERLAP_LIMIT for one in ones)
        return any(zero - value > OVERLAP_LIMIT for zero in zeros)

    return settled + [pair for pair in jumped if not contradicted(*pair)]


def trip_from_decisions(pairs):
    """Trip between the highest input decided 0 and the lowest decided 1.

    A small overlap (the comparator's memory of its last decision) is split in the middle, a larger
    one means the decisions are not from one threshold.
    """
    low, high = decision_bracket(pairs)
    return (low + high) / 2


def decision_bracket(pairs):
    """The highest input decided 0 and the lowest decided 1, which hold the trip between them."""
    if not pairs:
        raise BlocksError("no decisions")
    zeros = [x for x, d in pairs if d == 0]
    ones = [x for x, d in pairs if d == 1]
    if not zeros or not ones:
        side = "1" if ones else "0"
        raise OutOfReach(f"every decision was {side}: the trip is outside the servo's reach")
    low, high = max(zeros), min(ones)
    if low - high > OVERLAP_LIMIT:
        raise BlocksError(f"decisions overlap by {(low - high) * 1e3:.2f} mV: 0 at {low * 1e3:.3f} mV, "
                          f"1 at {high * 1e3:.3f} mV")
    return low, high


def designed_bracket(part):
    """The widest last bracket that a segment's halving steps leave, step / 2**(decisions - 2)."""
    return part["step"] / 2 ** (part["decisions"] - 2)


def segment_brackets(table, segments, firsts, vdd, c=None):
    """Last brackets (low, high) of one servo's segments, read from its own columns x_c and q_c (x and q
    for c None)."""
    suffix = "" if c is None else f"_{c}"
    if "x" + suffix not in table or "q" + suffix not in table:
        raise BlocksError(f"no columns x{suffix} and q{suffix} in the table")
    times, x, q = table["time"], table["x" + suffix], table["q" + suffix]
    return [decision_bracket(settled_decisions(times, x, q, first, part["decisions"], vdd))
            for first, part in zip(firsts, segments)]


def segment_trips(table, segments, firsts, vdd, c=None):
    """Trips of one servo's segments, each the middle of its last bracket."""
    return [(low + high) / 2 for low, high in segment_brackets(table, segments, firsts, vdd, c)]


# Every servo trip's last bracket against its design, as (label, comparator, segment, width, design),
# for the benches' bracket_ratio_worst. A decision dropped as taken on a jump, or a servo that met the
# trip only at its last steps, can leave a bracket wider than the halving steps design.
brackets = []

# A move comes out a few percent off its nominal step on the solver's grid, so brackets up to a
# quarter over their design are ordinary and only wider ones are noted.
BRACKET_NOTE_RATIO = 1.25


def bracket_ratio_worst(records=None):
    """The widest last bracket over its design, and the record that holds it; fails with no records."""
    records = brackets if records is None else records
    if not records:
        raise BlocksError("no servo brackets were read")
    worst = max(records, key=lambda record: max(record[3], 0.0) / record[4])
    return max(worst[3], 0.0) / worst[4], worst


def print_bracket_ratio():
    """Prints bracket_ratio_worst and where it fell, or a note when the bench read no servo trip."""
    try:
        ratio, (label, c, index, width, design) = bracket_ratio_worst()
    except BlocksError as error:
        print(f"# bracket_ratio_worst: {error}")
        return
    print(f"bracket_ratio_worst = {ratio:.3f}")
    print(f"# bracket_ratio_worst: widest last servo bracket over its design, of {len(brackets)} trips: "
          f"{width * 1e3:.3f} mV against {design * 1e3:.3f} mV in {label}, comparator {c}, segment {index}")


def clock_delay(table, vdd):
    """Source to buffered clock, first rising half-supply crossings after the first edge."""
    crossings = []
    for name in ("cksrc", "ck"):
        times, values = table["time"], table[name]
        after = crossings[0] - 5e-12 if crossings else FIRST_EDGE - 50e-12
        for index in range(1, len(times)):
            if times[index] > after and values[index - 1] < vdd / 2 <= values[index]:
                fraction = (vdd / 2 - values[index - 1]) / (values[index] - values[index - 1])
                crossings.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
                break
        else:
            raise BlocksError(f"{name} never rises through half supply")
    return crossings[1] - crossings[0]


def clock_edges(table, vdd, low=0.1, high=0.9):
    """Mean 10-90 % rise time and mean slope at half supply of the buffered clock's rising edges."""
    times, values = table["time"], table["ck"]
    starts, ends = rising_crossings(times, values, low * vdd), rising_crossings(times, values, high * vdd)
    rises, slopes = [], []
    for index in range(1, len(times)):
        if not values[index - 1] < vdd / 2 <= values[index]:
            continue
        middle = times[index]
        start = [t for t in starts if middle - 100e-12 < t <= middle]
        end = [t for t in ends if middle - 5e-12 <= t < middle + 100e-12]
        if start and end:
            rises.append(end[0] - start[-1])
            slopes.append((values[index] - values[index - 1]) / (times[index] - times[index - 1]))
    if not rises:
        raise BlocksError("the buffered clock has no whole rising edge")
    return sum(rises) / len(rises), sum(slopes) / len(slopes)


# A trip beyond the servo's reach (a mismatch or fault far off the taps) runs the deck again with
# every segment's first step doubled and one decision more, which doubles the reach and keeps the
# last bracket; at most WIDENINGS times.
WIDENINGS = 2


def widened(plans):
    """The plans with each segment's reach doubled and its last bracket kept."""
    return {c: [dict(part, step=2 * part["step"], decisions=part["decisions"] + 1) for part in segments]
            for c, segments in plans.items()}


def run_servo_deck(env, folder, seed, plans, vdd, lumped_pins=0, paced=True, mismatch=None):
    """Places, runs and reads a servo deck; returns each comparator's trips, the table and the CPU seconds.

    A trip out of reach runs the deck again, widened, and the CPU seconds count every run.
    """
    folder = Path(folder)
    label = f"{folder.parent.name}/{folder.name}"
    seconds = 0.0
    for widening in range(WIDENINGS + 1):
        data, stop, firsts = servo_deck(seed, plans, vdd, lumped_pins, paced, mismatch=mismatch)
        _, used = run_ngspice(place_servo(folder, env, data), label=label)
        seconds += used
        table_path = folder / "trip.txt"
        check_end(table_path, stop)
        table = read_table(table_path, servo_columns(plans))
        trips, found = {}, {}
        try:
            for c, segments in plans.items():
                try:
                    found[c] = segment_brackets(table, segments, firsts[c], vdd, c)
                    trips[c] = [(low + high) / 2 for low, high in found[c]]
                except OutOfReach as error:
                    raise OutOfReach(f"comparator {c}: {error}") from None
            rise, slope = clock_edges(table, vdd)
            break
        except OutOfReach as error:
            if widening == WIDENINGS:
                raise BlocksError(f"{label}: {error}, after {WIDENINGS} widenings") from None
            for name in SERVO_FILES:
                if (folder / name).exists():
                    (folder / name).replace(folder / f"narrow{widening}_{name}")
            say(f"# note: {label}: {error}; the deck runs again with every segment's reach doubled")
            plans = widened(plans)
        except BlocksError as error:
            raise BlocksError(f"{label}: {error}") from None
    for c in plans:
        say(f"# {label}: comparator {c} trips " + " ".join(f"{trip * 1e3:.3f}" for trip in trips[c]) + " mV")
        for index, ((low, high), part) in enumerate(zip(found[c], plans[c])):
            brackets.append((label, c, index, high - low, designed_bracket(part)))
            if high - low > BRACKET_NOTE_RATIO * designed_bracket(part):
                say(f"# note: {label}: comparator {c} segment {index}: last bracket {(high - low) * 1e3:.3f} mV, "
                    f"wider than the {designed_bracket(part) * 1e3:.3f} mV that its steps design")
    say(f"# {label}: clock 10-90 % rise {rise * 1e12:.2f} ps, {slope * 1e-9:.2f} V/ns at half supply, "
        f"{len(plans)} comparators and {lumped_pins} lumped pins on the buffer")
    return trips, table, seconds


def run_trip_deck(env, folder, seed, c, segments, vdd, mismatch=None):
    """One comparator's servo deck; returns the trip of each segment, the table and the CPU seconds."""
    trips, table, seconds = run_servo_deck(env, folder, seed, {c: segments}, vdd, lumped_pins=lone_pins(c),
                                           mismatch=mismatch)
    table["x"], table["q"] = table[f"x_{c}"], table[f"q_{c}"]
    return trips[c], table, seconds


def run_parameters(seed, **values):
    """The run.sp data file of a plain block deck: the mismatch seed and the deck's other .params."""
    lines = [f".param mismatch_seed={seed}"] + [f".param {name}={value}" for name, value in values.items()]
    return {"run.sp": "\n".join(lines) + "\n"}


def ctle_deck(env, folder, seed):
    """CTLE, bias, termination and ladder at their operating points, one op per code, placed in
    folder/blocks_ctle; returns the deck's path."""
    return place_deck("blocks_ctle", Path(folder) / "blocks_ctle", env, run_parameters(seed), "ctle.sp")


def detector_deck(env, folder, seed):
    """Divider and detector string at codes 0 and 63, placed in folder/blocks_detector; returns the
    deck's path."""
    return place_deck("blocks_detector", Path(folder) / "blocks_detector", env, run_parameters(seed), "detector.sp")


def read_results(text, names):
    """'result NAME VALUE' lines of an ngspice log; every name must be there once, as a number."""
    found = {}
    for line in text.split("\n"):
        match = re.match(r"\s*result\s+(\S+)\s+(\S+)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise BlocksError(f"result {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BlocksError(f"result {name}: '{value}' is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BlocksError(f"results missing: {' '.join(missing[:6])}{' ...' if len(missing) > 6 else ''}")
    return found


def ctle_names():
    names = ["vdd", *[f"t{k}" for k in range(LEVELS)], "output_cm", "shorted"]
    return names + [f"offset_g{gain}" for gain in GAIN_CODES] + [f"dac{code}" for code in DAC_CODES]


DETECTOR_NAMES = ["vdd", "half", "tap0", "tap63"]


def check_levels(values, vdd):
    """Rejects an operating point off the rails: the solver can end on one without a warning."""
    for name, value in values.items():
        differential = name.startswith(("offset_g", "dac")) or name == "shorted"
        if differential and not abs(value) < vdd / 2:
            raise BlocksError(f"operating point {name} = {value:.4g} V, beyond half the supply")
        if not differential and not 0 < value <= vdd * 1.001:
            raise BlocksError(f"operating point {name} = {value:.4g} V, off the rails")
    return values


def read_named(path):
    """A file of 'name = value' lines with '#' comments, as floats."""
    values = {}
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        match = re.match(r"([A-Za-z_]\w*)\s*=\s*(\S+)$", line)
        if not match:
            raise BlocksError(f"{path}:{number}: not 'name = value'")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BlocksError(f"{path}:{number}: '{match.group(2)}' is not a number") from None
    return values


def nominal_threshold(c, taps):
    if c == DETECTOR:
        return 0.0
    level = c % LEVELS
    return taps[level] - taps[LEVELS - 1 - level]


# The outer comparators' calibration shift at -16 grows toward ss (comparator 0 at 1.63, 1.46 and
# 2.03 times the reference shift at tt, ff and ss with the real clock pins), so the plausible range
# reaches 2.5.
SCALE_RANGE = (0.5, 2.5)


def trim_scales(trips, shifts):
    """Shift of one comparator in calibration at +-SCALE_CODE over the reference comparator's.

    trips holds the comparator's segments: mission, calibration at code 0, at +SCALE_CODE and at
    -SCALE_CODE.
    """
    if len(trips) < 4:
        raise BlocksError(f"{len(trips)} trips, expected the calibration trips at 0 and +-{SCALE_CODE}")
    scales = []
    for index, code in ((2, SCALE_CODE), (3, -SCALE_CODE)):
        reference = shifts.get(code)
        if not reference:
            raise BlocksError(f"no reference shift at code {code}")
        scale = (trips[index] - trips[1]) / reference
        if not SCALE_RANGE[0] < scale < SCALE_RANGE[1]:
            raise BlocksError(f"trim scale {scale:.3f} at code {code} lies outside "
                              f"{SCALE_RANGE[0]:g}..{SCALE_RANGE[1]:g}")
        scales.append(scale)
    return tuple(scales)


def weights(shifts):
    """Bit weights of each side from the measured shifts at codes +-1, 2, 4, 8, 16."""
    return {side: [shifts[side * (1 << bit)] for bit in range(5)] for side in (1, -1)}


def built_steps(shifts):
    """Steps between adjacent magnitudes of each side built from the bit weights, positive outward."""
    steps = {}
    for side, weight in weights(shifts).items():
        built = [sum(weight[bit] for bit in range(5) if (magnitude >> bit) & 1) for magnitude in range(32)]
        steps[side] = [side * (built[m + 1] - built[m]) for m in range(31)]
    return steps


def largest_gap(shifts):
    """Largest outward step between adjacent codes, the one-bit step of its side, and the side.

    A step back (the lower bits adding to more than the next bit) leaves no hole and is not a gap.
    """
    worst = None
    for side, steps in built_steps(shifts).items():
        gap = max(steps)
        if worst is None or gap > worst[0]:
            worst = (gap, abs(shifts[side]), side)
    return worst


def largest_reversal(shifts):
    return max(max(0.0, -min(steps)) for steps in built_steps(shifts).values())


def trim_reach(shifts):
    return min(abs(shifts[31]), abs(shifts[-31]))


def run_static(path, names):
    text, seconds = run_ngspice(path, label=f"{path.parent.parent.name}/{path.parent.name}")
    try:
        return read_results(text, names), seconds
    except BlocksError as error:
        raise BlocksError(f"{path.parent.name}: {error}") from None


def run_all(jobs, workers):
    """Runs (function, arguments) jobs on a few workers; returns the results and every failure."""
    results, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: submit(pool, function, *arguments) for key, (function, arguments) in jobs.items()}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (SimulationError, BlocksError) as error:
                errors.append(str(error))
    return results, errors


def worker_count():
    return int(os.environ.get("BLOCKS_WORKERS", "4"))


def slice_comparators(slice_index):
    """The comparators on a slice's clock buffer; slice 0's also clocks the detector comparator."""
    if not 0 <= slice_index < SLICES:
        raise BlocksError(f"no slice {slice_index}")
    members = [slice_index * LEVELS + level for level in range(LEVELS)]
    return members + [DETECTOR] if slice_index == 0 else members


def comparator_plan(c):
    """Mission trip, calibration trips at codes 0 and +-SCALE_CODE.

    Mismatch can move the outer thresholds far from the taps, so the mission trip gets the wider
    reach. A code moves the outer thresholds up to 30 % further than the zero threshold, so the
    scale is taken in calibration on the comparator's own taps.
    """
    return [segment(start=nominal_threshold(c, NOMINAL_TAPS), step=0.1, decisions=11, settle=START_SETTLE),
            segment(cal_en=1, start=0.0, step=0.05, decisions=10, settle=2),
            segment(cal_en=1, code=SCALE_CODE, start=None, step=0.1, decisions=11, settle=1),
            segment(cal_en=1, code=-SCALE_CODE, start=None, step=0.2, decisions=12, settle=1)]


def trim_plan():
    """Mission trips of the trim comparator at code 0 and at every code of TRIM_CODES.

    +-31 moves the trip by up to 150 mV at ss, so the coded segments reach +-200 mV.
    """
    plan = [segment(start=nominal_threshold(TRIM_COMPARATOR, NOMINAL_TAPS), step=0.1, decisions=11, settle=START_SETTLE)]
    return plan + [segment(code=code, start=0.0, step=0.1, decisions=12, settle=1) for code in TRIM_CODES]


def trim_shifts(trips):
    """Shift at each of TRIM_CODES against code 0, from the trips of trim_plan."""
    if len(trips) != len(TRIM_CODES) + 1:
        raise BlocksError(f"{len(trips)} trips, expected code 0 and {len(TRIM_CODES)} codes")
    return {code: trip - trips[0] for code, trip in zip(TRIM_CODES, trips[1:])}


def characterise_blocks(env, folder, vdd, seed, ripple_terms=True):
    """Writes comparators.txt, trim_steps.txt, ctle.txt, ctle_dac.txt, detector.txt and the ripple, common-mode
    threshold and noise files (supply_bench.txt, supply_scaled.txt, ripple.txt, comparator_cm.txt, noise.txt)
    into folder; ripple_terms=False leaves out the ripple, common-mode threshold and noise runs.

    Every comparator keeps its own trips and trim scale. The common-mode table comes from TABLE_SLICE
    alone and stands for each level in every slice.

    Returns the ladder taps, the trips, every segment's trips (measured), the trim shifts, the trim scales,
    the slice 0 clock delay, the worst common-mode moves (ripple terms only) and the CPU seconds.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = {}
    if ripple_terms:
        celsius = corner_celsius(env["header"])
        jobs["supply_bench"] = (run_supply, (env, folder, seed, vdd, "bench", LOGIC_CURRENT))
        jobs["supply_scaled"] = (run_supply, (env, folder, seed, vdd, "scaled", LOGIC_CURRENT * RIPPLE_TARGET / NOMINAL_RIPPLE))
        jobs["noise"] = (run_noise, (env, folder, seed, vdd))
    jobs["ctle"] = (run_static, (ctle_deck(env, folder, seed), ctle_names()))
    jobs["detector"] = (run_static, (detector_deck(env, folder, seed), DETECTOR_NAMES))
    # the slice decks are the longest runs, so they start first
    jobs = {**{("slice", k): (run_servo_deck, (env, folder / f"blocks_slice{k}", seed,
                                               {c: comparator_plan(c) for c in slice_comparators(k)}, vdd))
               for k in range(SLICES)},
            **({"cm": (run_servo_deck, (env, folder / f"blocks_cm{TABLE_SLICE}", seed, cm_plans(TABLE_SLICE), vdd,
                                        1 if TABLE_SLICE == 0 else 0))} if ripple_terms else {}),
            "trim": (run_trip_deck, (env, folder / "blocks_trim", seed, TRIM_COMPARATOR, trim_plan(), vdd)),
            **jobs}
    results, errors = run_all(jobs, worker_count())
    if "trim" in results:
        shifts = trim_shifts(results["trim"][0])
        gap, one_bit, side = largest_gap(shifts)
        print(f"# {folder.name}: trim shift +31 {shifts[31] * 1e3:.2f} mV, -31 {shifts[-31] * 1e3:.2f} mV, one bit "
              f"{shifts[1] * 1e3:.3f} / {shifts[-1] * 1e3:.3f} mV, largest gap {gap * 1e3:.3f} mV "
              f"({'+' if side > 0 else '-'} side), largest step back {largest_reversal(shifts) * 1e3:.3f} mV",
              flush=True)
    if errors:
        raise BlocksError("; ".join(errors))

    ctle, detector = check_levels(results["ctle"][0], vdd), check_levels(results["detector"][0], vdd)
    seconds = sum(result[-1] for result in results.values())
    taps = [ctle[f"t{k}"] for k in range(LEVELS)]
    measured = {c: trips for k in range(SLICES) for c, trips in results[("slice", k)][0].items()}
    # calibration trips as the differential on the comparator's own taps
    trips = {c: (measured[c][0], measured[c][1] + nominal_threshold(c, taps)) for c in range(DETECTOR + 1)}
    shifts = trim_shifts(results["trim"][0])
    scales = {c: trim_scales(measured[c], shifts) for c in range(DETECTOR + 1)}
    delay = clock_delay(results[("slice", 0)][1], vdd)
    print(f"# {folder.name}: CTLE output common mode {ctle['output_cm']:.4f} V, t3 {taps[3]:.4f} V; "
          f"trips are taken at {SLICE_CM} V", flush=True)

    with open(folder / "comparators.txt", "w") as out:
        out.write(f"# mismatch seed {seed}, trim code 0; c slice level trip_mission_v trip_cal_v "
                  f"trim_scale_plus trim_scale_minus\n")
        for c in range(DETECTOR + 1):
            slice_index, level = comparator_place(c)[:2]
            out.write(f"{c} {slice_index} {level} {trips[c][0]:.6e} {trips[c][1]:.6e} "
                      f"{scales[c][0]:.5f} {scales[c][1]:.5f}\n")
    with open(folder / "trim_steps.txt", "w") as out:
        out.write(f"# comparator {TRIM_COMPARATOR}, mismatch seed {seed}; code shift_v against code 0\n")
        for code in TRIM_CODES:
            out.write(f"{code} {shifts[code]:.6e}\n")
    with open(folder / "ctle.txt", "w") as out:
        out.write(f"# mismatch seed {seed}, outp - outn at the operating point\n")
        for gain in GAIN_CODES:
            out.write(f"offset_g{gain}_v = {ctle[f'offset_g{gain}']:.6e}\n")
        out.write(f"shorted_offset_v = {ctle['shorted']:.6e}\n")
    with open(folder / "ctle_dac.txt", "w") as out:
        out.write(f"# mismatch seed {seed}, gain code 0; code output_v\n")
        for code in DAC_CODES:
            out.write(f"{code} {ctle[f'dac{code}']:.6e}\n")
    with open(folder / "detector.txt", "w") as out:
        out.write(f"divider_ratio = {detector['half'] / detector['vdd']:.6f}\n")
        out.write(f"tap0_v = {detector['tap0']:.6e}\n")
        out.write(f"tap_step_v = {(detector['tap63'] - detector['tap0']) / 63:.6e}\n")

    # A trim of the wrong polarity is passed on as measured: the model's trim then walks away and
    # the sequencer reports it, as it would on the transistors.
    if not shifts[31] > 0 > shifts[-31]:
        say(f"# note: trim polarity reversed, shift(+31) = {shifts[31] * 1e3:.2f} mV, "
            f"shift(-31) = {shifts[-31] * 1e3:.2f} mV, where +31 should raise the trip")

    # ripple, common-mode threshold, noise and jitter terms
    if not ripple_terms:
        return {"taps": taps, "trips": trips, "measured": measured, "shifts": shifts, "scales": scales,
                "clock_delay": delay, "cpu_seconds": seconds}
    bench, scaled = results["supply_bench"][0], results["supply_scaled"][0]
    write_supply(folder, "bench", bench, bench["logic_current"])
    write_supply(folder, "scaled", scaled, scaled["logic_current"])
    write_ripple(folder, bench, scaled)
    cm_moves = write_comparator_cm(folder, seed, results["cm"][0])
    print(f"cm_threshold_error_mv = {cm_moves[0] * 1e3:.3f}\ncm80_threshold_error_mv = {cm_moves[1] * 1e3:.3f}", flush=True)
    jitter_buffer, slew = buffer_jitter(bench["table"], vdd, celsius, (LEVELS + 1) * CLOCK_PIN_F)
    noise = results["noise"][0]
    write_noise(folder, noise, jitter_buffer, slew)
    print(f"# {folder.name}: supply ripple {bench['ripple'] * 1e3:.2f} mVpp, scaled load {scaled['ripple'] * 1e3:.2f} mVpp; "
          f"clock delay {bench['delay_mean'] * 1e12:.2f} ps, {bench['delay_slope'] * 1e12 * 1e-3:+.4f} ps/mV; "
          f"noise {noise['comparator'] * 1e3:.3f} mV comparator, {noise['ctle'] * 1e3:.3f} mV CTLE over a "
          f"{noise['window'] * 1e12:.1f} ps window; buffer jitter {jitter_buffer * 1e15:.1f} fs", flush=True)

    return {"taps": taps, "trips": trips, "measured": measured, "shifts": shifts, "scales": scales,
            "clock_delay": delay, "cm_moves": cm_moves, "cpu_seconds": seconds}


# supply ripple, noise and jitter terms
RIPPLE_PERIOD = 4e-9
LOGIC_CURRENT = 80e-3
RIPPLE_TARGET = 60e-3
SUPPLY_STOP = 28e-9
SUPPLY_FOLD = (8e-9, 24e-9)
SUPPLY_GRID = 5e-12
# the gain code that blocks_supply.sp and blocks_noise_ctle.sp tie
SUPPLY_GAIN_CODE = 3
SUPPLY_COLUMNS = ["avdd", "t3", "cm", "idle", "probe", "input"] + [f"src{k}" for k in range(SLICES)] + \
                 [f"cks{k}" for k in range(SLICES)]
# the CTLE outputs carry the signal pins of every comparator, to four digits as every
# characterisation was made with
CTLE_LOAD_F = float(f"{SLICES * LEVELS * COMPARATOR_INPUT_F:.4g}")
# 200 uA across the 100 ohm termination, a 20 mV differential input that keeps the CTLE linear
PROBE_CURRENT = 200e-6
CM_STEP = 0.015
# static error, ripple and a long run together stay inside this common-mode difference
CM_REACH = 0.080

# the integrating nodes fall about 0.2 V from the supply before the latch devices conduct, and the
# noise is taken with them held halfway down
REGENERATION_DROP = 0.2
BOLTZMANN = 1.380649e-23
# The hand estimate counts only the four input devices and the two degeneration resistors, so a
# .noise result outside this factor of it means the deck or its window is wrong.
HAND_FACTOR = 2.0
LADDER_DECOUPLING_F = 8e-12
GAIN_PROBE = 4e-3
INPUT_DEVICES = ("ninp", "ninn", "nrefn", "nrefp")
DEGENERATION = ("rdeg_sig", "rdeg_ref")
LATCH_DRAINS = ("nlat_p", "nlat_pp", "nreset_latp")
LATCH_GATES = ("nlat_n", "nlat_pn", "nbuf_outp_n", "nbuf_outp_p")
COMPARATOR_METHOD = (".noise at the integration phase (clock high, integrating nodes held 0.1 V under AVDD, "
                     "latch nodes held at AVDD), the differential current weighted by sinc squared of the "
                     "integration window and referred to the input by its low-frequency transconductance")
# the bench's clock sources are ideal, so the jitter of a host's 2 GHz source is an assumption
SOURCE_JITTER = 1.0e-12


def supply_deck(env, folder, seed, logic_current, stop=SUPPLY_STOP):
    """Two CTLEs, the ladder and the four clock buffers on the bench supply with its logic load,
    placed in folder; returns the deck's path.

    Both CTLEs carry the same units, so the same mismatch draws; one sits idle and one has a
    differential current across its termination, so their difference is the gain at each instant.
    """
    data = run_parameters(seed, logic_load=f"{logic_current:.6g}", ctle_load=f"{CTLE_LOAD_F:.6g}",
                          clock_pin=f"{CLOCK_PIN_F:.6g}", probe_current=f"{PROBE_CURRENT:.6g}", stop=f"{stop:.6e}")
    return place_deck("blocks_supply", folder, env, data, f"{Path(folder).name.removeprefix('blocks_')}.sp")


def rising_crossings(times, values, level):
    found = []
    for index in range(1, len(times)):
        if values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def edge_delays(source_edges, buffered_edges, limit=100e-12):
    """(source edge, delay) for each source edge with a buffered edge within limit after it."""
    pairs = []
    for edge in source_edges:
        later = [b for b in buffered_edges if edge - 5e-12 <= b <= edge + limit]
        if not later:
            raise BlocksError(f"no buffered clock edge within {limit * 1e12:.0f} ps of the source edge at "
                              f"{edge * 1e9:.4f} ns")
        pairs.append((edge, later[0] - edge))
    return pairs


def delay_slope(groups):
    """Common slope of delay against supply over groups of (supply, delay), each group its own intercept."""
    numerator = denominator = 0.0
    for points in groups:
        if len(points) < 2:
            raise BlocksError("a clock buffer needs two edges or more for a delay slope")
        mean_supply = sum(s for s, _ in points) / len(points)
        mean_delay = sum(d for _, d in points) / len(points)
        numerator += sum((s - mean_supply) * (d - mean_delay) for s, d in points)
        denominator += sum((s - mean_supply) ** 2 for s, _ in points)
    if not denominator > 0:
        raise BlocksError("the supply did not move over the clock edges, so no delay slope")
    return numerator / denominator


def resample(times, values, start, stop, step):
    count = int(round((stop - start) / step))
    return [sample(times, values, start + n * step) for n in range(count + 1)]


def supply_terms(table, vdd, fold=SUPPLY_FOLD):
    """Supply, CTLE common mode and gain on a uniform grid, the clock delay slope and the ripple."""
    times = table["time"]
    if times[-1] < fold[1]:
        raise BlocksError(f"the supply run ends at {times[-1] * 1e9:.3f} ns, before {fold[1] * 1e9:.3f} ns")
    inputs = [i for t, i in zip(times, table["input"]) if t >= fold[0]]
    probe_input = sum(inputs) / len(inputs)
    if not probe_input > 1e-3:
        raise BlocksError(f"the probe CTLE sees {probe_input * 1e3:.3f} mV at its pads, expected about "
                          f"{PROBE_CURRENT * 100 * 1e3:.0f} mV")
    gain = [(p - i) / probe_input for p, i in zip(table["probe"], table["idle"])]
    grid_stop = times[-1] - (times[-1] % SUPPLY_GRID)
    rows = list(zip(*[resample(times, column, 0.0, grid_stop, SUPPLY_GRID)
                      for column in (table["avdd"], table["cm"], gain)]))
    grid = [n * SUPPLY_GRID for n in range(len(rows))]

    in_fold = [row for t, row in zip(grid, rows) if fold[0] <= t < fold[1]]
    ripple = max(r[0] for r in in_fold) - min(r[0] for r in in_fold)
    groups = []
    for k in range(SLICES):
        source = rising_crossings(times, table[f"src{k}"], vdd / 2)
        buffered = rising_crossings(times, table[f"cks{k}"], vdd / 2)
        pairs = edge_delays([e for e in source if e >= 2e-9 and e + 100e-12 <= times[-1]], buffered)
        groups.append([(sample(times, table["avdd"], edge + delay), delay) for edge, delay in pairs])
    slope = delay_slope(groups)
    delays = [d for group in groups for _, d in group]
    t3 = sum(table["t3"][-200:]) / 200
    return {"grid": grid, "rows": rows, "ripple": ripple, "probe_input": probe_input, "delay_slope": slope,
            "delay_mean": sum(delays) / len(delays), "edges": len(delays), "t3": t3}


def write_supply(folder, name, terms, logic_current):
    with open(folder / f"supply_{name}.txt", "w") as out:
        out.write(f"# bench supply with a {logic_current * 1e3:g} mA logic load, {terms['ripple'] * 1e3:.2f} mVpp over "
                  f"{SUPPLY_FOLD[0] * 1e9:g} to {SUPPLY_FOLD[1] * 1e9:g} ns, gain code {SUPPLY_GAIN_CODE}, time from the deck start\n")
        out.write("# time_s avdd_v ctle_cm_v ctle_gain\n")
        for t, (avdd, cm, gain) in zip(terms["grid"], terms["rows"]):
            out.write(f"{t:.6e} {avdd:.7e} {cm:.7e} {gain:.7e}\n")


def operating_point_names():
    return ([f"gm_{name}" for name in INPUT_DEVICES] + [f"r_{name}" for name in DEGENERATION] +
            [f"cdd_{name}" for name in LATCH_DRAINS] + [f"cjdt_{name}" for name in LATCH_DRAINS] +
            [f"cgg_{name}" for name in LATCH_GATES] + ["c_wire_latp", "current_p", "current_n"])


def comparator_noise_deck(env, folder, seed):
    """.noise of one comparator in evaluation, its integrating nodes held halfway to regeneration,
    placed in folder/blocks_noise_comparator; returns the deck's path.

    The deck holds the inner nodes by their hierarchical names, and its output is the difference of
    the currents into the held integrating nodes. The operating point prints what the hand estimates
    need.
    """
    data = run_parameters(seed, slice_cm=f"{SLICE_CM:g}", regeneration_drop=f"{REGENERATION_DROP:g}")
    return place_deck("blocks_noise_comparator", Path(folder) / "blocks_noise_comparator", env, data,
                      "noise_comparator.sp")


def ctle_noise_deck(env, folder, seed):
    """.noise of the CTLE's differential output at the operating point, gain code as the supply run,
    placed in folder/blocks_noise_ctle; returns the deck's path."""
    return place_deck("blocks_noise_ctle", Path(folder) / "blocks_noise_ctle", env,
                      run_parameters(seed, ctle_load=f"{CTLE_LOAD_F:.6g}"), "noise_ctle.sp")


INTEGRATION_COLUMNS = ["ck", "intp", "intn", "probep", "proben"]


def integration_deck(env, folder, seed, stop=FIRST_EDGE + 2 * CYCLE):
    """Two equal comparators on one clock buffer, one at zero input and one at GAIN_PROBE, over two
    cycles, placed in folder/blocks_integration; returns the deck's path and its stop time.

    Both carry the same unit, so the same mismatch draws, and their difference at the end of the
    window is the gain from the input to the integrating nodes.
    """
    data = run_parameters(seed, first_edge=f"{FIRST_EDGE:.6e}", stop=f"{stop:.6e}", clock_pin=f"{CLOCK_PIN_F:.6g}",
                          gain_probe=f"{GAIN_PROBE:g}")
    return place_deck("blocks_integration", Path(folder) / "blocks_integration", env, data, "integration.sp"), stop


def integration_time(table, vdd, drop=REGENERATION_DROP):
    """Clock edge (half supply) to the integrating nodes' mean falling drop below the supply, last cycle."""
    return integration_end(table, vdd, drop)[1]


def integration_end(table, vdd, drop=REGENERATION_DROP):
    """(instant, window) of the zero-input comparator's integration in the last cycle."""
    times = table["time"]
    mean = [(p + n) / 2 for p, n in zip(table["intp"], table["intn"])]
    edges = rising_crossings(times, table["ck"], vdd / 2)
    if not edges:
        raise BlocksError("the comparator clock never rises through half supply")
    edge = edges[-1]
    for index in range(1, len(times)):
        if times[index] > edge and mean[index - 1] > vdd - drop >= mean[index]:
            fraction = (mean[index - 1] - (vdd - drop)) / (mean[index - 1] - mean[index])
            end = times[index - 1] + fraction * (times[index] - times[index - 1])
            return end, end - edge
    raise BlocksError(f"the integrating nodes never fall {drop * 1e3:.0f} mV after the clock edge")


def integration_gain(table, vdd, probe=GAIN_PROBE, drop=REGENERATION_DROP):
    """Differential integrating-node voltage per volt of input at the end of the window.

    A positive input draws more current through intp, so the probe's intp - intn must fall below
    the zero-input comparator's.
    """
    end = integration_end(table, vdd, drop)[0]
    times = table["time"]
    zero = sample(times, table["intp"], end) - sample(times, table["intn"], end)
    probed = sample(times, table["probep"], end) - sample(times, table["proben"], end)
    gain = (zero - probed) / probe
    if not gain > 0:
        raise BlocksError(f"the probe input moved the integrating nodes the wrong way ({gain:.3g} V/V)")
    return gain


def window_integral(frequencies, density, window):
    """Integral of density squared times sinc squared of an integration window, trapezoids on the given points.

    A window of length T passes white noise of density S as S**2 / (2 T).
    """
    if len(frequencies) < 2 or len(frequencies) != len(density):
        raise BlocksError("a noise spectrum needs two points or more")
    if not window > 0:
        raise BlocksError("the integration window must be positive")

    def weight(f):
        x = math.pi * f * window
        return 1.0 if x == 0 else (math.sin(x) / x) ** 2

    total = 0.0
    for index in range(1, len(frequencies)):
        f0, f1 = frequencies[index - 1], frequencies[index]
        if not f1 > f0:
            raise BlocksError("noise frequencies must rise")
        total += 0.5 * (density[index - 1] ** 2 * weight(f0) + density[index] ** 2 * weight(f1)) * (f1 - f0)
    return total


def noise_columns(path, names):
    """A wrdata noise table: a header of frequency and the vector names, then rows of numbers."""
    lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    expected = ["frequency"] + [f"{name}_spectrum" for name in names]
    if not lines or lines[0] != expected:
        raise BlocksError(f"{path}: expected columns {' '.join(expected)}")
    try:
        rows = [[float(word) for word in line] for line in lines[1:]]
    except ValueError as error:
        raise BlocksError(f"{path}: {error}") from None
    if len(rows) < 10 or any(len(row) != len(expected) for row in rows):
        raise BlocksError(f"{path}: fewer than 10 rows, or a row without {len(expected)} numbers")
    return [row[0] for row in rows], {name: [row[i + 1] for row in rows] for i, name in enumerate(names)}


def comparator_noise(frequencies, inoise, onoise, window, reference=100e6):
    """Input-referred rms noise: the output current's noise through the window over the low-frequency gain."""
    gains = [o / i for i, o in zip(inoise, onoise) if i > 0]
    if len(gains) != len(inoise):
        raise BlocksError("an input-referred noise density of zero")
    gain = sample(frequencies, gains, reference)
    if not gain > 0:
        raise BlocksError("no transconductance at the reference frequency")
    return math.sqrt(window_integral(frequencies, onoise, window)) / gain


def comparator_hand_estimate(point, kelvin, window):
    """Thermal noise of the four input devices (4kT/gm each) and the two degeneration resistors (4kTR
    each, as an input source), through the window's noise bandwidth of 1 / (2 T)."""
    if not window > 0 or not kelvin > 0:
        raise BlocksError("the hand estimate needs a positive window and temperature")
    density = 0.0
    for name in INPUT_DEVICES:
        gm = point[f"gm_{name}"]
        if not gm > 0:
            raise BlocksError(f"input device {name} has gm {gm:.3g} S at the integration phase")
        density += 4 * BOLTZMANN * kelvin / gm
    for name in DEGENERATION:
        resistance = point[f"r_{name}"]
        if not resistance > 0:
            raise BlocksError(f"degeneration {name} reads {resistance:.3g} ohm")
        density += 4 * BOLTZMANN * kelvin * resistance
    return math.sqrt(density / (2 * window))


def latch_capacitance(point):
    """Device, junction and wire capacitance on latp at the operating point."""
    devices = [point[f"cdd_{name}"] for name in LATCH_DRAINS] + [point[f"cgg_{name}"] for name in LATCH_GATES]
    if not all(value > 0 for value in devices):
        raise BlocksError("a latch node device capacitance at the operating point is not positive")
    others = [point[f"cjdt_{name}"] for name in LATCH_DRAINS] + [point["c_wire_latp"]]
    if not all(value >= 0 for value in others):
        raise BlocksError("a latch node junction or wire capacitance is negative")
    return sum(devices) + sum(others)


def latch_noise(capacitance, kelvin, gain):
    """kT/C of both latch nodes referred to the input through the integration gain."""
    if not capacitance > 0 or not gain > 0:
        raise BlocksError("the latch noise needs a positive capacitance and gain")
    return math.sqrt(2 * BOLTZMANN * kelvin / capacitance) / gain


def ladder_noise(kelvin, decoupling=LADDER_DECOUPLING_F):
    """kT/C of the two taps that a comparator's reference takes."""
    return math.sqrt(2 * BOLTZMANN * kelvin / decoupling)


def check_hand_estimate(noise, hand, factor=HAND_FACTOR):
    ratio = noise / hand
    if not 1 / factor <= ratio <= factor:
        raise BlocksError(f"comparator noise {noise * 1e3:.3f} mV from .noise is {ratio:.2f} times the hand estimate "
                          f"of {hand * 1e3:.3f} mV, outside a factor of {factor:g}")
    return ratio


def buffer_jitter(table, vdd, celsius, load):
    """kT/C voltage noise of the clock load over the slew of the buffered edge at half supply."""
    times, values = table["time"], table["cks0"]
    slews = []
    for index in range(1, len(times)):
        if values[index - 1] < vdd / 2 <= values[index] and times[index] > 2e-9:
            slews.append((values[index] - values[index - 1]) / (times[index] - times[index - 1]))
    if not slews:
        raise BlocksError("no buffered clock edge for the slew")
    slew = sum(slews) / len(slews)
    return math.sqrt(BOLTZMANN * (celsius + 273.15) / load) / slew, slew


NOMINAL_RIPPLE = 40e-3


def corner_celsius(header):
    match = re.search(r"^\s*\.temp\s+(\S+)", Path(header).read_text(errors="replace"), re.M | re.I)
    if not match:
        raise BlocksError(f"{header}: no .temp line")
    try:
        return float(match.group(1))
    except ValueError:
        raise BlocksError(f"{header}: .temp {match.group(1)} is not a number") from None


def run_supply(env, folder, seed, vdd, name, logic_current):
    path = supply_deck(env, Path(folder) / f"blocks_supply_{name}", seed, logic_current)
    _, seconds = run_ngspice(path, label=f"{folder.name}/blocks_supply_{name}")
    check_end(path.parent / "supply.txt", SUPPLY_STOP)
    table = read_table(path.parent / "supply.txt", SUPPLY_COLUMNS)
    try:
        terms = supply_terms(table, vdd)
    except BlocksError as error:
        raise BlocksError(f"blocks_supply_{name}: {error}") from None
    terms.update(logic_current=logic_current, table=table)
    return terms, seconds


def run_noise(env, folder, seed, vdd):
    """Comparator and CTLE noise through the comparator's integration window, with the hand estimates."""
    kelvin = corner_celsius(env["header"]) + 273.15
    integration_path, stop = integration_deck(env, folder, seed)
    paths = [integration_path, comparator_noise_deck(env, folder, seed), ctle_noise_deck(env, folder, seed)]
    seconds = 0.0
    logs = []
    for path in paths:
        text, used = run_ngspice(path, label=f"{folder.name}/{path.parent.name}")
        logs.append(text)
        seconds += used
    try:
        check_end(paths[0].parent / "integration.txt", stop)
        table = read_table(paths[0].parent / "integration.txt", INTEGRATION_COLUMNS)
        window = integration_time(table, vdd)
        gain = integration_gain(table, vdd)
        point = read_results(logs[1], operating_point_names())
        frequencies, comparator = noise_columns(paths[1].parent / "noise.txt", ["inoise", "onoise"])
        comparator_rms = comparator_noise(frequencies, comparator["inoise"], comparator["onoise"], window)
        hand = comparator_hand_estimate(point, kelvin, window)
        ratio = check_hand_estimate(comparator_rms, hand)
        capacitance = latch_capacitance(point)
        frequencies, ctle = noise_columns(paths[2].parent / "noise.txt", ["onoise"])
        ctle_rms = math.sqrt(window_integral(frequencies, ctle["onoise"], window))
    except (BlocksError, SimulationError) as error:
        raise BlocksError(f"noise: {error}") from None
    return {"window": window, "comparator": comparator_rms, "ctle": ctle_rms, "hand": hand, "ratio": ratio,
            "gain": gain, "latch_capacitance": capacitance, "latch": latch_noise(capacitance, kelvin, gain),
            "reference": ladder_noise(kelvin)}, seconds


def write_ripple(folder, bench, scaled):
    lines = [f"# clock delay slope over {bench['edges']} edges of the four buffers, gain code {SUPPLY_GAIN_CODE}",
             f"period_s = {RIPPLE_PERIOD:.6e}", f"fold_start_s = {SUPPLY_FOLD[0]:.6e}",
             f"fold_end_s = {SUPPLY_FOLD[1]:.6e}", f"t3_v = {bench['t3']:.6e}",
             f"clock_delay_s = {bench['delay_mean']:.6e}",
             f"clock_delay_slope_s_per_v = {bench['delay_slope']:.6e}",
             f"ripple_bench_v = {bench['ripple']:.6e}", f"ripple_scaled_v = {scaled['ripple']:.6e}",
             f"logic_current_bench_a = {bench['logic_current']:.6e}",
             f"logic_current_scaled_a = {scaled['logic_current']:.6e}"]
    (folder / "ripple.txt").write_text("\n".join(lines) + "\n")


def write_noise(folder, noise, jitter_buffer, slew):
    total = math.hypot(noise["comparator"], noise["ctle"])
    jitter = math.hypot(SOURCE_JITTER, jitter_buffer)
    lines = ["# ctle: .noise of the differential output through the comparator's integration window",
             "# comparator_hand_v: 4kT/gm of the four input devices and 4kTR of the two degeneration resistors at "
             "the same operating point, over the same window",
             "# latch_noise_v: kT/C of both latch nodes (device, junction and wire capacitance at the operating "
             "point) over the integration gain, a hand estimate",
             f"# reference_noise_v: kT/C of two {LADDER_DECOUPLING_F * 1e12:g} pF ladder tap decouplings, a hand "
             "estimate",
             f"# jitter: {SOURCE_JITTER * 1e12:g} ps rms assumed for the host's clock source, buffer kT/C over a "
             f"{slew * 1e-9:.2f} V/ns edge",
             f"comparator_method = {COMPARATOR_METHOD}",
             f"integration_time_s = {noise['window']:.6e}",
             f"comparator_noise_v = {noise['comparator']:.6e}", f"ctle_noise_v = {noise['ctle']:.6e}",
             f"noise_v = {total:.6e}",
             f"comparator_hand_v = {noise['hand']:.6e}", f"hand_factor = {HAND_FACTOR:g}",
             f"integration_gain = {noise['gain']:.6e}", f"latch_capacitance_f = {noise['latch_capacitance']:.6e}",
             f"latch_noise_v = {noise['latch']:.6e}", f"reference_noise_v = {noise['reference']:.6e}",
             f"jitter_source_s = {SOURCE_JITTER:.6e}",
             f"jitter_buffer_s = {jitter_buffer:.6e}", f"jitter_s = {jitter:.6e}"]
    (folder / "noise.txt").write_text("\n".join(lines) + "\n")


def cm_plan(c):
    """Mission trip, then the signal common mode CM_STEP above and below the taps, then CM_REACH above
    and below, each carrying on from the last trip.

    The CM_REACH segments have twice the reach of the CM_STEP ones and one decision more, so they
    end in the same bracket.
    """
    return [segment(start=nominal_threshold(c, NOMINAL_TAPS), step=0.1, decisions=11, settle=START_SETTLE),
            segment(cm=CM_STEP, start=None, step=0.032, decisions=9, settle=1),
            segment(cm=-CM_STEP, start=None, step=0.032, decisions=9, settle=1),
            segment(cm=CM_REACH, start=None, step=0.064, decisions=10, settle=1),
            segment(cm=-CM_REACH, start=None, step=0.064, decisions=10, settle=1)]


def cm_plans(slice_index):
    """The common-mode plans of a slice's comparators; the detector comparator's clock pin is lumped."""
    return {c: cm_plan(c) for c in slice_comparators(slice_index) if c != DETECTOR}


def write_comparator_cm(folder, seed, trips):
    """comparator_cm.txt from TABLE_SLICE's trips of cm_plan, each level's row standing for that level in
    every slice; returns the worst move at CM_STEP and at CM_REACH against the mission trip."""
    count = len(cm_plan(0))
    worst = [0.0, 0.0]
    with open(folder / "comparator_cm.txt", "w") as out:
        out.write(f"# mismatch seed {seed}, trim code 0, signal common mode moved against the taps, measured on "
                  f"slice {TABLE_SLICE} and given to each level in every slice; c cm_step_v cm_reach_v "
                  f"trip_minus_reach_v trip_minus_step_v trip_zero_v trip_plus_step_v trip_plus_reach_v\n")
        for c in range(DETECTOR):
            source = TABLE_SLICE * LEVELS + c % LEVELS
            if len(trips.get(source, ())) != count:
                raise BlocksError(f"comparator {source}: {len(trips.get(source, ()))} common-mode trips, expected {count}")
            zero, plus, minus, plus_reach, minus_reach = trips[source]
            moves = [plus - zero, minus - zero, plus_reach - zero, minus_reach - zero]
            if not all(math.isfinite(move) for move in moves):
                raise BlocksError(f"comparator {source}: common-mode moves {moves}")
            worst = [max(worst[0], abs(moves[0]), abs(moves[1])), max(worst[1], abs(moves[2]), abs(moves[3]))]
            out.write(f"{c} {CM_STEP:.6e} {CM_REACH:.6e} {minus_reach:.6e} {minus:.6e} {zero:.6e} {plus:.6e} "
                      f"{plus_reach:.6e}\n")
    return worst
