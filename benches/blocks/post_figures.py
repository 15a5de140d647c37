"""Figures of a block bench's run.log, shared by the post scripts of benches/blocks."""

import math
import os
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class PostError(Exception):
    pass


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise PostError(f"{name} is not a number: {text}") from None
    if not math.isfinite(value):
        raise PostError(f"{name} is not finite: {text}")
    return value


def figures(text, key):
    """{key(name): value} of the figures whose printed name key maps to something other than None; a
    repeated, unparsed or non-finite figure fails."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        place = key(match[1]) if match else None
        if place is None:
            continue
        if place in found:
            raise PostError(f"{match[1]} is printed twice")
        found[place] = number(match[1], match[2])
    return found


def numbered_points(text, pattern, label, scale=1):
    """{number: {name: value * scale}} of the figures whose lower-case name pattern matches whole, with the
    name in group 1 and the number in group 2; a log without one fails."""
    def key(name):
        match = pattern.fullmatch(name.lower())
        return (int(match[2]), match[1]) if match else None

    points = {}
    for (index, name), value in figures(text, key).items():
        points.setdefault(index, {})[name] = value * scale
    if not points:
        raise PostError(f"the log prints no {label}")
    return points


def require(points, names, label):
    for index, point in points.items():
        missing = [name for name in names if name not in point]
        if missing:
            raise PostError(f"{label} {index} prints no {', '.join(missing)}")


def supply():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise PostError("SIGNOFF_VDD must hold the corner's supply") from None
    if not 0 < vdd < 2:
        raise PostError(f"SIGNOFF_VDD holds {vdd} V, not a supply")
    return vdd


def run(script, report):
    """Exit code of a post script, which prints the lines report(run folder) returns or its failure."""
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = report(folder)
    except (OSError, PostError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
