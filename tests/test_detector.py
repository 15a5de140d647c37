#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from harness import case, expect, expect_raises, finish  # noqa: E402
import detector  # noqa: E402
import ngspice_jobs  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def ideal_search(trip):
    """The search against a comparator that reads 1 at every code up to trip."""
    decided, steps = [], []
    for step in range(detector.BITS):
        code = detector.trial_code(decided, step)
        above = 1 if code <= trip else 0
        steps.append((code, above))
        decided.append(above)
    return steps


@case("reading of a known droop, referred to the supply")
def _():
    tap0, step = 0.270, 0.002
    baseline = detector.half_supply([40] * 8, tap0, step)
    expect(abs(baseline - 0.351) < 1e-12, f"baseline half supply {baseline}")
    half = detector.half_supply([32, 33] * 4, tap0, step)
    expect(abs(half - 0.336) < 1e-12, f"half supply {half}")
    reading = detector.droop_reading(baseline, half)
    expect(abs(reading - 0.030) < 1e-9, f"30 mV droop read as {reading * 1e3:.3f} mV")
    rise = detector.droop_reading(baseline, detector.half_supply([45] * 8, tap0, step))
    expect(abs(rise + 0.020) < 1e-9, f"a 20 mV rise read as {rise * 1e3:.3f} mV")


@case("reading uses the characterised step")
def _():
    baseline = detector.half_supply([40] * 8, 0.2704, 0.0019876)
    half = detector.half_supply([25] * 8, 0.2704, 0.0019876)
    expect(abs(detector.droop_reading(baseline, half) - 0.0596280) < 1e-9, "15 codes of 1.9876 mV, doubled")


@case("reading rejects codes it cannot use")
def _():
    expect_raises(detector.DetectorError, detector.half_supply, [], 0.27, 0.002)
    expect_raises(detector.DetectorError, detector.half_supply, [64], 0.27, 0.002)
    expect_raises(detector.DetectorError, detector.half_supply, [-1], 0.27, 0.002)
    expect_raises(detector.DetectorError, detector.half_supply, [30], 0.27, 0.0)
    expect(not detector.sensible(0) and not detector.sensible(63) and detector.sensible(1) and detector.sensible(62),
           "a search that ends on either end of the string is not a reading")


@case("worst error in either order, either sign")
def _():
    pairs = [(0.0, 0.001), (0.030, 0.0335), (0.060, 0.058)]
    for order in (pairs, list(reversed(pairs))):
        error, at = detector.worst_error(order)
        expect(abs(error - 0.0035) < 1e-12 and at == 0.030, f"worst {error} at {at}")
    pairs = [(0.010, 0.004), (0.020, 0.023)]
    for order in (pairs, list(reversed(pairs))):
        error, at = detector.worst_error(order)
        expect(abs(error + 0.006) < 1e-12 and at == 0.010, f"worst {error} at {at}")
    expect_raises(detector.DetectorError, detector.worst_error, [])


@case("search finds every trip code")
def _():
    for trip in range(detector.CODES):
        steps = ideal_search(trip)
        expect(steps[0][0] == 32, "the first step tries code 32")
        expect(detector.search_code(steps) == trip, f"trip {trip} found as {detector.search_code(steps)}")


@case("search decision logic rejects a wrong step")
def _():
    steps = ideal_search(37)
    expect([code for code, _ in steps] == [32, 48, 40, 36, 38, 37], f"codes {steps}")
    wrong = list(steps)
    wrong[2] = (56, wrong[2][1])
    expect_raises(detector.DetectorError, detector.search_code, wrong)
    swapped = [(code, 1 - above) if n == 1 else (code, above) for n, (code, above) in enumerate(steps)]
    expect_raises(detector.DetectorError, detector.search_code, swapped)
    expect_raises(detector.DetectorError, detector.search_code, steps[:5])
    expect_raises(detector.DetectorError, detector.search_code, steps[:5] + [(37, 2)])


@case("supply values across the ripple")
def _():
    values = detector.supply_values(0.7, 0.030)
    expect(len(values) == 8, "eight phases")
    expect(abs(sum(values) / 8 - 0.670) < 1e-12, "mean is the drooped supply")
    expect(abs(max(values) - min(values) - 0.030) < 1e-12, "30 mVpp")
    expect(all(value == 0.7 for value in detector.supply_values(0.7, 0.0, ripple=False)), "quiet baseline")


