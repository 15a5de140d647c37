#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from ngspice_jobs import core_slot  # noqa: E402

SIGVT_FIN = 0.030
NFIN = 4
DEVICE = 7
DRAWS = 200
SIGMA_TOLERANCE = 0.15
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

cases = []
runs = {}


class MismatchError(Exception):
    pass


def case(name):
    def wrap(function):
        cases.append((name, function))
        return function
    return wrap


def expect(condition, message):
    if not condition:
        raise AssertionError(message)


def run_ngspice(deck, folder, name):
    if shutil.which("ngspice") is None:
        raise MismatchError("ngspice not found")
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    (Path(folder) / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")
    with core_slot():
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=300)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MismatchError(f"{name}: ngspice exit {result.returncode}")
    for line in log.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "aborted" in lower:
            raise MismatchError(f"{name}: {line.strip()}")
    if "DONE" not in log.split():
        raise MismatchError(f"{name}: the analysis never reached its end")
    return log


def values(log, prefix):
    found = {}
    for line in log.splitlines():
        match = re.match(rf"^{prefix}(\d+) = (\S+)$", line.strip())
        if match:
            found[int(match.group(1))] = float(match.group(2))
    return found


def draws_deck(seed, mismatch):
    instances = "\n".join(f"x{unit} d{unit} draw unit={unit}" for unit in range(1, DRAWS + 1))
    prints = "\n".join(f"echo draw{unit} = $&v(d{unit})" for unit in range(1, DRAWS + 1))
    return f"""* mismatch draws of one device in {DRAWS} units
.param sigvt_fin={SIGVT_FIN}
.include {ROOT}/circuits/mismatch.sp
.param mismatch_seed={seed} mismatch={mismatch}

.subckt draw out params: unit=0
vdraw out 0 {{mm_vt(unit, {DEVICE}, {NFIN})}}
.ends

{instances}
.control
op
{prints}
echo DONE
.endc
.end
"""


def device_deck(unit):
    return f"""* delvtrand on nmos_lvt
.include {PDK}/asap7/models/ngspice/7nm_TT.pm
.param sigvt_fin={SIGVT_FIN}
.include {ROOT}/circuits/mismatch.sp
.param mismatch_seed=1 mismatch=1

.subckt drawn d g s params: unit=0
n1 d g s s nmos_lvt l=20n nfin={NFIN} delvtrand={{mm_vt(unit, {DEVICE}, {NFIN})}}
.ends

vg g 0 0.35
vd0 d0 0 0.7
n0 d0 g 0 0 nmos_lvt l=20n nfin={NFIN} delvtrand=0
vdup dup 0 0.7
nup dup g 0 0 nmos_lvt l=20n nfin={NFIN} delvtrand=0.03
vdm dm 0 0.7
xm dm g 0 drawn unit={unit}
.control
op
echo current0 = $&i(vd0)
echo current1 = $&i(vdup)
echo current2 = $&i(vdm)
echo DONE
.endc
.end
"""


def formula(seed, unit, device, nfin, mismatch=1):
    def uniform(x):
        scaled = math.sin(x) * 43758.5453
        return 0.5e-6 + 0.999999 * (scaled - math.floor(scaled))
    normal = (math.sqrt(-2 * math.log(uniform(seed * 7919.0 + unit * 104.729 + device * 1.3 + 0.1))) *
              math.cos(6.283185307 * uniform(seed * 6113.0 + unit * 97.31 + device * 1.7 + 0.7)))
    return mismatch * SIGVT_FIN / math.sqrt(nfin) * normal


def draws(key):
    if key not in runs:
        raise MismatchError(f"no run {key}")
    if isinstance(runs[key], Exception):
        raise runs[key]
    return runs[key]


