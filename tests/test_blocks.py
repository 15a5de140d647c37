#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from harness import case, expect, expect_raises, finish, results  # noqa: E402,F401
import blocks  # noqa: E402
import offset  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def servo(trip, start, step, count):
    """The bench servo on an ideal comparator: decide, then step against the decision."""
    pairs, x = [], start
    for n in range(count):
        decision = 1 if x > trip else 0
        pairs.append((x, decision))
        x += (-1 if decision else 1) * step / 2 ** n
    return pairs


@case("servo trip from a known threshold, both signs")
def _():
    for trip in (12.345e-3, -87.6e-3, 0.021e-3):
        found = blocks.trip_from_decisions(servo(trip, 0.0, 0.05, 10))
        expect(abs(found - trip) < 0.1e-3, f"trip {trip * 1e3:.3f} mV found at {found * 1e3:.3f} mV")
    found = blocks.trip_from_decisions(servo(-3e-3, -0.1, 0.05, 10))
    expect(abs(found + 3e-3) < 0.1e-3, "start away from zero")


@case("servo trip is the middle of the closest pair")
def _():
    pairs = [(0.0, 1), (-0.010, 0), (-0.004, 1), (-0.007, 0), (-0.005, 1)]
    expect(abs(blocks.trip_from_decisions(pairs) + 0.006) < 1e-12, "between -7 and -5 mV")
    expect(abs(blocks.trip_from_decisions(list(reversed(pairs))) + 0.006) < 1e-12, "order does not matter")


@case("servo out of reach or inconsistent fails")
def _():
    expect_raises(blocks.BlocksError, blocks.trip_from_decisions, servo(0.3, 0.0, 0.05, 9))
    expect_raises(blocks.BlocksError, blocks.trip_from_decisions, servo(-0.3, 0.0, 0.05, 9))
    expect_raises(blocks.BlocksError, blocks.trip_from_decisions, [])
    expect_raises(blocks.BlocksError, blocks.trip_from_decisions, [(0.002, 0), (0.001, 1)])
    small = blocks.trip_from_decisions([(0.0101, 0), (0.0100, 1), (0.02, 1), (0.0, 0)])
    expect(abs(small - 0.01005) < 1e-9, "a 0.1 mV overlap is split in the middle")


@case("a trip out of reach is told apart, and widening doubles the reach with the last bracket kept")
def _():
    expect_raises(blocks.OutOfReach, blocks.trip_from_decisions, servo(0.3, 0.0, 0.05, 9))
    expect_raises(blocks.OutOfReach, blocks.trip_from_decisions, servo(-0.3, 0.0, 0.05, 9))
    try:
        blocks.trip_from_decisions([(0.002, 0), (0.001, 1)])
        expect(False, "an overlap raised nothing")
    except blocks.OutOfReach:
        expect(False, "an overlap was taken for a trip out of reach")
    except blocks.BlocksError:
        pass
    plans = {5: [blocks.segment(start=0.1, step=0.1, decisions=11), blocks.segment(cal_en=1, code=16, step=0.05, decisions=10)]}
    wide = blocks.widened(plans)
    for part, old in zip(wide[5], plans[5]):
        expect(abs(part["step"] - 2 * old["step"]) < 1e-15, f"step {part['step']} from {old['step']}")
        expect(part["decisions"] == old["decisions"] + 1, "one decision more")
        expect(part["step"] / 2 ** part["decisions"] == old["step"] / 2 ** old["decisions"], "last bracket kept")
        expect((part["start"], part["cal_en"], part["code"]) == (old["start"], old["cal_en"], old["code"]), "conditions kept")
    # a trip at 0.3 V from a start at 0 is beyond a 0.05 V servo (reach 0.1 V) and within it twice widened
    found = blocks.trip_from_decisions(servo(0.3, 0.0, 0.2, 11))
    expect(abs(found - 0.3) < 0.3e-3, f"widened trip {found}")


def cycle_table(sequence, vdd=0.7):
    """Times, x and q of consecutive cycles from cycle 0, each (input at the edge, decision)."""
    times, xs, qs = [], [], []
    for n, (x, decision) in enumerate(sequence):
        edge = blocks.edge_time(n)
        times += [edge - 10e-12, edge + 50e-12, edge + 400e-12]
        xs += [x, x, x]
        qs += [qs[-1] if qs else 0.0, decision * vdd, decision * vdd]
    return times, xs, qs


# the cal -16 segment of comparator 21 at ss: the settle cycle at the +16 trip, then a 204 mV jump
SS_MEMORY = [(0.109571, 1), (0.109571, 1), (-0.094783, 0), (0.003948, 1), (-0.04711, 1), (-0.072654, 1),
             (-0.085426, 1), (-0.091811, 1), (-0.095004, 1), (-0.096601, 0), (-0.095802, 0), (-0.095403, 1),
             (-0.095603, 1)]


@case("a decision just after a large jump yields to the settled decisions")
def _():
    times, x, q = cycle_table(SS_MEMORY)
    every = blocks.decisions(times, x, q, 1, 12, 0.7)
    expect_raises(blocks.BlocksError, blocks.trip_from_decisions, every)
    kept = blocks.settled_decisions(times, x, q, 1, 12, 0.7)
    expect((-0.094783, 0) not in kept and len(kept) == 11, "the 0 at -94.783 mV after the jump is dropped")
    found = blocks.trip_from_decisions(kept)
    expect(abs(found + 0.0957025) < 1e-9, f"trip between -95.802 and -95.603 mV, found {found * 1e3:.4f} mV")


@case("a jumped decision that nothing contradicts still bounds the trip")
def _():
    sequence = [(0.08442, 1), (0.08442, 1), (-0.11993, 0), (-0.02019, 1), (-0.07116, 0), (-0.04562, 1),
                (-0.05839, 1), (-0.06477, 1), (-0.06797, 1), (-0.06956, 1), (-0.07036, 1), (-0.07076, 1),
                (-0.07096, 1)]
    times, x, q = cycle_table(sequence)
    found = blocks.trip_from_decisions(blocks.settled_decisions(times, x, q, 1, 12, 0.7))
    expect(abs(found + 0.07106) < 1e-9, f"the 0 at -71.16 mV taken after a 51 mV move is kept, found {found * 1e3:.4f} mV")


@case("the jump limit and the overlap limit both hold")
def _():
    for move, dropped in ((0.029, False), (0.031, True)):
        sequence = [(0.0, 0), (0.0005 + move, 1), (0.0005, 0), (0.0, 1), (-0.0002, 0), (0.0, 1)]
        times, x, q = cycle_table(sequence)
        kept = blocks.settled_decisions(times, x, q, 2, 4, 0.7)
        expect(((0.0005, 0) not in kept) == dropped, f"a contradicted 0 after a {move * 1e3:.0f} mV move")
        if not dropped:
            expect_raises(blocks.BlocksError, blocks.trip_from_decisions, kept)
    sequence = [(0.0, 0), (0.1, 1), (-0.0002, 0), (0.0002, 1), (-0.0001, 1), (-0.00015, 0)]
    times, x, q = cycle_table(sequence)
    kept = blocks.settled_decisions(times, x, q, 2, 4, 0.7)
    expect((-0.0002, 0) in kept, "a 0 after a jump that lies within the overlap limit of the settled 1s is kept")
    times, x, q = cycle_table([(0.0, 0), (0.0, 1), (0.002, 0), (0.001, 1)])
    expect_raises(blocks.BlocksError, blocks.trip_from_decisions, blocks.settled_decisions(times, x, q, 1, 3, 0.7))
    expect_raises(blocks.BlocksError, blocks.settled_decisions, times[:-3], x[:-3], q[:-3], 1, 3, 0.7)


@case("decisions sampled at the edge and after it")
def _():
    vdd = 0.7
    edges = [blocks.edge_time(n) for n in range(3)]
    times = [0.0]
    x = [0.010]
    q = [0.0]
    for n, edge in enumerate(edges):
        level = vdd if n != 1 else 0.0
        times += [edge + 50e-12, edge + 60e-12, edge + 300e-12, edge + 310e-12]
        x += [x[-1], x[-1], x[-1], 0.010 - 0.005 * (n + 1)]
        q += [q[-1], level, level, level]
    times.append(edges[-1] + blocks.CYCLE)
    x.append(x[-1])
    q.append(q[-1])
    pairs = blocks.decisions(times, x, q, 0, 3, vdd)
    expect([d for _, d in pairs] == [1, 0, 1], f"decisions {pairs}")
    expect([round(v * 1e3, 6) for v, _ in pairs] == [10.0, 5.0, 0.0], f"inputs {pairs}")
    q_mid = [0.35 if t > edges[1] else value for t, value in zip(times, q)]
    expect_raises(blocks.BlocksError, blocks.decisions, times, x, q_mid, 0, 3, vdd)
    expect_raises(blocks.BlocksError, blocks.decisions, times, x, q, 0, 5, vdd)


@case("servo schedule halves, resets and carries on")
def _():
    parts = [blocks.segment(start=0.05, step=0.04, decisions=3, settle=2),
             blocks.segment(cal_en=1, start=None, step=0.01, decisions=2, settle=1)]
    steps, resets, targets, firsts = blocks.servo_schedule(parts)
    expect(steps == [0, 0, 0.04, 0.02, 0.01, 0, 0.01, 0.005], f"steps {steps}")
    expect(resets == [1, 1, 0, 0, 0, 0, 0, 0], f"resets {resets}")
    expect(targets == [0.05] * 8, f"targets {targets}")
    expect(firsts == [2, 6], f"first decisions {firsts}")
    expect_raises(blocks.BlocksError, blocks.servo_schedule, [blocks.segment(start=None)])


