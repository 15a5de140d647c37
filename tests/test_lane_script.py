#!/usr/bin/env python3
import contextlib
import io
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from harness import case, expect, finish  # noqa: E402
import lane  # noqa: E402


def expect_raises(function, *args):
    try:
        function(*args)
    except lane.LaneError:
        return
    raise AssertionError("no LaneError")


@case("a stop is told in the bench's words, with its time and node")
def _():
    line = 'doAnalyses: TRAN:  Timestep too small; time = 2.79834e-09, timestep = 6.25e-24: trouble with node "xch.tracep"'
    told = lane.stop_place(line)
    expect("2.798 ns" in told and "xch.tracep" in told, told)
    expect("Timestep too small" not in told and "doAnalyses" not in told, f"simulator's line quoted: {told}")
    expect("0.280 ns" not in told and "27.983 ns" not in told, "time scaled once")
    expect(lane.stop_place("garbled") == "its step cut below the minimum", "no time, no place")


@case("prbs7 recurrence and period")
def _():
    bits = lane.prbs7(0x7F, 127 * 2 + 7)
    expect(all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits))), "recurrence b(n) = b(n-6) ^ b(n-7)")
    expect(bits[:127] == bits[127:254], "period 127")
    expect(sum(bits[:127]) == 64, "64 ones a period")
    expect(lane.prbs7(0x7F, 7) != lane.prbs7(0x01, 7), "the seed matters")
    expect_raises(lane.prbs7, 0, 5)


@case("prbs9 recurrence, period and seed")
def _():
    bits = lane.prbs9(0x1FF, 511 * 2 + 9)
    expect(all(bits[n] == bits[n - 5] ^ bits[n - 9] for n in range(9, len(bits))), "recurrence b(n) = b(n-5) ^ b(n-9)")
    expect(bits[:511] == bits[511:1022], "period 511")
    expect(all(bits[:k] != bits[k:2 * k] for k in (127, 73, 7)), "no shorter period")
    expect(sum(bits[:511]) == 256, "256 ones a period")
    expect(bits[:16] == [0, 0, 0, 0, 0, 1, 1, 1, 1, 0, 1, 1, 1, 1, 1, 0], f"first bits from all ones: {bits[:16]}")
    expect(lane.prbs9(0x001, 9) != lane.prbs9(0x1FF, 9), "the seed matters")
    for seed in (0, 0x200, -1, "0x1ff", 1.0):
        expect_raises(lane.prbs9, seed, 5)


@case("check stimulus is not the lane's PRBS7")
def _():
    bits = lane.check_bits()
    expect(bits == lane.prbs9(0x1FF, lane.PRBS9_FIRST + lane.PRBS9_ROWS), "PRBS9 from all ones")
    expect(len(bits) == 104 and 40 < sum(bits) < 64, f"104 bits, near balanced: {sum(bits)} ones")
    stream = lane.prbs7(0x7F, 127 + len(bits))
    expect(all(stream[k:k + len(bits)] != bits for k in range(127)), "no PRBS7 window equals the stimulus")
    longest = 0
    for start in range(len(bits)):
        end = start + 7
        while end < len(bits) and bits[end] == bits[end - 6] ^ bits[end - 7]:
            end += 1
        longest = max(longest, min(end, len(bits)) - start)
    span = int(round(lane.PULSE_CHECK_SPAN / lane.UI)) + 1
    expect(longest == 13 and longest < span, f"longest stretch that PRBS7 also sends: {longest} bits")
    # a PRBS7 stimulus fails the same check
    old = lane.prbs7(0x7F, len(bits))
    expect(any(stream[k:k + len(old)] == old for k in range(127)), "the check sees a PRBS7 stimulus")
    expect_raises(lane.check_bits, 8, 96, 0)

    # the compression's random sequence is neither
    random_bits = lane.compression_bits()
    expect(random_bits == lane.compression_bits() and len(random_bits) == 192, "the same 192 bits every run")
    expect(all(stream[k:k + 24] != random_bits[i:i + 24] for k in range(127) for i in range(0, 160, 8)),
           "no 24 bits of PRBS7 in the random sequence")
    nine = lane.prbs9(0x1FF, 511 + 24)
    expect(all(nine[k:k + 24] != random_bits[i:i + 24] for k in range(511) for i in range(0, 160, 8)),
           "no 24 bits of the check's PRBS9 in it")


@case("failed training stops the lane with its error as the figure")
def _():
    codes = lane.read_codes(CASES / "lane_failed_codes.txt")
    expect(codes["train_error"] == 14 and codes["gain_code"] == 5, "the failed training's codes read")
    with contextlib.redirect_stdout(io.StringIO()) as printed:
        expect_raises(lane.trained_codes, codes)
    expect(printed.getvalue() == "train_error = 14\n", f"figure printed: {printed.getvalue()!r}")
    good = dict(codes, train_error=0)
    with contextlib.redirect_stdout(io.StringIO()) as printed:
        expect(lane.trained_codes(good) is good, "a trained run passes its codes on")
    expect(printed.getvalue() == "train_error = 0\n", "and prints its zero")

    # the whole model stage on the model's output of a failed training, with its repeated gain trial
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        script = folder / "ilmora"
        script.write_text(f"#!/bin/sh\ncp {CASES / 'lane_failed_codes.txt'} \"$2/codes.txt\"\n"
                          f"cat {CASES / 'lane_failed_model.txt'}\n")
        script.chmod(0o755)
        phase = folder / "phase.txt"
        phase.write_text("123\n")
        saved = lane.model_binary, lane.RECORDED_PHASE
        lane.model_binary = lambda: script
        lane.recorded_phase.__defaults__ = (phase,)
        try:
            with contextlib.redirect_stdout(io.StringIO()) as printed:
                codes, tau = lane.model_stage(folder, "ss", "lane", 0.0)
                expect_raises(lane.trained_codes, codes)
        finally:
            lane.model_binary = saved[0]
            lane.recorded_phase.__defaults__ = (saved[1],)
        lines = printed.getvalue().split("\n")
        expect("# model: h0_gain5_mv = 97.00" in lines and "train_error = 14" in lines, "model lines, then the figure")
        expect(abs(tau - 1095.9e-12) < 1e-18, f"the model's tau in seconds: {tau}")


@case("cpu seconds count the runs waited for")
def _():
    before = lane.cpu_seconds()
    subprocess.run([sys.executable, "-c", "i = 0\nwhile i < 3000000:\n    i += 1\n"], check=True)
    expect(lane.cpu_seconds() - before > 0.05, "a child's CPU is counted")


