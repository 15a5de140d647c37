#!/usr/bin/env python3
"""Largest move of the loads that benches/loads.sp measured against the block benches' design constants."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loads  # noqa: E402

FIGURES = {"load_ctle_output": ("ctle_output_ff", 1e-15), "load_comparator_input": ("comparator_input_ff", 1e-15),
           "load_clock_pin": ("clock_pin_ff", 1e-15), "load_ctle_ohm": ("ctle_load_ohm", 1.0)}
FIGURE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*$")


class PostError(Exception):
    pass


def measured(text):
    """Each constant's figure from the deck's log, in SI units; a missing, repeated or unparsed one fails."""
    wanted = {figure: name for name, (figure, _) in FIGURES.items()}
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name = wanted[match[1].lower()]
        if name in found:
            raise PostError(f"{match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise PostError(f"{match[1]} is not a number: {match[2]}") from None
        if not math.isfinite(value) or value <= 0:
            raise PostError(f"{match[1]} must be positive: {match[2]}")
        found[name] = value * FIGURES[name][1]
    missing = [FIGURES[name][0] for name in FIGURES if name not in found]
    if missing:
        raise PostError(f"the log prints no {', '.join(missing)}")
    return found


def moves(values, constants):
    """Signed move of each measured figure against its constant, in percent."""
    return {name: (values[name] / constants[name] - 1) * 100 for name in FIGURES}


def largest_move(percent):
    """The constant that moved most, either way, and its signed move."""
    if not percent:
        raise PostError("no moves")
    name = max(percent, key=lambda key: abs(percent[key]))
    return name, percent[name]


def main():
    log = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        percent = moves(measured(log.read_text()), loads.read())
        name, move = largest_move(percent)
    except (OSError, loads.LoadsError, PostError) as error:
        print(f"loads_post: {error}", file=sys.stderr)
        return 1
    for key, value in percent.items():
        print(f"{FIGURES[key][0]}_move_pct = {value:.2f}")
    print(f"# largest move {name}, {move:+.2f} %")
    print(f"load_moved_pct = {abs(move):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
