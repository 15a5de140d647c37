#!/usr/bin/env python3
"""Output offset of the CTLE at its operating point against the offset DAC code."""

import argparse
import sys
from pathlib import Path

from block_decks import corner, figures, header, run

PINS = ("os5", "os4", "os3", "os2", "os1", "os0")


def code_bits(code):
    magnitude = abs(code)
    return [1 if code < 0 else 0] + [(magnitude >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def circuit(gain_code):
    gains = "\n".join(f"vg{bit} g{bit} 0 {{{'vdd' if (gain_code >> bit) & 1 else 0}}}" for bit in range(3))
    codes = "\n".join(f"v{pin} {pin} 0 0" for pin in PINS)
    return f"""
* supply, ladder references and bias current
vavdd avdd 0 {{vdd}}
vvrefh srefh 0 0.525
rvrefh srefh vrefh 20
vvrefl srefl 0 0.375
rvrefl srefl vrefl 20
iibias 0 ibias 20u

* pads at the centre tap through the termination, gain and offset codes
{gains}
vcal_input cal_input 0 0
vfast_charge fast_charge 0 0
{codes}

xterm padp padn vtcm fast_charge avdd 0 rx_term
xctle padp padn outp outn vbn g0 g1 g2 cal_input os5 os4 os3 os2 os1 os0 avdd 0 rx_ctle
xbias outp outn t3 ibias vbn avdd 0 rx_ctle_bias
xladder vrefl t1 t2 t3 t4 t5 vrefh 0 rx_ladder
"""


def control(codes, vdd):
    lines = [".control", "set noaskquit"]
    for code in codes:
        for pin, bit in zip(PINS, code_bits(code)):
            lines.append(f"alter v{pin} dc = {vdd if bit else 0}")
        lines += ["op", "let difference = v(outp) - v(outn)", "let common = (v(outp) + v(outn)) / 2",
                  f"echo output_code{code:+d} = $&difference", f"echo common_code{code:+d} = $&common",
                  f"echo centre_tap_code{code:+d} = $&v(vtcm)",
                  "destroy all"]
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mismatch", type=int, default=1)
    parser.add_argument("--gain-code", type=int, default=0)
    parser.add_argument("--codes", default="all", help="comma separated codes, or all for -31..31")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--circuits", default=None, help="folder of the circuits, for a trial copy")
    arguments = parser.parse_args()

    codes = list(range(-31, 32)) if arguments.codes == "all" else [int(c) for c in arguments.codes.split(",")]
    vdd = corner(arguments.corner)["vdd"]
    folder = Path(arguments.folder or
                  f"/tmp/ilmora-blocks/ctle_{arguments.corner}_s{arguments.seed}_m{arguments.mismatch}")
    deck = (f"* ctle output offset against offset code, {arguments.corner}\n" +
            header(arguments.corner, arguments.seed, arguments.mismatch, circuits=arguments.circuits) + circuit(arguments.gain_code) +
            control(codes, vdd))
    text, seconds = run(folder, "ctle.sp", deck)
    values = figures(text)
    outputs = {code: values.get(f"output_code{code:+d}") for code in codes}
    if any(value is None for value in outputs.values()):
        print("ctle_offset: an operating point is missing", file=sys.stderr)
        return 1
    # an operating point can settle on a solution with an inner node far outside the rails and no
    # warning, so each one is checked at the centre tap, which no code should move
    for code in codes:
        tap = values.get(f"centre_tap_code{code:+d}")
        if tap is None or abs(tap - vdd * 5 / 7) > 0.01:
            print(f"ctle_offset: centre tap at {tap} V with code {code}, not a valid operating point",
                  file=sys.stderr)
            return 1
    for code in codes:
        print(f"code {code:+3d}  output {outputs[code] * 1e3:8.3f} mV  common {values[f'common_code{code:+d}'] * 1e3:7.2f} mV")
    if 0 in outputs and 31 in outputs and -31 in outputs:
        ordered = [outputs[code] for code in sorted(codes)]
        steps = [b - a for a, b in zip(ordered, ordered[1:])]
        print(f"offset_mv = {outputs[0] * 1e3:.3f}")
        print(f"reach_down_mv = {(outputs[0] - outputs[31]) * 1e3:.3f}")
        print(f"reach_up_mv = {(outputs[-31] - outputs[0]) * 1e3:.3f}")
        if len(codes) == 63:
            print(f"largest_step_mv = {max(abs(step) for step in steps) * 1e3:.3f}")
            print(f"smallest_step_mv = {min(abs(step) for step in steps) * 1e3:.3f}")
            print(f"monotonic = {int(all(step < 0 for step in steps))}")
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