@case("pattern edges centred on bit boundaries")
def _():
    points = lane.pattern_pwl([1.0, 1.0, -1.0])
    expect(points[0] == (0.0, 0.0), "idle at 0 V through the operating point")
    start = lane.TX_START
    expect(abs(points[1][0] - (start - lane.EDGE / 2)) < 1e-15 and points[1][1] == 0.0, "first edge leaves 0 V")
    expect(abs(points[2][0] - (start + lane.EDGE / 2)) < 1e-15 and points[2][1] == 1.0, "first edge reaches +1")
    expect(abs(points[3][0] - (start + 2 * lane.UI - lane.EDGE / 2)) < 1e-15, "falling edge at the third boundary")
    expect(points[4][1] == -1.0, "falls to -1, not to 0")
    expect(points[-1][1] == 0.0, "returns to idle after the last bit")
    ten_to_ninety = 0.8 * lane.EDGE
    expect(abs(ten_to_ninety - 15e-12) < 1e-15, "15 ps 10-90 % edges")


@case("rising crossing interpolated, falling ignored")
def _():
    times = [0.0, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12]
    values = [0.0, 0.7, 0.0, 0.0, 0.35, 0.7]
    expect(abs(lane.first_crossing(times, values, 0.35, 0.0) - 0.5e-12) < 1e-16, "first rise at 0.5 ps")
    expect(abs(lane.first_crossing(times, values, 0.35, 1.5e-12) - 4e-12) < 1e-16, "falling edge skipped")
    expect(abs(lane.first_crossing(times, values, 0.175, 2.5e-12) - 3.5e-12) < 1e-16, "level matters")
    expect_raises(lane.first_crossing, times, values, 0.35, 4.5e-12)



def clock_wave(ramp, cycles=4, vdd=0.7, step=1e-12, delay=0.0):
    """A 2 GHz clock with linear ramps of the given length, as a lane table column."""
    times = [n * step for n in range(int(cycles * 500e-12 / step))]
    def level(t):
        phase = (t - delay) % 500e-12
        if phase < ramp:
            return vdd * phase / ramp
        if phase < 250e-12:
            return vdd
        if phase < 250e-12 + ramp:
            return vdd * (1 - (phase - 250e-12) / ramp)
        return 0.0
    return times, [level(t) for t in times]


@case("clock edge: 10-90 % of each slice, worst slice whichever its place")
def _():
    ramps = [30e-12, 25e-12, 20e-12, 35e-12]
    tables = []
    for segment in range(2):
        table = {}
        for s, ramp in enumerate(ramps):
            table["time"], table[f"cks{s}"] = clock_wave(ramp, delay=(10 + 125 * s) * 1e-12)
        tables.append(table)
    edge, worst, means = lane.clock_edge(tables, 0.7)
    expect(worst == 3 and abs(edge - 28e-12) < 0.1e-12, f"worst slice {worst} at {edge * 1e12:.2f} ps, expected 3 at 28.00")
    expect(all(abs(means[s] - 0.8 * ramp) < 0.1e-12 for s, ramp in enumerate(ramps)), f"means {means}")
    for table in tables:
        table["cks0"], table["cks3"] = table["cks3"], table["cks0"]
    edge, worst, _ = lane.clock_edge(tables, 0.7)
    expect(worst == 0 and abs(edge - 28e-12) < 0.1e-12, f"swapped: slice {worst} at {edge * 1e12:.2f} ps")
    times, values = clock_wave(20e-12, cycles=1)
    glitch = [0.3 if 100e-12 <= t < 110e-12 else v for t, v in zip(times, values)]
    expect(len(lane.rise_times(times, glitch, 0.7)) == 1, "a pulse that never reaches 90 % is no edge")
    expect_raises(lane.clock_edge, [{"time": tables[0]["time"], "cks0": tables[0]["cks0"]}], 0.7)
    expect_raises(lane.clock_edge, [], 0.7)
    flat = dict(tables[0], cks2=[0.35] * len(tables[0]["time"]))
    expect_raises(lane.clock_edge, [flat], 0.7)
    garbled = dict(tables[0], cks1=[float("nan")] * len(tables[0]["time"]))
    expect_raises(lane.clock_edge, [garbled], 0.7)


@case("table reader refuses a missing column and garbage")
def _():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "table.txt"
        rows = "\n".join(f"{n * 1e-12:.3e} {n * 0.1:.3f} {n:.1f}" for n in range(12))
        path.write_text("time a b\n" + rows + "\n")
        table = lane.read_table(path, ["a", "b"])
        expect(abs(table["b"][11] - 11.0) < 1e-12 and abs(table["a"][3] - 0.3) < 1e-12, "columns by name")
        expect_raises(lane.read_table, path, ["c"])
        path.write_text("time a b\n" + rows.replace("0.300", "0.3x0") + "\n")
        expect_raises(lane.read_table, path, ["a"])
        path.write_text("time a b\n" + rows + "\n1e-9 2\n")
        expect_raises(lane.read_table, path, ["a"])
        path.write_text("time a\n1 2\n")
        expect_raises(lane.read_table, path, ["a"])


@case("transient end is checked")
def _():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "table.txt"
        path.write_text("time a\n0 0\n1e-9 1\n2e-9 1\n")
        lane.check_end(path, 2e-9)
        expect_raises(lane.check_end, path, 3e-9)
        path.write_text("time a\n0 0\n1e-9 1\nabc 1\n")
        expect_raises(lane.check_end, path, 1e-9)


def parameters(text):
    """{name: value text} of the .param lines of a data file."""
    values = {}
    for line in text.split("\n"):
        if line.startswith(".param "):
            for word in line.split()[1:]:
                name, value = word.split("=")
                values[name] = value
    return values


@case("codes written as the parameters of the receiver part")
def _():
    codes = lane.static_codes(6, 33)
    codes["trims"][9], codes["trims"][28], codes["ctle_offset"] = -5, 31, -1
    text = lane.code_parameters(codes)
    expect(text.startswith("* generated by benches/lane.py\n"), "says what wrote it")
    values = parameters(text)
    expect(values["gain_code"] == "6" and values["det_code"] == "33" and values["ctle_offset"] == "-1", f"{values}")
    expect(values["trim_9"] == "-5" and values["trim_28"] == "31" and values["trim_8"] == "0", "trims by index")
    expect(len(values) == 3 + 29, f"{len(values)} parameters")
    for name, value in (("gain_code", 8), ("det_code", 64), ("ctle_offset", -32), ("gain_code", 2.0),
                        ("gain_code", True), ("det_code", "33"), ("ctle_offset", None)):
        expect_raises(lane.code_parameters, dict(codes, **{name: value}))
    for trims in (codes["trims"][:28], codes["trims"] + [0], [32] + codes["trims"][1:], [0.5] + codes["trims"][1:]):
        expect_raises(lane.code_parameters, dict(codes, trims=trims))
    expect_raises(lane.code_parameters, {key: value for key, value in codes.items() if key != "det_code"})
    expect_raises(lane.code_parameters, dict(codes, trims=None))


