#!/usr/bin/env python3
"""Lumped signal node of the trip decks against the slice's real comparators on the same node."""

import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

from block_decks import SPICEINIT, header, run
from comparator_levels import write_environment

import blocks
from blocks import BlocksError
from ngspice_jobs import SimulationError, check_end, read_table, run_ngspice

LIMIT = 1e-3
PROBE_HZ = 4e9
CHECKED_LOAD_F = blocks.SIGNAL_LOAD_F - (blocks.LEVELS - 1) * blocks.COMPARATOR_INPUT_F


def mission(c):
    return [blocks.comparator_plan(c)[0]]


def neighbour_lines(c, vdd):
    """The other comparators of c's slice on c's signal nodes, clocked with it, code 0, each with its
    latch: instance lines of bench_neighbour in benches/parts/bench_servo.sp and their node sets."""
    slice_index, level = blocks.comparator_place(c)[:2]
    if c == blocks.DETECTOR:
        raise BlocksError("the detector comparator has no slice neighbours on its signal nodes")
    lines, nodesets = [f"* slice {slice_index} neighbours on the signal nodes of comparator {c}"], []
    for other in range(blocks.LEVELS):
        if other == level:
            continue
        unit = 100 + blocks.LEVELS * slice_index + other
        name = f"nb{other}"
        lines.append(f"x{name} inp_{c} inn_{c} t{other} t{blocks.LEVELS - 1 - other} ck {name}_q {name}_qb avdd 0 "
                     f"bench_neighbour unit={unit} latch_unit={unit + 100}")
        nodesets += [f"v({name}_q)=0", f"v({name}_qb)={vdd:g}"]
    return lines + [f".nodeset {' '.join(nodesets)}", ""]


def checked_deck(seed, c, vdd):
    """Data of the servo deck for comparator c and the detector comparator, c's node carrying its neighbours."""
    plans = {c: mission(c)}
    if blocks.comparator_place(c)[0] == 0:
        plans[blocks.DETECTOR] = mission(blocks.DETECTOR)
    data, stop, firsts = blocks.servo_deck(seed, plans, vdd, signal_loads={c: CHECKED_LOAD_F})
    data["comparators.sp"] += "\n".join(neighbour_lines(c, vdd))
    return data, stop, firsts, plans


def reference_deck(seed, slice_index, vdd):
    plans = {c: mission(c) for c in blocks.slice_comparators(slice_index)}
    data, stop, firsts = blocks.servo_deck(seed, plans, vdd)
    return data, stop, firsts, plans


def run_trips(folder, env, built, vdd):
    """Runs one servo deck; returns each servo's mission trip, the clock's 10-90 % rise and the CPU seconds."""
    data, stop, firsts, plans = built
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")))
    # a rerun replaces the last run's deck in its own folder
    for name in blocks.SERVO_FILES:
        (folder / name).unlink(missing_ok=True)
    _, seconds = run_ngspice(blocks.place_servo(folder, env, data), label=folder.name)
    check_end(folder / "trip.txt", stop)
    table = read_table(folder / "trip.txt", blocks.servo_columns(plans))
    trips = {c: blocks.segment_trips(table, plans[c], firsts[c], vdd, c)[0] for c in plans}
    return trips, blocks.clock_edges(table, vdd)[0], seconds


def worst_shift(reference, checked):
    """Largest move of a checked comparator's trip against the reference deck, as (comparator, move)."""
    if not checked:
        raise BlocksError("no checked trips")
    missing = [c for c in checked if c not in reference]
    if missing:
        raise BlocksError(f"comparators {missing} have no reference trip")
    shifts = {c: checked[c] - reference[c] for c in checked}
    worst = max(shifts, key=lambda c: abs(shifts[c]))
    return worst, shifts[worst]


