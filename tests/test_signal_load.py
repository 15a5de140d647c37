#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from harness import case, expect, expect_raises, finish  # noqa: E402
import blocks  # noqa: E402
import signal_load  # noqa: E402

ENV = {"header": "/h/header.spice", "netlist": "/h/cells.spice"}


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
    deck = signal_load.checked_deck(ENV, 1, 2, 0.7)[0].split("\n")
    neighbours = [line for line in deck if line.startswith("xcomp_nb")]
    expect(len(neighbours) == 6 and all(line.startswith(f"xcomp_nb{k} inp_2 inn_2 t{k} t{6 - k} t{k} t{6 - k} ck ")
                                        for k, line in zip((0, 1, 3, 4, 5, 6), neighbours)), "neighbours on the node")
    expect(all(line.endswith(f"unit={100 + k}") for k, line in zip((0, 1, 3, 4, 5, 6), neighbours)), "the lane's draws")
    expect(sum(line.startswith("xlatch_nb") for line in deck) == 6, "a latch each")
    expect(sum(line.startswith("xcomp") for line in deck) == 8, "eight clock pins on the buffer, as in the slice")
    lumped = blocks.SIGNAL_LOAD_F - 6 * blocks.COMPARATOR_INPUT_F
    expect(f"csigp_2 inp_2 0 {lumped:.6g}" in deck and f"csigp_28 inp_28 0" not in " ".join(deck), "node load less six pins")
    expect(deck.index(next(line for line in deck if line.startswith("xcomp_nb"))) <
           deck.index(next(line for line in deck if line.startswith(".nodeset v(q_2)"))), "neighbours before the servo nodesets")
    expect_raises(blocks.BlocksError, signal_load.neighbour_lines, blocks.DETECTOR, 0.7)


@case("capacitance decks drive the node and read the admittance")
def _():
    decks = signal_load.capacitance_decks("tt")
    expect(sorted(decks) == ["ctle_output", "pin_clock_high", "pin_clock_low"], f"decks {sorted(decks)}")
    ctle = decks["ctle_output"].split("\n")
    expect("iacp 0 outp dc 0 ac 1" in ctle and "iacn 0 outn dc 0 ac -1" in ctle, "differential drive of the CTLE output")
    expect("let y = 1 / v(outp)" in ctle, "admittance of one side")
    expect("vck ck 0 0" in decks["pin_clock_low"] and "vck ck 0 {vdd}" in decks["pin_clock_high"], "clock low and high")
    for deck in decks.values():
        expect("ac lin 1 4e+09 4e+09" in deck and "let cap = imag(y) / (2 * pi * frequency)" in deck, "capacitance at 4 GHz")


finish("signal load")