def synthetic_table(codes_of_steps, decisions, tap0, tap_step, vdd=0.7, moved=None):
    """Search waveforms as the deck writes them, piecewise flat between the instants read."""
    rows, before = [], 0
    for index, (code, above) in enumerate(zip(codes_of_steps, decisions)):
        search, step = divmod(index, detector.BITS)
        start = max(0.0, detector.code_change(search, step) + detector.CODE_RAMP)
        edge = detector.clock_edge(search, step)
        late = code if moved != index else code ^ 1
        rows += [(start, code, before), (edge - 1e-9, code, before), (edge, late, before),
                 (edge + 300e-12, late, above), (edge + 900e-12, late, above)]
        before = above
    table = {"time": [], "q": [], "avdd": [], "tap": [], "half": []}
    for bit in range(detector.BITS):
        table[f"c{bit}"] = []
    for moment, code, above in rows:
        table["time"].append(moment)
        table["q"].append(above * vdd)
        table["avdd"].append(vdd)
        table["tap"].append(tap0 + tap_step * code)
        table["half"].append(vdd / 2)
        for bit in range(detector.BITS):
            table[f"c{bit}"].append(vdd * ((code >> bit) & 1))
    return table


@case("searches read from the waveforms")
def _():
    steps = ideal_search(37) + ideal_search(12)
    table = synthetic_table([code for code, _ in steps], [above for _, above in steps], 0.27, 0.002)
    codes, settling = detector.read_searches(table, 2, 0.27, 0.002)
    expect(codes == [37, 12], f"codes {codes}")
    expect(settling < 1e-12, f"settling {settling}")


@case("a search whose code moves in its hold or whose latch is undecided fails")
def _():
    steps = ideal_search(37)
    codes, decisions = [code for code, _ in steps], [above for _, above in steps]
    table = synthetic_table(codes, decisions, 0.27, 0.002, moved=3)
    expect_raises(detector.DetectorError, detector.read_searches, table, 1, 0.27, 0.002)
    table = synthetic_table(codes, decisions, 0.27, 0.002)
    table["q"] = [0.35] * len(table["q"])
    expect_raises(detector.DetectorError, detector.read_searches, table, 1, 0.27, 0.002)


@case("search table garbled or short fails")
def _():
    expect_raises(ngspice_jobs.SimulationError, ngspice_jobs.read_table, CASES / "detector_search_garbled.txt",
                  ["q", "avdd", "tap", "half", *[f"c{bit}" for bit in range(detector.BITS)]])
    expect_raises(ngspice_jobs.SimulationError, ngspice_jobs.read_table, CASES / "detector_search_missing.txt",
                  ["q", "avdd", "tap", "half", *[f"c{bit}" for bit in range(detector.BITS)]])


@case("model output read, and a garbled or incomplete one fails")
def _():
    model = detector.parse_model((CASES / "detector_model_good.txt").read_text())
    expect(model["trim"] == -3 and abs(model["baseline"] - 39.672) < 1e-9, f"trim and baseline {model}")
    expect(abs(model["readings"][60] - 0.0605) < 1e-12 and abs(model["readings"][0]) < 1e-12, "readings in volts")
    for name in ("garbled", "missing", "sweeps", "trim"):
        text = (CASES / f"detector_model_{name}.txt").read_text()
        expect_raises(detector.DetectorError, detector.parse_model, text)
    expect_raises(detector.DetectorError, detector.parse_model, "")


ENV = {"header": "header.spice", "netlist": "cells.spice"}


@case("today's droops and phases need 31 distinct search decks of 64")
def _():
    decks, needs = detector.distinct_searches(detector.readings_plan(0.7), 3, 1)
    expect(len(needs) == 64 and len(decks) == 31, f"{len(decks)} decks for {len(needs)} searches")
    quiet = needs[("droop0", 0)]
    expect(quiet[0] == "0.7", f"quiet supply written as {quiet[0]}")
    expect(all(needs[("baseline", phase)] == quiet for phase in range(8)) and needs[("droop0", 4)] == quiet,
           "the baseline's eight phases and droop 0 at phases 0 and 4 are one deck")
    for droop in detector.DROOPS_MV:
        name = f"droop{droop}"
        expect(needs[(name, 1)] == needs[(name, 3)] and needs[(name, 5)] == needs[(name, 7)],
               f"{name}: phases 1 and 3, 5 and 7 share a deck")
        expect(needs[(name, 1)] != needs[(name, 5)] and needs[(name, 2)] != needs[(name, 6)],
               f"{name}: the ripple's sign is kept")
        if droop + 30 in detector.DROOPS_MV:
            expect(needs[(name, 6)] == needs[(f"droop{droop + 30}", 2)], f"{name} phase 6 is droop {droop + 30} phase 2")
    expect(needs[("droop30", 2)][0] == "0.685" and needs[("droop60", 6)][0] == "0.625",
           f"{needs[('droop30', 2)][0]} and {needs[('droop60', 6)][0]}")
    expect(needs[("droop10", 1)][0] == "0.700606602", f"droop 10 phase 1 written as {needs[('droop10', 1)][0]}")