@case("pwl holds each value and ramps at its change")
def _():
    text = blocks.step_pwl([0.0, 0.0, 0.7, 0.0], lambda slot: slot * 1e-9)
    numbers = [float(v) for v in text[4:-1].split()]
    expect(numbers == [0.0, 0.0, 2e-9, 0.0, 2.01e-9, 0.7, 3e-9, 0.7, 3.01e-9, 0.0], f"points {numbers}")


@case("sign-magnitude codes")
def _():
    expect(blocks.sign_magnitude(-5) == (1, 5), "-5")
    expect(blocks.sign_magnitude(31) == (0, 31), "+31")
    expect(blocks.sign_magnitude(0) == (0, 0), "0 is positive")
    expect_raises(blocks.BlocksError, blocks.sign_magnitude, 32)
    expect_raises(blocks.BlocksError, blocks.sign_magnitude, -32)


@case("comparator units as the lane numbers them")
def _():
    expect(blocks.comparator_place(0) == (0, 0, 100, 200, 10), "comparator 0")
    expect(blocks.comparator_place(10) == (1, 3, 110, 210, 11), "comparator 10")
    expect(blocks.comparator_place(27) == (3, 6, 127, 227, 13), "comparator 27")
    expect(blocks.comparator_place(28) == (4, 0, 128, 228, 10), "detector on the slice 0 buffer")
    expect_raises(blocks.BlocksError, blocks.comparator_place, 29)


@case("nominal thresholds from the taps")
def _():
    taps = [0.375, 0.4, 0.425, 0.45, 0.475, 0.5, 0.525]
    expect(abs(blocks.nominal_threshold(1, taps) + 0.1) < 1e-12, "level 1 is t1 - t5")
    expect(abs(blocks.nominal_threshold(13, taps) - 0.15) < 1e-12, "slice 1 level 6 is t6 - t0")
    expect(blocks.nominal_threshold(28, taps) == 0.0, "detector")


def shifts_from(positive, negative):
    shifts = {}
    for bit in range(5):
        shifts[1 << bit] = positive[bit]
        shifts[-(1 << bit)] = negative[bit]
    shifts[31] = sum(positive)
    shifts[-31] = sum(negative)
    return shifts


@case("largest trim gap and reach, both orders")
def _():
    holey = [0.64e-3, 1.7e-3, 3.9e-3, 10.7e-3, 24.4e-3]
    binary = [1e-3, 2e-3, 4e-3, 8e-3, 16e-3]
    gap, one_bit, side = blocks.largest_gap(shifts_from(holey, [-w for w in binary]))
    expect(abs(gap - 7.46e-3) < 1e-9 and side == 1 and abs(one_bit - 0.64e-3) < 1e-12, f"holes up: {gap}, {side}")
    gap, one_bit, side = blocks.largest_gap(shifts_from(binary, [-w for w in holey]))
    expect(abs(gap - 7.46e-3) < 1e-9 and side == -1, f"holes down: {gap}, {side}")
    gap, one_bit, _ = blocks.largest_gap(shifts_from(binary, [-w for w in binary]))
    expect(abs(gap - 1e-3) < 1e-12 and abs(one_bit - 1e-3) < 1e-12, "binary weights leave one-bit gaps")
    short = [1e-3, 2e-3, 4e-3, 8e-3, 10e-3]
    gap, _, _ = blocks.largest_gap(shifts_from(short, [-w for w in short]))
    expect(abs(gap - 1e-3) < 1e-12, f"a step back is no gap: {gap}")
    expect(abs(blocks.largest_reversal(shifts_from(short, [-w for w in binary])) - 5e-3) < 1e-12, "step back up")
    expect(abs(blocks.largest_reversal(shifts_from(binary, [-w for w in short])) - 5e-3) < 1e-12, "step back down")
    expect(blocks.largest_reversal(shifts_from(binary, [-w for w in binary])) == 0.0, "no step back")
    expect(abs(blocks.trim_reach({31: 0.040, -31: -0.045}) - 0.040) < 1e-12, "smaller side up")
    expect(abs(blocks.trim_reach({31: 0.045, -31: -0.040}) - 0.040) < 1e-12, "smaller side down")


@case("result lines read, missing, garbled and repeated fail")
def _():
    names = blocks.DETECTOR_NAMES
    values = blocks.read_results((CASES / "blocks_results_good.log").read_text(), names)
    expect(values["tap63"] == 0.395615 and values["half"] == 0.35, f"values {values}")
    expect_raises(blocks.BlocksError, blocks.read_results, (CASES / "blocks_results_good.log").read_text(), names + ["t3"])
    expect_raises(blocks.BlocksError, blocks.read_results, (CASES / "blocks_results_garbled.log").read_text(), names)
    expect_raises(blocks.BlocksError, blocks.read_results, (CASES / "blocks_results_twice.log").read_text(), names)
    expect_raises(blocks.BlocksError, blocks.read_results, "", names)


@case("operating points off the rails fail")
def _():
    good = {"vdd": 0.7, "t3": 0.45, "output_cm": 0.447, "offset_g0": -0.011, "dac-31": 0.078, "shorted": 0.0001}
    expect(blocks.check_levels(dict(good), 0.7) == good, "a sane operating point passes")
    for name, value in (("t3", 5.9e18), ("output_cm", -0.2), ("offset_g0", 0.5), ("dac5", -0.36), ("half", 0.0)):
        expect_raises(blocks.BlocksError, blocks.check_levels, dict(good, **{name: value}), 0.7)


@case("clock delay between half-supply crossings")
def _():
    times = [n * 1e-12 for n in range(1000)]
    ramp = lambda start: [min(0.7, max(0.0, (t - start) / 25e-12 * 0.7)) for t in times]
    table = {"time": times, "cksrc": ramp(487.5e-12), "ck": ramp(507.5e-12)}
    expect(abs(blocks.clock_delay(table, 0.7) - 20e-12) < 0.01e-12, "20 ps")
    table["ck"] = [0.0] * len(times)
    expect_raises(blocks.BlocksError, blocks.clock_delay, table, 0.7)


@case("trained codes read, missing, fractional, out of range and garbled fail")
def _():
    codes = offset.read_codes(CASES / "blocks_codes_good.txt")
    expect(len(codes) == 29 and codes[5] == -5 and codes[4] == 4 and codes[28] == 28, f"codes {codes}")
    expect_raises(offset.OffsetError, offset.read_codes, CASES / "blocks_codes_missing.txt")
    expect_raises(offset.OffsetError, offset.read_codes, CASES / "blocks_codes_fraction.txt")
    expect_raises(offset.OffsetError, offset.read_codes, CASES / "blocks_codes_range.txt")
    expect_raises(blocks.BlocksError, offset.read_codes, CASES / "blocks_codes_garbled.txt")
    expect_raises(FileNotFoundError, offset.read_codes, CASES / "blocks_codes_absent.txt")


def seed_result(seed, residuals, reach, gap, half_steps=None):
    ratios = {c: (half_steps or {}).get(c, 0.5) for c in range(29)}
    return {"residuals": {c: residuals.get(c, 0.001) for c in range(29)}, "reach": reach,
            "gap": (gap, 0.004, 1, seed), "half_steps": ratios, "seconds": 10.0}


@case("offset figures pick the worst seed, both orders")
def _():
    first = seed_result(1, {5: -0.0093, 28: 0.0051}, 0.061, 0.0045, {7: 0.31, 28: 0.66})
    second = seed_result(2, {20: 0.0042}, 0.055, 0.0092, {3: 0.72, 11: 0.28})
    for seeds in ([first, second], [second, first]):
        figures = offset.summarise(seeds)
        expect(abs(figures["trimmed_offset_mv"] - 9.3) < 1e-9, f"worst residual, magnitude: {figures}")
        expect(figures["comparators"] == 58, "58 comparators")
        expect(abs(figures["trim_reach_mv"] - 55.0) < 1e-9, "least reach")
        expect(abs(figures["trim_largest_gap_mv"] - 9.2) < 1e-9, "largest gap")
        expect(abs(figures["trim_gap_over_step"] - 2.3) < 1e-9, "gap over the one-bit step")
        expect(abs(figures["half_step_over_bit0_min"] - 0.28) < 1e-9, f"least half step: {figures}")
        expect(abs(figures["half_step_over_bit0_max"] - 0.72) < 1e-9, f"largest half step: {figures}")
    expect_raises(offset.OffsetError, offset.summarise, [])
    short = seed_result(1, {}, 0.06, 0.004)
    del short["half_steps"][4]
    expect_raises(offset.OffsetError, offset.summarise, [short, second])
    expect_raises(offset.OffsetError, offset.summarise, [seed_result(1, {}, 0.06, 0.004) | {"gap": (0.004, 0.0, 1, 1)}])


def half_step_inputs(shift, bit0_plus=0.004, bit0_minus=-0.009, scale=(1.5, 0.5)):
    """Trips and scales of 29 comparators whose calibration trip lies shift above the mission trip."""
    trips = {c: (0.05 * (c % 7 - 3), 0.05 * (c % 7 - 3) + shift) for c in range(29)}
    return trips, {c: scale for c in range(29)}, {1: bit0_plus, -1: bit0_minus, 16: 0.064, -16: -0.096}