def capacitance_decks(corner):
    """.ac decks of the CTLE output node (driven differentially) and of one comparator's signal pin
    with its clock low and high, each printing the capacitance at PROBE_HZ."""
    common = header(corner, mismatch=0) + "".join([
        f".include {blocks.ROOT / 'benches' / 'parts' / 'bench_refs.sp'}\n",
        "vavdd avdd 0 {vdd}\n", "xref t6 t0 vdeth vdetl ibias 0 bench_refs\n", "xladder t0 t1 t2 t3 t4 t5 t6 0 rx_ladder\n"])
    measure = (f".control\noption numdgt=9\nop\nac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}\n"
               "let y = {admittance}\nlet cap = imag(y) / (2 * pi * frequency)\n"
               'echo "result capacitance $&cap"\necho DONE\n.endc\n.end\n')
    ctle = common + "".join([
        "xterm padp padn vtcm fast_charge avdd 0 rx_term unit=3\n",
        "xctle padp padn outp outn vbn g0 g1 g2 cal_input os5 os4 os3 os2 os1 os0 avdd 0 rx_ctle unit=1\n",
        "xbias outp outn t3 ibias vbn avdd 0 rx_ctle_bias unit=2\n",
        "* gain code 3, as the supply deck ties it\n",
        "rg0 g0 avdd 1k\nrg1 g1 avdd 1k\nrg2 g2 0 1k\n",
        "".join(f"r{pin} {pin} 0 1k\n" for pin in ("os5", "os4", "os3", "os2", "os1", "os0", "cal_input", "fast_charge")),
        "iacp 0 outp dc 0 ac 1\niacn 0 outn dc 0 ac -1\n"]) + measure.replace("{admittance}", "1 / v(outp)")
    decks = {"ctle_output": ctle}
    for name, clock in (("pin_clock_low", "0"), ("pin_clock_high", "{vdd}")):
        decks[name] = common + "".join([
            f"vck ck 0 {clock}\nvinp sinp 0 0.45 ac 1\nvinn inn 0 0.45\n",
            "xcomp sinp inn t3 t3 t3 t3 ck 0 0 0 0 0 0 0 outp outn avdd 0 rx_comparator unit=103\n",
            "xlatch outp outn q qb avdd 0 rx_sr_latch unit=203\n"]) + measure.replace("{admittance}", "-i(vinp) / v(sinp)")
    return decks


def measure_capacitance(folder, corner):
    values, seconds = {}, 0.0
    for name, deck in capacitance_decks(corner).items():
        text, used = run(folder / name, f"{name}.sp", deck)
        seconds += used
        found = blocks.read_results(text, ["capacitance"])
        values[name] = found["capacitance"]
    return values, seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--levels", default="0,1,2,3,4,5,6")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()

    folder = Path(arguments.folder or f"/tmp/ilmora-blocks/signal_load_{arguments.corner}").resolve()
    env, vdd = write_environment(folder, arguments.corner, 1, blocks.ROOT / "circuits")
    levels = [int(level) for level in arguments.levels.split(",")]

    capacitance, seconds = measure_capacitance(folder, arguments.corner)
    pin = (capacitance["pin_clock_low"] + capacitance["pin_clock_high"]) / 2
    print(f"# .ac at {PROBE_HZ / 1e9:g} GHz: CTLE output {capacitance['ctle_output'] * 1e15:.2f} fF "
          f"(lumped {blocks.CTLE_OUTPUT_F * 1e15:.2f}), comparator pin {capacitance['pin_clock_low'] * 1e15:.2f} fF "
          f"clock low and {capacitance['pin_clock_high'] * 1e15:.2f} fF clock high, mean {pin * 1e15:.2f} "
          f"(lumped {blocks.COMPARATOR_INPUT_F * 1e15:.2f})")
    print(f"# lumped node {blocks.SIGNAL_LOAD_F * 1e15:.1f} fF, {CHECKED_LOAD_F * 1e15:.1f} fF beside the six real neighbours")

    jobs = {"reference": (folder / "reference", reference_deck(arguments.seed, 0, vdd))}
    for level in levels:
        jobs[level] = (folder / f"neighbours_c{level}", checked_deck(arguments.seed, level, vdd))
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=min(arguments.jobs, 2)) as pool:
            futures = {key: pool.submit(run_trips, path, env, built, vdd) for key, (path, built) in jobs.items()}
            results = {key: future.result() for key, future in futures.items()}
    except (BlocksError, SimulationError) as error:
        print(f"signal_load: {error}", file=sys.stderr)
        return 1

    reference, reference_edge, used = results["reference"]
    seconds += used
    checked = {}
    print(f"# {arguments.corner}, mismatch seed {arguments.seed}, slice 0 mission trips in mV")
    print("#  c  lumped  neighbours   move  clock_rise_ps")
    for level in levels:
        trips, edge, used = results[level]
        seconds += used
        checked[level] = trips[level]
        print(f"  {level:2d} {reference[level] * 1e3:8.3f} {trips[level] * 1e3:10.3f} {(trips[level] - reference[level]) * 1e3:7.3f} "
              f"{edge * 1e12:8.2f}")
    worst, move = worst_shift(reference, checked)
    print(f"# reference deck clock rise {reference_edge * 1e12:.2f} ps")
    print(f"worst_move_mv = {move * 1e3:.3f} (comparator {worst})")
    print(f"cpu_s = {seconds:.1f}")
    return 0 if abs(move) <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
