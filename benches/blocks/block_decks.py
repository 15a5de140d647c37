"""Corner headers and run folders for the block benches, so a block runs by hand without signoff."""

import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from ngspice_jobs import SimulationError, run_ngspice  # noqa: E402

LEAVES = ["rx_term", "rx_ctle", "rx_ctle_bias", "rx_ladder", "rx_comparator", "rx_sr_latch",
          "rx_clock_buffer", "rx_divider", "rx_detector_string"]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"


def corner(name):
    """A locked corner, or one of the sweep configs' corners (tt_wire2x and the like)."""
    for path in [ROOT / "signoff" / "rx.limits.toml", *sorted((ROOT / "sweeps").glob("*.toml"))]:
        for entry in tomllib.loads(path.read_text()).get("corner", []):
            if entry["name"] == name:
                return entry
    raise SystemExit(f"no corner {name} in signoff/rx.limits.toml or sweeps")


def header(name, seed=1, mismatch=1, leaves=LEAVES, levels=(), circuits=None):
    """Models, temperature and corner parameters, then mismatch, leaves and levels in the house order."""
    entry = corner(name)
    circuits = Path(circuits or ROOT / "circuits")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    params = " ".join(f"{key}={value}" for key, value in entry["params"].items())
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             f".temp {entry['temp']}",
             f".param vdd={entry['vdd']} {params}",
             f".include {circuits}/mismatch.sp"]
    lines += [f".include {circuits}/{leaf}.sp" for leaf in leaves]
    lines += [f".include {circuits}/{level}.sp" for level in levels]
    lines.append(f".param mismatch_seed={seed} mismatch={mismatch}")
    return "\n".join(lines) + "\n"


def run(folder, name, deck):
    """Writes the deck into its own folder and runs it under a core slot; returns log text and CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
    path = folder / name
    path.write_text(deck)
    return run_ngspice(path, quiet=True)


def figures(text):
    """Every "name = number" line of a log, last value of each name."""
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() and " " not in parts[0].strip():
            try:
                values[parts[0].strip()] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                continue
    return values