@case("calibration shift in bit-0 steps: known answer, sign, garbled input")
def _():
    # bit 0 of each comparator is 1.5 * 4 = 6 mV; the step to -1 holds the sign select's own shift
    ratios = offset.half_steps(*half_step_inputs(0.003))
    expect(len(ratios) == 29 and all(abs(ratio - 0.5) < 1e-9 for ratio in ratios.values()), f"half a step: {ratios}")
    ratios = offset.half_steps(*half_step_inputs(0.006))
    expect(all(abs(ratio - 1.0) < 1e-9 for ratio in ratios.values()), "a whole step reads twice as much")
    ratios = offset.half_steps(*half_step_inputs(-0.003))
    expect(all(abs(ratio + 0.5) < 1e-9 for ratio in ratios.values()), "a calibration trip below the mission trip")
    ratios = offset.half_steps(*half_step_inputs(0.003, scale=(0.5, 1.5)))
    expect(all(abs(ratio - 1.5) < 1e-9 for ratio in ratios.values()), "the positive scale, not the negative one")
    trips, scales, shifts = half_step_inputs(0.003)
    trips[9] = (trips[9][0], trips[9][0] + 0.006)
    ratios = offset.half_steps(trips, scales, shifts)
    expect(abs(ratios[9] - 1.0) < 1e-9 and abs(ratios[8] - 0.5) < 1e-9, "each comparator on its own")
    expect_raises(offset.OffsetError, offset.half_steps, *half_step_inputs(0.003, bit0_plus=-0.004))
    expect_raises(offset.OffsetError, offset.half_steps, *half_step_inputs(0.003, bit0_plus=0.0))
    expect_raises(offset.OffsetError, offset.half_steps, *half_step_inputs(float("nan")))
    expect_raises(offset.OffsetError, offset.half_steps, *half_step_inputs(0.003, scale=(-1.5, 0.5)))
    trips, scales, shifts = half_step_inputs(0.003)
    del trips[28]
    expect_raises(offset.OffsetError, offset.half_steps, trips, scales, shifts)
    trips, scales, shifts = half_step_inputs(0.003)
    del scales[0]
    expect_raises(offset.OffsetError, offset.half_steps, trips, scales, shifts)
    expect_raises(offset.OffsetError, offset.half_steps, trips, scales, {-1: -0.009, 16: 0.064, -16: -0.096})


SERVO_PART = blocks.ROOT / "benches" / "parts" / "bench_servo.sp"


def data_lines(text):
    """Lines of a servo data file that are neither comments nor blank."""
    return [line for line in text.split("\n") if line.strip() and not line.startswith("*")]