@case("supplies closer than the deck's precision share a deck, in both orders")
def _():
    close, apart = (0.685, 0.685 + 3e-12), (0.685, 0.685 + 1e-9)
    for pair in (close, tuple(reversed(close))):
        decks, needs = detector.distinct_searches([("a", [pair[0]]), ("b", [pair[1]])], 3, 1)
        expect(len(decks) == 1 and needs[("a", 0)] == needs[("b", 0)], f"{pair} gave {len(decks)} decks")
    for pair in (apart, tuple(reversed(apart))):
        decks, needs = detector.distinct_searches([("a", [pair[0]]), ("b", [pair[1]])], 3, 1)
        expect(len(decks) == 2, f"{pair} gave {len(decks)} decks")
    texts = [detector.search_deck(1, 3, [value], 0.7)[0] for value in close]
    expect(texts[0] == texts[1], "supplies with one key wrote different data")
    texts = [detector.search_deck(1, 3, [value], 0.7)[0] for value in apart]
    expect(texts[0] != texts[1], "supplies with two keys wrote the same data")
    decks, _ = detector.distinct_searches([("a", [0.685]), ("b", [0.685])], 4, 1)
    other, _ = detector.distinct_searches([("a", [0.685])], 3, 2)
    expect(list(decks)[0] != list(other)[0], "trim and seed are part of the key")


@case("a missing or garbled supply or reading fails")
def _():
    for value in (None, float("nan"), float("inf"), "0.7", -0.7, 0.0, True):
        expect_raises(detector.DetectorError, detector.distinct_searches, [("a", [0.7, value])], 3, 1)
    expect_raises(detector.DetectorError, detector.distinct_searches, [("a", [])], 3, 1)
    expect_raises(detector.DetectorError, detector.distinct_searches, [("a", [0.7]), ("a", [0.69])], 3, 1)
    expect_raises(detector.DetectorError, detector.distinct_searches, [("a", [0.7])], 32, 1)
    expect_raises(detector.DetectorError, detector.distinct_searches, [("a", [0.7])], 2.5, 1)


@case("each reading takes its codes from the decks it shares")
def _():
    decks, needs = detector.distinct_searches(detector.readings_plan(0.7), 3, 1)
    codes = {key: 20 + index for index, key in enumerate(decks)}
    readings = detector.reading_codes(needs, codes)
    expect(len(readings) == 8 and readings["baseline"] == [20] * 8, f"baseline {readings.get('baseline')}")
    expect(readings["droop30"][2] == readings["droop0"][6] and readings["droop30"][2] != readings["droop30"][6],
           "droop 30 phase 2 has droop 0 phase 6's code")
    expect(readings["droop0"][:5] == [20, codes[needs[("droop0", 1)]], codes[needs[("droop0", 2)]],
                                      codes[needs[("droop0", 1)]], 20], f"droop 0 {readings['droop0']}")
    del codes[needs[("droop60", 5)]]
    readings = detector.reading_codes(needs, codes)
    expect("droop60" not in readings and "droop30" in readings, "a reading without one of its codes is left out")
    broken = {key: value for key, value in needs.items() if key != ("droop20", 3)}
    expect_raises(detector.DetectorError, detector.reading_codes, broken, codes)


DECK = ngspice_jobs.DECKS / "detector_search.sp"


def parameters(data):
    """The .param values of a run.sp data file."""
    values = {}
    for line in data["run.sp"].split("\n"):
        match = re.match(r"\.param (\w+)=(\S+)$", line)
        if line and not match:
            raise ValueError(f"not a .param line: {line}")
        if match:
            values[match.group(1)] = match.group(2)
    return values


