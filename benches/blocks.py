"""Block characterisation for the model: comparator trips, trim steps, CTLE offsets and detector string."""

import concurrent.futures
import os
import re
from pathlib import Path

from ngspice_jobs import SimulationError, check_end, read_table, run_ngspice, say

ROOT = Path(__file__).resolve().parent.parent
MISMATCH = ROOT / "circuits" / "mismatch.sp"
PARTS = [ROOT / "benches" / "parts" / "bench_refs.sp"]
SLICES, LEVELS = 4, 7
DETECTOR = SLICES * LEVELS
TRIM_CODES = [-31, -16, -8, -4, -2, -1, 1, 2, 4, 8, 16, 31]
TRIM_COMPARATOR = 3
SCALE_CODE = 16
DAC_CODES = range(-31, 32)
GAIN_CODES = range(8)

# servo timing: the comparator samples on each rising clock edge, its latch holds the decision,
# and the input moves in a window after the decision and well before the next edge
CYCLE = 500e-12
FIRST_EDGE = 500e-12
WINDOW_START = 280e-12
WINDOW_FLAT = 90e-12
WINDOW_RAMP = 10e-12
WINDOW_AREA = WINDOW_FLAT + WINDOW_RAMP
READ_DELAY = 330e-12
MOVE_DELAY = 100e-12
CONDITION_DELAY = 400e-12
# 5 ps and 3 ps stalled on most comparators with mismatch, and 3 ps moved a trip by 0.6 mV against
# 2 ps; 2 ps and 1 ps agreed to 0.2 mV
MAX_STEP = "2p"
SOURCE_OHM = 280
CLOCK_PIN_F = 2.6e-15
UNDECIDED_MARGIN = 0.2
OVERLAP_LIMIT = 0.3e-3
SLICE_CM = 0.45
NOMINAL_TAPS = [0.375 + 0.025 * k for k in range(7)]


class BlocksError(Exception):
    pass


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


def includes(env, seed):
    lines = [f".include {env['header']}", f".include {MISMATCH}", f".include {env['netlist']}"]
    lines += [f".include {path}" for path in PARTS]
    lines.append(f".param mismatch_seed={seed}")
    return "\n".join(lines) + "\n"


def edge_time(cycle):
    return FIRST_EDGE + cycle * CYCLE


def step_pwl(values, change_at):
    """PWL of a value held per slot, moving over 10 ps ramps at the times change_at(slot)."""
    points = [(0.0, values[0])]
    for slot in range(1, len(values)):
        if values[slot] != values[slot - 1]:
            moment = change_at(slot)
            points += [(moment, values[slot - 1]), (moment + 10e-12, values[slot])]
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


