#!/usr/bin/env python3
"""Lane bench: characterise the front end at the corner, run the model, then the whole transistor lane."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UI = 125e-12
EDGE = 15e-12 / 0.8
TX_START = 300e-12
CLOCK_START = 500e-12
WARMUP_BITS = 48
COUNTED_BITS = 384
TAIL_BITS = 24
PULSE_SPAN = 8e-9
# 2 ps moved the CTLE output by under 1 mV against 1 ps, at less than half the CPU time
MAX_STEP = "2p"
GAIN_CODES = range(8)
PRBS_SEED = 0x7F
RECORDED_PHASE = ROOT / "benches" / "lane_phase.txt"
LEVELS = ["circuits/rx_slice.sp", "circuits/rx_detector.sp", "circuits/rx_front_end.sp"]
PARTS = ["benches/parts/bench_tx.sp", "benches/parts/bench_channel.sp",
         "benches/parts/bench_supply.sp", "benches/parts/bench_clocks.sp", "benches/parts/bench_refs.sp"]
SLICES, COMPARATORS = 4, 7


class LaneError(Exception):
    pass


def prbs7(seed, count):
    state, bits = seed & 0x7F, []
    if state == 0:
        raise LaneError("a PRBS7 seed of zero never leaves zero")
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pattern_pwl(levels):
    """PWL points of a +-1 V symbol stream starting at TX_START from 0 V, linear edges of EDGE."""
    points, previous = [(0.0, 0.0)], 0.0
    for index, level in enumerate(levels):
        boundary = TX_START + index * UI
        if level != previous:
            points += [(boundary - EDGE / 2, previous), (boundary + EDGE / 2, level)]
        previous = level
    end = TX_START + len(levels) * UI
    if previous != 0.0:
        points += [(end - EDGE / 2, previous), (end + EDGE / 2, 0.0)]
    return points


def pwl_source(name, node, points):
    body = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"{name} {node} 0 pwl({body})\n"


def code_ties(prefix, value, width, supply="avdd"):
    """Static logic levels through 1 kohm, standing in for the logic's output drivers."""
    lines = []
    for bit in range(width):
        rail = supply if (value >> bit) & 1 else "0"
        lines.append(f"r{prefix}{bit} {prefix}{bit} {rail} 1k")
    return lines


def trim_ports():
    return [f"tr{s}_{k}{b}" for s in range(SLICES) for k in range(COMPARATORS) for b in ("s", "4", "3", "2", "1", "0")] + \
           [f"trd{b}" for b in ("s", "4", "3", "2", "1", "0")]


def includes(env):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {ROOT / path}" for path in LEVELS + PARTS]
    return "\n".join(lines) + "\n"


def front_end(gain_code, detector_code, clocks):
    """The receiver between pads and latch outputs, with its static codes tied off."""
    outputs = [f"q{s}_{k}" for s in range(SLICES) for k in range(COMPARATORS)]
    ports = ["padp", "padn", "vrefh", "vrefl", "vdeth", "vdetl", "ibias", *clocks,
             "g2", "g1", "g0", "cal_en", "dc5", "dc4", "dc3", "dc2", "dc1", "dc0",
             *trim_ports(), *outputs, "det_out", "clk2g", "avdd", "0"]
    lines = ["xfe " + " ".join(ports) + " rx_front_end"]
    lines += code_ties("g", gain_code, 3)
    lines += code_ties("dc", detector_code, 6)
    lines += ["rcal_en cal_en 0 1k"]
    lines += [f"r{port} {port} 0 1k" for port in trim_ports()]
    lines += [f"cl{name} {name} 0 1f" for name in outputs + ["det_out"]]
    lines += ["clclk2g clk2g 0 5f"]
    return "\n".join(lines) + "\n"


