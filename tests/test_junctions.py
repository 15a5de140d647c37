#!/usr/bin/env python3
"""Junction areas and perimeters: every transistor instance carries the rule of circuits/mismatch.sp,
and the rule gives BSIM-CMG the junction capacitance that it states."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
from ngspice_jobs import core_slot  # noqa: E402
from harness import case, expect, finish  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
# BSIM-CMG's defaults, which the ASAP7 cards leave in place (CJS, CJSWS; CJSWGS and CJSWGD are 0)
CJS = 5.0e-4
CJSWS = 5.0e-10
PITCH, END, MID = 27e-9, 44e-9, 34e-9
FREQUENCY = 1e9
TOLERANCE = 0.05

runs = {}


class JunctionError(Exception):
    pass


PARAMS = {"asej": ("jn_a", 0), "adej": ("jn_a", 1), "psej": ("jn_p", 0), "pdej": ("jn_p", 1)}


def instance_faults(text, name):
    """Every transistor instance line (a first letter n and a nmos_ or pmos_ model) without the four
    junction parameters of the rule, for its own nfin, with the source and drain sides in place."""
    faults = []
    for number, line in enumerate(text.splitlines(), 1):
        code = line.split("$")[0]
        if not re.match(r"^[nN]\S*\s", code) or not re.search(r"\s[np]mos_\w+\s", code):
            continue
        where = f"{name}:{number} {code.split()[0]}"
        nfin = re.search(r"\bnfin=(\d+)\b", code)
        nf = re.search(r"\bnf=(\d+)\b", code)
        if not nfin:
            faults.append(f"{where}: no nfin")
            continue
        fingers = nf.group(1) if nf else "1"
        for key, (function, side) in PARAMS.items():
            found = re.search(rf"\b{key}=\{{(\w+)\((\d+), (\d+), (\d)\)\}}", code)
            if not found:
                faults.append(f"{where}: no {key} from the rule")
            elif found.groups() != (function, nfin.group(1), fingers, str(side)):
                faults.append(f"{where}: {key}={{{found.group(1)}({found.group(2)}, {found.group(3)}, "
                              f"{found.group(4)})}} against {function}({nfin.group(1)}, {fingers}, {side})")
    return faults


def spice_files():
    files = sorted((ROOT / "circuits").glob("*.sp")) + sorted((ROOT / "benches").rglob("*.sp"))
    return [path for path in files if "build" not in path.parts]


def rule(nfin, nf, drain):
    odd = nf % 2
    ends = odd if drain else 2 - odd
    mids = (nf - nf // 2 - ends) if drain else (nf // 2 + 1 - ends)
    area = nfin * PITCH * (ends * END + mids * MID)
    perimeter = 2 * nfin * ((ends + mids) * PITCH + ends * END + mids * MID)
    return area, perimeter


def zero_bias(nfin, nf, drain):
    area, perimeter = rule(nfin, nf, drain)
    return CJS * area + CJSWS * perimeter


def run_ngspice(deck, folder, name):
    if shutil.which("ngspice") is None:
        raise JunctionError("ngspice not found")
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    (Path(folder) / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")
    with core_slot():
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=300)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise JunctionError(f"{name}: ngspice exit {result.returncode}")
    for line in log.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "aborted" in lower:
            raise JunctionError(f"{name}: {line.strip()}")
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if "done" not in found:
        raise JunctionError(f"{name}: the analysis never reached its end")
    return found


def capacitance_deck():
    """Each device alone with every terminal at 0 V; the AC source on one terminal reads that
    terminal's capacitance, once with the rule's parameters and once with none."""
    devices = []
    prints = []
    for label, nfin, nf in (("one", 24, 1), ("two", 1, 2)):
        for side, port in (("d", 0), ("s", 1)):
            for kind in ("rule", "bare"):
                name = f"{label}_{side}_{kind}"
                junction = ""
                if kind == "rule":
                    junction = (f" asej={{jn_a({nfin}, {nf}, 0)}} adej={{jn_a({nfin}, {nf}, 1)}}"
                                f" psej={{jn_p({nfin}, {nf}, 0)}} pdej={{jn_p({nfin}, {nf}, 1)}}")
                terminals = f"t_{name} 0 0 0" if port == 0 else f"0 0 t_{name} 0"
                fingers = f" nf={nf}" if nf > 1 else ""
                devices.append(f"v_{name} t_{name} 0 dc 0 ac 1")
                devices.append(f"n_{name} {terminals} nmos_slvt l=20n nfin={nfin}{fingers}{junction}")
                prints.append(f"echo {name} = $&c_{name}")
                devices.append(f"* {name}")
    lets = "\n".join(f"let c_{line.split('=')[0].split()[1]} = -imag(i(v_{line.split('=')[0].split()[1]}))"
                     f"/(2*pi*{FREQUENCY:g})" for line in prints)
    return f"""* junction capacitance of the rule, nmos_slvt at tt, every terminal at 0 V