@case("the search deck holds the latch through its operating point and sets its charge tolerance")
def _():
    deck = DECK.read_text()
    expect(".ic v(q)=0 v(xdet.det_outb)={first_supply}\n" in deck and ".nodeset" not in deck,
           "latch held at q low and the first supply")
    expect("method=gear chgtol={chgtol}\n" in deck, "charge tolerance from the run's parameters")
    values = parameters(detector.search_deck(1, 3, [0.685 + 3e-12], 0.7)[0])
    expect(values["first_supply"] == "0.685" and values["chgtol"] == "3e-18", f"first search: {values}")
    values = parameters(detector.search_deck(1, 3, [0.685], 0.7, 7.5e-19)[0])
    expect(values["chgtol"] == "7.5e-19", "the retry's tolerance is written")
    decks, _ = detector.distinct_searches([("a", [0.685])], 3, 1, 7.5e-19)
    expect(list(decks)[0][3] == 7.5e-19, "the tolerance is part of the key")


@case("the search deck's data files are the ones it includes")
def _():
    import tempfile
    data, stop = detector.search_deck(2, -5, [0.7, 0.69], 0.7)
    with tempfile.TemporaryDirectory() as folder:
        path = ngspice_jobs.place_deck("detector_search", Path(folder), ENV, data, "search.sp")
        expect(path.name == "search.sp" and (path.parent / "stimulus.sp").exists(), "placed beside its data")
    values = parameters(data)
    expect(values["mismatch_seed"] == "2" and values["trim"] == "-5", f"seed and trim {values}")
    expect(abs(float(values["stop"]) - detector.search_start(2)) < 1e-15 and stop == detector.search_start(2),
           "two searches end at the third search's start")
    expect_raises(detector.blocks.BlocksError, detector.search_deck, 1, 32, [0.7], 0.7)


def trim_levels(trim):
    """The trim pins' levels as fractions of AVDD, from the deck's controlled sources."""
    levels = {}
    for line in DECK.read_text().split("\n"):
        match = re.match(r"e(tr\w+) d\w+ 0 avdd 0 \{(.*)\}$", line)
        if match:
            expression = match.group(2).replace("trim", repr(trim))
            expression = re.sub(r"^(.*) \? 1 : 0$", r"(1 if \1 else 0)", expression)
            levels[match.group(1)] = eval(expression, {"floor": math.floor, "abs": abs})
    return levels


@case("trim pins as sign and magnitude, both signs")
def _():
    expect(trim_levels(-5) == {"trs": 1, "tr0": 1, "tr1": 0, "tr2": 1, "tr3": 0, "tr4": 0}, f"-5: {trim_levels(-5)}")
    expect(trim_levels(18) == {"trs": 0, "tr0": 0, "tr1": 1, "tr2": 0, "tr3": 0, "tr4": 1}, f"+18: {trim_levels(18)}")
    expect(trim_levels(0) == {"trs": 0, "tr0": 0, "tr1": 0, "tr2": 0, "tr3": 0, "tr4": 0}, "0")
    expect(trim_levels(-31) == {"trs": 1, "tr0": 1, "tr1": 1, "tr2": 1, "tr3": 1, "tr4": 1}, "-31")


def step_sources():
    """The deck's step clock and copy windows as Python functions of time, with the run's timing."""
    values = {name: float(value) for name, value in parameters(detector.search_deck(1, 3, [0.7], 0.7)[0]).items()}
    deck = DECK.read_text()

    def python(expression):
        for name, value in values.items():
            expression = re.sub(rf"\{{?\b{name}\b\}}?", repr(value), expression)
        return re.sub(r"\((abs\([^()]*\) < [0-9.]+) \? 1 : 0\)", r"(1 if \1 else 0)", expression)

    sources = {}
    for name in ("stepphase", "stepindex"):
        line = next(line for line in deck.split("\n") if line.startswith(f"b{name} {name} 0 v = "))
        sources[name] = python(line.split(" v = ", 1)[1])
    functions = {"floor": math.floor, "abs": abs, "max": max, "min": min}
    for line in deck.split("\n"):
        match = re.match(r"\.func (\w+)\(([\w, ]*)\) \{(.*)\}$", line)
        if match:
            functions[match.group(1)] = eval(f"lambda {match.group(2)}: {python(match.group(3))}", functions)
    windows = {}
    for line in deck.split("\n"):
        match = re.match(r"bwindow(\d) window\d 0 v = copy_window\(v\(stepphase\), v\(stepindex\), (\d)\)$", line)
        if match:
            windows[int(match.group(1))] = int(match.group(2))

    def at(moment):
        phase = eval(sources["stepphase"], functions, {"time": moment})
        index = eval(sources["stepindex"], functions, {"time": moment})
        return phase, index, {bit: functions["copy_window"](phase, index, step) for bit, step in windows.items()}

    return at, windows