def bench(pattern, phase_ps, clocks_running):
    lines = [pwl_source("vpat", "pat", pattern_pwl(pattern)),
             "xtx pat txp txn bench_tx",
             "xch txp txn padp padn 0 bench_channel",
             "xsup avdd 0 bench_supply",
             "xref vrefh vrefl vdeth vdetl ibias 0 bench_refs"]
    if clocks_running:
        lines.append(f"xclk ck0 ck1 ck2 ck3 0 bench_clocks phase_ps={phase_ps:g}")
    else:
        lines += [f"rck{k} ck{k} 0 50" for k in range(4)]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_path):
    """Run one deck in its own folder; returns the log and the CPU seconds that ngspice used."""
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    if code != 0 or "simulation(s) aborted" in text or "Timestep too small" in text:
        raise LaneError(f"{deck_path.name}: ngspice failed (exit {code}); see {log_path}")
    if "DONE" not in text.split():
        raise LaneError(f"{deck_path.name}: the analysis never reached its end; see {log_path}")
    return text, usage.ru_utime + usage.ru_stime


def pulse_deck(env, gain_code):
    stop = TX_START + PULSE_SPAN
    return (f"* pulse response, gain code {gain_code}\n" + includes(env) + bench([1], 0, False) +
            front_end(gain_code, 40, ["ck0", "ck1", "ck2", "ck3"]) +
            f".option klu\n.tran 1p {stop:.6e} 0 {MAX_STEP}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\nrun\n"
            f"linearize\nlet vdiff = v(xfe.ctlep) - v(xfe.ctlen)\n"
            f"wrdata pulse_raw.txt vdiff\necho DONE\n.endc\n.end\n")


def chars_deck(env):
    stop = CLOCK_START + 4e-9
    return ("* clock delay and ladder taps\n" + includes(env) + bench([], 0, True) +
            front_end(3, 40, ["ck0", "ck1", "ck2", "ck3"]) +
            f".option klu\n.tran 1p {stop:.6e} 0 {MAX_STEP}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\nrun\nlinearize\n"
            "let src = v(xclk.source0)\nlet cks = v(xfe.cks0)\n"
            "let t0 = v(vrefl)\nlet t1 = v(xfe.t1)\nlet t2 = v(xfe.t2)\nlet t3 = v(xfe.t3)\n"
            "let t4 = v(xfe.t4)\nlet t5 = v(xfe.t5)\nlet t6 = v(vrefh)\n"
            "wrdata chars_raw.txt src cks t0 t1 t2 t3 t4 t5 t6\necho DONE\n.endc\n.end\n")


LANE_COLUMNS = ["clk2g", *[f"q{s}_{k}" for s in range(SLICES) for k in range(COMPARATORS)], "ctlep", "ctlen",
                "cks0", "cks1", "cks2", "cks3", "t0", "t1", "t2", "t3", "t4", "t5", "t6", "padp", "padn", "vtcm",
                "avdd", "i_avdd", "i_vrefh", "i_vrefl", "i_vdeth", "i_vdetl", "i_bias",
                "vrefh", "vrefl", "vdeth", "vdetl", "ibias"]


