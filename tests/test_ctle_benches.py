#!/usr/bin/env python3
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import ctle_common_mode_post as common_mode  # noqa: E402
import ctle_long_run_post as long_run  # noqa: E402

CASES = ROOT / "tests" / "cases"
cases = []


def case(function):
    cases.append(function)
    return function


def expect(condition, message):
    if not condition:
        raise AssertionError(message)


def raises(function, *arguments):
    try:
        function(*arguments)
    except (common_mode.PostError, long_run.PostError):
        return True
    return False


def point(common, midpoint=0.45, centre_tap=0.5):
    return {"common": common, "midpoint": midpoint, "centre_tap": centre_tap}


@case
def common_mode_error_known_answer():
    error = common_mode.seed_error(point(0.4425), 0.7)
    expect(abs(error + 0.0075) < 1e-12, f"error {error}, not -7.5 mV")


@case
def common_mode_sigma_known_answer():
    # errors of +-2 and +-4 mV about a 1 mV mean: sample sigma sqrt(40/3) mV
    errors = [e * 1e-3 for e in (3, -1, 5, -3)]
    worst, sigma, mean = common_mode.summary(errors)
    expect(abs(sigma - math.sqrt(40 / 3) * 1e-3) < 1e-12, f"sigma {sigma}")
    expect(abs(mean - 1e-3) < 1e-12, f"mean {mean}")
    expect(worst == 5e-3, f"worst {worst}")


@case
def common_mode_worst_either_order():
    for errors, expected in (([0.002, -0.009, 0.006], -0.009), ([-0.002, 0.009, -0.006], 0.009)):
        for ordered in (errors, errors[::-1]):
            worst, _, _ = common_mode.summary(ordered)
            expect(worst == expected, f"{ordered}: worst {worst}, not {expected}")


@case
def common_mode_bad_points_fail():
    expect(raises(common_mode.seed_error, {"midpoint": 0.45, "centre_tap": 0.5}, 0.7), "missing common")
    expect(raises(common_mode.seed_error, point(float("nan")), 0.7), "nan common")
    expect(raises(common_mode.seed_error, point(0.45, centre_tap=5.9e18), 0.7), "centre tap far off")
    expect(raises(common_mode.seed_error, point(-11e3), 0.7), "common outside the rails")
    expect(raises(common_mode.summary, [0.001]), "one seed gives no sigma")


@case
def long_run_known_answer():
    waves = long_run.read_waves(CASES / "ctle_waves_good.txt")
    least, side, shift = long_run.headroom(waves, [(2e-10, 3e-10), (5e-10, 6e-10)], 0.45)
    expect(abs(least - 0.08) < 1e-12 and side == "n", f"least {least} on {side}, not 80 mV on n")
    # the first run rises 21 mV and the second falls 12 mV, so the first is the worst
    expect(abs(shift - 0.021) < 1e-9, f"shift {shift}, not +21 mV")


@case
def long_run_worst_either_order():
    waves = long_run.read_waves(CASES / "ctle_waves_good.txt")
    swapped = dict(waves, source_p=waves["source_n"], source_n=waves["source_p"])
    least, side, _ = long_run.headroom(swapped, [(2e-10, 3e-10)], 0.45)
    expect(abs(least - 0.08) < 1e-12 and side == "p", f"swapped sides: {least} on {side}")
    _, _, shift = long_run.headroom(waves, [(5e-10, 6e-10), (2e-10, 3e-10)], 0.46)
    expect(abs(shift + 0.022) < 1e-9, f"shift {shift}, not -22 mV against a 460 mV idle point")


@case
def long_run_saturation_voltage():
    # 100 uA and 2 mS: 2 I/gm = 100 mV
    vdsat = long_run.saturation_voltage(100e-6, 100e-6 + 2e-3 * long_run.GATE_STEP)
    expect(abs(vdsat - 0.1) < 1e-9, f"vdsat {vdsat}, not 100 mV")
    expect(raises(long_run.saturation_voltage, 100e-6, 99e-6), "a falling probe must fail")


@case
def long_run_bad_files_fail():
    expect(raises(long_run.read_waves, CASES / "ctle_waves_ragged.txt"), "ragged file")
    expect(raises(long_run.read_waves, CASES / "ctle_waves_garbled.txt"), "nan in a column")
    waves = long_run.read_waves(CASES / "ctle_waves_good.txt")
    expect(raises(long_run.headroom, waves, [(7e-10, 8e-10)], 0.45), "a window without points")
    without = {name: values for name, values in waves.items() if name != "common"}
    expect(raises(long_run.headroom, without, [(2e-10, 3e-10)], 0.45), "missing common column")


@case
def long_run_probe_follows_the_tail():
    tail = "ntail_p srcp vbn vss vss nmos_rvt l=20n nfin=2160 delvtrand=0\n"
    probes = ("nprobe_a drain_a probe_gate 0 0 nmos_rvt l=20n nfin=2160\n"
              "nprobe_b drain_b probe_step 0 0 nmos_rvt l=20n nfin=2160\n")
    long_run.check_probes(tail, probes)
    expect(raises(long_run.check_probes, tail.replace("nfin=2160", "nfin=1080"), probes), "other fins must fail")
    expect(raises(long_run.check_probes, tail.replace("nmos_rvt", "nmos_lvt"), probes), "other model must fail")
    expect(raises(long_run.check_probes, tail, probes.replace("nfin=2160\nnprobe_b", "nfin=1080\nnprobe_b")),
           "one probe off must fail")
    expect(raises(long_run.check_probes, "ntail srcp vbn vss vss nmos_rvt l=20n\n", probes), "no ntail_p must fail")
    expect(raises(long_run.check_probes, tail, probes.split("\n")[0]), "a missing probe must fail")


def main():
    passed = failed = 0
    for function in cases:
        try:
            function()
            print(f"ok {function.__name__}")
            passed += 1
        except Exception as error:
            print(f"FAIL {function.__name__}: {type(error).__name__}: {error}")
            failed += 1
    print(f"ctle benches: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