@case("prbs7 state carries the stream on")
def _():
    expect(lane.prbs7_state(0x7F, 0) == 0x7F, "no steps, no change")
    expect(lane.prbs7_state(0x7F, 1) == 0x7E, "x^7 + x^6 + 1 from all ones shifts in a zero")
    expect(lane.prbs7_state(0x7F, 2) == 0x7C, "and another")
    expect(lane.prbs7_state(0x7F, 127) == 0x7F, "period 127")
    stream = lane.prbs7(0x7F, 300)
    expect(lane.prbs7(lane.prbs7_state(0x7F, 131), 100) == stream[131:231], "continues the stream")
    expect_raises(lane.prbs7_state, 0, 3)


@case("segments split one stream")
def _():
    plan = lane.segment_plan(3, 128, 48, 0x7F)
    expect([s["start"] for s in plan] == [0, 128, 256], f"warm-ups start every 128 bits: {plan}")
    expect([s["state"] for s in plan] == [0x7F, 0x7E, 0x7C], "states after 0, 128 and 256 bits")
    expect([s["first"] for s in plan] == [48, 176, 304], "counting starts after each warm-up")
    stream = lane.prbs7(0x7F, 48 + 3 * 128)
    counted = []
    for segment in plan:
        bits = lane.prbs7(segment["state"], 48 + segment["count"])
        expect(bits[:48] == stream[segment["start"]:segment["start"] + 48], "warm-up from the stream")
        counted += bits[48:]
    expect(counted == stream[48:], "the segments count stream bits 48 to 431, each once")
    expect(sum(s["count"] for s in lane.segment_plan()) >= 381, "at least three PRBS7 periods counted")
    expect_raises(lane.segment_plan, 3, 127, 48, 0x7F)
    expect_raises(lane.segment_plan, 2, 254, 48, 0x7F)


def front_end_ports():
    """Ports of rx_front_end in the order of its .subckt line."""
    text = (ROOT / "circuits" / "rx_front_end.sp").read_text().replace("\n+", " ")
    line = next(line for line in text.split("\n") if line.startswith(".subckt rx_front_end "))
    return line.split()[2:]