@case("step clock and copy windows at known instants")
def _():
    at, windows = step_sources()
    expect(windows == {bit: detector.BITS - 1 - bit for bit in range(detector.BITS)}, f"bit of each window {windows}")
    for search in (0, 1, 2):
        for step in range(detector.BITS):
            edge = detector.clock_edge(search, step)
            phase, index, shares = at(edge + 650e-12)
            expect(abs(index - step) < 1e-6, f"search {search} step {step}: index {index}")
            expect(abs(phase - (detector.CODE_RAMP + detector.HOLD + 650e-12) * 1e12) < 1e-3,
                   f"search {search} step {step}: phase {phase}")
            expect([shares[bit] for bit in range(detector.BITS)] ==
                   [1.0 if detector.BITS - 1 - bit == step else 0.0 for bit in range(detector.BITS)],
                   f"search {search} step {step}: windows {shares}")
            bit = detector.BITS - 1 - step
            for offset, expected in ((300e-12, 0.0), (detector.WINDOW_START + detector.WINDOW_RAMP / 2, 0.5),
                                     (detector.WINDOW_END + 1e-12, 0.0), (-5e-9, 0.0), (2e-9, 0.0)):
                share = at(edge + offset)[2][bit]
                expect(abs(share - expected) < 1e-6, f"step {step} at {offset * 1e12:g} ps: window {share}")


@case("the first code stands from the operating point, later searches change to it")
def _():
    stimulus = detector.search_deck(1, 3, [0.7, 0.69], 0.7)[0]["stimulus.sp"]
    tried = next(line for line in stimulus.split("\n") if line.startswith("vtried5 "))
    expect(tried.startswith("vtried5 tried5 0 pwl(0.000000e+00 1 "), f"first code at time 0: {tried[:60]}")
    second = detector.search_start(1)
    expect(f"{second:.6e} 0 {second + detector.CODE_RAMP:.6e} 1" in tried, "the second search changes to code 32")
    expect(detector.search_start(0) < 0 and abs(detector.clock_edge(0, 0) - detector.FIRST_EDGE) < 1e-18,
           f"first edge at {detector.clock_edge(0, 0)}")
    change = next(line for line in stimulus.split("\n") if line.startswith("vchangemark "))
    first = float(change.split("pwl(")[1].split()[2])
    expect(abs(first - (detector.code_change(0, 1) + detector.CHANGE_MARKS[0])) < 1e-15,
           f"the first change mark is at the second code change, not {first}")
    expect("vkept0 " not in stimulus and "vkept0 kept0 0 0\n" in DECK.read_text(), "bit 0 is never kept")
    expect("vwindow" not in stimulus and "bwindow0 window0 0 v = " in DECK.read_text(), "copy windows are B-sources")


@case("a garbled step or pulse fails")
def _():
    expect_raises(detector.DetectorError, detector.pulses, [(1e-9, 2e-9), (-1e-9, 3e-9)], 1e-10)
    expect_raises(detector.DetectorError, detector.pulses, [(-2e-9, -1e-9)], 1e-10)
    expect(detector.pulses([(-1e-9, 2e-9)], 1e-10) == "pwl(0.000000e+00 1 2.000000e-09 1 2.100000e-09 0)",
           "a pulse from before time 0")


@case("a stopped search runs again in a folder of its own at each tighter charge tolerance, and fails once all stop")
def _():
    import tempfile
    seen = []

    def stopping(path, label=None, quiet=False):
        run = (path.parent / "run.sp").read_text()
        seen.append((path.parent.name, re.search(r"chgtol\S*\s*=\s*(\S+)", run)[1]))
        raise ngspice_jobs.SimulationError(f"{label}: ngspice failed (exit 1)")

    real = detector.run_ngspice
    detector.run_ngspice = stopping
    try:
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(scratch) / "search_a"
            env = {"header": "/kit/header.spice", "netlist": "/kit/cells.spice"}
            expect_raises(detector.DetectorError, detector.run_search, env, folder, 1, 0, 0.7, 0.7, 0.27, 0.002)
            expect([name for name, _ in seen] == ["search_a", "retry1", "retry2"], f"run folders {seen}")
            expect([float(value) for _, value in seen] == detector.CHARGE_TOLERANCES, f"tolerances {seen}")
    finally:
        detector.run_ngspice = real


finish("detector")
