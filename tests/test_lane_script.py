#!/usr/bin/env python3
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402

results = []


def case(name):
    def wrap(function):
        try:
            function()
            results.append((name, None))
        except Exception as error:  # a crash is a failure of the case
            results.append((name, f"{type(error).__name__}: {error}"))
        return function
    return wrap


def expect(condition, message):
    if not condition:
        raise AssertionError(message)


def expect_raises(function, *args):
    try:
        function(*args)
    except lane.LaneError:
        return
    raise AssertionError("no LaneError")


@case("prbs7 recurrence and period")
def _():
    bits = lane.prbs7(0x7F, 127 * 2 + 7)
    expect(all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits))), "recurrence b(n) = b(n-6) ^ b(n-7)")
    expect(bits[:127] == bits[127:254], "period 127")
    expect(sum(bits[:127]) == 64, "64 ones a period")
    expect(lane.prbs7(0x7F, 7) != lane.prbs7(0x01, 7), "the seed matters")
    expect_raises(lane.prbs7, 0, 5)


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


@case("static code ties")
def _():
    lines = lane.code_ties("g", 5, 3)
    expect(lines == ["rg0 g0 avdd 1k", "rg1 g1 0 1k", "rg2 g2 avdd 1k"], f"code 5 is 101: {lines}")


failed = [(name, error) for name, error in results if error]
for name, error in failed:
    print(f"# failed: {name}: {error}")
print(f"lane script: {len(results) - len(failed)} passed, {len(failed)} failed")
sys.exit(1 if failed else 0)
