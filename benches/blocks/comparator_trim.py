#!/usr/bin/env python3
"""Trip voltage of one comparator against its trim code, and its clock-to-output delay."""

import argparse
import sys
from pathlib import Path

from block_decks import ROOT, corner, figures, header, run

import loads

CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, -1, -2, -3, -4, -7, -8, -15, -16, -31]
PERIOD = 500e-12
FIRST_EDGE = 200e-12
CYCLES = 3
SEARCH_STEPS = 12
SPAN = 0.2
LOADS = loads.read()
# the comparator under test brings its own signal pin, so the node carries the other 27
SIGNAL_NODE = "{load_ctle_output + 27*load_comparator_input}"


def code_bits(code):
    magnitude = abs(code)
    return [1 if code < 0 else 0] + [(magnitude >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def other_clock_pins(unit):
    """Clock pins beside the comparator's own on its slice buffer in the lane."""
    slice_index = (unit - 100) // 7
    # the detector comparator is clocked from slice 0's buffer
    return 6 + (1 if slice_index == 0 else 0)


def circuit(common_mode, unit, difference="vd d 0 0", calibration=False):
    calibration_inputs = "inp inn" if calibration else "tap tap"
    return f"""
.include {ROOT / "benches" / "parts" / "bench_loads.sp"}

* supply, clock through the slice buffer with the other clock pins on it
vavdd avdd 0 {{vdd}}
vck source 0 pulse(0 {{vdd}} {FIRST_EDGE - 12.5e-12:.4e} 25p 25p 225p {PERIOD:.4e})
rck source ckin 50
xbuffer ckin ck avdd 0 rx_clock_buffer unit={10 + (unit - 100) // 7}
cclock_pins ck 0 {{{other_clock_pins(unit)}*load_clock_pin}}

* signal from the ctle output resistance onto its node, references from a decoupled ladder tap
vcm cm 0 {common_mode}
{difference}
einp sp cm d 0 0.5
einn sn cm d 0 -0.5
rsp sp inp {{load_ctle_ohm*rscale}}
rsn sn inn {{load_ctle_ohm*rscale}}
csp inp 0 {SIGNAL_NODE}
csn inn 0 {SIGNAL_NODE}
vtap tapsrc 0 0.45
rtap tapsrc tap 750
ctap tap 0 8p
vcal cal_en 0 0
{chr(10).join(f"v{pin} {pin} 0 0" for pin in ("trs", "tr4", "tr3", "tr2", "tr1", "tr0"))}

vmeter avdd comparator_avdd 0
xcomparator inp inn tap tap {calibration_inputs} ck cal_en trs tr4 tr3 tr2 tr1 tr0 outp outn comparator_avdd 0 rx_comparator unit={unit}
xlatch outp outn q qb avdd 0 rx_sr_latch unit={unit + 100}
"""


def set_code(code, vdd):
    lines = []
    for pin, bit in zip(("trs", "tr4", "tr3", "tr2", "tr1", "tr0"), code_bits(code)):
        lines.append(f"alter v{pin} dc = {vdd if bit else 0}")
    return "\n".join(lines)


def edge_lines(vdd):
    """10-90 % rise of the buffered clock at the last edge of a transient."""
    return [f"meas tran clock_low_at when v(ck)={0.1 * vdd:.6g} rise={CYCLES}",
            f"meas tran clock_high_at when v(ck)={0.9 * vdd:.6g} rise={CYCLES}",
            "let clock_edge = (clock_high_at - clock_low_at) * 1e12", "echo clock_edge_ps = $&clock_edge"]


def trip_control(codes, step, vdd, calibration=False):
    """Bisection on the differential input; the decision is the latch output after the last cycle.

    With calibration the trip at code 0 is searched once more with cal_en high, the signal then
    reaching the gates through the calibration switches. The half step is taken over the step from
    code 0 to +1, which shares its sign select, because code 0 lies off the middle of codes -1 and +1.
    """
    stop = FIRST_EDGE + (CYCLES - 1) * PERIOD + 0.3 * PERIOD
    searches = [(code, f"trip_code{code:+d}") for code in codes]
    if calibration:
        searches.append((0, "trip_cal"))
    lines = [".control", "set noaskquit", set_code(0, vdd), f"tran 1p {stop:.4e} 0 {step}", *edge_lines(vdd), "destroy all"]
    for code, name in searches:
        if name == "trip_cal":
            lines.append(f"alter vcal dc = {vdd}")
        lines += [set_code(code, vdd), f"let lo = {-SPAN}", f"let hi = {SPAN}", f"repeat {SEARCH_STEPS}",
                  "let mid = (lo + hi) / 2", "alter vd dc = $&mid",
                  f"tran 1p {stop:.4e} 0 {step}", f"meas tran decision find v(q) at={stop:.4e}",
                  f"if decision > {vdd / 2}", "let hi = mid", "else", "let lo = mid", "end",
                  "destroy all", "end", "let trip = (lo + hi) / 2",
                  f"echo {name} = $&trip"]
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_control(step, overdrive, vdd, code):
    """Clock at half swing to the comparator output and to the latch output, at +-overdrive.

    The comparator's own supply charge over the last full cycle gives its power at 2 GHz."""
    edge = FIRST_EDGE + (CYCLES - 1) * PERIOD
    stop = edge + 0.45 * PERIOD
    lines = [".control", "set noaskquit", set_code(code, vdd)]
    for sign, name, out, q in ((1, "rise", "outp", "q"), (-1, "fall", "outn", "qb")):
        lines += [f"alter vd pulse = [ {-sign * overdrive} {sign * overdrive} {edge - PERIOD / 2:.4e} 10p 10p 1n 2n ]",
                  f"tran 1p {stop:.4e} 0 {step}",
                  *(edge_lines(vdd) if sign > 0 else []),
                  f"meas tran clock_at when v(ck)={vdd / 2} rise=1 from={edge - 0.1 * PERIOD:.4e}",
                  f"meas tran out_at when v({out})={vdd / 2} rise=1 from={edge - 0.1 * PERIOD:.4e}",
                  f"meas tran q_at when v({q})={vdd / 2} rise=1 from={edge - 0.1 * PERIOD:.4e}",
                  "let to_out = (out_at - clock_at) * 1e12", "let to_q = (q_at - clock_at) * 1e12",
                  f"echo clock_to_out_{name}_ps = $&to_out", f"echo clock_to_q_{name}_ps = $&to_q",
                  f"meas tran supply_charge integ i(vmeter) from={edge - PERIOD - 0.3 * PERIOD:.4e} to={edge - 0.3 * PERIOD:.4e}",
                  f"let power_uw = supply_charge * {vdd} / {PERIOD} * 1e6",
                  f"echo comparator_power_{name}_uw = $&power_uw",
                  "destroy all"]
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--step", default="2p", help="largest time step of the transient")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mismatch", type=int, default=0)
    parser.add_argument("--unit", type=int, default=103, help="comparator unit, 100 + 7*slice + level")
    parser.add_argument("--common-mode", type=float, default=0.445)
    parser.add_argument("--codes", default=",".join(str(code) for code in CODES))
    parser.add_argument("--delay", action="store_true",
                        help="measure clock to output at 2 mV and the power instead, at the first code given")
    parser.add_argument("--calibration", action="store_true",
                        help="also trip at code 0 in calibration and print the half step in bit-0 steps")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--circuits", default=None, help="folder of the circuits, for a trial copy")
    arguments = parser.parse_args()

    vdd = corner(arguments.corner)["vdd"]
    codes = [int(code) for code in arguments.codes.split(",")]
    folder = Path(arguments.folder or f"/tmp/ilmora-blocks/comparator_{arguments.corner}_{arguments.step}")
    deck = (f"* comparator trip against trim code, {arguments.corner}\n" +
            header(arguments.corner, arguments.seed, arguments.mismatch, circuits=arguments.circuits) +
            circuit(arguments.common_mode, arguments.unit,
                    "vd d 0 pulse(0 0 0 10p 10p 1n 2n)" if arguments.delay else "vd d 0 0",
                    arguments.calibration and not arguments.delay))
    if arguments.delay:
        text, seconds = run(folder, "delay.sp", deck + delay_control(arguments.step, 0.002, vdd, codes[0]))
    else:
        text, seconds = run(folder, "trip.sp", deck + trip_control(codes, arguments.step, vdd, arguments.calibration))
    values = figures(text)
    pins = other_clock_pins(arguments.unit)
    print(f"lumped_clock_pins = {pins}")
    print(f"clock_pin_ff = {LOADS['load_clock_pin'] * 1e15:.3f}")
    print(f"signal_source_ohm = {LOADS['load_ctle_ohm']:.1f}")
    print(f"signal_node_ff = {(LOADS['load_ctle_output'] + 27 * LOADS['load_comparator_input']) * 1e15:.1f}")
    if "clock_edge_ps" not in values:
        print("comparator_trim: the clock edge was not measured", file=sys.stderr)
        return 1
    for name, value in values.items():
        if name.startswith(("trip_c", "clock_to", "clock_edge", "comparator_power")):
            print(f"{name} = {value * 1e3 if name.startswith('trip') else value:.3f}")
    trips = {code: values.get(f"trip_code{code:+d}") for code in codes}
    if not arguments.delay:
        if any(value is None for value in trips.values()):
            print("comparator_trim: a trip search did not finish", file=sys.stderr)
            return 1
        if 0 in trips:
            for code in codes:
                if code:
                    print(f"shift_code{code:+d}_mv = {(trips[code] - trips[0]) * 1e3:.3f}")
        if arguments.calibration:
            if "trip_cal" not in values or not {0, 1} <= set(trips) or not trips[1] > trips[0]:
                print("comparator_trim: the half step needs the calibration trip and codes 0 and +1, "
                      "with +1 above 0", file=sys.stderr)
                return 1
            half_step = values["trip_cal"] - trips[0]
            print(f"half_step_mv = {half_step * 1e3:.3f}")
            print(f"half_step_over_bit0 = {half_step / (trips[1] - trips[0]):.3f}")
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
