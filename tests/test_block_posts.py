#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
from harness import case, expect, finish  # noqa: E402

CASES = ROOT / "tests" / "cases" / "block_posts"
FIGURE = re.compile(r"(\w+) = (\S+)$")


def post(name, folder, vdd="0.7"):
    """Exit code and printed figures of benches/blocks/NAME_post.py on a run folder."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "blocks" / f"{name}_post.py"), str(folder)],
                          capture_output=True, text=True, env=environment, timeout=60)
    figures = {}
    for line in done.stdout.split("\n"):
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return done.returncode, figures


def near(figures, name, value, tolerance=1e-9):
    expect(name in figures, f"no {name} in {sorted(figures)}")
    expect(abs(figures[name] - value) <= tolerance, f"{name} = {figures[name]}, not {value}")


def fails(name, folder, vdd="0.7"):
    code, _ = post(name, folder, vdd)
    expect(code != 0, f"{name}_post passed on {folder}")


def edited(source, changes):
    """A temporary copy of a case folder with some of its files rewritten by changes {file: function}."""
    folder = Path(tempfile.mkdtemp(prefix="block_posts_"))
    shutil.copytree(source, folder, dirs_exist_ok=True)
    for file_name, change in changes.items():
        path = folder / file_name
        path.write_text(change(path.read_text()))
    return folder


@case("comparator trim: half step 2.5 mV from code 0, half of the 5 mV step to +1")
def _():
    code, figures = post("comparator_trim", CASES / "trim_good")
    expect(code == 0, f"exit {code}")
    near(figures, "half_step_mv", 2.5)
    near(figures, "half_step_over_bit0", 0.5)


@case("comparator trim: a calibration trip below code 0 gives a negative half step")
def _():
    folder = edited(CASES / "trim_good", {"run.log": lambda text: text.replace("trip_cal_mv = 3.5", "trip_cal_mv = -1.5")})
    code, figures = post("comparator_trim", folder)
    shutil.rmtree(folder)
    expect(code == 0, f"exit {code}")
    near(figures, "half_step_mv", -2.5)
    near(figures, "half_step_over_bit0", -0.5)


@case("comparator trim: garbled, missing and repeated trips and a +1 trip below code 0 fail")
def _():
    fails("comparator_trim", CASES / "trim_garbled")
    fails("comparator_trim", CASES / "trim_missing")
    fails("comparator_trim", CASES / "absent")
    for label, change in (("repeated", lambda text: text + "trip_code_plus1_mv = 6\n"),
                          ("below", lambda text: text.replace("trip_code_plus1_mv = 6", "trip_code_plus1_mv = 0.5"))):
        folder = edited(CASES / "trim_good", {"run.log": change})
        code, _ = post("comparator_trim", folder)
        shutil.rmtree(folder)
        expect(code != 0, f"{label}: passed")


@case("ctle offset: offset, reach either way, steps of 2.0 and 2.5 mV, monotonic")
def _():
    code, figures = post("ctle_offset", CASES / "offset_good")
    expect(code == 0, f"exit {code}")
    near(figures, "offset_mv", 1.0)
    near(figures, "reach_down_mv", 62.0)
    near(figures, "reach_up_mv", 77.5)
    near(figures, "largest_step_mv", 2.5)
    near(figures, "smallest_step_mv", 2.0)
    near(figures, "monotonic", 1)


@case("ctle offset: a step up in the transfer is not monotonic, either half")
def _():
    for rising, falling in (("output_code_plus5_mv = -9", "output_code_plus6_mv = -11"),
                            ("output_code_minus6_mv = 16", "output_code_minus5_mv = 13.5")):
        swap = rising.split(" = ")[0] + " = " + falling.split(" = ")[1]
        back = falling.split(" = ")[0] + " = " + rising.split(" = ")[1]
        folder = edited(CASES / "offset_good", {"run.log": lambda text: text.replace(rising, "@").replace(falling, back).replace("@", swap)})
        code, figures = post("ctle_offset", folder)
        shutil.rmtree(folder)
        expect(code == 0, f"exit {code}")
        near(figures, "monotonic", 0)


@case("ctle offset: garbled, missing and stray codes, a wrong centre tap and no supply fail")
def _():
    fails("ctle_offset", CASES / "offset_garbled")
    fails("ctle_offset", CASES / "offset_missing")
    fails("ctle_offset", CASES / "offset_good", vdd=None)
    fails("ctle_offset", CASES / "offset_good", vdd="0.665")
    for label, change in (("repeated", lambda text: text + "output_code_plus3_mv = -5\n"),
                          ("minus zero", lambda text: text + "output_code_minus0_mv = 1\n"),
                          ("beyond 31", lambda text: text + "output_code_plus32_mv = -63\n"),
                          ("tap", lambda text: text.replace("centre_tap_code_plus9 = 0.500005", "centre_tap_code_plus9 = 0.52"))):
        folder = edited(CASES / "offset_good", {"run.log": change})
        code, _ = post("ctle_offset", folder)
        shutil.rmtree(folder)
        expect(code != 0, f"{label}: passed")


@case("ctle common mode: errors +3, -1, +5, -3 mV give worst +5, sigma sqrt(40/3), mean +1")
def _():
    code, figures = post("ctle_common_mode", CASES / "common_mode_good")
    expect(code == 0, f"exit {code}")
    near(figures, "worst_error_mv", 5.0)
    near(figures, "sigma_mv", 3.65)
    near(figures, "mean_mv", 1.0)
    near(figures, "seeds", 4)
    near(figures, "error_seed2_mv", -1.0)


@case("ctle common mode: the worst is the largest magnitude, negative or positive, in either seed order")
def _():
    def negate(text):
        return re.sub(r"common_seed(\d+)_mv = (\d+)", lambda match: f"common_seed{match[1]}_mv = {900 - int(match[2])}", text)

    def reverse(text):
        return re.sub(r"_seed(\d+)_mv", lambda match: f"_seed{5 - int(match[1])}_mv", text)

    for label, change, worst in (("negated", negate, -5.0), ("reversed", reverse, 5.0),
                                 ("negated and reversed", lambda text: reverse(negate(text)), -5.0)):
        folder = edited(CASES / "common_mode_good", {"run.log": change})
        code, figures = post("ctle_common_mode", folder)
        shutil.rmtree(folder)
        expect(code == 0, f"{label}: exit {code}")
        near(figures, "worst_error_mv", worst)


@case("ctle common mode: garbled, missing and repeated points, a gap in the seeds and a wrong centre tap fail")
def _():
    fails("ctle_common_mode", CASES / "common_mode_garbled")
    fails("ctle_common_mode", CASES / "common_mode_missing")
    fails("ctle_common_mode", CASES / "common_mode_good", vdd=None)
    for label, change in (("repeated", lambda text: text + "common_seed1_mv = 453\n"),
                          ("gap", lambda text: text.replace("_seed2_mv", "_seed6_mv")),
                          ("tap", lambda text: text.replace("centre_tap_seed3_mv = 500", "centre_tap_seed3_mv = 650"))):
        folder = edited(CASES / "common_mode_good", {"run.log": change})
        code, _ = post("ctle_common_mode", folder)
        shutil.rmtree(folder)
        expect(code != 0, f"{label}: passed")


@case("ctle long run: code 0 has 80 mV on the n side against 100 mV, code 7 250 against 200 mV")
def _():
    code, figures = post("ctle_long_run", CASES / "long_run_good")
    expect(code == 0, f"exit {code}")
    near(figures, "tail_vdsat_gain0_mv", 100.0)
    near(figures, "tail_vdsat_gain7_mv", 200.0)
    near(figures, "tail_margin_gain7_mv", 50.0)
    near(figures, "common_shift_gain0_mv", 21.0)
    near(figures, "common_shift_gain7_mv", -28.0)
    near(figures, "worst_gain_code", 0)
    near(figures, "tail_vds_min_mv", 80.0)
    near(figures, "tail_vdsat_mv", 100.0)
    near(figures, "tail_margin_mv", -20.0)
    near(figures, "common_shift_mv", -28.0)


@case("ctle long run: with the codes' runs swapped the worst code is 7")
def _():
    folder = edited(CASES / "long_run_good", {})
    zero, seven = (folder / "waves_gain0.txt").read_text(), (folder / "waves_gain7.txt").read_text()
    (folder / "waves_gain0.txt").write_text(seven)
    (folder / "waves_gain7.txt").write_text(zero)
    log = (folder / "run.log").read_text()
    (folder / "run.log").write_text(log.replace("step_gain0 = 0.000102", "step_gain0 = 0.000101")
                                    .replace("step_gain7 = 0.000101", "step_gain7 = 0.000102"))
    code, figures = post("ctle_long_run", folder)
    shutil.rmtree(folder)
    expect(code == 0, f"exit {code}")
    near(figures, "worst_gain_code", 7)
    near(figures, "tail_margin_mv", -20.0)
    near(figures, "common_shift_mv", -28.0)


@case("ctle long run: garbled and missing waves, a missing figure and probes unlike the tail fail")
def _():
    fails("ctle_long_run", CASES / "long_run_garbled")
    fails("ctle_long_run", CASES / "long_run_missing")
    for label, changes in (("figure", {"run.log": lambda text: text.replace("idle_common_gain7 = 0.45\n", "")}),
                           ("falling probe", {"run.log": lambda text: text.replace("step_gain7 = 0.000101", "step_gain7 = 0.000099")}),
                           ("fins", {"cells.spice": lambda text: text.replace("nfin=2160", "nfin=1080")}),
                           ("cells", {"cells.spice": lambda text: ""})):
        folder = edited(CASES / "long_run_good", changes)
        code, _ = post("ctle_long_run", folder)
        shutil.rmtree(folder)
        expect(code != 0, f"{label}: passed")


finish("block posts")
