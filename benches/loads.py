"""Design constants of the block benches' loads, read from benches/parts/bench_loads.sp."""

import math
import re
from pathlib import Path

CONSTANTS = Path(__file__).resolve().parent / "parts" / "bench_loads.sp"
NAMES = ("load_ctle_output", "load_comparator_input", "load_clock_pin", "load_ctle_ohm")
SCALES = {"": 1.0, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PARAM = re.compile(r"\.param\s+(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[kmunpf]?)(?:\s+\$.*)?", re.I)


class LoadsError(Exception):
    pass


def read(path=CONSTANTS, names=NAMES):
    """Every constant of the file in SI units. A line that is not a comment, blank or one .param of a
    plain number fails, and so do a repeated, unknown or missing name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LoadsError(f"no load constants: {error}") from None
    values = {}
    for number, line in enumerate(text.split("\n"), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = PARAM.fullmatch(stripped)
        if not match:
            raise LoadsError(f"{path} line {number} is not a .param of one number: {stripped}")
        name = match[1].lower()
        if name not in names:
            raise LoadsError(f"{path} line {number} sets {name}, which is no load constant")
        if name in values:
            raise LoadsError(f"{path} line {number} sets {name} again")
        value = float(match[2]) * SCALES[match[3].lower()]
        if not math.isfinite(value) or value <= 0:
            raise LoadsError(f"{path} line {number}: {name} must be positive")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise LoadsError(f"{path} sets no {', '.join(missing)}")
    return values
