#!/usr/bin/env python3
"""Figures at 1x and 2x wire load side by side, for make wire2x."""

import argparse
import csv
import hashlib
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff"]
SUFFIX = "_wire2x"
RECORD_KEYS = ["bench", "corners", "commit", "changed", "command", "folder", "started", "seconds", "exit"]
VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]

# the model bench's figures come from the model run on this corner's block characterisation
SOURCES = {"model": "model", "lane.model_margin_error_pct": "model against schematic"}


class TableError(Exception):
    pass


def load_config(path, root=ROOT):
    """The configuration with its includes, lists of tables added up."""
    path = Path(path)
    try:
        data = tomllib.loads((path if path.is_absolute() else root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    merged = {"bench": [], "spec": [], "corner": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, entries in load_config(include, root).items():
            merged[key] += entries
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def corner_benches(config, kind=None):
    """Benches that run at corners, in the configuration's order; kind is deck or command."""
    chosen = []
    for entry in config["bench"]:
        if "no_corners" in entry:
            continue
        if kind is None or kind in entry:
            chosen.append(entry["name"])
    return chosen


def read_values(path):
    """spec/values.csv of a signoff run or sim as {(row, where): (value, netlist)}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUE_HEADER:
        raise TableError(f"{path}: expected the header {','.join(VALUE_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUE_HEADER):
            raise TableError(f"{path}:{number}: {len(line)} fields")
        row, where, value, _, netlist = line
        try:
            number_value = float(value)
        except ValueError:
            raise TableError(f"{path}:{number}: {value!r} is not a number") from None
        if (row, where) in values:
            raise TableError(f"{path}:{number}: {row} at {where} given twice")
        values[(row, where)] = (number_value, netlist)
    return values


def read_record(path):
    """A run record that make wire2x writes beside each bench folder."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    record = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        key, equals, value = line.partition(" = ")
        if not equals or key not in RECORD_KEYS or key in record:
            raise TableError(f"{path}:{number}: unexpected line {line!r}")
        record[key] = value.strip()
    if missing := [key for key in RECORD_KEYS if key not in record]:
        raise TableError(f"{path}: no {', '.join(missing)}")
    try:
        record["seconds"] = int(record["seconds"])
        record["exit"] = int(record["exit"])
    except ValueError:
        raise TableError(f"{path}: seconds and exit must be whole numbers") from None
    record["corners"] = record["corners"].split(",")
    if any(not corner.endswith(SUFFIX) or corner[:-len(SUFFIX)] not in CORNERS for corner in record["corners"]):
        raise TableError(f"{path}: corners {','.join(record['corners'])} are not wire2x corners")
    if record["bench"] != Path(path).stem:
        raise TableError(f"{path}: record of bench {record['bench']}")
    return record


def read_runs(folder):
    """Every bench run under the wire2x folder, with its figures."""
    folder = Path(folder)
    records = sorted(folder.glob("*.run"))
    if not records:
        raise TableError(f"{folder}: no run records")
    runs = {}
    for path in records:
        record = read_record(path)
        record["values"] = read_values(folder / record["bench"] / "spec" / "values.csv")
        runs[record["bench"]] = record
    return runs


def file_hash(text):
    return hashlib.sha256(text).hexdigest()


def committed_file(commit, path, root=ROOT):
    result = subprocess.run(["git", "-C", str(root), "show", f"{commit}:{path}"], capture_output=True)
    if result.returncode != 0:
        return None
    return result.stdout


def commit_time(commit, root=ROOT):
    result = subprocess.run(["git", "-C", str(root), "show", "-s", "--format=%ct", commit], capture_output=True, text=True)
    try:
        return int(result.stdout.strip())
    except ValueError:
        raise TableError(f"no commit {commit}") from None


def check_base(report_path, commit, reader=None, dated=None):
    """The base run must be younger than the commit that it is said to come from, and the files that
    its report lists as inputs must equal that commit's."""
    import json
    try:
        report = json.loads(Path(report_path).read_text())
        inputs = report["inputs"]
        verdict = report["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{report_path}: {error}") from None
    if not isinstance(inputs, dict) or not inputs:
        raise TableError(f"{report_path}: no input hashes")
    differing = []
    for path, digest in sorted(inputs.items()):
        content = (reader or committed_file)(commit, path)
        if content is None or file_hash(content) != digest:
            differing.append(path)
    if differing:
        raise TableError(f"{report_path}: inputs differ from commit {commit}: {', '.join(differing)}")
    if Path(report_path).stat().st_mtime < (dated or commit_time)(commit):
        raise TableError(f"{report_path}: the run is older than commit {commit}")
    return verdict, len(inputs)


def judge(value, spec):
    if value is None:
        return None
    if "min" in spec and value < spec["min"]:
        return False
    if "max" in spec and value > spec["max"]:
        return False
    return True


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def number_text(value):
    if abs(value) >= 1e4 or value == int(value):
        return f"{value:.0f}"
    return f"{value:.5g}"


def status_text(verdict, spec):
    if verdict is None:
        return ""
    word = "met" if verdict else "missed"
    return word + " (stretch)" * bool(spec.get("stretch"))


def row_corners(spec):
    return spec.get("corners", CORNERS)


def build_rows(config, base_values, runs):
    """Per corner, a line per row of a bench with corners: the row, both figures and its bench.

    A figure reads None when its run covered the corner and printed none, and "not run" when no
    run at doubled wire load covered the corner. Rows of benches that the configuration does not
    list come back by name.
    """
    benches = corner_benches(config)
    listed = [entry["name"] for entry in config["bench"]]
    tables = {corner: [] for corner in CORNERS}
    unbuilt = []
    for spec in config["spec"]:
        bench = spec["figure"].split(".")[0]
        if bench not in listed:
            unbuilt.append(spec["name"])
            continue
        if bench not in benches:
            continue
        for corner in CORNERS:
            if corner not in row_corners(spec):
                continue
            single = base_values.get((spec["name"], corner))
            single = single[0] if single else None
            run = runs.get(bench)
            if run is None or corner + SUFFIX not in run["corners"]:
                double = "not run"
            else:
                found = run["values"].get((spec["name"], corner + SUFFIX))
                double = found[0] if found else None
            tables[corner].append({"spec": spec, "bench": bench, "single": single, "double": double})
    return tables, unbuilt


def figure_text(value):
    if value is None:
        return "missing"
    if isinstance(value, str):
        return value
    return number_text(value)


def change_text(line):
    single, double = line["single"], line["double"]
    if isinstance(single, float) and isinstance(double, float):
        return f"{double - single:+.4g}"
    return ""


def rst_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *body]:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}".rstrip() for cell in line[1:]]
    return lines


def source_of(spec):
    figure = spec["figure"]
    return SOURCES.get(figure, SOURCES.get(figure.split(".")[0], "schematic"))


def run_commit(run):
    return run["commit"][:7] + (" with changes" if run["changed"].strip() else "")


def write_rst(path, tables, runs, base, skipped, unbuilt, command):
    lines = [
        "Wire loads",
        "==========",
        "",
        f".. generated by benches/wire_table.py ({command}), never edited by hand",
        "",
        "Every local net of the schematic carries the estimated wire load ``cwire`` (0.15 fF), and",
        "a net between blocks carries it once for each block instance that it reaches. Nothing analog",
        "is drawn on ASAP7, so the benches are run again with ``cwire`` doubled to 0.30 fF at each",
        "locked corner (``tt_wire2x``, ``ss_wire2x`` and ``ff_wire2x`` in ``sweeps/rx_wire2x.toml``),",
        "and every row is compared with the last run of ``signoff/rx.toml``. Rows that the",
        "specification holds at the typical corner alone are in the tt table only. A change is the",
        "figure at 2x less the figure at 1x.",
        "",
        "A figure reads *missing* where its run covered the corner and printed none, and *not run*",
        "where no run at doubled wire load covered it. Analog figures are from the schematic, and the",
        "model bench's figures are from the model with its corner's block parameters.",
        "",
        "Runs",
        "----",
        "",
        f"The 1x column comes from ``signoff run signoff/rx.toml`` at commit {base['commit'][:7]}, folder",
        f"``{base['folder']}``, verdict {base['verdict']}. The run is younger than the commit, and the",
        f"{base['inputs']} files that its report lists as inputs (decks, circuits and fault patches) equal",
        "that commit's. Bench scripts, the model and the logic are not in that list. The 2x column of",
        "each row comes from the run of the row's bench:",
        "",
    ]
    header = ["bench", "corners", "commit", "command", "wall time", "exit"]
    body = []
    for name, run in sorted(runs.items()):
        corners = ", ".join(corner[:-len(SUFFIX)] for corner in run["corners"])
        body.append([name, corners, run_commit(run), f"``{run['command']}``", f"{run['seconds']} s", str(run["exit"])])
    lines += rst_table(header, body)
    changed = sorted({file for run in runs.values() for file in run["changed"].split()})
    if changed:
        lines += ["", "A run with changes was made on a working tree that differed from its commit in "
                  + ", ".join(f"``{file}``" for file in changed) + "."]
    if skipped:
        lines += ["", "Benches without corners are not run again: "
                  + ", ".join(f"``{name}`` ({reason})" for name, reason in skipped) + "."]
    if unbuilt:
        lines += ["", "Rows whose bench is not in the configuration yet have no figure at either load: "
                  + ", ".join(f"``{name}``" for name in unbuilt) + "."]
    commits = sorted({run_commit(run) for run in runs.values()})
    double_header = f"2x, {commits[0]}" if len(commits) == 1 else "2x, run of its bench"
    for corner in CORNERS:
        lines += ["", corner, "-" * len(corner), ""]
        header = ["row", "limit", f"1x, {base['commit'][:7]}", double_header, "change", "1x", "2x", "bench", "source"]
        body = []
        for line in tables[corner]:
            spec = line["spec"]
            single_verdict = judge(line["single"], spec) if isinstance(line["single"], float) else None
            double_verdict = judge(line["double"], spec) if isinstance(line["double"], float) else None
            body.append([
                f"``{spec['name']}``", limit_text(spec), figure_text(line["single"]), figure_text(line["double"]),
                change_text(line), status_text(single_verdict, spec), status_text(double_verdict, spec),
                line["bench"], source_of(spec)])
        lines += rst_table(header, body)
    Path(path).write_text("\n".join(lines) + "\n")


def readme_rows(tables):
    """Rows for the README's results table: the 2x figure of every row at each corner."""
    lines = ["| figure at doubled wire load (cwire 0.30 fF) | tt | ss | ff | source |", "|---|---|---|---|---|"]
    names = []
    for corner in CORNERS:
        for line in tables[corner]:
            if line["spec"]["name"] not in names:
                names.append(line["spec"]["name"])
    for name in names:
        cells, spec = [], None
        for corner in CORNERS:
            found = [line for line in tables[corner] if line["spec"]["name"] == name]
            if not found:
                cells.append("")
                continue
            spec, value = found[0]["spec"], found[0]["double"]
            cells.append(figure_text(value) + (f" {spec.get('unit', '')}".rstrip() if isinstance(value, float) else ""))
        bench = spec["figure"].split(".")[0]
        lines.append(f"| {spec.get('about', name)} | " + " | ".join(cells) + f" | {bench}, {source_of(spec)} |")
    return lines


def describe_base(base, commit, checker=check_base):
    verdict, count = checker(Path(base) / "report.json", commit)
    return {"commit": commit, "folder": str(base), "verdict": verdict, "inputs": count}


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("benches", help="benches with corners")
    listing.add_argument("config")
    listing.add_argument("--kind", choices=["deck", "command"])
    listing.add_argument("--only", default="", help="names to keep, with spaces between them")
    listing.add_argument("--skipped", action="store_true", help="print the benches without corners and why")
    for name in ("table", "readme"):
        sub = commands.add_parser(name)
        sub.add_argument("--config", default="sweeps/rx_wire2x.toml")
        sub.add_argument("--base", default="build/signoff/rx", help="folder of the 1x signoff run")
        sub.add_argument("--base-commit", required=True)
        sub.add_argument("--runs", default="build/wire2x", help="folder of the 2x runs")
        if name == "table":
            sub.add_argument("--out", default="doc/wire_loads.rst")
    args = parser.parse_args(argv)

    try:
        if args.command == "benches":
            config = load_config(args.config)
            if args.skipped:
                for entry in config["bench"]:
                    if "no_corners" in entry:
                        print(f"wire2x: {entry['name']} skipped, it has no corners: {entry['no_corners']}")
                return 0
            names = corner_benches(config, args.kind)
            only = args.only.split()
            if unknown := [name for name in only if name not in corner_benches(config)]:
                raise TableError(f"no bench with corners named {' '.join(unknown)}")
            print(" ".join(name for name in names if not only or name in only))
            return 0

        config = load_config(args.config)
        base = describe_base(args.base, args.base_commit)
        base_values = read_values(Path(args.base) / "spec" / "values.csv")
        runs = read_runs(args.runs)
        if unknown := [name for name in runs if name not in corner_benches(config)]:
            raise TableError(f"{args.runs}: runs of {' '.join(unknown)}, which is no bench with corners")
        tables, unbuilt = build_rows(config, base_values, runs)
        if args.command == "readme":
            print("\n".join(readme_rows(tables)))
            return 0
        skipped = [(entry["name"], entry["no_corners"]) for entry in config["bench"] if "no_corners" in entry]
        command = "python3 benches/wire_table.py " + " ".join(argv if argv is not None else sys.argv[1:])
        write_rst(args.out, tables, runs, base, skipped, unbuilt, command)
    except TableError as error:
        print(f"wire_table: {error}", file=sys.stderr)
        return 1

    lost = [(corner, line["spec"]["name"]) for corner in CORNERS for line in tables[corner]
            if line["double"] is None and not line["spec"].get("stretch")]
    missed = [(corner, line["spec"]["name"]) for corner in CORNERS for line in tables[corner]
              if isinstance(line["double"], float) and not judge(line["double"], line["spec"])
              and not line["spec"].get("stretch")]
    print(f"wire_table: wrote {args.out}; {len(missed)} rows missed at 2x wire load"
          + "".join(f"\n  missed {name} at {corner}" for corner, name in missed))
    if lost:
        print("wire_table: no figure from a run that covered its corner: "
              + ", ".join(f"{name} at {corner}" for corner, name in lost), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
