#!/usr/bin/env python3
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from harness import case, expect, expect_raises, finish  # noqa: E402
import blocks  # noqa: E402
import signal_load  # noqa: E402
from ngspice_jobs import SimulationError, place_deck  # noqa: E402

@case("largest trip move, whichever comparator holds it")
def _():
    reference = {0: -0.1750, 3: -0.0100, 6: 0.1360}
    checked = {0: -0.1754, 3: -0.0112, 6: 0.1362}
    c, move = signal_load.worst_shift(reference, checked)
    expect(c == 3 and abs(move + 1.2e-3) < 1e-9, f"comparator {c}, {move * 1e3:.3f} mV")
    checked = {0: -0.1762, 3: -0.0102, 6: 0.1362}
    c, move = signal_load.worst_shift(reference, checked)
    expect(c == 0 and abs(move + 1.2e-3) < 1e-9, f"swapped: comparator {c}, {move * 1e3:.3f} mV")
    c, move = signal_load.worst_shift(reference, {6: 0.1375})
    expect(c == 6 and abs(move - 1.5e-3) < 1e-9, "a rise is a positive move")
    expect_raises(blocks.BlocksError, signal_load.worst_shift, reference, {4: 0.05})
    expect_raises(blocks.BlocksError, signal_load.worst_shift, reference, {})


@case("checked deck: six real neighbours on the node, the rest lumped")
def _():
    data, stop, firsts, plans = signal_load.checked_deck(1, 2, 0.7)
    deck = [line for line in data["comparators.sp"].split("\n") if line.strip() and not line.startswith("*")]
    others = (0, 1, 3, 4, 5, 6)
    neighbours = [line for line in deck if line.startswith("xnb")]
    expect(neighbours == [f"xnb{k} inp_2 inn_2 t{k} t{6 - k} ck nb{k}_q nb{k}_qb avdd 0 bench_neighbour unit={100 + k} "
                          f"latch_unit={200 + k}" for k in others], f"neighbours on the node with the lane's draws: {neighbours}")
    expect(sum(line.startswith("xservo") for line in deck) + len(neighbours) == 8, "eight clock pins on the buffer, as in the slice")
    lumped = blocks.SIGNAL_LOAD_F - 6 * blocks.COMPARATOR_INPUT_F
    servo = next(line for line in deck if line.startswith("xservo2 "))
    expect(servo.endswith(f" load={lumped:.6g} lead_load={blocks.SIGNAL_LOAD_F:.6g}"), f"node load less six pins: {servo}")
    expect(sorted(plans) == [2, 28] and "load=" not in next(line for line in deck if line.startswith("xservo28 ")),
           "the detector comparator as in the reference deck")
    sets = " ".join(line for line in deck if line.startswith(".nodeset"))
    expect(all(f"v(nb{k}_q)=0 v(nb{k}_qb)=0.7" in sets for k in others) and "v(q_2)=0" in sets, "every latch node set")
    expect(data["columns.sp"].split("\n")[1] == "set servos = ( x_2 q_2 x_28 q_28 )", f"columns {data['columns.sp']}")
    part = (blocks.ROOT / "benches" / "parts" / "bench_servo.sp").read_text()
    expect(".subckt bench_neighbour inp inn refp refn ck q qb avdd vss " in part
           and "xcomp inp inn refp refn refp refn ck vss vss vss vss vss vss vss outp outn avdd vss rx_comparator unit={unit}"
           in part, "a neighbour at code 0 with its calibration inputs on its taps")
    expect_raises(blocks.BlocksError, signal_load.neighbour_lines, blocks.DETECTOR, 0.7)


@case("capacitance decks drive the node and read the admittance, nominal devices at 4 GHz")
def _():
    runs = signal_load.capacitance_data()
    expect(sorted(runs) == ["ctle_output", "pin_clock_high", "pin_clock_low"], f"runs {sorted(runs)}")
    clocks = {name: [line for line in data["run.sp"].split("\n") if line.startswith(".param clock_high")]
              for name, (_, data) in runs.items()}
    expect(clocks == {"ctle_output": [], "pin_clock_low": [".param clock_high=0"],
                      "pin_clock_high": [".param clock_high=1"]}, f"clock low and high: {clocks}")
    for name, (deck, data) in runs.items():
        lines = data["run.sp"].split("\n")
        expect(".param mismatch=0" in lines and ".csparam probe_hz=4e+09" in lines, f"{name}: {lines}")
    ctle = (blocks.ROOT / "benches" / "decks" / "signal_load_ctle.sp").read_text().split("\n")
    expect("iacp 0 outp dc 0 ac 1" in ctle and "iacn 0 outn dc 0 ac -1" in ctle, "differential drive of the CTLE output")
    expect("let y = 1 / v(outp)" in ctle, "admittance of one side")
    pin = (blocks.ROOT / "benches" / "decks" / "signal_load_pin.sp").read_text().split("\n")
    expect("vck ck 0 {clock_high * vdd}" in pin and "let y = -i(vinp) / v(sinp)" in pin, "held clock, pin admittance")
    for deck in (ctle, pin):
        expect("ac lin 1 $&probe_hz $&probe_hz" in deck and "let cap = imag(y) / (2 * pi * frequency)" in deck,
               "capacitance at the probe frequency")
        expect(deck.index(".include $ROOT/circuits/mismatch.sp") < deck.index(".include kit.sp") < deck.index(".include run.sp"),
               "the run's mismatch scale after the kit and the default")


@case("capacitance decks place beside their kit and data")
def _():
    with tempfile.TemporaryDirectory() as folder:
        env = {"header": "/kit/header.spice", "netlist": "/kit/cells.spice"}
        for name, (deck, data) in signal_load.capacitance_data().items():
            path = place_deck(deck, Path(folder) / name, env, data, f"{name}.sp")
            expect(sorted(item.name for item in path.parent.iterdir()) == sorted(["kit.sp", "run.sp", f"{name}.sp"]),
                   f"{name}: files {sorted(item.name for item in path.parent.iterdir())}")
        expect_raises(SimulationError, place_deck, "signal_load_pin", Path(folder) / "wrong", env, {"seed.sp": ""})


finish("signal load")