def pwl_points(line):
    numbers = [float(value) for value in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return list(zip(numbers[::2], numbers[1::2]))


@case("trip deck data: seed, units, taps, code drives and lumped pins")
def _():
    parts = [blocks.segment(start=0.0), blocks.segment(cal_en=1, code=-3, start=0.0)]
    data, stop, firsts = blocks.trip_deck(2, 10, parts, 0.7)
    expect(sorted(data) == ["columns.sp", "comparators.sp"], f"data files {sorted(data)}")
    lines = data_lines(data["comparators.sp"])
    expect(data["comparators.sp"].startswith("* generated by benches/blocks.py"), "says it is generated")
    expect(lines[0] == f".param mismatch_seed=2 clock_unit=11 clock_load=3.3e-14 paced=1 stop={stop:.6e}",
           f"parameters: {lines[0]}")
    expect(all(line.startswith(("v", "xservo", ".nodeset")) for line in lines[1:]),
           "only sources, servo instances and node sets: no topology of its own")
    servo = [line for line in lines if line.startswith("xservo")]
    pins = " ".join(f"{pin}_10" for pin in blocks.SERVO_PINS)
    expect(servo == [f"xservo10 inp_10 inn_10 t3 t3 ck window {pins} avdd 0 bench_servo unit=110 latch_unit=210 "
                     f"common=0.45 load={blocks.SIGNAL_LOAD_F:.6g} lead_load={blocks.SIGNAL_LOAD_F:.6g}"], f"servo {servo}")
    source = {line.split()[0]: line for line in lines if line.startswith("v")}
    # code -3 in the second segment: sign, bit 0 and bit 1 high, bit 2 low
    for pin, level in (("trs", 0.7), ("tr0", 0.7), ("tr1", 0.7), ("tr2", 0.0), ("cal_en", 0.7)):
        points = pwl_points(source[f"v{pin}_10"])
        expect(points[0][1] == 0.0 and points[-1][1] == level, f"{pin}: {points}")
    expect(lines[-1] == ".nodeset v(q_10)=0 v(qb_10)=0.7", f"node sets {lines[-1]}")
    expect(data["columns.sp"].split("\n")[1] == "set servos = ( x_10 q_10 )", f"columns {data['columns.sp']}")
    expect(firsts == [1, 12] and stop > blocks.edge_time(21), f"segments at {firsts}")
    data, _, _ = blocks.trip_deck(1, 28, parts, 0.7)
    expect(f"xservo28 inp_28 tap_28 ck window {pins.replace('_10', '_28')} avdd 0 bench_servo_detector unit=128 "
           "latch_unit=228" in data_lines(data["comparators.sp"]), "detector comparator on its own part")
    expect("clock_unit=10 clock_load=3.85e-14" in data["comparators.sp"], "seven lumped pins on the slice 0 buffer")
    data, _, _ = blocks.trip_deck(1, 6, parts, 0.7)
    expect(" inp_6 inn_6 t6 t0 ck " in data["comparators.sp"], "comparator 6 on t6 and t0")
    data, _, _ = blocks.trip_deck(1, 6, parts, 0.7, paced=False)
    expect(" paced=0 " in data["comparators.sp"], "the fixed-step reference")


@case("servo part ports follow the instance lines, and the deck places with its data")
def _():
    import tempfile
    text = SERVO_PART.read_text()
    heads = {}
    for block in text.split("\n.subckt ")[1:]:
        head = block.replace("\n+ ", " ").split("\n")[0].split()
        heads[head[0]] = [word for word in head[1:] if "=" not in word]
    ports = ["ck", "window", *blocks.SERVO_PINS, "avdd", "vss"]
    expect(heads.get("bench_servo") == ["inp", "inn", "refp", "refn", *ports], f"bench_servo {heads.get('bench_servo')}")
    expect(heads.get("bench_servo_detector") == ["inp", "tap", *ports], f"detector {heads.get('bench_servo_detector')}")
    expect("xcomp inp inn refp refn calp caln ck cal_en trs tr4 tr3 tr2 tr1 tr0 outp outn avdd vss rx_comparator unit={unit}"
           in text and "rx_sr_latch unit={latch_unit}" in text, "units passed unchanged to the leaves")
    plans = {c: [blocks.segment(start=0.0, decisions=3)] for c in blocks.slice_comparators(0)}
    data = blocks.servo_deck(1, plans, 0.7)[0]
    env = {"header": "/h/header.spice", "netlist": "/h/cells.spice"}
    with tempfile.TemporaryDirectory() as folder:
        path = blocks.place_servo(Path(folder) / "slice0", env, data)
        deck = path.read_text()
        expect(path.name == "trip.sp" and (path.parent / "comparators.sp").read_text() == data["comparators.sp"],
               "placed beside its data")
        expect(f".include {blocks.ROOT}/benches/parts/bench_servo.sp" in deck and "wrdata trip.txt $servos ck cksrc" in deck,
               "the part and the written columns")
        includes = [line.split()[1] for line in deck.split("\n") if line.startswith(".include")]
        expect(includes.index(f"{blocks.ROOT}/circuits/mismatch.sp") < includes.index("kit.sp") < includes.index("comparators.sp"),
               f"mismatch defaults, then the kit, then the seed: {includes}")
        expect_raises(blocks.SimulationError, blocks.place_servo, Path(folder) / "slice0", env,
                      blocks.servo_deck(2, plans, 0.7)[0])


@case("slice members and plans")
def _():
    expect(blocks.slice_comparators(0) == [0, 1, 2, 3, 4, 5, 6, 28], "slice 0 carries the detector comparator")
    expect(blocks.slice_comparators(3) == [21, 22, 23, 24, 25, 26, 27], "slice 3")
    expect_raises(blocks.BlocksError, blocks.slice_comparators, 4)
    expect_raises(blocks.BlocksError, blocks.slice_comparators, -1)
    plan = blocks.comparator_plan(20)
    expect([part["cal_en"] for part in plan] == [0, 1, 1, 1] and abs(plan[0]["start"] - 0.15) < 1e-12, "comparator 20")
    expect([part["code"] for part in plan] == [0, 0, 16, -16], "scale codes")
    expect(all(part["cm"] == 0.0 for part in plan + blocks.comparator_plan(28)), "no common-mode trips in the slice decks")
    expect(sorted(blocks.cm_plans(0)) == [0, 1, 2, 3, 4, 5, 6] and sorted(blocks.cm_plans(2)) == list(range(14, 21)),
           "common-mode decks carry the slice comparators, not the detector comparator")
    expect([part["code"] for part in blocks.trim_plan()] == [0] + blocks.TRIM_CODES, "code 0, then the trim codes")
    taps = [0.375 + 0.025 * k for k in range(7)]
    firsts = [blocks.comparator_plan(20)[0], blocks.trim_plan()[0], offset.trained_plan(20, -4, taps)[0],
              blocks.cm_plan(20)[0]]
    expect(all(part["settle"] == 2 for part in firsts), "every plan discards two decisions after the operating point")
    shifts = blocks.trim_shifts([0.002] + [0.002 + 0.001 * code for code in blocks.TRIM_CODES])
    expect(abs(shifts[-31] + 0.031) < 1e-12 and abs(shifts[4] - 0.004) < 1e-12, f"shifts {shifts}")
    expect_raises(blocks.BlocksError, blocks.trim_shifts, [0.0] * len(blocks.TRIM_CODES))


@case("slice deck: one buffer, each comparator on its own servo")
def _():
    short = [blocks.segment(start=0.0, decisions=3)]
    long = [blocks.segment(start=0.0, decisions=3), blocks.segment(cal_en=1, start=0.0, decisions=4, settle=2)]
    plans = {c: (long if c == 3 else short) for c in blocks.slice_comparators(0)}
    data, stop, firsts = blocks.servo_deck(1, plans, 0.7)
    lines = data_lines(data["comparators.sp"])
    expect(lines[0] == f".param mismatch_seed=1 clock_unit=10 clock_load=0 paced=1 stop={stop:.6e}",
           f"slice 0 buffer, no lumped pins: {lines[0]}")
    for c in plans:
        servo = [line for line in lines if line.startswith(f"xservo{c} ")]
        part = "bench_servo_detector" if c == 28 else "bench_servo"
        expect(len(servo) == 1 and f" ck window dcal_en_{c} " in servo[0] and f" x_{c} q_{c} qb_{c} avdd 0 {part} " in servo[0]
               and f" unit={100 + c} latch_unit={200 + c}" in servo[0], f"comparator {c} on the buffer: {servo}")
        for name in ("step", "reset", "target", "cm"):
            expect(sum(line.startswith(f"v{name}_{c} {name}_{c} 0 pwl(") for line in lines) == 1, f"{name} drive of {c}")
        expect(f"v(q_{c})=0 v(qb_{c})=0.7" in lines[-1], f"node sets of {c}")
    expect(firsts[3] == [1, 6] and firsts[0] == [1], f"first decisions {firsts}")
    expect(abs(stop - (blocks.edge_time(9) + blocks.READ_DELAY + 50e-12)) < 1e-15, "the longest schedule sets the stop")
    expect(data["columns.sp"].split("\n")[1] == "set servos = ( " + " ".join(f"x_{c} q_{c}" for c in plans) + " )",
           f"every servo written: {data['columns.sp']}")
    expect(blocks.servo_columns(plans)[-2:] == ["ck", "cksrc"], "clock columns read last")
    reference = blocks.servo_deck(1, plans, 0.7, paced=False)[0]
    expect(reference["comparators.sp"].replace(" paced=0 ", " paced=1 ") == data["comparators.sp"],
           "the fixed-step reference differs only in its switch")
    expect_raises(blocks.BlocksError, blocks.servo_deck, 1, {0: short, 7: short}, 0.7)
    expect_raises(blocks.BlocksError, blocks.servo_deck, 1, {}, 0.7)
    expect_raises(blocks.BlocksError, blocks.servo_deck, 1, {29: short}, 0.7)


@case("signal inputs behind the CTLE load and the lumped node")
def _():
    short = [blocks.segment(start=0.0, decisions=3)]
    plans = {c: short for c in blocks.slice_comparators(0)}
    constants = blocks.loads.read()
    lumped = constants["load_ctle_output"] + 27 * constants["load_comparator_input"]
    expect(abs(blocks.SIGNAL_LOAD_F - lumped) < 1e-18, f"lumped node {blocks.SIGNAL_LOAD_F:.4g} F")
    lines = data_lines(blocks.servo_deck(1, plans, 0.7, signal_loads={3: 80e-15})[0]["comparators.sp"])
    for c in range(7):
        load = "8e-14" if c == 3 else f"{lumped:.6g}"
        servo = next(line for line in lines if line.startswith(f"xservo{c} "))
        expect(servo.endswith(f" common=0.45 load={load} lead_load={lumped:.6g}"), f"comparator {c}: {servo}")
    detector = next(line for line in lines if line.startswith("xservo28 "))
    expect("load=" not in detector and "common=" not in detector, "the detector comparator keeps its own source")
    part = SERVO_PART.read_text().split("\n")
    for side, sign, node in (("p", "+", "inp"), ("n", "-", "inn")):
        expect(f"rsig{side} sig{side} {node} {{139*rscale}}" in part and f"csig{side} {node} vss {{load}}" in part,
               f"behind rload and on the node load ({side})")
        expect(f"bsig{side} sig{side} vss v = {{common}} + v(cm) {sign} (v(x) + {{139*rscale*lead_load*1e12}} * v(rate)) / 2"
               in part, f"the source leads x by the design node ({side})")
    expect("rsigp sigp inp 280" in part and "bsigp sigp vss v = {vdd/2} + v(cm) + v(x) / 2" in part,
           "the detector comparator's source")
    expect(not any("rscale" in line for line in part if line.startswith(("rcals", "bcals"))), "calibration sources unchanged")


def servo_table(comparators, segments, vdd=0.7):
    """An ideal comparator per servo: x held through each cycle and moved after its decision."""
    steps, resets, targets, _ = blocks.servo_schedule(segments)
    table = {"time": []}
    for c in comparators:
        table[f"x_{c}"], table[f"q_{c}"] = [], []
    for c, trip in comparators.items():
        x, decision = targets[0], 0
        for n in range(len(steps)):
            if resets[n]:
                x = targets[n]
            held, decision, before = x, (1 if x > trip else 0), decision
            x = x + (-1 if decision else 1) * steps[n] if not resets[n] else x
            table[f"x_{c}"] += [held, held, held, x]
            table[f"q_{c}"] += [before * vdd, decision * vdd, decision * vdd, decision * vdd]
    for n in range(len(steps)):
        edge = blocks.edge_time(n)
        table["time"] += [edge - 10e-12, edge + 50e-12, edge + 300e-12, edge + 400e-12]
    return table


@case("each servo is read from its own columns")
def _():
    segments = [blocks.segment(start=0.0, step=0.1, decisions=11), blocks.segment(start=None, step=0.02, decisions=9)]
    firsts = blocks.servo_schedule(segments)[3]
    table = servo_table({3: -0.0123, 28: 0.0456}, segments)
    three = blocks.segment_trips(table, segments, firsts, 0.7, 3)
    detector = blocks.segment_trips(table, segments, firsts, 0.7, 28)
    expect(all(abs(trip + 0.0123) < 0.1e-3 for trip in three), f"comparator 3 at {three}")
    expect(all(abs(trip - 0.0456) < 0.1e-3 for trip in detector), f"comparator 28 at {detector}")
    swapped = dict(table, x_3=table["x_28"], q_3=table["q_28"], x_28=table["x_3"], q_28=table["q_3"])
    expect(abs(blocks.segment_trips(swapped, segments, firsts, 0.7, 3)[0] - 0.0456) < 0.1e-3, "columns follow the name")
    expect_raises(blocks.BlocksError, blocks.segment_trips, table, segments, firsts, 0.7, 5)
    garbled = dict(table, q_3=[0.35] * len(table["q_3"]))
    expect_raises(blocks.BlocksError, blocks.segment_trips, garbled, segments, firsts, 0.7, 3)


SERVO_DECK = blocks.ROOT / "benches" / "decks" / "blocks_servo.sp"
SUFFIXES = {"p": 1e-12, "f": 1e-15, "n": 1e-9, "u": 1e-6, "k": 1e3, "g": 1e9}


def spice_expression(text, values):
    """A brace expression of the deck as Python, its suffixed numbers scaled and its .params filled in."""
    text = re.sub(r"\b(\d+(?:\.\d*)?(?:e[-+]?\d+)?)([pfnukg])\b", lambda m: f"({m[1]}*{SUFFIXES[m[2]]})", text)
    return eval(text, {"__builtins__": {}}, dict(values))


def deck_params(text):
    """The deck's .params that are numbers or arithmetic of those before them; conditionals are left out."""
    values = {}
    for line in text.split("\n"):
        if line.startswith(".param "):
            for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line[7:]):
                try:
                    values[name] = spice_expression(value.strip("{}"), values)
                except (NameError, SyntaxError):
                    continue
    return values


def b_source(text, name, values):
    """The expression of one B source of the deck, its braces filled in as ngspice pastes them: each
    .param as its value in parentheses, the rest of the braces as plain text."""
    line = next(line for line in text.split("\n") if line.startswith(name + " "))
    expression = line.split(" v = ", 1)[1]
    scaled = lambda inner: re.sub(r"\b(\d+(?:\.\d*)?)([pfnukg])\b", lambda m: f"{m[1]}e{math.log10(SUFFIXES[m[2]]):+.0f}", inner)
    paste = lambda inner: re.sub(r"\b[a-z_]\w*\b", lambda m: f"({values[m[0]]!r})", scaled(inner))
    return re.sub(r"\{([^}]*)\}", lambda m: paste(m[1]), expression)