def lane_deck(env, bits, phase_ps, gain_code):
    stop = TX_START + len(bits) * UI
    lets = ["let clk2g = v(clk2g)"]
    lets += [f"let q{s}_{k} = v(q{s}_{k})" for s in range(SLICES) for k in range(COMPARATORS)]
    lets += ["let ctlep = v(xfe.ctlep)", "let ctlen = v(xfe.ctlen)"]
    lets += [f"let cks{s} = v(xfe.cks{s})" for s in range(SLICES)]
    lets += ["let t0 = v(vrefl)"] + [f"let t{k} = v(xfe.t{k})" for k in range(1, 6)] + ["let t6 = v(vrefh)"]
    lets += ["let padp = v(padp)", "let padn = v(padn)", "let vtcm = v(xfe.vtcm)", "let avdd = v(avdd)",
             "let i_avdd = i(v.xsup.vmeter)", "let i_vrefh = -i(v.xref.vvrefh)", "let i_vrefl = -i(v.xref.vvrefl)",
             "let i_vdeth = -i(v.xref.vvdeth)", "let i_vdetl = -i(v.xref.vvdetl)", "let i_bias = i(v.xref.vmibias)",
             "let vrefh = v(vrefh)", "let vrefl = v(vrefl)", "let vdeth = v(vdeth)", "let vdetl = v(vdetl)",
             "let ibias = v(ibias)"]
    levels = [1.0 if bit else -1.0 for bit in bits]
    return ("* ilmora lane, PRBS7 through channel and transistor front end\n" + includes(env) +
            bench(levels, phase_ps, True) + front_end(gain_code, 40, ["ck0", "ck1", "ck2", "ck3"]) +
            f".option klu\n.tran 1p {stop:.6e} 0 {MAX_STEP}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\nrun\n" +
            "\n".join(lets) + "\n" + f"wrdata lane.dat {' '.join(LANE_COLUMNS)}\necho DONE\n.endc\n.end\n")


def check_end(path, stop):
    """An aborted transient can still exit 0, so the table must reach the stop time."""
    with open(path, "rb") as table:
        table.seek(0, os.SEEK_END)
        table.seek(max(0, table.tell() - 4096))
        last = table.read().decode(errors="replace").strip().split("\n")[-1].split()
    try:
        end = float(last[0])
    except (IndexError, ValueError):
        raise LaneError(f"{path}: garbled last line") from None
    if end < stop - 2e-12:
        raise LaneError(f"{path}: the transient stopped at {end:.4e} s of {stop:.4e} s")


def read_table(path, columns):
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    if header[0] != "time" or any(name not in header for name in columns):
        raise LaneError(f"{path}: expected columns time {' '.join(columns)}, found {' '.join(header)}")
    try:
        rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise LaneError(f"{path}: {error}") from None
    if any(len(row) != len(header) for row in rows):
        raise LaneError(f"{path}: a row does not have {len(header)} columns")
    if len(rows) < 10:
        raise LaneError(f"{path}: only {len(rows)} rows")
    return {name: [row[header.index(name)] for row in rows] for name in header}


def first_crossing(times, values, level, after):
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        if values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise LaneError(f"no rising crossing of {level:g} V after {after:g} s")


def characterise(env, folder, vdd):
    workers = int(os.environ.get("LANE_WORKERS", "4"))
    decks = {}
    for code in GAIN_CODES:
        path = folder / f"pulse_g{code}" / "pulse.sp"
        path.parent.mkdir(exist_ok=True)
        path.write_text(pulse_deck(env, code))
        decks[code] = path
    chars_path = folder / "chars" / "chars.sp"
    chars_path.parent.mkdir(exist_ok=True)
    chars_path.write_text(chars_deck(env))

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_ngspice, path) for path in [*decks.values(), chars_path]]
        for job in jobs:
            job.result()

    for code, path in decks.items():
        check_end(path.parent / "pulse_raw.txt", TX_START + PULSE_SPAN)
        table = read_table(path.parent / "pulse_raw.txt", ["vdiff"])
        times, values = table["time"], table["vdiff"]
        baseline = [v for t, v in zip(times, values) if t < TX_START]
        if not baseline:
            raise LaneError(f"pulse_g{code}: no samples before the pulse")
        offset = sum(baseline) / len(baseline)
        with open(folder / f"pulse_g{code}.txt", "w") as out:
            out.write(f"# gain code {code}, baseline {offset * 1e3:.3f} mV removed, time from pulse start\n")
            for t, v in zip(times, values):
                if t >= TX_START:
                    out.write(f"{t - TX_START:.6e} {v - offset:.6e}\n")

    check_end(chars_path.parent / "chars_raw.txt", CLOCK_START + 4e-9)
    table = read_table(chars_path.parent / "chars_raw.txt", ["src", "cks"] + [f"t{k}" for k in range(7)])
    times = table["time"]
    after = CLOCK_START + 1e-9
    source_edge = first_crossing(times, table["src"], vdd / 2, after)
    buffered_edge = first_crossing(times, table["cks"], vdd / 2, source_edge - 5e-12)
    taps = {f"t{k}_v": sum(table[f"t{k}"][-200:]) / 200 for k in range(7)}
    return buffered_edge - source_edge, taps