def tie_levels(codes, folder):
    """Pin levels of bench_lane_receiver's ties from an ngspice .op, on a front end whose every pin is
    a 1 Mohm load."""
    ports = front_end_ports()
    stub = [".subckt rx_front_end " + " ".join(ports)]
    stub += [f"rprobe_{port} {port} probe_{port} 1\nrload_{port} probe_{port} vss 1meg" for port in ports[:-1]]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stub.sp").write_text("\n".join(stub + [".ends", ""]))
    (folder / "codes.sp").write_text(lane.code_parameters(codes))
    probes = " ".join(f"v(xrx.xfe.probe_{port})" for port in ports[:-1])
    pins = ["padp", "padn", "vrefh", "vrefl", "vdeth", "vdetl", "ibias", "ck0", "ck1", "ck2", "ck3"]
    (folder / "ties.sp").write_text("\n".join([
        "* code ties of the receiver part on a front end of probes", ".include stub.sp",
        f".include {ROOT / 'benches' / 'parts' / 'bench_lane_receiver.sp'}", ".include codes.sp",
        "vavdd avdd 0 0.7", f"xrx {' '.join(pins)} avdd 0 bench_lane_receiver",
        *[f"r{pin} {pin} 0 1k" for pin in pins], ".option rshunt=1e12", ".op", ".control", "set wr_singlescale",
        "set wr_vecnames", "option numdgt=9", "run", f"wrdata levels.txt {probes}", "echo DONE", ".endc", ".end", ""]))
    saved = os.environ.pop("SPICE_USERINIT_DIR", None)
    try:
        result = subprocess.run(["ngspice", "-b", "ties.sp"], cwd=folder, capture_output=True, text=True)
    finally:
        if saved is not None:
            os.environ["SPICE_USERINIT_DIR"] = saved
    expect("DONE" in result.stdout.split(), f"ngspice ended early:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    header, row = (folder / "levels.txt").read_text().split("\n")[:2]
    names = [name.replace("v(xrx.xfe.probe_", "").rstrip(")") for name in header.split()]
    return dict(zip(names, [float(value) for value in row.split()]))


def sign_magnitude(code):
    """The word {sign, m4 .. m0} of a signed code, sign first."""
    return [1 if code < 0 else 0] + [(abs(code) >> bit) & 1 for bit in range(4, -1, -1)]


@case("receiver part ties every code pin to its level through 1 kohm")
def _():
    codes = {"gain_code": 6, "det_code": 37, "ctle_offset": -1, "trims": [(11 * c) % 63 - 31 for c in range(29)]}
    codes["trims"][9], codes["trims"][28] = -5, -22
    expected = {f"g{bit}": (6 >> bit) & 1 for bit in range(3)}
    expected.update({f"dc{bit}": (37 >> bit) & 1 for bit in range(6)})
    words = [("os", codes["ctle_offset"])] + [(f"tr{c // 7}_{c % 7}", trim) for c, trim in enumerate(codes["trims"][:28])]
    words.append(("trd", codes["trims"][28]))
    for prefix, code in words:
        pins = [f"os{bit}" for bit in range(5, -1, -1)] if prefix == "os" else [f"{prefix}{b}" for b in "s43210"]
        expected.update(zip(pins, sign_magnitude(code)))
    expected.update({"cal_en": 0, "cal_input": 0, "fast_charge": 0})
    expect([expected[f"tr1_2{b}"] for b in "s43210"] == [1, 0, 0, 1, 0, 1], "comparator 9 carries -5 as 1 00101")
    expect([expected[f"trd{b}"] for b in "s43210"] == [1, 1, 0, 1, 1, 0], "the detector trim -22 as 1 10110")
    with tempfile.TemporaryDirectory() as name:
        levels = tie_levels(codes, Path(name))
        # 1 kohm into the 1 Mohm load, so a high pin sits 0.1 % under avdd
        high = 0.7 * 1e6 / (1e6 + 1e3 + 1)
        wrong = {pin: levels.get(pin) for pin, bit in expected.items()
                 if pin not in levels or abs(levels[pin] - bit * high) > 1e-6}
        expect(not wrong, f"pins off their level: {wrong}")
        expect(len(expected) == 3 + 6 + 6 + 29 * 6 + 3, f"{len(expected)} code pins")
        untied = [pin for pin in levels if pin not in expected and pin.startswith(("g", "dc", "os", "tr", "cal"))]
        expect(not untied, f"code pins left out: {untied}")

        # each code alone moves only its own pins
        moved = dict(codes, trims=list(codes["trims"]))
        moved["trims"][9] = 5
        again = tie_levels(moved, Path(name) / "moved")
        changed = sorted(pin for pin in levels if abs(levels[pin] - again[pin]) > 1e-6)
        expect(changed == ["tr1_2s"], f"trim 9 from -5 to +5 flips its sign pin alone: {changed}")


@case("codes file read and refused")
def _():
    good = [f"trim_{c} = {c - 14}" for c in range(29)] + \
        ["ctle_offset = -3", "gain_code = 4", "dfe_sum = 1", "dfe_diff = 0", "det_code = 30",
         "train_ui = 700000", "train_error = 0"]
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "codes.txt"
        path.write_text("# trained\n" + "\n".join(good) + "\n")
        codes = lane.read_codes(path)
        expect(codes["trims"][0] == -14 and codes["trims"][28] == 14 and codes["ctle_offset"] == -3, "values")
        expect(codes["gain_code"] == 4 and codes["det_code"] == 30, "unsigned codes")
        for broken in (good[:5] + good[6:], [line.replace("= -3", "= -3.5") for line in good],
                       [line.replace("= 4", "= 8") for line in good], good + ["trim_3 = 1"],
                       good + ["stray words"], [line.replace("trim_20 = 6", "trim_20 = 32") for line in good]):
            path.write_text("\n".join(broken) + "\n")
            expect_raises(lane.read_codes, path)
        expect_raises(lane.read_codes, Path(folder) / "missing.txt")


@case("segments file for one lane comparison")
def _():
    with tempfile.TemporaryDirectory() as folder:
        lane.write_segments(Path(folder), lane.segment_plan(3, 128, 48, 0x7F))
        rows = [line.split() for line in (Path(folder) / "segments.txt").read_text().split("\n")
                if line and not line.startswith("#")]
        expect(rows == [["segment0", "127", "48", "128"], ["segment1", "126", "48", "128"],
                        ["segment2", "124", "48", "128"]], f"folder, state, warm-up, count: {rows}")


@case("lane comparison must print its figures")
def _():
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "ilmora"
        figures = "".join(f"{name} = 1.5\\n" for name in lane.LANE_FIGURES)
        script.write_text(f"#!/bin/sh\nprintf '{figures}'\n")
        script.chmod(0o755)
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            expect(lane.compare(script, folder)["y_error_worst_mv"] == "1.5", "figures read back")
        expect("margin_mv = 1.5" in printed.getvalue(), "figures passed through")
        script.write_text(f"#!/bin/sh\nprintf '{figures}' | grep -v y_error_rms\n")
        with contextlib.redirect_stdout(io.StringIO()):
            expect_raises(lane.compare, script, folder)
        script.write_text(f"#!/bin/sh\nprintf '{figures}'\nexit 1\n")
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            expect_raises(lane.compare, script, folder)


def deck_lines(name):
    """The lines of a plain deck with its continuation lines joined."""
    return (ROOT / "benches" / "decks" / f"{name}.sp").read_text().replace("\n+ ", " ").split("\n")


TRANSIENT_DECKS = ["lane_pulse", "lane_prbs9", "lane_chars", "lane_segment"]


@case("start-up breakpoints in every transient of the front end")
def _():
    for name in TRANSIENT_DECKS:
        lines = deck_lines(name)
        source = next(line for line in lines if line.startswith("vstartup "))
        corners = source[source.index("(") + 1:-1].split()
        times = [float(x.replace("p", "e-12")) for x in corners[0::2]]
        expect(len(times) == 26 and times[0] == 0.0 and abs(times[-1] - 50e-12) < 1e-18, f"{name}: 0 to 50 ps")
        expect(all(abs(b - a - 2e-12) < 1e-18 for a, b in zip(times, times[1:])), f"{name}: every 2 ps")
        expect(corners[1::2] == ["0", "1"] * 13, f"{name}: a corner at every point")
        expect("rstartup startup 0 1k" in lines, f"{name}: loaded, and tied to nothing of the lane")


@case("decks keep their options, tables and analyses")
def _():
    options = {"lane_pulse": "klu rshunt=1e9 chgtol=1e-16", "lane_prbs9": "klu rshunt=1e9 chgtol=1e-16",
               "lane_chars": "klu rshunt=1e9 chgtol=1e-16", "lane_segment": "klu rshunt=1e9",
               "ctle_path_ac": "rshunt=1e9 chgtol=1e-16", "ctle_path_compression": "rshunt=1e9 chgtol=1e-16"}
    for name, option in options.items():
        lines = deck_lines(name)
        expect([line for line in lines if line.startswith(".option")] == [f".option {option}"], f"{name}: options")
        expect(lines[0].startswith("* ") and lines[-2:] == [".end", ""], f"{name}: title line and end")
    for name in TRANSIENT_DECKS + ["ctle_path_compression"]:
        expect(".tran 1p {stop} 0 {max_step}" in deck_lines(name), f"{name}: stop and step from run.sp")
    tables = {"lane_pulse": "pulse_raw.txt vdiff", "lane_prbs9": "prbs9_raw.txt vdiff",
              "lane_chars": "chars_raw.txt src cks t0 t1 t2 t3 t4 t5 t6",
              "lane_segment": "lane.dat " + " ".join(lane.LANE_COLUMNS),
              "ctle_path_compression": "compression_g{$&gain_code}.txt vdiff", "ctle_path_ac": "ac_g{$code}.txt hr hi"}
    for name, table in tables.items():
        written = [line.strip() for line in deck_lines(name) if line.strip().startswith("wrdata ")]
        expect(written == [f"wrdata {table}"], f"{name}: writes {written}")
    ac = [line.split() for line in deck_lines("ctle_path_ac") if line.strip().startswith("ac ")]
    expect(ac == [["ac", "lin", str(lane.PULSE_BINS), "7.8125meg", "80g"]] and lane.PULSE_DF == 7.8125e6
           and abs(lane.PULSE_BINS * lane.PULSE_DF - 80e9) < 1, f"the .ac grid that the pulses take: {ac}")
    expect("foreach code 0 1 2 3 4 5 6 7" in [line.strip() for line in deck_lines("ctle_path_ac")]
           and list(lane.GAIN_CODES) == list(range(8)), "every gain code")


@case("a stop on timestep too small reruns at the fallback step")
def _():
    calls, ranks = [], []

    def fake_run(path, label, rank=0):
        calls.append((path.read_text(), (path.parent / "run.sp").read_text()))
        ranks.append(rank)
        if "step=5p" in calls[-1][1]:
            path.with_suffix(".log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
            raise lane.LaneError("ngspice failed")
        if "step=7p" in calls[-1][1]:
            path.with_suffix(".log").write_text("Error: unknown subckt\n")
            raise lane.LaneError("ngspice failed")
        return "DONE", 12.5

    real_run, real_place = lane.run_ngspice, lane.place_deck
    env = {"header": "/kit/h.spice", "netlist": "/kit/n.spice"}
    try:
        with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(io.StringIO()) as printed:
            decks = Path(folder) / "decks"
            decks.mkdir()
            (decks / "step.sp").write_text("* step deck\n.include kit.sp\n.include run.sp\n.end\n")
            lane.run_ngspice = fake_run
            lane.place_deck = lambda *args: real_place(*args, decks=decks)
            path = Path(folder) / "run" / "deck.sp"

            def deck(step):
                return lane.PlainDeck("step", env, {"run.sp": f".param step={step}\n"})
            expect(lane.run_deck(path, deck, "10p") == 12.5 and calls[0][1] == ".param step=10p\n", "a run that passes")
            expect(calls[0][0] == "* step deck\n.include kit.sp\n.include run.sp\n.end\n", "the plain deck placed")
            # another step in the same folder is another run, which needs its own folder
            expect_raises(lane.run_deck, path, deck, "5p")
            expect(len(calls) == 1, "refused before it runs")
            path = Path(folder) / "other" / "deck.sp"
            expect(lane.run_deck(path, deck, "5p", rank=1) == 12.5, "the rerun's seconds")
            expect(ranks[:3] == [None, 1, 1], f"the thread's rank unless given, and the rerun keeps its rank: {ranks}")
            expect([run for _, run in calls[1:]] == [".param step=5p\n", f".param step={lane.FALLBACK_STEP}\n"],
                   f"rerun at the fallback in the same folder: {calls}")
            expect("runs again at 2p" in printed.getvalue(), "the rerun is printed")
            expect("at 1.000 ns" in printed.getvalue(), "with the instant of the stop")
            expect("Timestep too small" in (path.parent / "deck_stopped.log").read_text(), "stopped log kept")
            expect(lane.step_reruns[-1] == "other/deck.sp", f"and counted: {lane.step_reruns}")
            path = Path(folder) / "third" / "deck.sp"
            expect_raises(lane.run_deck, path, deck, "7p")
            expect(len(calls) == 4, "any other failure is not rerun")
            path = Path(folder) / "fourth" / "deck.sp"
            expect_raises(lane.run_deck, path, lambda step: deck("5p"), lane.FALLBACK_STEP)
    finally:
        lane.run_ngspice, lane.place_deck = real_run, real_place


@case("recorded phase read and refused")
def _():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "phase.txt"
        path.write_text("123\n# note\n")
        expect(lane.recorded_phase(path) == 123.0, "first word")
        for text in ("", "late\n", "125\n", "-1\n"):
            path.write_text(text)
            expect_raises(lane.recorded_phase, path)
        expect_raises(lane.recorded_phase, Path(folder) / "missing.txt")


@case("lane state carries the model's least-margin combination")
def _():
    expect(lane.pattern_of_bit(0x7F, 0) == 0 and lane.pattern_of_bit(0x7F, 127) == 0, "reference state")
    expect(lane.pattern_of_bit(lane.prbs7_state(0x7F, 5), 0) == 5, "a state 5 bits on")
    expect(lane.pattern_of_bit(lane.prbs7_state(0x7F, 120), 10) == 3, "wraps at 127")
    # PRBS7 bit 100 on stream bit 229, ripple phase 5, as the model's rule places it
    seed = lane.prbs7_state(0x7F, (100 - 229) % 127)
    plan = lane.segment_plan(seed=seed)
    expect(lane.carrying_bit(plan, seed, 100, 5) == 229, "stream bit 229 carries it")
    expect(lane.prbs7(seed, 230)[229] == lane.prbs7(0x7F, 101)[100], "the bit itself")
    expect(lane.carrying_bit(plan, seed, 100, 6) == 102, "the same pattern at phase 6 on bit 102")
    expect_raises(lane.carrying_bit, plan, seed, 100, 7)
    expect_raises(lane.segment_plan, 3, 100, 48, 0x7F)


@case("chosen state read and refused")
def _():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "codes.txt"
        good = "prbs_seed = 31\ncoverage_pattern = 24\ncoverage_ripple_ui = 0\ncoverage_bit = 224\n"
        path.write_text(good)
        chosen = lane.chosen_state(path)
        expect(chosen == {"prbs_seed": 31, "coverage_pattern": 24, "coverage_ripple_ui": 0, "coverage_bit": 224},
               "values")
        for text in (good.replace("prbs_seed = 31", "prbs_seed = 0"), good.replace("= 24", "= 127"),
                     good.replace("coverage_ripple_ui = 0", "coverage_ripple_ui = 32"),
                     good.replace("31", "3l"), good.replace("coverage_bit = 224\n", "")):
            path.write_text(text)
            expect_raises(lane.chosen_state, path)
        expect_raises(lane.chosen_state, Path(folder) / "missing.txt")


def rc_pulse(t, tau, ui=lane.UI, edge=lane.EDGE):
    """The transmit pattern's trapezoid of one UI through a first-order RC of time constant tau."""
    def ramp(x):
        return (x - tau * (1 - math.exp(-x / tau))) / edge if x > 0 else 0.0
    return ramp(t + edge / 2) - ramp(t - edge / 2) - ramp(t - ui + edge / 2) + ramp(t - ui - edge / 2)


def rc_response(corner, bins=lane.PULSE_BINS, df=lane.PULSE_DF):
    frequencies = lane.np.arange(1, bins + 1) * df
    return frequencies, 1 / (1 + 1j * frequencies / corner)


@case("linear pulse of a first-order RC")
def _():
    corner = 4e9
    tau = 1 / (2 * math.pi * corner)
    times, values = lane.linear_pulse(*rc_response(corner))
    expect(len(times) == 8001 and abs(times[-1] - 8e-9) < 1e-18, "8 ns on a 1 ps grid")
    expected = [rc_pulse(t, tau) for t in times[:2000]]
    worst = max(abs(v - e) for v, e in zip(values[:2000], expected))
    expect(worst < 1e-3, f"within 1 mV of the analytic pulse, {worst * 1e3:.3f} mV off")
    peak = int(lane.np.argmax(values))
    expect(abs(values[peak] - max(expected)) < 1e-3 and abs(peak - expected.index(max(expected))) <= 1,
           "peak and its instant")
    # the tolerance sees a factor of 2 and a pulse one UI late
    doubled = max(abs(2 * v - e) for v, e in zip(values[:2000], expected))
    late = max(abs(v - rc_pulse(t - lane.UI, tau)) for t, v in zip(times[:2000], values[:2000]))
    expect(doubled > 0.3 and late > 0.3, f"a factor of 2 ({doubled:.3f} V) and a UI ({late:.3f} V) show")
    expect(max(abs(v) for v in values[4000:]) < 1e-3, "settled long after the pulse")

    # a delay of 200 ps moves the pulse by 200 steps, the pattern's edges still centred on 0 and a UI
    frequencies, response = rc_response(corner)
    _, delayed = lane.linear_pulse(frequencies, response * lane.np.exp(-2j * math.pi * frequencies * 200e-12))
    expect(max(abs(a - b) for a, b in zip(delayed[200:2200], values[:2000])) < 1e-6, "a delay moves it whole")


@case("linear pulse refuses an uneven grid and a span it cannot hold")
def _():
    frequencies, response = rc_response(4e9)
    uneven = frequencies.copy()
    uneven[10] += 1e6
    expect_raises(lane.linear_pulse, uneven, response)
    expect_raises(lane.linear_pulse, frequencies, response, lane.UI, lane.EDGE, 1e-12, 70e-9)
    expect_raises(lane.linear_pulse, frequencies, response, lane.UI, lane.EDGE, 10e-12)


@case(".ac table read and refused")
def _():
    with tempfile.TemporaryDirectory() as name:
        path = Path(name) / "ac_g3.txt"
        good = "frequency hr hi\n" + "".join(f"{k * 1e6:.6e} {0.1 * k:.6e} {-0.01 * k:.6e}\n" for k in range(1, 5))
        path.write_text(good)
        frequencies, response = lane.read_response(path, 4, 1e6)
        expect(list(frequencies) == [1e6, 2e6, 3e6, 4e6] and abs(response[1] - (0.2 - 0.02j)) < 1e-12,
               "frequencies and complex response")
        expect_raises(lane.read_response, path, 4, 2e6)
        expect_raises(lane.read_response, path, 4)
        for text in (good.replace("hi", "im"), good.replace("3.000000e-01", "3.0x"), good + "5e6 0.5 0\n",
                     good.replace("-4.000000e-02", "nan")):
            path.write_text(text)
            expect_raises(lane.read_response, path, 4, 1e6)
        expect_raises(lane.read_response, Path(name) / "missing.txt", 4, 1e6)


@case("symbols superposed on the pulse grid")
def _():
    level = lane.superposed([1.0, 2.0, 3.0], [1, -1], 1e-12, 2e-12)
    expect(list(level) == [1.0, 2.0, 2.0, -2.0, -3.0, 0.0, 0.0], f"two symbols two steps apart: {list(level)}")
    expect_raises(lane.superposed, [1.0], [1], 1e-12, 2.5e-12)


def synthetic_pulse():
    # 130 mV peak at 400 ps, 25 mV of first post-cursor and a negative second one, on a 1 ps grid
    times = lane.np.arange(3001) * 1e-12
    values = (0.130 * lane.np.maximum(0, 1 - abs(times - 400e-12) / 160e-12) +
              0.025 * lane.np.maximum(0, 1 - abs(times - 525e-12) / 100e-12) -
              0.010 * lane.np.maximum(0, 1 - abs(times - 700e-12) / 100e-12))
    return values


def compressed_run(pulse, symbols, k, offset, start=lane.TX_START, step=1e-12):
    linear = lane.superposed(pulse, symbols, step)
    times = start + lane.np.arange(len(linear)) * step
    return lane.np.concatenate([[0.0], times]), lane.np.concatenate([[offset], offset + linear - k * linear ** 3])


@case("compression fitted to a full-swing run")
def _():
    pulse = synthetic_pulse()
    symbols = [1 if bit else -1 for bit in lane.compression_bits()]
    times, values = compressed_run(pulse, symbols, 3.0, 0.004)
    fit = lane.fit_compression(times, values, pulse, symbols, 16, 160)
    expect(abs(fit["k"] - 3.0) < 1e-6 and abs(fit["offset"] - 0.004) < 1e-9, f"k and offset recovered: {fit}")
    expect(fit["rms"] < 1e-9 and fit["linear_rms"] > 1e-3, f"misfit {fit['rms']}, {fit['linear_rms']} without k")
    expect(abs(fit["y_max"] - lane.prbs7_reach(pulse)) < 5e-3, f"largest level fitted {fit['y_max']}")

    # symbols of the wrong sign, or a pulse of twice the size, fit badly
    swapped = lane.fit_compression(times, values, pulse, [-a for a in symbols], 16, 160)
    doubled = lane.fit_compression(times, values, 2 * pulse, symbols, 16, 160)
    expect(swapped["rms"] > 0.05 and doubled["rms"] > 0.01, f"misfits {swapped['rms']} and {doubled['rms']}")
    expect_raises(lane.fit_compression, times, values, pulse, symbols, 16, 200)
    expect_raises(lane.fit_compression, times[:20000], values[:20000], pulse, symbols, 16, 160)
    expect_raises(lane.fit_compression, times, values, pulse, symbols, 16, 4)


@case("compression file written, read and refused")
def _():
    fits = {code: {"k": 0.5 * code, "y_max": 0.1 + 0.01 * code, "rms": 1e-4} for code in lane.GAIN_CODES}
    with tempfile.TemporaryDirectory() as name:
        path = Path(name) / "compression.txt"
        lane.write_compression(path, fits)
        text = path.read_text()
        expect(text.startswith("# generated by benches/lane.py") and "fit_rms_g7_mv = 0.1000\n" in text,
               "generated, with each code's misfit")
        read = lane.read_compression(path)
        expect(read[6] == {"k": 3.0, "y_max": 0.16} and len(read) == 8, f"every code read back: {read[6]}")
        for broken in (text.replace("k_g5_per_v2 = 2.5", "k_g5_per_v2 = 2.5x"), text.replace("y_max_g7_v = 0.17\n", ""),
                       text.replace("k_g0_per_v2 = 0", "k_g0_per_v2 = inf"), text + "garbled\n"):
            path.write_text(broken)
            expect_raises(lane.read_compression, path)
        expect_raises(lane.read_compression, Path(name) / "missing.txt")


@case("reach of the PRBS7 levels")
def _():
    pulse = synthetic_pulse()
    reach = lane.prbs7_reach(pulse)
    # PRBS7 sends every pattern of the pulse's five cursors, so the reach is the sum of their sizes
    best = max(sum(abs(pulse[400 + shift + 125 * j]) for j in range(-3, 20) if 0 <= 400 + shift + 125 * j < len(pulse))
               for shift in range(-16, 17))
    expect(abs(reach - best) < 1e-12 and abs(best - 0.2194) < 1e-3, f"sum of the cursors' sizes {best}: {reach}")
    expect(abs(lane.prbs7_reach(2 * pulse) - 2 * reach) < 1e-12, "twice the pulse, twice the reach")


def write_raw(folder, times, values, name="pulse_raw.txt"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("time vdiff\n" + "".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(times, values)))


@case("transient pulse check against the linear pulse")
def _():
    pulse = synthetic_pulse()
    times = lane.np.arange(4000) * 1e-12
    linear = lane.np.concatenate([pulse, lane.np.zeros(5001)])
    wander = 0.003 * lane.np.sin(times / 0.7e-9)
    level = lane.PULSE_CHECK_LEVEL
    rows = lane.pulse_differences(linear, (times, wander + level * linear[:4000]),
                                  (times, wander - level * linear[:4000]), level, 400e-12)
    expect([row[0] for row in rows] == list(range(-3, 21)), f"cursors -3 to 20: {[row[0] for row in rows]}")
    expect(all(abs(a - b) < 1e-12 for _, a, b in rows) and abs(rows[3][2] - 0.130) < 1e-12,
           "the supply's wander drops out of the half difference")
    expect_raises(lane.pulse_differences, linear, (times, linear[:4000]), (times, -linear[:4000]), 0, 400e-12)
    expect_raises(lane.pulse_differences, linear, (times[:2000], linear[:2000]), (times, -linear[:4000]), level, 400e-12)

    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        lane.write_linear_pulse(folder / "pulse_g3.txt", 3, lane.np.arange(8001) * 1e-12, linear[:8001])
        deck_times = lane.TX_START + times
        runs = [folder / "plus", folder / "minus"]
        write_raw(runs[1], deck_times, 0.002 - level * linear[:4000])

        def at_cursor(j):
            return abs(times - (400e-12 + j * lane.UI)) < 30e-12

        # the worst of two cursors in either order; 2 % of the 130 mV main cursor is 2.6 mV
        for first, second, worst_cursor in ((2.0e-3, 1.0e-3, 2), (1.0e-3, 2.0e-3, 5)):
            write_raw(runs[0], deck_times, 0.002 + level * (linear[:4000] + first * at_cursor(2) + second * at_cursor(5)))
            with contextlib.redirect_stdout(io.StringIO()) as printed:
                worst = lane.check_pulse(folder, 3, 400e-12, runs)
            expect(abs(worst - 1.0e-3) < 1e-9 and f"cursor {worst_cursor} differs most" in printed.getvalue(),
                   f"half of the plus run's 2 mV at cursor {worst_cursor}: {worst}")
            expect("pulse_check_mv = 1.00\n" in printed.getvalue() and "limit 2.60 mV" in printed.getvalue(),
                   printed.getvalue())
        write_raw(runs[0], deck_times, 0.002 + level * (linear[:4000] + 5.4e-3 * at_cursor(2)))
        with contextlib.redirect_stdout(io.StringIO()):
            expect_raises(lane.check_pulse, folder, 3, 400e-12, runs)
        write_raw(runs[0], deck_times[:1000], level * linear[:1000])
        expect_raises(lane.check_pulse, folder, 3, 400e-12, runs)


@case("PRBS9 run checks the compressed model")
def _():
    pulse = synthetic_pulse()
    symbols = [1 if bit else -1 for bit in lane.check_bits()]
    times, values = compressed_run(pulse, symbols, 2.0, -0.003)
    figures = lane.prbs9_residual(times, values, pulse, 2.0, 400e-12)
    compressed, linear = figures["compressed"], figures["linear"]
    expect(compressed["rms"] < 1e-9 and abs(compressed["offset"] + 0.003) < 1e-9, f"model exact: {compressed}")
    expect(figures["bits"] == (8, 103), f"every bit sampled inside the run: {figures['bits']}")
    expect(linear["rms"] > 1e-3 and linear["worst"] >= linear["rms"], f"the compression shows: {linear}")
    late = lane.prbs9_residual(*compressed_run(pulse, symbols, 2.0, -0.003, lane.TX_START + lane.UI), pulse, 2.0,
                               400e-12)
    expect(late["compressed"]["rms"] > 0.02, f"a run one UI late is far off: {late['compressed']}")
    # at a tau of 1.1 ns the last bits are sampled after the run's end
    ended = lane.np.asarray(times) <= lane.TX_START + 104 * lane.UI
    short = lane.prbs9_residual(times[ended], values[ended], pulse, 2.0, 1100e-12)
    expect(short["bits"] == (8, 95) and short["compressed"]["rms"] < 1e-9, f"bits inside the run: {short['bits']}")
    expect_raises(lane.prbs9_residual, times[:6000], values[:6000], pulse, 2.0, 400e-12)


@case("every deck placed with the data of its run")
def _():
    env = {"header": "/kit/header.spice", "netlist": "/kit/cells.spice", "channel": "bench_channel_stub"}
    codes = dict(lane.static_codes(5, 30), ctle_offset=-4)
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    decks = {"pulses": lane.pulses_deck(env), "compression": lane.compression_deck(env, 6, "5p"),
             "pulse": lane.pulse_deck(env, 3, 3.3e-9, "10p", level=-0.1), "prbs9": lane.prbs9_deck(env, 2, 37.0, "5p"),
             "chars": lane.chars_deck(env), "lane": lane.lane_deck(env, bits, 40.0, codes)}
    with tempfile.TemporaryDirectory() as name:
        for run, deck in decks.items():
            path = lane.place(Path(name) / run / f"{run}.sp", deck)
            expect(path.read_text().startswith("* ") and "$ROOT" not in path.read_text(), f"{run}: the plain deck")
            expect((path.parent / "kit.sp").read_text() == ".include /kit/header.spice\n.include /kit/cells.spice\n",
                   f"{run}: the kit")
            expect(all((path.parent / file).read_text() == text for file, text in deck.data.items()), f"{run}: data")
    run = {name: parameters(deck.data["run.sp"]) for name, deck in decks.items()}
    expect(run["pulses"] == {"mismatch_seed": "1"} and set(decks["pulses"].data) == {"run.sp", "channel.sp"},
           f"the .ac takes the seed and the channel alone: {run['pulses']}")
    expect(run["compression"] == {"mismatch_seed": "1", "stop": "2.430000e-08", "max_step": "5p", "gain_code": "6"},
           f"code 6 to the last random bit: {run['compression']}")
    expect(run["pulse"] == {"mismatch_seed": "1", "stop": "3.300000e-09", "max_step": "10p"}, f"{run['pulse']}")
    expect("3.093750e-10 -0.1 4.156250e-10 -0.1" in decks["pulse"].data["pattern.sp"], "a pulse of -0.1 of a symbol")
    expect(parameters(decks["pulse"].data["codes.sp"])["gain_code"] == "3", "the pulse's gain code")
    expect(run["prbs9"]["stop"] == "1.330000e-08" and run["prbs9"]["phase_ps"] == "37", f"{run['prbs9']}")
    expect(parameters(decks["prbs9"].data["codes.sp"])["gain_code"] == "2", "the check's gain code")
    expect(run["chars"]["stop"] == "2.500000e-09" and run["chars"]["phase_ps"] == "0" and "pattern.sp" not in
           decks["chars"].data, f"2 ns of clocks and the pattern idle: {run['chars']}")
    chars_codes = parameters(decks["chars"].data["codes.sp"])
    expect(chars_codes["gain_code"] == "3" and chars_codes["det_code"] == "40", "the characterisation's codes")
    expect(run["lane"] == {"mismatch_seed": "1", "stop": "1.300000e-09", "max_step": "5p", "phase_ps": "40"},
           f"{run['lane']}")
    lane_codes = parameters(decks["lane"].data["codes.sp"])
    expect(lane_codes["gain_code"] == "5" and lane_codes["ctle_offset"] == "-4", "the trained codes")
    pattern = decks["lane"].data["pattern.sp"].split("\n")[1]
    expect(pattern == lane.pwl_source("vpat", "pat", lane.pattern_pwl([1.0 if b else -1.0 for b in bits])).strip(),
           "the bits as symbols of +-1")

    # a garbled input fails before any deck is written
    for deck, args in ((lane.compression_deck, (env, 8, "5p")), (lane.compression_deck, (env, 6, "5")),
                       (lane.pulse_deck, (env, 3, float("nan"), "10p")), (lane.pulse_deck, (env, 3, -1e-9, "10p")),
                       (lane.prbs9_deck, (env, 2, "37", "5p")), (lane.lane_deck, (env, bits, 40.0, {"gain_code": 5})),
                       (lane.chars_deck, (env, None)), (lane.pulse_deck, (dict(env, channel="bench_tx"), 3, 1e-9, "10p"))):
        expect_raises(deck, *args)


@case("phase moved from the recorded one")
def _():
    expect(lane.moved_phase(123, 50) == 48, "wraps past one UI")
    expect(lane.moved_phase(10, -20) == 115, "wraps below zero")
    expect(lane.moved_phase(40, 0) == 40, "no move")
    expect_raises(lane.moved_phase, 123, 62.5)
    expect_raises(lane.moved_phase, 123, -70)


def bit_row(index, level, margin, model_margin, threshold=None):
    threshold = (level - 3) * 50.0 if threshold is None else threshold
    return f"{index} 1 1 120.0 {threshold:.3f} {margin:.3f} {index * 125.0:.1f} {level} {model_margin:.3f}"


def write_bits(folder, rows, name="lane_bits.txt"):
    path = Path(folder) / name
    path.write_text("# index sent decided y_mv t_sel_mv margin_mv sample_ps level model_margin_mv\n" +
                    "\n".join(rows) + "\n")
    return path


@case("margins on the +-50 mV comparators, both orders")
def _():
    rows = [bit_row(48, 4, 80.0, 66.0), bit_row(49, 2, 60.0, 90.0), bit_row(50, 3, 40.0, 30.0),
            bit_row(51, 5, 20.0, 10.0), bit_row(52, 4, 70.0, 50.0)]
    with tempfile.TemporaryDirectory() as folder:
        for order in (rows, rows[::-1]):
            agreement = lane.dfe_agreement(lane.read_bits(write_bits(folder, order)))
            expect(agreement["bits"] == 3, f"three bits on levels 2 and 4, not {agreement['bits']}")
            expect(agreement["margin_mv"] == 60.0 and agreement["margin_bit"] == 49, f"transistor least {agreement}")
            expect(agreement["model_margin_mv"] == 50.0 and agreement["model_margin_bit"] == 52, f"model least {agreement}")
            expect(abs(agreement["error_pct"] - 100 * 10 / 60) < 1e-9, f"error {agreement['error_pct']}")
            expect(agreement["least_threshold_mv"] == 100.0, "the lane's least margin sits on the +100 mV comparator")
        second = lane.dfe_agreement(lane.read_bits(write_bits(folder, rows)), step=2)
        expect(second["bits"] == 1 and second["margin_mv"] == 20.0, "the +-100 mV comparators apart")
        above = lane.dfe_agreement(lane.read_bits(write_bits(folder, [bit_row(7, 4, 40.0, 50.0)])))
        expect(abs(above["error_pct"] - 25.0) < 1e-9, "model above the transistors counts the same way")


@case("margins on the +-50 mV comparators refuse a garbled table")
def _():
    good = [bit_row(48, 4, 80.0, 66.0), bit_row(49, 2, 60.0, 90.0)]
    with tempfile.TemporaryDirectory() as folder:
        expect_raises(lane.read_bits, Path(folder) / "missing.txt")
        expect_raises(lane.read_bits, write_bits(folder, []))
        expect_raises(lane.read_bits, write_bits(folder, good + ["50 1 1 120.0 0.0 40.0 6250.0 3"]))
        expect_raises(lane.read_bits, write_bits(folder, good + ["50 1 1 120.0 0.0 40.0 6250.0 3 x"]))
        expect_raises(lane.read_bits, write_bits(folder, good + ["50 1 1 120.0 0.0 40.0 6250.0 3 nan"]))
        expect_raises(lane.read_bits, write_bits(folder, good + [bit_row(50, 7, 40.0, 30.0)]))
        expect_raises(lane.read_bits, write_bits(folder, good + [bit_row(50, 2.5, 40.0, 30.0)]))
        only_centre = lane.read_bits(write_bits(folder, [bit_row(50, 3, 40.0, 30.0), bit_row(51, 5, 40.0, 30.0)]))
        expect_raises(lane.dfe_agreement, only_centre)
        swapped = lane.read_bits(write_bits(folder, [bit_row(50, 4, 40.0, 30.0, threshold=-50.0)]))
        expect_raises(lane.dfe_agreement, swapped)
        doubled = lane.read_bits(write_bits(folder, [bit_row(50, 4, 40.0, 30.0, threshold=100.0)]))
        expect_raises(lane.dfe_agreement, doubled)
        zero = lane.read_bits(write_bits(folder, [bit_row(50, 4, 0.0, 30.0)]))
        expect_raises(lane.dfe_agreement, zero)


@case("DFE codes that put bits on the +-50 mV comparators")
def _():
    expect(lane.dfe_steps({"dfe_sum": 1, "dfe_diff": 2}) == [-2, -1, 1, 2], "four histories")
    expect(lane.dfe_steps({"dfe_sum": 0, "dfe_diff": -1}) == [-1, 0, 1], "a negative difference code")
    with contextlib.redirect_stdout(io.StringIO()) as printed:
        lane.dfe_selects_first_step({"dfe_sum": 1, "dfe_diff": 0})
    expect("dfe_sum = 1\ndfe_diff = 0\n" in printed.getvalue(), f"codes printed: {printed.getvalue()!r}")
    with contextlib.redirect_stdout(io.StringIO()):
        for codes in ({"dfe_sum": 0, "dfe_diff": 0}, {"dfe_sum": 2, "dfe_diff": 3}, {"dfe_sum": -2, "dfe_diff": 2}):
            expect_raises(lane.dfe_selects_first_step, codes)


@case("channel part of a recorded run")
def _():
    expect(lane.channel_part("bench_channel") == [], "the project's channel is a listed part already")
    stub = lane.channel_part("bench_channel_stub")
    expect(len(stub) == 1 and stub[0].name == "bench_channel_stub.sp", f"stub part {stub}")
    for name in ("nokit", "bench_channel_missing", "bench_channel_../bench_tx", "bench_tx"):
        expect_raises(lane.channel_part, name)
    env = {"header": "header.spice", "netlist": "cells.spice", "channel": "bench_channel_stub"}
    channel = lane.pulse_deck(env, 3, 1e-9, "10p").data["channel.sp"]
    expect(channel == f"* generated by benches/lane.py\n.include {stub[0]}\nxch txp txn padp padn 0 bench_channel_stub\n",
           f"part included and instantiated: {channel}")
    plain = lane.pulse_deck({"header": "header.spice", "netlist": "cells.spice"}, 3, 1e-9, "10p").data["channel.sp"]
    expect(plain == "* generated by benches/lane.py\nxch txp txn padp padn 0 bench_channel\n",
           f"the project's channel without the option, its part in every deck: {plain}")
    expect(all(".include $ROOT/benches/parts/bench_channel.sp" in (ROOT / "benches" / "decks" / f"{name}.sp").read_text()
               for name in TRANSIENT_DECKS + ["ctle_path_ac", "ctle_path_compression"]), "bench_channel in every deck")


finish("lane script")
