#!/usr/bin/env python3
import contextlib
import io
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from harness import case, expect, finish  # noqa: E402
import wire_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = "tests/cases/wire_config.toml"
COMMITTED = {"benches/rl.sp": b"rl deck\n", "circuits/rx_term.sp": b"term\n"}


def expect_raises(function, *args, **keywords):
    try:
        function(*args, **keywords)
    except wire_table.TableError:
        return
    raise AssertionError("no TableError")


def committed(commit, path):
    return COMMITTED.get(path)


def long_ago(commit):
    return 0


def tables():
    config = wire_table.load_config(CONFIG)
    base = wire_table.read_values(CASES / "wire_base" / "spec" / "values.csv")
    runs = wire_table.read_runs(CASES / "wire_runs")
    return wire_table.build_rows(config, base, runs)


def line_of(rows, corner, name):
    found = [line for line in rows[corner] if line["spec"]["name"] == name]
    expect(len(found) == 1, f"{name} at {corner}: {len(found)} lines")
    return found[0]


def run_main(arguments):
    output, errors = io.StringIO(), io.StringIO()
    saved = wire_table.committed_file, wire_table.commit_time
    wire_table.committed_file, wire_table.commit_time = committed, long_ago
    try:
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = wire_table.main(arguments)
    finally:
        wire_table.committed_file, wire_table.commit_time = saved
    return status, output.getvalue(), errors.getvalue()


@case("configuration follows its includes and keeps the order")
def _():
    config = wire_table.load_config("tests/cases/wire_config_plus.toml")
    expect([entry["name"] for entry in config["corner"]] == ["tt", "tt_wire2x"], "corners of both files")
    expect([spec["name"] for spec in config["spec"]][:2] == ["prbs_errors", "sample_margin"], "rows in order")
    expect(wire_table.corner_benches(config) == ["lane", "rl"], "logic has no corners")
    expect(wire_table.corner_benches(config, "deck") == ["rl"], "decks")
    expect(wire_table.corner_benches(config, "command") == ["lane"], "commands")


@case("missing configuration fails")
def _():
    expect_raises(wire_table.load_config, "tests/cases/wire_no_such.toml")


@case("values read exactly, keyed by row and corner")
def _():
    values = wire_table.read_values(CASES / "wire_base" / "spec" / "values.csv")
    expect(values[("sample_margin", "ff")] == (84.84, "schematic"), "margin at ff")
    expect(values[("energy", "tt")][0] == 0.3552, "energy at tt")
    expect(("energy", "ss") not in values, "no energy at ss")


@case("missing or garbled values fail")
def _():
    expect_raises(wire_table.read_values, CASES / "wire_no_such.csv")
    for name in ("wire_values_header.csv", "wire_values_short.csv", "wire_values_twice.csv"):
        expect_raises(wire_table.read_values, CASES / name)
    expect_raises(wire_table.read_values, CASES / "wire_runs_garbled" / "rl" / "spec" / "values.csv")


@case("run records read and garbled ones fail")
def _():
    record = wire_table.read_record(CASES / "wire_runs" / "rl.run")
    expect(record["corners"] == ["tt_wire2x", "ss_wire2x", "ff_wire2x"], "corners")
    expect(record["seconds"] == 61 and record["exit"] == 0, "numbers")
    expect(record["changed"] == "circuits/rx_term.sp", "changed files")
    for name in ("wire_record_no_exit.run", "wire_record_corners.run", "wire_record_seconds.run"):
        expect_raises(wire_table.read_record, CASES / name)


@case("a run record without its folder fails")
def _():
    expect_raises(wire_table.read_runs, CASES / "wire_runs_missing")
    expect_raises(wire_table.read_runs, CASES / "wire_runs_garbled")
    with tempfile.TemporaryDirectory() as folder:
        expect_raises(wire_table.read_runs, folder)


@case("limits judged at their edge, min and max")
def _():
    margin = {"min": 50}
    errors = {"max": 0}
    expect(wire_table.judge(50.0, margin) is True, "50 meets at least 50")
    expect(wire_table.judge(49.99, margin) is False, "49.99 misses at least 50")
    expect(wire_table.judge(0.0, errors) is True, "0 meets at most 0")
    expect(wire_table.judge(1.0, errors) is False, "1 misses at most 0")
    expect(wire_table.judge(-1.0, margin) is False, "a negative margin misses")
    expect(wire_table.judge(None, margin) is None, "no figure, no verdict")
    both = {"min": 1, "max": 2}
    expect([wire_table.judge(value, both) for value in (0.5, 1.5, 2.5)] == [False, True, False], "window")