@case("servo deck: cycle phase, smooth windows and the fixed-step reference")
def _():
    text = SERVO_DECK.read_text()
    values = deck_params(text)

    def value(expression, time=0.0, **nodes):
        for node, level in nodes.items():
            expression = expression.replace(f"v({node})", repr(level))
        return eval(expression.replace("time", repr(time)), {"floor": math.floor, "max": max, "min": min, "sin": math.sin})

    expect(values["cycle"] == blocks.CYCLE and values["first_edge"] == blocks.FIRST_EDGE, "the readers' cycle and first edge")
    phase = b_source(text, "bphase", values)
    for cycle, offset in ((0, 0.0), (7, 35e-12), (40, -60e-12)):
        at = value(phase, blocks.edge_time(cycle) + offset)
        expect(abs(at - (100 + offset * 1e12)) < 1e-6, f"cycle {cycle}: phase {at}")
    window = b_source(text, "bwindow", values)
    levels = {at: value(window, phase=100 + at) for at in (-50, 275, 280, 285, 330, 380, 385, 390)}
    expect(levels[-50] == 0 and levels[275] == 0 and levels[385] == 0 and levels[390] == 0, f"closed outside {levels}")
    expect(levels[285] == 1 and levels[330] == 1, f"open inside {levels}")
    expect(abs(levels[280] - 0.5) < 1e-12 and abs(levels[380] - 0.5) < 1e-12, "half way up each ramp")
    expect(abs(values["window_open"] - 100 - (blocks.WINDOW_START - blocks.WINDOW_RAMP / 2) * 1e12) < 1e-9,
           "the window opens where the readers expect")
    expect((blocks.MOVE_DELAY + blocks.CLOCK_RAMP) * 1e12 + 100 < values["window_open"] < values["window_close"] < 500,
           "the step has moved before the window opens, and the window closes inside the cycle")
    area = sum(value(window, phase=step / 10) for step in range(5000)) / 10 * 1e-12
    expect(abs(area - values["servo_area"]) < 0.01e-12 and abs(values["servo_area"] - 100e-12) < 1e-18,
           f"servo window area {area * 1e12:.3f} ps")
    envelope = b_source(text, "benvelope0", values)
    expect(value(envelope, phase=90) == 0.5 and value(envelope, phase=200) == 1 and value(envelope, phase=310) == 0,
           "first pace window from 15 ps before the edge to 200 ps after it")
    sines = [b_source(text, f"bpace0_{k}", values) for k in range(3)]
    expect(all(abs(sum(value(sine, time, envelope0=1.0) for sine in sines)) < 1e-5 for time in (1e-12, 3.7e-12, 11e-12)),
           "three phases of one pace sine")
    pulse = next(line for line in text.split("\n") if line.startswith("vwindow "))
    delay, rise, fall, flat, period = [spice_expression(term, values) for term in re.findall(r"\{([^}]*)\}", pulse)]
    expect(abs(delay - (blocks.FIRST_EDGE + blocks.WINDOW_START - blocks.WINDOW_RAMP / 2)) < 1e-18
           and abs(flat + rise - values["servo_area"]) < 1e-18 and rise == fall and period == blocks.CYCLE,
           f"fixed-step window {delay}, {rise}, {flat}, {period}")
    expect(".if (paced == 1)" in text and ".param max_step={paced == 1 ? 20p : 2p}" in text
           and ".tran 1p {stop} 0 {max_step}" in text, "paced or fixed step")


@case("clock edge rate of the buffered clock")
def _():
    times = [n * 1e-12 for n in range(2000)]
    for rise in (20e-12, 40e-12):
        ramp = lambda t: 0.7 * min(1.0, max(0.0, ((t % 500e-12) - 100e-12) / rise)) if (t % 500e-12) < 300e-12 else 0.0
        table = {"time": times, "ck": [ramp(t) for t in times]}
        measured, slope = blocks.clock_edges(table, 0.7)
        expect(abs(measured - 0.8 * rise) < 0.05e-12, f"10-90 % of a {rise * 1e12:g} ps ramp: {measured * 1e12:.3f} ps")
        expect(abs(slope - 0.7 / rise) < 1e-3 * 0.7 / rise, f"slope {slope * 1e-9:.2f} V/ns")
    expect_raises(blocks.BlocksError, blocks.clock_edges, {"time": times, "ck": [0.0] * len(times)}, 0.7)


@case("trim scales over the reference shifts, both signs")
def _():
    shifts = {16: 0.080, -16: -0.070}
    # mission, calibration at 0, +16 and -16: the outer comparator moves 1.25 and 1.2 times as far
    plus, minus = blocks.trim_scales([-0.150, -0.010, -0.010 + 0.100, -0.010 - 0.084], shifts)
    expect(abs(plus - 1.25) < 1e-12 and abs(minus - 1.2) < 1e-12, f"scales {plus}, {minus}")
    plus, minus = blocks.trim_scales([0.0, 0.002, 0.002 + 0.080, 0.002 - 0.070], shifts)
    expect(abs(plus - 1.0) < 1e-12 and abs(minus - 1.0) < 1e-12, "reference comparator scales 1")
    expect_raises(blocks.BlocksError, blocks.trim_scales, [0.0, 0.0, 0.0], shifts)
    expect_raises(blocks.BlocksError, blocks.trim_scales, [0.0, 0.0, 0.08, -0.07], {16: 0.080})
    # a comparator whose trim moves the wrong way is not a scale
    expect_raises(blocks.BlocksError, blocks.trim_scales, [0.0, 0.0, -0.08, 0.07], shifts)
    expect_raises(blocks.BlocksError, blocks.trim_scales, [0.0, 0.0, 0.40, -0.07], shifts)
    # comparator 0 at ss moves 2.03 times as far at -16, inside the range, and 2.6 times lies outside
    plus, minus = blocks.trim_scales([0.0, 0.0, 0.08, -0.07 * 2.031], shifts)
    expect(abs(minus - 2.031) < 1e-9, f"scale {minus} at ss")
    expect_raises(blocks.BlocksError, blocks.trim_scales, [0.0, 0.0, 0.08, -0.07 * 2.6], shifts)
    expect_raises(blocks.BlocksError, blocks.trim_scales, [0.0, 0.0, 0.08 * 0.45, -0.07], shifts)


def control_run(text, high=0.7):
    """The control section of an op deck run in Python: every printed result name in order, and the
    source levels at each op. Loops are foreach loops over fixed lists, and alter values are
    expressions of high, $variables and let vectors."""
    import math
    import re
    lines = [line.strip() for line in text.split(".control", 1)[1].split(".endc")[0].split("\n")]
    names, levels, sources, vectors = [], [], {}, {"high": high}

    def value(expression, variables):
        for name, setting in variables.items():
            expression = expression.replace(f"${name}", setting)
        expression = re.sub(r"([-\w.]+) lt ([-\w.]+)", r"(1 if \1 < \2 else 0)", expression)
        return eval(expression, {"floor": math.floor, "abs": abs}, dict(vectors))

    def run(block, variables):
        index = 0
        while index < len(block):
            line = block[index]
            if line.startswith("foreach "):
                words = line.split()
                depth, end = 1, index + 1
                while depth:
                    depth += block[end].startswith("foreach ") - (block[end] == "end")
                    end += 1
                for setting in words[2:]:
                    run(block[index + 1:end - 1], {**variables, words[1]: setting})
                index = end
                continue
            if line.startswith("alter "):
                target, expression = line[6:].split(" dc = ")
                for name, setting in variables.items():
                    target = target.replace(f"${name}", setting)
                sources[target] = value(expression, variables)
            elif line.startswith("let ") and "@" not in line and "v(" not in line and "i(" not in line:
                name, expression = line[4:].split(" = ")
                vectors[name] = value(expression, variables)
            elif line == "op":
                levels.append(dict(sources))
            elif line.startswith('echo "result '):
                name = line.split()[2]
                for variable, setting in variables.items():
                    name = name.replace(f"${variable}", setting)
                names.append((name, len(levels)))
            index += 1

    run(lines, {})
    return names, levels


def op_deck(function, seed=2):
    import tempfile
    with tempfile.TemporaryDirectory() as folder:
        path = function({"header": "/h/header.spice", "netlist": "/h/cells.spice"}, folder, seed)
        return path.name, path.read_text(), (path.parent / "run.sp").read_text()