def write_chars(folder, vdd, rscale, clock_delay, taps, phase_ps=None, gain_code=None):
    lines = [f"ui_s = {UI:.6e}", f"tx_start_s = {TX_START:.6e}", f"clock_start_s = {CLOCK_START:.6e}",
             f"clock_delay_s = {clock_delay:.6e}", f"vdd_v = {vdd:g}", f"r_term_ohm = {50 * rscale:g}",
             f"warmup_bits = {WARMUP_BITS}", f"counted_bits = {COUNTED_BITS}", f"prbs_seed = {PRBS_SEED}"]
    lines += [f"{name} = {value:.6f}" for name, value in taps.items()]
    if phase_ps is not None:
        lines += [f"phase_ps = {phase_ps:g}", f"gain_code = {gain_code}"]
    (folder / "chars.txt").write_text("\n".join(lines) + "\n")


def read_figures(text):
    figures = {}
    for line in text.split("\n"):
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def model_binary():
    binary = ROOT / "build" / "model" / "ilmora"
    if not binary.exists():
        raise LaneError(f"{binary} is missing; run make first")
    return binary


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("stage", choices=["model", "lane"])
    args = parser.parse_args()
    env = {"header": os.environ.get("SIGNOFF_HEADER"), "netlist": os.environ.get("SIGNOFF_NETLIST")}
    if not env["header"] or not env["netlist"]:
        raise LaneError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run through signoff sim or signoff run")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    rscale = float(os.environ.get("SIGNOFF_RSCALE", "1"))

    clock_delay, taps = characterise(env, folder, vdd)
    write_chars(folder, vdd, rscale, clock_delay, taps)
    print(f"# clock delay {clock_delay * 1e12:.2f} ps, ladder taps " +
          " ".join(f"{v:.4f}" for v in taps.values()))

    binary = model_binary()
    recorded = RECORDED_PHASE.read_text().split()[0]
    if corner == "tt":
        pick = subprocess.run([str(binary), "model", str(folder)], capture_output=True, text=True)
        if pick.returncode != 0:
            sys.stderr.write(pick.stderr)
            raise LaneError("the model failed to pick a phase")
        picked = float(read_figures(pick.stdout)["phase_ps"])
        move = (picked - float(recorded) + 62.5) % 125 - 62.5
        if abs(move) > 1.0:
            print(f"# note: the model now picks phase {picked:g} ps against the recorded {recorded} ps, {move:+g} ps away")
    result = subprocess.run([str(binary), "model", str(folder), "--phase-ps", recorded], capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise LaneError("the model failed")
    model = read_figures(result.stdout)
    phase_ps, gain_code = float(model["phase_ps"]), int(model["gain_code"])
    if args.stage == "model":
        return 0

    bits = prbs7(PRBS_SEED, WARMUP_BITS + COUNTED_BITS + TAIL_BITS)
    write_chars(folder, vdd, rscale, clock_delay, taps, phase_ps, gain_code)
    lane_path = folder / "lane.sp"
    lane_path.write_text(lane_deck(env, bits, phase_ps, gain_code))
    _, seconds = run_ngspice(lane_path)
    check_end(folder / "lane.dat", TX_START + len(bits) * UI)
    result = subprocess.run([str(binary), "lane", str(folder)], capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise LaneError("the lane comparison failed")
    print(f"cpu_seconds_per_bit = {seconds / len(bits):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LaneError as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