@case("figures at both loads, change is 2x less 1x")
def _():
    rows, _ = tables()
    margin = line_of(rows, "tt", "sample_margin")
    expect(margin["single"] == 103.81 and margin["double"] == 95.2, "tt margins")
    expect(wire_table.change_text(margin) == "-8.61", f"tt change {wire_table.change_text(margin)}")
    swapped = {"single": 95.2, "double": 103.81}
    expect(wire_table.change_text(swapped) == "+8.61", "sign follows the order")
    ss = line_of(rows, "ss", "sample_margin")
    expect(ss["double"] == 49.99 and wire_table.judge(ss["double"], ss["spec"]) is False, "ss margin missed at 2x")
    errors = line_of(rows, "ss", "prbs_errors")
    expect(errors["single"] == 0.0 and errors["double"] == 2.0, "bit errors at ss")


@case("missing figure reads missing, never zero; uncovered corner reads not run")
def _():
    rows, _ = tables()
    rl = line_of(rows, "ss", "return_loss")
    expect(rl["double"] is None, "rl ran at ss_wire2x and printed nothing")
    expect(wire_table.figure_text(rl["double"]) == "missing", "shown as missing")
    expect(wire_table.change_text(rl) == "", "no change without a figure")
    expect(wire_table.figure_text(0.0) == "0", "a true zero stays zero")
    lane = line_of(rows, "ff", "sample_margin")
    expect(lane["double"] == "not run", "lane did not cover ff")
    stretch = line_of(rows, "tt", "ber_ripple60")
    expect(stretch["single"] is None and stretch["double"] is None, "stretch row printed by neither")


@case("typical-only rows at tt alone, benches without corners and unbuilt rows left out")
def _():
    rows, unbuilt = tables()
    names = {corner: [line["spec"]["name"] for line in rows[corner]] for corner in rows}
    expect("energy" in names["tt"] and "energy" not in names["ss"] and "energy" not in names["ff"], "energy")
    expect(all("logic_failures" not in names[corner] for corner in names), "logic has no corners")
    expect(unbuilt == ["detector_error"], f"unbuilt {unbuilt}")


@case("base run checked against the commit's files and time")
def _():
    report = CASES / "wire_base" / "report.json"
    verdict, count = wire_table.check_base(report, "abc", committed, long_ago)
    expect(verdict == "OPEN" and count == 2, "matching inputs")
    expect_raises(wire_table.check_base, report, "abc", committed, lambda commit: report.stat().st_mtime + 60)
    changed = dict(COMMITTED, **{"circuits/rx_term.sp": b"term changed\n"})
    expect_raises(wire_table.check_base, report, "abc", lambda commit, path: changed.get(path), long_ago)
    expect_raises(wire_table.check_base, report, "abc", lambda commit, path: None, long_ago)
    expect_raises(wire_table.check_base, CASES / "wire_base_garbled" / "report.json", "abc", committed, long_ago)
    expect_raises(wire_table.check_base, CASES / "wire_no_such" / "report.json", "abc", committed, long_ago)


@case("table written with both runs named, and a lost figure fails the command")
def _():
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "wire_loads.rst"
        status, output, errors = run_main(["table", "--config", CONFIG, "--base", str(CASES / "wire_base"),
                                           "--base-commit", "abc1234", "--runs", str(CASES / "wire_runs"),
                                           "--out", str(out)])
        expect(status == 1, f"exit {status}: return_loss printed nothing at ss_wire2x")
        expect("return_loss at ss" in errors, errors)
        text = out.read_text()
        expect(".. generated by benches/wire_table.py" in text, "says it is generated")
        expect("commit abc1234" in text and "0123456 with changes" in text, "commits named")
        expect("``signoff sim sweeps/rx_wire2x.toml lane --corner tt_wire2x,ss_wire2x" in text, "command named")
        expect("     - missing" in text and "     - not run" in text, "missing and not run shown")
        expect("missed sample_margin at ss" in output and "missed prbs_errors at ss" in output, output)


@case("readme rows carry the 2x figures")
def _():
    status, output, _ = run_main(["readme", "--config", CONFIG, "--base", str(CASES / "wire_base"),
                                  "--base-commit", "abc1234", "--runs", str(CASES / "wire_runs")])
    expect(status == 0, f"exit {status}")
    margin = [line for line in output.splitlines() if line.startswith("| equalised") or "margin_mv" in line]
    rows = output.splitlines()
    expect(rows[0].startswith("| figure at doubled wire load"), "header")
    rl = [line for line in rows if line.endswith("| rl, schematic |")]
    expect(rl == ["| return_loss | 14.138 dB | missing | 14.108 dB | rl, schematic |"], f"rl row {rl}")
    expect(not margin, "rows are named by the limit file's words")


@case("garbled base fails the table, and nothing is written")
def _():
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "wire_loads.rst"
        status, _, errors = run_main(["table", "--config", CONFIG, "--base", str(CASES / "wire_base_garbled"),
                                      "--base-commit", "abc1234", "--runs", str(CASES / "wire_runs"),
                                      "--out", str(out)])
        expect(status == 1 and "wire_table:" in errors, f"exit {status}")
        expect(not out.exists(), "no table")


finish("wire table")
