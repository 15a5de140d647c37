#!/usr/bin/env python3
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from harness import case, expect, expect_raises, finish  # noqa: E402
import loads  # noqa: E402
import loads_post  # noqa: E402

CASES = ROOT / "tests" / "cases"
GOOD = {"load_ctle_output": 100e-15, "load_comparator_input": 4e-15, "load_clock_pin": 5e-15, "load_ctle_ohm": 140.0}


def close(a, b, tolerance=1e-9):
    return abs(a - b) <= tolerance * abs(b)


@case("reader: every constant in SI units, scales and case as SPICE reads them")
def _():
    values = loads.read(CASES / "loads_good.sp")
    expect(sorted(values) == sorted(GOOD), f"names {sorted(values)}")
    for name, value in GOOD.items():
        expect(close(values[name], value), f"{name} = {values[name]!r}, not {value}")


@case("reader: missing, repeated and garbled files fail")
def _():
    for name in ("loads_missing.sp", "loads_repeated.sp", "loads_garbled.sp", "loads_absent.sp"):
        expect_raises(loads.LoadsError, loads.read, CASES / name)


@case("reader: a line that is not one plain .param fails")
def _():
    good = (CASES / "loads_good.sp").read_text()
    lines = {"unit letters": good.replace("=4f", "=4fF"),
             "two on a line": good.replace("=4f", "=4f load_spare=1"),
             "unknown name": good + ".param load_spare=1f\n",
             "zero": good.replace("=4f", "=0"),
             "negative": good.replace("=4f", "=-4f"),
             "expression": good.replace("=4f", "={2*2f}"),
             "other card": good + "cload out 0 4f\n"}
    with tempfile.TemporaryDirectory() as folder:
        for label, text in lines.items():
            expect(text != good, f"{label}: the case changed nothing")
            path = Path(folder) / "loads.sp"
            path.write_text(text)
            expect_raises(loads.LoadsError, loads.read, path)


@case("the project's own constants read, and the trip decks' node is the CTLE's plus 27 pins")
def _():
    values = loads.read()
    expect(100e-15 < values["load_ctle_output"] < 150e-15, f"ctle output {values['load_ctle_output']}")
    expect(3e-15 < values["load_comparator_input"] < 5e-15, f"comparator pin {values['load_comparator_input']}")
    import blocks
    expect(close(blocks.SIGNAL_LOAD_F, values["load_ctle_output"] + 27 * values["load_comparator_input"]),
           f"signal node {blocks.SIGNAL_LOAD_F}")


@case("post: figures of the deck's log against the constants, known answer")
def _():
    measured = loads_post.measured((CASES / "loads_run.log").read_text())
    expect(close(measured["load_ctle_output"], 103e-15) and close(measured["load_ctle_ohm"], 137.2)
           and close(measured["load_comparator_input"], 3.76e-15) and close(measured["load_clock_pin"], 5.1e-15),
           f"measured {measured}")
    moves = loads_post.moves(measured, loads.read(CASES / "loads_good.sp"))
    expected = {"load_ctle_output": 3.0, "load_comparator_input": -6.0, "load_clock_pin": 2.0, "load_ctle_ohm": -2.0}
    for name, value in expected.items():
        expect(abs(moves[name] - value) < 1e-9, f"{name} moved {moves[name]:.4f} %, not {value}")
    name, move = loads_post.largest_move(moves)
    expect(name == "load_comparator_input" and abs(move + 6.0) < 1e-9, f"largest {name} {move}")


@case("post: the largest move either way and in either order")
def _():
    for moves, expected in (({"a": 3.0, "b": -6.0, "c": 5.9}, ("b", -6.0)), ({"a": -3.0, "b": 6.0, "c": -5.9}, ("b", 6.0))):
        for ordered in (moves, dict(reversed(list(moves.items())))):
            expect(loads_post.largest_move(ordered) == expected, f"{ordered}: {loads_post.largest_move(ordered)}")
    expect_raises(loads_post.PostError, loads_post.largest_move, {})


@case("post: a missing, repeated or garbled figure fails")
def _():
    text = (CASES / "loads_run.log").read_text()
    broken = {"missing": text.replace("clock_pin_ff = 5.1000000e+00\n", ""),
              "twice": text + "ctle_load_ohm = 1.3720000e+02\n",
              "complex": text.replace("ctle_output_ff = 1.0300000e+02", "ctle_output_ff = 1.0300000e+02,0.0000000e+00"),
              "nan": text.replace("comparator_input_ff = 3.7600000e+00", "comparator_input_ff = nan"),
              "negative": text.replace("clock_pin_ff = 5.1000000e+00", "clock_pin_ff = -5.1000000e+00")}
    for label, garbled in broken.items():
        expect(garbled != text, f"{label}: the case changed nothing")
        expect_raises(loads_post.PostError, loads_post.measured, garbled)


@case("post script: exits non-zero on a log without its figures, and prints the largest move otherwise")
def _():
    script = ROOT / "benches" / "loads_post.py"
    with tempfile.TemporaryDirectory() as folder:
        log = Path(folder) / "run.log"
        log.write_text("DONE\n")
        done = subprocess.run([sys.executable, script, log], capture_output=True, text=True)
        expect(done.returncode != 0 and "load_moved_pct" not in done.stdout, f"exit {done.returncode}: {done.stdout}")
        values = loads.read()
        log.write_text("".join(f"{figure} = {values[name] / scale * 1.04:.7e}\n"
                               for name, (figure, scale) in loads_post.FIGURES.items()))
        done = subprocess.run([sys.executable, script, log], capture_output=True, text=True)
        expect(done.returncode == 0 and "load_moved_pct = 4.00" in done.stdout.split("\n"), f"{done.stdout}{done.stderr}")


finish("loads")
