#!/usr/bin/env python3
"""CTLE output common mode against the ladder midpoint over mismatch seeds."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from block_decks import ROOT, corner, figures, header, run

import loads

LOADS = loads.read()
PINS = 28


def circuit(gain_code):
    gains = "\n".join(f"vg{bit} g{bit} 0 {{{'vdd' if (gain_code >> bit) & 1 else 0}}}" for bit in range(3))
    codes = "\n".join(f"vos{bit} os{bit} 0 0" for bit in range(6))
    return f"""
.include {ROOT / "benches" / "parts" / "bench_loads.sp"}

* supply, ladder references and bias current
vavdd avdd 0 {{vdd}}
vvrefh srefh 0 0.525
rvrefh srefh vrefh 20
vvrefl srefl 0 0.375
rvrefl srefl vrefl 20
iibias 0 ibias 20u

* pads idle on the termination, offset code zero
{gains}
vcal_input cal_input 0 0
vfast_charge fast_charge 0 0
{codes}

xterm padp padn vtcm fast_charge avdd 0 rx_term
xctle padp padn outp outn vbn g0 g1 g2 cal_input os5 os4 os3 os2 os1 os0 avdd 0 rx_ctle
xbias outp outn t3 ibias vbn avdd 0 rx_ctle_bias
xladder vrefl t1 t2 t3 t4 t5 vrefh 0 rx_ladder
cloadp outp 0 {{{PINS}*load_comparator_input}}
cloadn outn 0 {{{PINS}*load_comparator_input}}

.control
set noaskquit
op
let common = (v(outp) + v(outn)) / 2
echo common = $&common
echo midpoint = $&v(t3)
echo centre_tap = $&v(vtcm)
echo bias = $&v(vbn)
echo DONE
.endc
.end
"""


def seed_error(values, vdd):
    """Output common mode less t3 in volts from one run's figures; a missing or implausible point raises."""
    for name in ("common", "midpoint", "centre_tap"):
        if name not in values or not math.isfinite(values[name]):
            raise ValueError(f"{name} missing from the run")
    # a solution with an inner node far outside the rails shows first as a wrong centre tap
    if abs(values["centre_tap"] - vdd * 5 / 7) > 0.01:
        raise ValueError(f"centre tap at {values['centre_tap']} V, not a valid operating point")
    if not 0 < values["common"] < vdd or not 0 < values["midpoint"] < vdd:
        raise ValueError("common mode or midpoint outside the supply")
    return values["common"] - values["midpoint"]


def summary(errors):
    """Worst error (signed, largest magnitude), sample sigma and mean, all in volts."""
    if len(errors) < 2:
        raise ValueError("at least two seeds are needed for a sigma")
    worst = max(errors, key=abs)
    mean = sum(errors) / len(errors)
    sigma = math.sqrt(sum((error - mean) ** 2 for error in errors) / (len(errors) - 1))
    return worst, sigma, mean


def run_seed(corner_name, seed, gain_code, folder, circuits):
    deck = (f"* ctle output common mode, {corner_name}, seed {seed}\n" +
            header(corner_name, seed, circuits=circuits) + circuit(gain_code))
    text, seconds = run(Path(folder) / f"seed{seed}", "common.sp", deck)
    return figures(text), seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=20, help="seeds 1 to N")
    parser.add_argument("--gain-code", type=int, default=0)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--circuits", default=None, help="folder of the circuits, for a trial copy")
    arguments = parser.parse_args()

    vdd = corner(arguments.corner)["vdd"]
    folder = arguments.folder or f"/tmp/ilmora-blocks/ctle_common_mode_{arguments.corner}"
    seeds = list(range(1, arguments.seeds + 1))
    load = PINS * LOADS["load_comparator_input"]
    print(f"load_ff = {load * 1e15:.1f}")
    print(f"measured_node_ff = {(LOADS['load_ctle_output'] + load) * 1e15:.1f}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda seed: run_seed(arguments.corner, seed, arguments.gain_code, folder,
                                                      arguments.circuits), seeds))

    errors = []
    for seed, (values, _) in zip(seeds, results):
        try:
            error = seed_error(values, vdd)
        except ValueError as problem:
            print(f"ctle_common_mode: seed {seed}: {problem}", file=sys.stderr)
            return 1
        errors.append(error)
        print(f"seed {seed:2d}  common {values['common'] * 1e3:7.2f} mV  error {error * 1e3:+6.2f} mV  "
              f"bias {values['bias'] * 1e3:6.1f} mV")
    worst, sigma, mean = summary(errors)
    print(f"worst_error_mv = {worst * 1e3:.2f}")
    print(f"sigma_mv = {sigma * 1e3:.2f}")
    print(f"mean_mv = {mean * 1e3:.2f}")
    print(f"seeds = {len(errors)}")
    print(f"cpu_s = {sum(seconds for _, seconds in results):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