.include {PDK}/asap7/models/ngspice/7nm_TT.pm
.param sigvt_fin=0.03
.include {ROOT}/circuits/mismatch.sp
{chr(10).join(devices)}
.control
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
{lets}
{chr(10).join(prints)}
echo done = 1
.endc
.end
"""


def measured(key):
    if isinstance(runs.get("caps"), Exception):
        raise runs["caps"]
    return runs["caps"][key]


with tempfile.TemporaryDirectory() as scratch:
    try:
        runs["caps"] = run_ngspice(capacitance_deck(), scratch, "caps")
    except Exception as error:
        runs["caps"] = JunctionError(f"{type(error).__name__}: {error}")


@case("every transistor instance in circuits/ and benches/ carries the junction rule")
def _():
    files = spice_files()
    expect(files, "no SPICE files found")
    faults = []
    count = 0
    for path in files:
        text = path.read_text()
        count += len([line for line in text.splitlines()
                      if re.match(r"^[nN]\S*\s", line) and re.search(r"\s[np]mos_\w+\s", line)])
        faults += instance_faults(text, str(path.relative_to(ROOT)))
    print(f"# {count} transistor instances read in {len(files)} files")
    expect(count > 400, f"only {count} transistor instances found")
    expect(not faults, "; ".join(faults[:10]))


@case("the check reports each broken line of tests/cases/junction_missing.sp")
def _():
    faults = instance_faults((ROOT / "tests" / "cases" / "junction_missing.sp").read_text(), "case")
    for device, what in (("nbad_missing", "no pdej"), ("nbad_nfin", "asej"), ("nbad_swapped", "asej"),
                         ("nbad_swapped", "adej"), ("nbad_bare", "no asej"),
                         ("nbad_expression", "no nfin")):
        expect(any(device in fault and what in fault for fault in faults), f"{device} ({what}) not reported")
    expect(not any("psej" in fault for fault in faults if "nbad_swapped" in fault), "a sound psej reported")


@case("a 24-fin drain has the junction capacitance of the rule at zero bias, within 5 %")
def _():
    added = measured("one_d_rule") - measured("one_d_bare")
    expected = zero_bias(24, 1, 1)
    print(f"# nmos_slvt nfin 24 drain: {measured('one_d_bare') * 1e15:.3f} fF bare, "
          f"{measured('one_d_rule') * 1e15:.3f} fF with the rule, {added * 1e15:.3f} fF added "
          f"against {expected * 1e15:.3f} fF from CJS and CJSWS")
    expect(abs(added / expected - 1) <= TOLERANCE, f"{added} against {expected}")


@case("with two fingers the drain has one shared diffusion and the source both ends")
def _():
    for side, drain in (("d", 1), ("s", 0)):
        added = measured(f"two_{side}_rule") - measured(f"two_{side}_bare")
        expected = zero_bias(1, 2, drain)
        print(f"# nmos_slvt nfin 1 nf 2, {'drain' if drain else 'source'}: {added * 1e18:.1f} aF added "
              f"against {expected * 1e18:.1f} aF")
        expect(abs(added / expected - 1) <= TOLERANCE, f"{side}: {added} against {expected}")
    # the two sides differ by more than twice, so a swapped drain flag cannot pass the case above
    expect(zero_bias(1, 2, 0) > 2 * zero_bias(1, 2, 1), "the rule's two sides are too close to tell apart")


finish("junctions")
