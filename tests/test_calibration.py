#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from harness import case, expect, expect_raises, finish  # noqa: E402
import blocks  # noqa: E402
import calibration  # noqa: E402

# a ladder squeezed by its feeds, as the taps deck reads it at ff
TAPS = [0.37539, 0.40026, 0.42513, 0.45, 0.47487, 0.49974, 0.52461]


def slice_trips(mission_offsets, calibration_offsets, taps=TAPS):
    """Servo trips of slice 0: mission on the taps' threshold, calibration as the servo reads it."""
    return {c: [blocks.nominal_threshold(c, taps) + mission_offsets.get(c, 0.0), calibration_offsets.get(c, 0.0)]
            for c in blocks.slice_comparators(0)}


@case("shift is the mission trip less the calibration trip on the measured taps")
def _():
    trips = slice_trips({0: -4.0e-3, 3: 1.5e-3, 6: 2.0e-3, 28: -0.5e-3}, {0: -1.5e-3, 3: 2.5e-3, 6: -1.0e-3, 28: 0.7e-3})
    found = calibration.thresholds(trips, TAPS)
    shift = calibration.shifts(found)
    expect(sorted(shift) == [0, 1, 2, 3, 4, 5, 6, 28], f"comparators {sorted(shift)}")
    for c, expected in ((0, -2.5e-3), (3, -1.0e-3), (6, 3.0e-3), (28, -1.2e-3), (4, 0.0)):
        expect(abs(shift[c] - expected) < 1e-12, f"comparator {c}: {shift[c] * 1e3:.4f} mV, expected {expected * 1e3:.4f}")
    expect(abs(found[0][1] - (-0.14922 - 1.5e-3)) < 1e-12, f"comparator 0 calibration threshold {found[0][1]}")
    nominal = calibration.shifts(calibration.thresholds(trips, blocks.NOMINAL_TAPS))
    expect(abs(nominal[0] - shift[0] - 0.78e-3) < 1e-9, "the outer tap difference enters with its sign")


@case("worst shift of either sign, in both orders")
def _():
    for shift, expected in (({0: -3.0e-3, 5: 2.0e-3}, (0, -3.0e-3)), ({0: 1.0e-3, 5: -4.0e-3}, (5, -4.0e-3)),
                            ({2: 6.0e-3, 28: -5.9e-3}, (2, 6.0e-3))):
        expect(calibration.worst_shift(shift) == expected, f"{shift}: {calibration.worst_shift(shift)}")
        reversed_order = dict(reversed(list(shift.items())))
        expect(calibration.worst_shift(reversed_order) == expected, f"reversed {reversed_order}")


@case("a missing or garbled trip fails")
def _():
    trips = slice_trips({}, {})
    del trips[28]
    expect_raises(calibration.CalibrationError, calibration.thresholds, trips, TAPS)
    trips = slice_trips({}, {})
    trips[4] = trips[4][:1]
    expect_raises(calibration.CalibrationError, calibration.thresholds, trips, TAPS)
    trips = slice_trips({}, {})
    trips[2] = [float("nan"), 0.0]
    expect_raises(calibration.CalibrationError, calibration.thresholds, trips, TAPS)
    expect_raises(calibration.CalibrationError, calibration.thresholds, slice_trips({}, {}), TAPS[:6])
    expect_raises(calibration.CalibrationError, calibration.worst_shift, {})


@case("the plan is the mission and calibration segments of the characterisation")
def _():
    for c in blocks.slice_comparators(0):
        segments = calibration.plan(c)
        expect(segments == blocks.comparator_plan(c)[:2], f"comparator {c}: {segments}")
    expect(calibration.plan(0)[0]["start"] == blocks.nominal_threshold(0, blocks.NOMINAL_TAPS), "mission start")
    expect([part["cal_en"] for part in calibration.plan(5)] == [0, 1], "mission first, then calibration")


@case("the taps deck places with its seed and prints every tap once")
def _():
    import tempfile
    from ngspice_jobs import SimulationError, place_deck
    data = calibration.taps_deck(3)
    expect(sorted(data) == ["seed.sp"] and data["seed.sp"].split("\n")[1] == ".param mismatch_seed=3", f"data {data}")
    env = {"header": "/h/header.spice", "netlist": "/h/cells.spice"}
    with tempfile.TemporaryDirectory() as folder:
        path = place_deck("calibration_taps", Path(folder) / "blocks_taps", env, data, "taps.sp")
        deck = path.read_text()
        includes = [line.split()[1] for line in deck.split("\n") if line.startswith(".include")]
        expect(includes[0].endswith("/circuits/mismatch.sp") and includes.index("kit.sp") < includes.index("seed.sp"),
               f"mismatch defaults, the kit, then the seed: {includes}")
        expect("foreach tap t0 t1 t2 t3 t4 t5 t6\n" in deck and 'echo "result $tap $&result"' in deck, "every tap")
        expect_raises(SimulationError, place_deck, "calibration_taps", Path(folder) / "blocks_taps", env,
                      calibration.taps_deck(4), "taps.sp")


finish("calibration")