def trip_deck(env, seed, c, segments, vdd):
    """One comparator with its clock buffer and latch on the ladder, a servo finding its trip per segment.

    The servo state x is the differential input behind the source resistors. In each segment it is
    held at the start while the conditions settle, then moves by halving steps against each
    latched decision.
    """
    slice_index, level, unit, latch_unit, clock_unit = comparator_place(c)
    steps, resets, targets, firsts = servo_schedule(segments)
    cycles = len(steps)
    stop = edge_time(cycles - 1) + READ_DELAY + 50e-12
    starts = [first - part["settle"] for first, part in zip(firsts, segments)]
    on_cycle = lambda slot: edge_time(slot) + MOVE_DELAY
    on_segment = lambda slot: edge_time(starts[slot] - 1) + CONDITION_DELAY
    pins = LEVELS + 1 if slice_index in (0, 4) else LEVELS
    lines = [f"* comparator {c} trip servo, mismatch seed {seed}", includes(env, seed).rstrip(),
             f"vavdd avdd 0 {{vdd}}",
             "xref t6 t0 vdeth vdetl ibias 0 bench_refs",
             "xladder t0 t1 t2 t3 t4 t5 t6 0 rx_ladder",
             "",
             "* clock through the slice buffer",
             f"vck cksrc 0 pulse(0 {{vdd}} {FIRST_EDGE - 12.5e-12:.6e} 25p 25p 225p 500p)",
             "rck cksrc ckin 50",
             f"xclock ckin ck avdd 0 rx_clock_buffer unit={clock_unit}",
             f"cpins ck 0 {(pins - 1) * CLOCK_PIN_F:.4g} $ clock pins of the other comparators on the buffer",
             "",
             "* comparator and latch"]
    if c == DETECTOR:
        common = "{vdd/2}"
        lines.append(f"xcomp inp tap tap tap calp caln ck cal_en trs tr4 tr3 tr2 tr1 tr0 outp outn avdd 0 "
                     f"rx_comparator unit={unit}")
        negative, cal_taps = "tap", ("tap", "tap")
    else:
        common = f"{SLICE_CM}"
        lines.append(f"xcomp inp inn t{level} t{6 - level} calp caln ck cal_en trs tr4 tr3 tr2 tr1 tr0 outp outn avdd 0 "
                     f"rx_comparator unit={unit}")
        negative, cal_taps = "inn", (f"t{level}", f"t{6 - level}")
    lines.append(f"xlatch outp outn q qb avdd 0 rx_sr_latch unit={latch_unit}")

    lines += ["", "* static codes as logic levels through 1 kohm"]
    drives = {"cal_en": [part["cal_en"] for part in segments]}
    bits = [sign_magnitude(part["code"]) for part in segments]
    drives["trs"] = [sign for sign, _ in bits]
    for bit in range(5):
        drives[f"tr{bit}"] = [(magnitude >> bit) & 1 for _, magnitude in bits]
    for pin, levels in drives.items():
        lines.append(f"v{pin} d{pin} 0 {step_pwl([level * vdd for level in levels], on_segment)}")
        lines.append(f"r{pin} d{pin} {pin} 1k")

    lines += ["", "* servo",
              f"vwindow window 0 pulse(0 1 {FIRST_EDGE + WINDOW_START - WINDOW_RAMP / 2:.6e} {WINDOW_RAMP:.3g} "
              f"{WINDOW_RAMP:.3g} {WINDOW_FLAT:.3g} {CYCLE:.3g})",
              f"vstep step 0 {step_pwl(steps, on_cycle)}",
              f"vreset reset 0 {step_pwl(resets, on_cycle)}",
              f"vtarget target 0 {step_pwl(targets, on_cycle)}",
              f"vcm cm 0 {step_pwl([part['cm'] for part in segments], on_segment)}",
              # the state sits on 1 pF, because on a farad no step cut recovered from a stall.
              # the reset pull has a 10 ps time constant, so the start is exact well inside one window
              f"bservo 0 x i = 1e-12 * v(window) * (v(reset) * (v(target) - v(x)) * 1e11 + "
              f"(v(q) > {vdd / 2:.6g} ? -1 : 1) * v(step) / {WINDOW_AREA:.6e})",
              "cx x 0 1p",
              "rx x target 1e15",
              f"bsigp sigp 0 v = {common} + v(cm) + v(x) / 2",
              f"bsign sign 0 v = {common} + v(cm) - v(x) / 2",
              f"rsigp sigp inp {SOURCE_OHM}",
              f"rsign sign {negative} {SOURCE_OHM}",
              # in calibration the signal gates sit on the calibration inputs, so the servo moves
              # those about the comparator's own taps, and x is then the trip less the tap difference
              f"bcalsp calsp 0 v = v({cal_taps[0]}) + v(x) / 2",
              f"bcalsn calsn 0 v = v({cal_taps[1]}) - v(x) / 2",
              f"rcalsp calsp calp {SOURCE_OHM}",
              f"rcalsn calsn caln {SOURCE_OHM}",
              "",
              # the latch holds its state through the reset phase, so the operating point has two
              # answers and the solver can wander between them
              f".nodeset v(q)=0 v(qb)={vdd:g}",
              # the signal gates sit behind switches, and without a shunt on every node the solver
              # stalled where calibration hands the gates from one input to the other
              ".option klu rshunt=1e9",
              f".tran 1p {stop:.6e} 0 {MAX_STEP}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "run",
              "let x = v(x)", "let q = v(q)", "let ck = v(ck)", "let cksrc = v(cksrc)",
              "wrdata trip.txt x q ck cksrc", "echo DONE", ".endc", ".end", ""]
    return "\n".join(lines), stop, firsts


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