@case("sample sigma of 200 draws is sigvt_fin/sqrt(nfin) within 15 %")
def _():
    sample = list(draws("seed1").values())
    expect(len(sample) == DRAWS, f"{len(sample)} draws read of {DRAWS}")
    mean = sum(sample) / len(sample)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in sample) / (len(sample) - 1))
    target = SIGVT_FIN / math.sqrt(NFIN)
    print(f"# seed 1: mean {mean * 1e3:.3f} mV, sigma {sigma * 1e3:.3f} mV against {target * 1e3:.3f} mV")
    expect(abs(sigma / target - 1) <= SIGMA_TOLERANCE, f"sigma {sigma:.5f} against {target:.5f}")


@case("mean of 200 draws is within three standard errors of zero")
def _():
    sample = list(draws("seed1").values())
    mean = sum(sample) / len(sample)
    limit = 3 * SIGVT_FIN / math.sqrt(NFIN) / math.sqrt(len(sample))
    expect(abs(mean) <= limit, f"mean {mean:.5f} beyond {limit:.5f}")


@case("draws equal the interface formula")
def _():
    for unit, value in draws("seed1").items():
        expected = formula(1, unit, DEVICE, NFIN)
        # echo prints six digits, so 1 uV is the reading's own resolution
        expect(abs(value - expected) <= 1e-6, f"unit {unit}: {value} against {expected}")


@case("two seeds give different draws")
def _():
    first, second = draws("seed1"), draws("seed2")
    same = sum(1 for unit in first if abs(first[unit] - second[unit]) < 1e-9)
    expect(same == 0, f"{same} of {DRAWS} units drew the same value with seeds 1 and 2")


@case("the same seed gives the same draws")
def _():
    first, again = draws("seed1"), draws("seed1_again")
    expect(first == again, "seed 1 drew differently in a second run")


@case("mismatch=0 gives zero for every unit")
def _():
    nominal = draws("nominal")
    expect(len(nominal) == DRAWS and all(value == 0 for value in nominal.values()),
           "a nonzero draw with mismatch=0")


@case("positive delvtrand raises the nmos_lvt drain current")
def _():
    currents = draws("device")
    nominal, raised = -currents[0], -currents[1]
    print(f"# nmos_lvt nfin {NFIN}, vgs 0.35 V: {nominal * 1e6:.2f} uA, {raised * 1e6:.2f} uA at +30 mV")
    expect(raised > 1.1 * nominal, f"{raised} against {nominal}")


@case("a drawn nmos_lvt moves its current with the sign of its draw")
def _():
    currents = draws("device")
    draw = formula(1, runs["device_unit"], DEVICE, NFIN)
    moved = -currents[2] - -currents[0]
    print(f"# unit {runs['device_unit']}: draw {draw * 1e3:.2f} mV moves the current {moved * 1e6:+.2f} uA")
    expect(moved * draw > 0 and abs(moved) > 0.01 * -currents[0], f"draw {draw}, current change {moved}")


def main():
    # the largest draw of the first 20 units, so the device check has a clear sign
    runs["device_unit"] = max(range(1, 21), key=lambda unit: abs(formula(1, unit, DEVICE, NFIN)))
    with tempfile.TemporaryDirectory() as folder:
        for key, deck in (("seed1", draws_deck(1, 1)), ("seed1_again", draws_deck(1, 1)),
                          ("seed2", draws_deck(2, 1)), ("nominal", draws_deck(1, 0)),
                          ("device", device_deck(runs["device_unit"]))):
            try:
                log = run_ngspice(deck, folder, key)
                found = values(log, "current" if key == "device" else "draw")
                if not found:
                    raise MismatchError(f"{key}: no values in the log")
                runs[key] = found
            except Exception as error:
                runs[key] = MismatchError(f"{type(error).__name__}: {error}")

    results = []
    for name, function in cases:
        try:
            function()
            results.append((name, None))
        except Exception as error:  # a crash is a failure of the case
            results.append((name, f"{type(error).__name__}: {error}"))

    passed = sum(1 for _, error in results if error is None)
    failed = len(results) - passed
    for name, error in results:
        print(f"{'ok  ' if error is None else 'FAIL'} {name}" + ("" if error is None else f": {error}"))
    print(f"mismatch: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