@case("operating-point decks print every result once and set every code, both signs")
def _():
    name, deck, data = op_deck(blocks.ctle_deck)
    expect(name == "ctle.sp" and data == ".param mismatch_seed=2\n", f"{name}: {data}")
    printed, levels = control_run(deck)
    expect([name for name, _ in printed] == ["vdd", *[f"t{k}" for k in range(7)], "output_cm",
                                            *[f"offset_g{gain}" for gain in blocks.GAIN_CODES], "shorted",
                                            *[f"dac{code}" for code in blocks.DAC_CODES]], f"printed {printed[:12]}")
    expect(sorted(name for name, _ in printed) == sorted(blocks.ctle_names()), "the names that the reader expects")
    at = {name: levels[op - 1] for name, op in printed}
    expect(len(levels) == 1 + len(blocks.GAIN_CODES) + 1 + len(blocks.DAC_CODES), f"{len(levels)} operating points")
    gain = lambda name: [at[name][f"vg{bit}"] for bit in range(3)]
    expect(gain("offset_g6") == [0, 0.7, 0.7] and gain("offset_g1") == [0.7, 0, 0], "gain codes 6 and 1")
    expect(gain("shorted") == [0, 0, 0] and at["shorted"]["vcal_input"] == 0.7, "input shorted at gain code 0")
    dac = lambda name: [at[name][f"vos{bit}"] for bit in range(6)]
    expect(dac("dac-5") == [0.7, 0, 0.7, 0, 0, 0.7] and at["dac-5"]["vcal_input"] == 0, "code -5 is sign and 5")
    expect(dac("dac18") == [0, 0.7, 0, 0, 0.7, 0], "code +18")
    expect(dac("dac-31") == [0.7] * 6 and dac("dac0") == [0] * 6, "codes -31 and 0")
    expect(gain("dac3") == [0, 0, 0], "the dac at gain code 0")

    name, deck, data = op_deck(blocks.detector_deck, 1)
    printed, levels = control_run(deck)
    expect(name == "detector.sp" and [name for name, _ in printed] == blocks.DETECTOR_NAMES, f"printed {printed}")
    expect(levels[0] == {} and levels[1] == {f"vc{bit}": 0.7 for bit in range(6)}, f"codes 0 and 63: {levels}")


def supply_table(slope=-10e-12, ripple=0.020, gain_ripple=0.05, stop=28e-9, step=1e-12):
    """A bench-supply run as supply_deck writes it: sine supply, clocks whose delay follows the supply."""
    import math
    vdd, times = 0.7, [n * step for n in range(int(round(stop / step)) + 1)]
    supply = [vdd + ripple * math.sin(2 * math.pi * t / 4e-9) for t in times]
    table = {"time": times, "avdd": supply, "t3": [0.45] * len(times),
             "cm": [0.44 + 0.5 * (a - vdd) for a in supply], "idle": [0.002] * len(times),
             "input": [0.020] * len(times)}
    table["probe"] = [0.002 + 0.020 * 0.4 * (1 + gain_ripple * (a - vdd) / ripple) for a in supply]
    for k in range(4):
        def clock(t, shift):
            x = (t - 500e-12 - 125e-12 * k - shift) % 500e-12
            return vdd * min(1.0, x / 25e-12) if x < 250e-12 else vdd * max(0.0, 1 - (x - 250e-12) / 25e-12)
        table[f"src{k}"] = [clock(t, 0.0) for t in times]
        # the buffered edge lags by 20 ps plus slope times the supply shift
        table[f"cks{k}"] = [clock(t, 20e-12 + slope * (a - vdd)) for t, a in zip(times, supply)]
    return table


@case("supply run: ripple, gain, common mode and clock delay slope")
def _():
    for slope in (-10e-12, 25e-12):
        terms = blocks.supply_terms(supply_table(slope=slope), 0.7)
        expect(abs(terms["ripple"] - 0.040) < 0.1e-3, f"ripple {terms['ripple'] * 1e3:.3f} mVpp")
        expect(abs(terms["delay_slope"] - slope) < 0.05 * abs(slope),
               f"delay slope {terms['delay_slope'] * 1e12:.3f} ps/V against {slope * 1e12:g}")
        expect(abs(terms["delay_mean"] - 20e-12) < 0.5e-12, "mean delay")
        expect(abs(terms["probe_input"] - 0.020) < 1e-9, "probe input")
    rows = dict(zip(terms["grid"], terms["rows"]))
    crest = rows[min(rows, key=lambda t: abs(t - 9e-9))]
    expect(abs(crest[0] - 0.720) < 1e-5 and abs(crest[1] - 0.450) < 1e-5, "supply and common mode at the crest")
    expect(abs(crest[2] - 0.4 * 1.05) < 1e-5, "gain at the crest, 5 % up")
    expect_raises(blocks.BlocksError, blocks.supply_terms, supply_table(stop=20e-9), 0.7)
    expect_raises(blocks.BlocksError, blocks.delay_slope, [[(0.7, 20e-12), (0.7, 21e-12)]])
    expect_raises(blocks.BlocksError, blocks.delay_slope, [[(0.7, 20e-12)]])
    expect(abs(blocks.delay_slope([[(0.69, 30e-12), (0.71, 28e-12)], [(0.71, 8e-12), (0.69, 10e-12)]]) + 100e-12)
           < 1e-15, "common slope over buffers with their own intercepts, either order")


@case("clock edges paired with their buffered edges")
def _():
    expect(blocks.rising_crossings([0, 1, 2, 3], [0, 1, 0, 1], 0.5) == [0.5, 2.5], "rising only")
    pairs = blocks.edge_delays([1e-9, 1.5e-9], [1.02e-9, 1.52e-9, 1.9e-9])
    expect([round(d * 1e12, 6) for _, d in pairs] == [20.0, 20.0], "delays")
    expect_raises(blocks.BlocksError, blocks.edge_delays, [1e-9, 2e-9], [1.02e-9])


@case("noise through the integration window")
def _():
    import math
    frequencies = [n * 1e9 for n in range(10001)]
    white = [10e-9] * len(frequencies)
    for window in (10e-12, 20e-12):
        total = blocks.window_integral(frequencies, white, window)
        expect(abs(math.sqrt(total) - 10e-9 / math.sqrt(2 * window)) < 0.01 * 10e-9 / math.sqrt(2 * window),
               f"white noise through {window * 1e12:g} ps")
    # output current noise over a transconductance of 0.5 mS
    inoise = [20e-9] * len(frequencies)
    onoise = [10e-12] * len(frequencies)
    sigma = blocks.comparator_noise(frequencies, inoise, onoise, 10e-12, reference=1e9)
    expect(abs(sigma - 10e-12 / 0.5e-3 / math.sqrt(20e-12)) < 0.01 * sigma, f"input-referred {sigma * 1e3:.4f} mV")
    expect_raises(blocks.BlocksError, blocks.window_integral, [1e6], [1e-9], 10e-12)
    expect_raises(blocks.BlocksError, blocks.window_integral, frequencies, white, 0)
    expect_raises(blocks.BlocksError, blocks.window_integral, [2e6, 1e6], [1e-9, 1e-9], 10e-12)
    expect_raises(blocks.BlocksError, blocks.comparator_noise, frequencies, [0.0] + inoise[1:], onoise, 10e-12)


@case("noise tables read and refused")
def _():
    import tempfile
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "noise.txt"
        rows = "".join(f" {1e6 * 10 ** (n / 20):.6e} {1e-8:.6e} {5e-12:.6e}\n" for n in range(20))
        path.write_text(" frequency inoise_spectrum onoise_spectrum\n" + rows)
        frequencies, columns = blocks.noise_columns(path, ["inoise", "onoise"])
        expect(len(frequencies) == 20 and columns["onoise"][3] == 5e-12, "columns")
        expect_raises(blocks.BlocksError, blocks.noise_columns, path, ["onoise"])
        path.write_text(" frequency inoise_spectrum onoise_spectrum\n" + rows.replace("5.000000e-12", "x", 1))
        expect_raises(blocks.BlocksError, blocks.noise_columns, path, ["inoise", "onoise"])
        path.write_text(" frequency inoise_spectrum onoise_spectrum\n" + rows[:80])
        expect_raises(blocks.BlocksError, blocks.noise_columns, path, ["inoise", "onoise"])


@case("integration time from the clock edge to the regeneration start")
def _():
    times = [n * 1e-12 for n in range(1500)]
    clock = [0.7 * min(1.0, max(0.0, (t - 1000e-12) / 20e-12)) for t in times]
    # the clock crosses half supply at 1010 ps, and the nodes fall 20 mV a ps from 1015 ps
    fall = [min(0.7, max(0.0, 0.7 - 0.02e12 * (t - 1015e-12))) for t in times]
    window = blocks.integration_time({"time": times, "ck": clock, "intp": fall, "intn": fall}, 0.7)
    expect(abs(window - 15e-12) < 0.01e-12, f"window {window * 1e12:.3f} ps")
    expect_raises(blocks.BlocksError, blocks.integration_time,
                  {"time": times, "ck": clock, "intp": [0.7] * 1500, "intn": [0.7] * 1500}, 0.7)
    expect_raises(blocks.BlocksError, blocks.integration_time,
                  {"time": times, "ck": [0.0] * 1500, "intp": fall, "intn": fall}, 0.7)


@case("integration gain from the probe comparator, sign checked")
def _():
    times = [n * 1e-12 for n in range(1500)]
    clock = [0.7 * min(1.0, max(0.0, (t - 1000e-12) / 20e-12)) for t in times]
    fall = [min(0.7, max(0.0, 0.7 - 0.02e12 * (t - 1015e-12))) for t in times]
    # the probe's intp falls 3.2 mV further than its intn by the end of the window, 0.8 V/V on 4 mV
    spread = [0.0032 * min(1.0, max(0.0, (t - 1010e-12) / 15e-12)) for t in times]
    table = {"time": times, "ck": clock, "intp": fall, "intn": fall,
             "probep": [f - d / 2 for f, d in zip(fall, spread)], "proben": [f + d / 2 for f, d in zip(fall, spread)]}
    gain = blocks.integration_gain(table, 0.7, probe=4e-3)
    expect(abs(gain - 0.8) < 1e-6, f"gain {gain:.4f}")
    expect(abs(blocks.integration_gain(table, 0.7, probe=2e-3) - 1.6) < 1e-6, "half the probe, twice the gain")
    swapped = dict(table, probep=table["proben"], proben=table["probep"])
    expect_raises(blocks.BlocksError, blocks.integration_gain, swapped, 0.7)