def trip_from_decisions(pairs):
    """Trip between the highest input decided 0 and the lowest decided 1.

    A small overlap (the comparator's memory of its last decision) is split in the middle, a larger
    one means the decisions are not from one threshold.
    """
    if not pairs:
        raise BlocksError("no decisions")
    zeros = [x for x, d in pairs if d == 0]
    ones = [x for x, d in pairs if d == 1]
    if not zeros or not ones:
        side = "1" if ones else "0"
        raise BlocksError(f"every decision was {side}: the trip is outside the servo's reach")
    low, high = max(zeros), min(ones)
    if low - high > OVERLAP_LIMIT:
        raise BlocksError(f"decisions overlap by {(low - high) * 1e3:.2f} mV: 0 at {low * 1e3:.3f} mV, "
                          f"1 at {high * 1e3:.3f} mV")
    return (low + high) / 2


def segment_trips(table, segments, firsts, vdd):
    times, x, q = table["time"], table["x"], table["q"]
    return [trip_from_decisions(decisions(times, x, q, first, part["decisions"], vdd))
            for first, part in zip(firsts, segments)]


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


def run_trip_deck(env, folder, seed, c, segments, vdd):
    """Writes, runs and reads one comparator's servo deck; returns the trip of each segment, the table
    and the CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "trip.sp"
    deck, stop, firsts = trip_deck(env, seed, c, segments, vdd)
    path.write_text(deck)
    _, seconds = run_ngspice(path, label=f"{folder.parent.name}/{folder.name}")
    table_path = folder / "trip.txt"
    check_end(table_path, stop)
    table = read_table(table_path, ["x", "q", "ck", "cksrc"])
    try:
        trips = segment_trips(table, segments, firsts, vdd)
    except BlocksError as error:
        raise BlocksError(f"{folder.parent.name}/{folder.name}: {error}") from None
    say(f"# {folder.parent.name}/{folder.name}: trips " + " ".join(f"{trip * 1e3:.3f}" for trip in trips) + " mV")
    return trips, table, seconds


def logic_pins(*pins):
    return [f"v{pin} d{pin} 0 0\nr{pin} d{pin} {pin} 1k" for pin in pins]


def set_code(prefix, value, width, vdd):
    return [f"alter v{prefix}{bit} dc = {vdd if (value >> bit) & 1 else 0:g}" for bit in range(width)]


def control_block(steps):
    """An ngspice control section of op runs, each printing 'result NAME VALUE'."""
    lines = [".control", "option numdgt=9"]
    for settings, name, expression in steps:
        lines += settings + ["op", f"let result = {expression}", f'echo "result {name} $&result"']
    return lines + ["echo DONE", ".endc", ".end", ""]


def ctle_deck(env, seed, vdd):
    """CTLE, bias, termination and ladder at their operating points, one op per code."""
    lines = [f"* ctle offsets and offset dac, mismatch seed {seed}",
             includes(env, seed).rstrip(),
             "vavdd avdd 0 {vdd}",
             "xref t6 t0 vdeth vdetl ibias 0 bench_refs",
             "xladder t0 t1 t2 t3 t4 t5 t6 0 rx_ladder",
             "",
             "* pads left on the termination, transmitter idle",
             "xterm padp padn vtcm fast_charge avdd 0 rx_term unit=3",
             "xctle padp padn outp outn vbn g0 g1 g2 cal_input os5 os4 os3 os2 os1 os0 avdd 0 rx_ctle unit=1",
             "xbias vtcm t3 ibias vbn avdd 0 rx_ctle_bias unit=2",
             "",
             "* codes as logic levels through 1 kohm"]
    lines += logic_pins(*[f"g{bit}" for bit in range(3)], *[f"os{bit}" for bit in range(6)], "cal_input", "fast_charge")
    steps = [([], "vdd", "v(avdd)")] + [([], f"t{k}", f"v(t{k})") for k in range(LEVELS)]
    steps.append(([], "output_cm", "(v(outp) + v(outn)) / 2"))
    for gain in GAIN_CODES:
        steps.append((set_code("g", gain, 3, vdd), f"offset_g{gain}", "v(outp) - v(outn)"))
    steps.append((set_code("g", 0, 3, vdd) + [f"alter vcal_input dc = {vdd:g}"], "shorted", "v(outp) - v(outn)"))
    for index, code in enumerate(DAC_CODES):
        sign, magnitude = sign_magnitude(code)
        settings = ["alter vcal_input dc = 0"] if index == 0 else []
        steps.append((settings + set_code("os", sign << 5 | magnitude, 6, vdd), f"dac{code}", "v(outp) - v(outn)"))
    return "\n".join(lines + [""] + control_block(steps))


def detector_deck(env, seed, vdd):
    """Divider and detector string at codes 0 and 63."""
    lines = [f"* detector divider and string, mismatch seed {seed}",
             includes(env, seed).rstrip(),
             "vavdd avdd 0 {vdd}",
             "xref vrefh vrefl vdeth vdetl ibias 0 bench_refs",
             "xdivider avdd half 0 rx_divider",
             "xstring vdeth vdetl c5 c4 c3 c2 c1 c0 half det_cal tap avdd 0 rx_detector_string unit=4",
             "",
             "* codes as logic levels through 1 kohm"]
    lines += logic_pins(*[f"c{bit}" for bit in range(6)], "det_cal")
    steps = [([], "vdd", "v(avdd)"), ([], "half", "v(half)"), ([], "tap0", "v(tap)"),
             (set_code("c", 63, 6, vdd), "tap63", "v(tap)")]
    return "\n".join(lines + [""] + control_block(steps))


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
        if not 0.5 < scale < 2.0:
            raise BlocksError(f"trim scale {scale:.3f} at code {code} lies outside 0.5..2")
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


def write_deck(folder, name, text):
    path = folder / f"blocks_{name}" / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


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
        futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in jobs.items()}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (SimulationError, BlocksError) as error:
                errors.append(str(error))
    return results, errors


def worker_count():
    return int(os.environ.get("BLOCKS_WORKERS", "4"))


def characterise_blocks(env, folder, vdd, seed):
    """Writes comparators.txt, trim_steps.txt, ctle.txt, ctle_dac.txt and detector.txt into folder.

    Returns the ladder taps, the trips, the trim shifts, the slice 0 clock delay and the CPU seconds.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = {"ctle": (run_static, (write_deck(folder, "ctle", ctle_deck(env, seed, vdd)), ctle_names())),
            "detector": (run_static, (write_deck(folder, "detector", detector_deck(env, seed, vdd)), DETECTOR_NAMES))}
    # comparator 3 with its trim codes is the longest run, so it starts first
    for c in [TRIM_COMPARATOR] + [c for c in range(DETECTOR + 1) if c != TRIM_COMPARATOR]:
        # mismatch can move the outer thresholds far from the taps, so the mission trip gets the wider reach
        # In calibration the trip is taken on the comparator's own taps, and again at +-16, because a
        # code moves the outer thresholds up to 30 % further than the zero threshold it is measured at.
        plan = [segment(start=nominal_threshold(c, NOMINAL_TAPS), step=0.1, decisions=11, settle=1),
                segment(cal_en=1, start=0.0, step=0.05, decisions=10, settle=2),
                segment(cal_en=1, code=SCALE_CODE, start=None, step=0.1, decisions=11, settle=1),
                segment(cal_en=1, code=-SCALE_CODE, start=None, step=0.2, decisions=12, settle=1)]
        if c == TRIM_COMPARATOR:
            # +-31 moves the trip by up to 150 mV at ss, so these segments reach +-200 mV
            plan += [segment(code=code, start=0.0, step=0.1, decisions=12, settle=1) for code in TRIM_CODES]
        jobs[c] = (run_trip_deck, (env, folder / f"blocks_comparator{c}", seed, c, plan, vdd))
    results, errors = run_all(jobs, worker_count())
    if TRIM_COMPARATOR in results:
        trips = results[TRIM_COMPARATOR][0]
        shifts = {code: trip - trips[0] for code, trip in zip(TRIM_CODES, trips[4:])}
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
    # calibration trips as the differential on the comparator's own taps
    trips = {c: (results[c][0][0], results[c][0][1] + nominal_threshold(c, taps)) for c in range(DETECTOR + 1)}
    base = trips[TRIM_COMPARATOR][0]
    shifts = {code: trip - base for code, trip in zip(TRIM_CODES, results[TRIM_COMPARATOR][0][4:])}
    scales = {c: trim_scales(results[c][0], shifts) for c in range(DETECTOR + 1)}
    delay = clock_delay(results[0][1], vdd)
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
    return {"taps": taps, "trips": trips, "shifts": shifts, "clock_delay": delay, "cpu_seconds": seconds}
