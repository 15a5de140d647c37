#!/usr/bin/env python3
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from harness import case, expect, expect_raises, finish  # noqa: E402
import blocks  # noqa: E402
import comparator_levels  # noqa: E402
from ngspice_jobs import SimulationError, place_deck  # noqa: E402

SEGMENTS = [blocks.segment(cal_en=1, start=0.0, step=0.05, decisions=10, settle=2),
            blocks.segment(start=0.1, step=0.1, decisions=11, settle=2)]


@case("thresholds 50 mV apart about level 3")
def _():
    found = [round(comparator_levels.threshold(level) * 1e3, 6) for level in (0, 3, 4, 6)]
    expect(found == [-150.0, 0.0, 50.0, 150.0], f"thresholds {found}")


@case("mismatch scale in the trip deck's data, after the lane's servo lines")
def _():
    for scale, line in ((0, ".param mismatch=0"), (1, ".param mismatch=1"), (0.5, ".param mismatch=0.5")):
        data, stop, firsts = blocks.trip_deck(1, 5, SEGMENTS, 0.7, mismatch=scale)
        plain, _, _ = blocks.trip_deck(1, 5, SEGMENTS, 0.7)
        lines = data["comparators.sp"].rstrip("\n").split("\n")
        expect(lines[-1] == line, f"scale {scale}: last line {lines[-1]}")
        expect(data["comparators.sp"].startswith(plain["comparators.sp"]), "the servo lines of blocks.trip_deck unchanged")
        expect(data["columns.sp"] == plain["columns.sp"] and sorted(data) == ["columns.sp", "comparators.sp"],
               "no other data file")
    deck = (blocks.ROOT / "benches" / "decks" / "blocks_servo.sp").read_text().split("\n")
    expect(deck.index(".include $ROOT/circuits/mismatch.sp") < deck.index(".include kit.sp") < deck.index(".include comparators.sp"),
           "the scale follows the default and the kit, so it wins")


@case("trip deck places beside its kit, one deck a folder")
def _():
    with tempfile.TemporaryDirectory() as folder:
        env = {"header": "/kit/header.spice", "netlist": "/kit/cells.spice"}
        path = blocks.place_servo(Path(folder), env, blocks.trip_deck(1, 5, SEGMENTS, 0.7, mismatch=0)[0])
        expect(".param mismatch=0" in (path.parent / "comparators.sp").read_text(), "scale written")
        expect_raises(SimulationError, blocks.place_servo, Path(folder), env,
                      blocks.trip_deck(1, 5, SEGMENTS, 0.7, mismatch=1)[0])
        expect_raises(SimulationError, place_deck, "blocks_servo", Path(folder) / "other", env, {"comparators.sp": ""})


finish("comparator levels")