def operating_point(gm=1.5e-3, resistance=3000.0):
    point = {f"gm_{name}": gm for name in blocks.INPUT_DEVICES}
    point.update({f"r_{name}": resistance for name in blocks.DEGENERATION})
    point.update({f"cdd_{name}": 0.05e-15 for name in blocks.LATCH_DRAINS})
    point.update({f"cjdt_{name}": 0.0 for name in blocks.LATCH_DRAINS})
    point.update({f"cgg_{name}": 0.1e-15 for name in blocks.LATCH_GATES})
    point.update(c_wire_latp=0.15e-15, current_p=-1.9e-4, current_n=-1.9e-4)
    return point


@case("hand estimates of the comparator, latch and ladder noise")
def _():
    import math
    kt4 = 4 * 1.380649e-23 * 300.0
    # four devices at 1.5 mS and two 3 kohm resistors over 10 ps
    expected = math.sqrt(kt4 * (4 / 1.5e-3 + 2 * 3000) / (2 * 10e-12))
    hand = blocks.comparator_hand_estimate(operating_point(), 300.0, 10e-12)
    expect(abs(hand - expected) < 1e-9 * expected and abs(hand - 2.679e-3) < 0.001e-3, f"hand {hand * 1e3:.4f} mV")
    doubled = blocks.comparator_hand_estimate(operating_point(), 300.0, 20e-12)
    expect(abs(hand / doubled - math.sqrt(2)) < 1e-9, "twice the window, the noise down by root 2")
    unequal = operating_point()
    unequal["gm_nrefp"] = 0.75e-3
    expect(blocks.comparator_hand_estimate(unequal, 300.0, 10e-12) > hand, "a weaker device raises the estimate")
    expect_raises(blocks.BlocksError, blocks.comparator_hand_estimate, operating_point(gm=0.0), 300.0, 10e-12)
    expect_raises(blocks.BlocksError, blocks.comparator_hand_estimate, operating_point(resistance=-1.0), 300.0, 10e-12)
    expect_raises(blocks.BlocksError, blocks.comparator_hand_estimate, operating_point(), 300.0, 0.0)
    expect_raises(KeyError, blocks.comparator_hand_estimate, {"gm_ninp": 1e-3}, 300.0, 10e-12)

    # 3 x 0.05 + 4 x 0.1 + 0.15 fF = 0.7 fF on latp; kT/C of both nodes at a gain of 0.5
    capacitance = blocks.latch_capacitance(operating_point())
    expect(abs(capacitance - 0.7e-15) < 1e-24, f"latch capacitance {capacitance * 1e15:.3f} fF")
    latch = blocks.latch_noise(capacitance, 300.0, 0.5)
    expect(abs(latch - math.sqrt(2 * 1.380649e-23 * 300.0 / 0.7e-15) / 0.5) < 1e-12 and abs(latch - 6.88e-3) < 0.01e-3,
           f"latch noise {latch * 1e3:.3f} mV")
    expect(abs(blocks.latch_noise(capacitance, 300.0, 1.0) - latch / 2) < 1e-15, "twice the gain halves it")
    negative = operating_point()
    negative["cgg_nlat_n"] = -0.1e-15
    expect_raises(blocks.BlocksError, blocks.latch_capacitance, negative)
    expect_raises(blocks.BlocksError, blocks.latch_noise, capacitance, 300.0, 0.0)
    ladder = blocks.ladder_noise(300.0)
    expect(abs(ladder - math.sqrt(2 * 1.380649e-23 * 300.0 / 8e-12)) < 1e-15, f"ladder noise {ladder * 1e6:.2f} uV")

    # the check holds .noise within the factor either way
    expect(abs(blocks.check_hand_estimate(3e-3, 2e-3) - 1.5) < 1e-12, "ratio of 1.5 passes")
    expect(abs(blocks.check_hand_estimate(1.2e-3, 2e-3) - 0.6) < 1e-12, "ratio of 0.6 passes")
    expect_raises(blocks.BlocksError, blocks.check_hand_estimate, 4.2e-3, 2e-3)
    expect_raises(blocks.BlocksError, blocks.check_hand_estimate, 0.9e-3, 2e-3)
    expect_raises(blocks.BlocksError, blocks.check_hand_estimate, 20e-3, 2e-3)


@case("operating point of the noise deck read from its log")
def _():
    names = blocks.operating_point_names()
    text = "\n".join(f"result {name} 1.5e-3" for name in names)
    expect(set(blocks.read_results(text, names)) == set(names), "every operating-point figure read")
    printed, levels = control_run(op_deck(blocks.comparator_noise_deck)[1])
    expect(sorted(name for name, _ in printed) == sorted(names) and len(levels) == 1,
           f"every figure printed once by the deck: {printed}")
    expect_raises(blocks.BlocksError, blocks.read_results, text.replace("result gm_nrefp", "result gm_other"), names)
    expect_raises(blocks.BlocksError, blocks.read_results, text.replace("result r_rdeg_ref 1.5e-3", "result r_rdeg_ref x"),
                  names)


@case("the noise deck holds the comparator's inner nodes by name")
def _():
    name, deck, data = op_deck(blocks.comparator_noise_deck)
    lines = deck.split("\n")
    expect(name == "noise_comparator.sp" and data == ".param mismatch_seed=2\n.param slice_cm=0.45\n"
           ".param regeneration_drop=0.2\n", f"{name}: {data}")
    expect("vholdp xcomp.intp 0 {vdd - regeneration_drop/2}" in lines and
           "vholdn xcomp.intn 0 {vdd - regeneration_drop/2}" in lines, "integrating nodes held halfway down")
    expect("vlatp xcomp.latp 0 {vdd}" in lines and "vlatn xcomp.latn 0 {vdd}" in lines and "vclock clock 0 {vdd}" in lines,
           "latch nodes at the supply, clock high")
    comparator = [line for line in lines if line.startswith("xcomp ")]
    expect(len(comparator) == 1 and comparator[0].endswith(" rx_comparator unit=100") and
           comparator[0].split()[1:3] == ["inp", "inn"], f"the leaf comparator itself: {comparator}")
    expect("bcurrent current 0 v = i(vholdp) - i(vholdn)" in lines, "output is the held nodes' current difference")


@case("buffer jitter from kT/C and the edge slew")
def _():
    import math
    times = [n * 1e-12 for n in range(5000)]
    edge = [0.7 * min(1.0, max(0.0, ((t % 500e-12) - 100e-12) / 20e-12)) for t in times]
    jitter, slew = blocks.buffer_jitter({"time": times, "cks0": edge}, 0.7, 27.0, 20e-15)
    expect(abs(slew - 0.7 / 20e-12) < 1e-3 * slew, "slew")
    expected = math.sqrt(1.380649e-23 * 300.15 / 20e-15) / slew
    expect(abs(jitter - expected) < 1e-6 * expected, f"jitter {jitter * 1e15:.3f} fs")
    expect_raises(blocks.BlocksError, blocks.buffer_jitter, {"time": times, "cks0": [0.0] * 5000}, 0.7, 27.0, 20e-15)


@case("corner temperature from the header")
def _():
    import tempfile
    with tempfile.TemporaryDirectory() as folder:
        header = Path(folder) / "header.spice"
        header.write_text("* tt\n.include models.pm\n.temp 100\n")
        expect(blocks.corner_celsius(header) == 100.0, "temperature")
        header.write_text("* tt\n.include models.pm\n")
        expect_raises(blocks.BlocksError, blocks.corner_celsius, header)
        header.write_text(".temp hot\n")
        expect_raises(blocks.BlocksError, blocks.corner_celsius, header)


@case("ripple and noise decks")
def _():
    import tempfile
    env = {"header": "/h/header.spice", "netlist": "/h/cells.spice"}
    with tempfile.TemporaryDirectory() as folder:
        path = blocks.supply_deck(env, Path(folder) / "blocks_supply_scaled", 3, 0.12)
        deck, data = path.read_text(), (path.parent / "run.sp").read_text()
        expect(path.name == "supply_scaled.sp" and ".param logic_load=0.12\n" in data and
               ".param mismatch_seed=3\n" in data and ".param stop=2.800000e-08\n" in data, f"120 mA for 28 ns: {data}")
        expect("xsup avdd 0 bench_supply logic_current={logic_load}" in deck and deck.count(" rx_ctle unit=1") == 2,
               "two CTLEs on the logic load")
        expect(".param probe_current=0.0002\n" in data and ".param ctle_load=1.102e-13\n" in data and
               "iprobe pad_proben pad_probep {probe_current}" in deck, "probe current and the CTLE loads")
        written = next(line for line in deck.split("\n") if line.startswith("wrdata "))
        expect(written.split()[2:] == blocks.SUPPLY_COLUMNS and "klu" in deck, f"columns {written}")
        noise_ctle = blocks.ctle_noise_deck(env, folder, 1).read_text()
        for text in (deck, noise_ctle):
            ties = [f"rg{bit} g{bit} {'avdd' if (blocks.SUPPLY_GAIN_CODE >> bit) & 1 else '0'} 1k" for bit in range(3)]
            expect(all(tie in text.split("\n") for tie in ties), f"gain code {blocks.SUPPLY_GAIN_CODE} tied")
        for text in (blocks.comparator_noise_deck(env, folder, 1).read_text(), noise_ctle):
            expect("noise v(" in text and not any(line.startswith(".option") and "klu" in line
                                                  for line in text.split("\n")), ".noise without KLU")
            expect(text.index("\nop\n") < text.index("\nnoise v("), "operating point printed before .noise")
        path, stop = blocks.integration_deck(env, folder, 1)
        deck, data = path.read_text(), (path.parent / "run.sp").read_text()
        expect(abs(stop - 1.5e-9) < 1e-18 and ".param stop=1.500000e-09\n" in data and ".param gain_probe=0.004\n" in data,
               f"two cycles and a 4 mV probe: {data}")
        expect(deck.count("rx_comparator unit=103") == 2 and "vprobep probe_inp t3 dc {gain_probe/2}" in deck and
               "vproben probe_inn t3 dc {-gain_probe/2}" in deck, "two equal comparators, the probe split about t3")
        expect("cpins ck 0 {5*clock_pin}" in deck and ".param clock_pin=5.5e-15\n" in data,
               "seven comparator loads on the clock")
        written = next(line for line in deck.split("\n") if line.startswith("wrdata "))
        expect(written.split()[2:] == blocks.INTEGRATION_COLUMNS, f"columns {written}")


@case("ripple files in the layout the model reads")
def _():
    import tempfile
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        trips = {c: [0.01 * c, 0.01 * c + 0.002, 0.01 * c - 0.003, 0.01 * c - 0.011, 0.01 * c + 0.017]
                 for c in range(blocks.LEVELS)}
        trips[5] = [0.05, 0.05 - 0.004, 0.05 + 0.001, 0.05 + 0.006, 0.05 - 0.023]
        # a trip of another slice is not the table's and must not enter it
        trips[9] = [0.09, 0.09 + 0.050, 0.09, 0.09, 0.09]
        worst = blocks.write_comparator_cm(folder, 1, trips)
        expect(abs(worst[0] - 0.004) < 1e-12 and abs(worst[1] - 0.023) < 1e-12,
               f"worst moves at 15 and 80 mV, either sign: {worst}")
        text = (folder / "comparator_cm.txt").read_text()
        rows = [line.split() for line in text.split("\n") if line.strip() and not line.startswith("#")]
        level5 = ["1.500000e-02", "8.000000e-02", "2.700000e-02", "5.100000e-02", "5.000000e-02", "4.600000e-02",
                  "5.600000e-02"]
        expect(len(rows) == 28 and rows[5] == ["5"] + level5 and rows[19] == ["19"] + level5,
               f"rows of comparators 5 and 19 from slice 0's level 5: {rows[5]}, {rows[19]}")
        expect(text.split("\n")[0].endswith("; c cm_step_v cm_reach_v trip_minus_reach_v trip_minus_step_v "
                                             "trip_zero_v trip_plus_step_v trip_plus_reach_v"),
               f"columns named in the order the model reads them: {text.split(chr(10))[0]}")
        expect_raises(blocks.BlocksError, blocks.write_comparator_cm, folder, 1,
                      {c: trips[c][:4] if c == 3 else trips[c] for c in trips})
        expect_raises(blocks.BlocksError, blocks.write_comparator_cm, folder, 1, {c: trips[c] for c in range(6)})
        expect_raises(blocks.BlocksError, blocks.write_comparator_cm, folder, 1,
                      trips | {4: trips[4][:4] + [float("nan")]})
        blocks.write_noise(folder, {"window": 12e-12, "comparator": 3e-3, "ctle": 4e-3, "hand": 2.5e-3, "gain": 0.8,
                                    "latch_capacitance": 0.7e-15, "latch": 4e-3, "reference": 3e-5}, 0.0, 4e10)
        text = (folder / "noise.txt").read_text()
        method = [line for line in text.split("\n") if line.startswith("comparator_method = ")]
        expect(len(method) == 1 and method[0].endswith(blocks.COMPARATOR_METHOD), "method written once")
        (folder / "numbers.txt").write_text("\n".join(line for line in text.split("\n") if line not in method))
        values = blocks.read_named(folder / "numbers.txt")
        expect(abs(values["noise_v"] - 5e-3) < 1e-9 and values["jitter_s"] == blocks.SOURCE_JITTER,
               "noise and jitter as root sums of squares")
        expect(values["comparator_hand_v"] == 2.5e-3 and values["hand_factor"] == blocks.HAND_FACTOR and
               values["latch_noise_v"] == 4e-3 and values["integration_gain"] == 0.8 and
               values["reference_noise_v"] == 3e-5, "hand estimates written")
        plan = blocks.cm_plan(5)
        expect([part["cm"] for part in plan] == [0.0, 0.015, -0.015, 0.080, -0.080] and
               all(part["start"] is None for part in plan[1:]),
               f"mission trip, then 15 and 80 mV, above then below the taps: {plan}")
        expect(plan[0] == blocks.comparator_plan(5)[0], "the mission trip as in the slice deck")
        # each move reaches twice its step from the last trip and ends in a 0.25 mV bracket
        for part, reach in zip(plan[1:], (0.064, 0.064, 0.128, 0.128)):
            expect(abs(2 * part["step"] - reach) < 1e-12 and abs(part["step"] / 2 ** (part["decisions"] - 2) - 0.25e-3)
                   < 1e-12, f"reach and bracket: {part}")


@case("the lane's seed takes the characterisation's slot rank, the other seed none")
def _():
    expect(offset.seed_rank(offset.LANE_SEED) == 1 and offset.LANE_SEED == 1 and offset.seed_rank(2) == 0,
           f"ranks {offset.seed_rank(1)}, {offset.seed_rank(2)}")


@case("trained trips become residuals")
def _():
    taps = [0.375 + 0.025 * k for k in range(7)]
    trips = {c: (blocks.nominal_threshold(c, taps) + 0.001 * c - 0.004,) for c in range(29)}
    residuals = offset.trained_residuals(trips, taps)
    expect(abs(residuals[13] - 0.009) < 1e-12 and abs(residuals[0] + 0.004) < 1e-12,
           f"residual against the nominal threshold, with its sign: {residuals[13]}, {residuals[0]}")
    expect_raises(offset.OffsetError, offset.trained_residuals, {c: trips[c] for c in range(28)}, taps)
    expect_raises(offset.OffsetError, offset.trained_residuals, trips | {4: trips[4] * 2}, taps)
    plan = offset.trained_plan(13, 4, taps)
    expect(len(plan) == 1 and plan[0]["cm"] == 0.0 and plan[0]["code"] == 4 and
           abs(plan[0]["start"] - blocks.nominal_threshold(13, taps)) < 1e-12 and abs(2 * plan[0]["step"] - 0.05) < 1e-12,
           f"trained segment: {plan}")


@case("the last bracket holds the trip within its design, and a dropped decision widens it")
def _():
    part = blocks.segment(start=0.0, step=0.05, decisions=10)
    expect(abs(blocks.designed_bracket(part) - 0.05 / 256) < 1e-15, f"design {blocks.designed_bracket(part)}")
    for trip in (12.345e-3, -41.2e-3):
        pairs = servo(trip, 0.0, 0.05, 10)
        low, high = blocks.decision_bracket(pairs)
        expect(low < trip < high and 0 < high - low <= blocks.designed_bracket(part) * (1 + 1e-9),
               f"trip {trip * 1e3:.3f} mV in {low * 1e3:.3f} to {high * 1e3:.3f} mV")
        expect(blocks.decision_bracket(list(reversed(pairs))) == (low, high), "order does not matter")
        # without the decision nearest the trip on the 1 side, the bracket opens past its design
        ones = [pair for pair in pairs if pair[1] == 1]
        kept = [pair for pair in pairs if pair != min(ones)]
        wide_low, wide_high = blocks.decision_bracket(kept)
        expect(wide_low == low and wide_high > high and wide_high - wide_low > blocks.designed_bracket(part),
               f"dropped decision: {wide_low * 1e3:.3f} to {wide_high * 1e3:.3f} mV")
    expect_raises(blocks.OutOfReach, blocks.decision_bracket, servo(0.3, 0.0, 0.05, 9))
    expect_raises(blocks.BlocksError, blocks.decision_bracket, [])


@case("the worst bracket ratio picks the widest over its design, in either order, and fails with none")
def _():
    narrow = ("deck_a", 3, 0, 0.2e-3, 0.25e-3)
    wide = ("deck_b", 17, 1, 0.6e-3, 0.25e-3)
    small_design = ("deck_c", 5, 2, 0.5e-3, 1.0e-3)
    for records in ([narrow, wide, small_design], [small_design, wide, narrow]):
        ratio, worst = blocks.bracket_ratio_worst(records)
        expect(worst == wide and abs(ratio - 2.4) < 1e-12, f"worst {worst} at {ratio}")
    overlap = ("deck_d", 2, 0, -0.1e-3, 0.25e-3)
    ratio, worst = blocks.bracket_ratio_worst([overlap, narrow])
    expect(worst == narrow and abs(ratio - 0.8) < 1e-12, f"an overlap counts as no width: {worst} at {ratio}")
    expect_raises(blocks.BlocksError, blocks.bracket_ratio_worst, [])


finish("blocks")
