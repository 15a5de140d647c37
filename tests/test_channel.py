#!/usr/bin/env python3
import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import channel_fit  # noqa: E402

AC_STEP = 5e6
AC_POINTS = 20000
TIME_STEP = 1e-12
TRAN_STOP = 4e-9

PULSE_START = 100e-12
PULSE_WIDTH = 125e-12
PULSE_RAMP = 15e-12 / 0.8
PULSE_AMPLITUDE = 1.0

PEAK_LIMIT = 0.03
PEAK_TIME_LIMIT = 5e-12
# a one-sample shift of the channel response moves it by about 1 % of the peak
WAVEFORM_LIMIT = 0.003
TRACE_LOSS_4G = 14.0
TRACE_LOSS_TOLERANCE = 0.5


class ChannelError(Exception):
    pass


def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        raise ChannelError("ngspice not found")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / (Path(deck).stem + ".log")).write_text(log)
    check_log(log, result.returncode)
    return log


def check_log(log, returncode):
    # ngspice can exit 0 after an aborted analysis, so the log is read as well
    if returncode != 0:
        raise ChannelError(f"ngspice exit {returncode}")
    for line in log.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "aborted" in lower or "timestep too small" in lower:
            raise ChannelError(f"ngspice: {line.strip()}")
    if "No. of Data Rows" not in log:
        raise ChannelError("ngspice ran no analysis")


def read_table(path, names, rows):
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"missing output {path.name}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != names:
        raise ChannelError(f"{path.name}: header is not {' '.join(names)}")
    table = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ChannelError(f"{path.name} line {number}: {len(fields)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ChannelError(f"{path.name} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ChannelError(f"{path.name} line {number}: not finite")
        table.append(values)
    if len(table) != rows:
        raise ChannelError(f"{path.name}: {len(table)} rows, expected {rows}")
    return np.array(table)


def check_grid(values, start, step, what):
    expected = start + step * np.arange(len(values))
    if np.max(np.abs(values - expected)) > 1e-6 * step:
        raise ChannelError(f"{what} grid is not {step:g} from {start:g}")


def pulse_spectrum(frequency):
    centre = PULSE_START + PULSE_RAMP / 2 + PULSE_WIDTH / 2
    return (PULSE_AMPLITUDE * PULSE_WIDTH * np.sinc(frequency * PULSE_WIDTH) * np.sinc(frequency * PULSE_RAMP)
            * np.exp(-2j * np.pi * frequency * centre))


def ifft_response(frequency, transfer, samples):
    """Response to the test pulse from a transfer sampled at AC_STEP, AC_STEP * 2, ..."""
    check_grid(frequency, AC_STEP, AC_STEP, "frequency")
    length = int(round(1.0 / (AC_STEP * TIME_STEP)))
    spectrum = np.zeros(length // 2 + 1, dtype=complex)
    spectrum[1:len(transfer) + 1] = transfer
    # the coupling capacitors hold for far longer than the window, so the dc bin takes the lowest magnitude
    spectrum[0] = abs(transfer[0])
    bins = np.arange(len(spectrum)) * AC_STEP
    return np.fft.irfft(spectrum * pulse_spectrum(bins), n=length)[:samples] / TIME_STEP


def compare(reference, measured):
    reference = np.asarray(reference, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if reference.shape != measured.shape or reference.size == 0:
        raise ChannelError("waveforms differ in length")
    peak = reference.max()
    if peak <= 0:
        raise ChannelError("reference has no positive peak")
    result = {
        "peak_error": abs(measured.max() - peak) / peak,
        "peak_shift": abs(int(measured.argmax()) - int(reference.argmax())) * TIME_STEP,
        "waveform_error": np.max(np.abs(measured - reference)) / peak,
    }
    result["ok"] = (result["peak_error"] <= PEAK_LIMIT and result["peak_shift"] <= PEAK_TIME_LIMIT
                    and result["waveform_error"] <= WAVEFORM_LIMIT)
    return result


def loss_db(frequency, s21, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise ChannelError(f"{at:g} Hz outside the sweep")
    return float(np.interp(at, frequency, -20 * np.log10(np.abs(s21))))


def simulate(folder):
    run_ngspice(CASES / "channel_ac.sp", folder)
    ac = read_table(Path(folder) / "channel_ac.txt",
                    ["frequency", "channel_re", "channel_im", "trace_re", "trace_im"], AC_POINTS)
    run_ngspice(CASES / "channel_tran.sp", folder)
    samples = int(round(TRAN_STOP / TIME_STEP)) + 1
    tran = read_table(Path(folder) / "channel_tran.txt", ["time", "vout"], samples)
    check_grid(tran[:, 0], 0.0, TIME_STEP, "time")
    # a matched 100 ohm source and load give S21 = 2 vout / vsource
    channel = ac[:, 1] + 1j * ac[:, 2]
    return {
        "frequency": ac[:, 0],
        "channel": channel,
        "s21_channel": 2 * channel,
        "s21_trace": 2 * (ac[:, 3] + 1j * ac[:, 4]),
        "time": tran[:, 0],
        "tran": tran[:, 1],
        "ifft": ifft_response(ac[:, 0], channel, samples),
    }


def trace_elements(path):
    lines = Path(path).read_text().splitlines()
    if not lines or "generated by benches/channel_fit.py" not in lines[0]:
        raise ChannelError(f"{Path(path).name} does not say that it is generated")
    elements = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "rlc":
            try:
                elements[fields[0]] = float(fields[3])
            except (IndexError, ValueError):
                raise ChannelError(f"unreadable element: {line}") from None
    return elements


def rc_pulse(time, tau):
    def ramp(t):
        t = np.maximum(t, 0.0)
        return t - tau * (1.0 - np.exp(-t / tau))
    edges = (PULSE_START, PULSE_START + PULSE_RAMP, PULSE_START + PULSE_WIDTH, PULSE_START + PULSE_WIDTH + PULSE_RAMP)
    signs = (1, -1, -1, 1)
    return PULSE_AMPLITUDE / PULSE_RAMP * sum(s * ramp(time - e) for s, e in zip(signs, edges))


simulation = {}
cases = []


def case(name, simulated=False):
    def wrap(function):
        cases.append((name, function, simulated))
        return function
    return wrap


def expect(condition, message):
    if not condition:
        raise AssertionError(message)


def expect_raises(function, *args):
    try:
        function(*args)
    except ChannelError:
        return
    raise AssertionError(f"no ChannelError from {function.__name__}")


def rejected(reference, measured):
    try:
        return not compare(reference, measured)["ok"]
    except ChannelError:
        return True


@case("ifft of a known low-pass against its closed form")
def _():
    tau = 20e-12
    frequency = AC_STEP * np.arange(1, AC_POINTS + 1)
    samples = 1001
    time = TIME_STEP * np.arange(samples)
    exact = rc_pulse(time, tau)
    computed = ifft_response(frequency, 1.0 / (1.0 + 2j * np.pi * frequency * tau), samples)
    good = compare(exact, computed)
    expect(good["ok"] and good["waveform_error"] < 1e-3, f"closed form missed: {good}")
    for wrong, what in ((2 * computed, "doubled"), (0.5 * computed, "halved"), (-computed, "inverted"),
                        (np.roll(computed, 1), "late by one sample"), (np.roll(computed, -1), "early by one sample")):
        expect(rejected(exact, wrong), f"{what} waveform passed")
        expect(rejected(wrong, exact), f"{what} waveform passed in the other order")
    late = compare(computed, np.roll(computed, 8))
    expect(not late["ok"] and abs(late["peak_shift"] - 8 * TIME_STEP) < 1e-15, f"peak shift {late['peak_shift']}")
    expect_raises(ifft_response, frequency * 2, frequency, samples)


@case("loss read at a frequency")
def _():
    frequency = np.array([1e9, 2e9, 4e9, 8e9])
    s21 = 10 ** (-channel_fit.target_loss_db(frequency) / 20)
    expect(abs(loss_db(frequency, s21, 4e9) - 14.0) < 1e-9, "14 dB at 4 GHz")
    expect(abs(loss_db(frequency, s21 * 2, 4e9) - (14.0 - 20 * math.log10(2))) < 1e-9, "factor of 2 is 6 dB")
    expect(abs(loss_db(frequency, -s21, 4e9) - 14.0) < 1e-9, "sign of S21 does not change the loss")
    expect(abs(loss_db(frequency, s21, 3e9) - 0.5 * (loss_db(frequency, s21, 2e9) + 14.0)) < 1e-9, "interpolated")
    expect_raises(loss_db, frequency, s21, 9e9)


@case("missing or garbled ngspice output")
def _():
    names = ["time", "vout"]
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "out.txt"
        expect_raises(read_table, path, names, 2)
        path.write_text(" time vout\n 0 1\n 1e-12 2\n")
        expect(read_table(path, names, 2)[1, 1] == 2.0, "good table read")
        for text in (" time vout\n 0 1\n", " time vout\n 0 1\n 1e-12 2\n 2e-12 3\n", " time v\n 0 1\n 1e-12 2\n",
                     " time vout\n 0 1\n 1e-12\n", " time vout\n 0 1\n 1e-12 x\n", " time vout\n 0 1\n 1e-12 nan\n", ""):
            path.write_text(text)
            expect_raises(read_table, path, names, 2)
    expect_raises(check_log, "No. of Data Rows : 4\n", 1)
    expect_raises(check_log, "Error: no such vector vout\nNo. of Data Rows : 4\n", 0)
    expect_raises(check_log, "doAnalyses: TRAN:  Timestep too small\nsimulation aborted\n", 0)
    expect_raises(check_log, "Circuit: empty\n", 0)
    expect_raises(check_grid, np.array([0.0, 1e-12, 3e-12]), 0.0, 1e-12, "time")


@case("trace passive, small and on its target loss", simulated=True)
def _():
    elements = trace_elements(ROOT / "benches" / "parts" / "bench_trace.sp")
    expect(0 < len(elements) <= 60, f"{len(elements)} elements in the trace")
    expect(all(value > 0 for value in elements.values()), "an element of the trace is not positive")
    frequency, s21 = simulation["frequency"], simulation["s21_trace"]
    loss = loss_db(frequency, s21, 4e9)
    print(f"# trace loss {loss:.3f} dB at 4 GHz, {loss_db(frequency, s21, 8e9):.3f} dB at 8 GHz")
    print(f"# channel loss {loss_db(frequency, simulation['s21_channel'], 4e9):.3f} dB at 4 GHz,"
          f" {loss_db(frequency, simulation['s21_channel'], 8e9):.3f} dB at 8 GHz")
    expect(abs(loss - TRACE_LOSS_4G) <= TRACE_LOSS_TOLERANCE, f"trace loss {loss:.3f} dB at 4 GHz")
    band = (frequency >= 10e6) & (frequency <= 8e9)
    error = -20 * np.log10(np.abs(s21[band])) - channel_fit.target_loss_db(frequency[band])
    print(f"# worst trace error against the target, 10 MHz to 8 GHz: {np.max(np.abs(error)):.3f} dB")
    expect(np.max(np.abs(error)) <= channel_fit.FIT_LIMIT_DB, "fit outside 0.5 dB")


@case("pulse response, transient against ifft of S21", simulated=True)
def _():
    result = compare(simulation["ifft"], simulation["tran"])
    peak = simulation["tran"].max()
    print(f"# pulse peak {peak * 1e3:.2f} mV at {simulation['time'][simulation['tran'].argmax()] * 1e12:.0f} ps,"
          f" peak error {result['peak_error'] * 100:.3f} %, shift {result['peak_shift'] * 1e12:.0f} ps,"
          f" worst sample {result['waveform_error'] * 100:.4f} % of the peak")
    expect(result["ok"], f"transient and ifft differ: {result}")
    tail = np.max(np.abs(simulation["tran"][-500:])) / peak
    expect(tail < 0.02, f"response has not settled, {tail * 100:.1f} % of the peak in the last 500 ps")


def stub_deck(channel):
    parts = ROOT / "benches" / "parts"
    return (f"* passive channel {channel} into the termination\n"
            f".include {parts / 'bench_tx.sp'}\n.include {parts / 'bench_channel.sp'}\n"
            f".include {parts / 'bench_channel_stub.sp'}\n"
            f"vpat pat 0 pwl(0 0 {PULSE_START:.4e} 0 {PULSE_START + PULSE_RAMP:.4e} 1 "
            f"{PULSE_START + PULSE_WIDTH:.4e} 1 {PULSE_START + PULSE_WIDTH + PULSE_RAMP:.4e} 0)\n"
            f"xtx pat txp txn bench_tx\nxch txp txn outp outn 0 {channel}\n"
            "rp outp cm 50\nrn cm outn 50\nvcm cm 0 0.5\n"
            f".control\nset wr_singlescale\nset wr_vecnames\ntran {TIME_STEP:g} {TRAN_STOP:g} 0 {TIME_STEP:g}\n"
            f"let vout = v(outp) - v(outn)\nlinearize vout\nwrdata {channel}.txt vout\n.endc\n.end\n")


def stub_echo(time, plain, stubbed):
    """Where the stub's difference from the plain channel peaks after the plain peak, and how high."""
    peak = int(plain.argmax())
    difference = stubbed - plain
    after = peak + int(np.argmax(difference[peak:]))
    return {"delay": (after - peak) * TIME_STEP, "echo": difference[after] / plain[peak],
            "dip": difference[peak] / plain[peak]}


@case("stub echo one round trip after the main pulse", simulated=True)
def _():
    echo = simulation["stub_echo"]
    print(f"# stub echo {echo['echo'] * 100:.1f} % of the peak {echo['delay'] * 1e12:.0f} ps after it, "
          f"dip {echo['dip'] * 100:.1f} % at the peak")
    # 200 ohm on 25 ohm takes 11 % at first and returns 2 x 25 / 225 of the pulse 140 ps later, less
    # the quarter that the stub's loss takes; the 11 % load on the falling main pulse moves the
    # difference's peak about 13 ps later and lowers it
    expect(abs(echo["delay"] - 140e-12) <= 20e-12, f"echo {echo['delay'] * 1e12:.0f} ps after the peak")
    expect(0.09 <= echo["echo"] <= 0.15, f"echo {echo['echo'] * 100:.1f} % of the peak")
    expect(-0.16 <= echo["dip"] <= -0.06, f"dip {echo['dip'] * 100:.1f} % of the peak")


def simulate_stub(folder):
    waves = {}
    for channel in ("bench_channel", "bench_channel_stub"):
        deck = Path(folder) / f"{channel}.sp"
        deck.write_text(stub_deck(channel))
        run_ngspice(deck, folder)
        samples = int(round(TRAN_STOP / TIME_STEP)) + 1
        table = read_table(Path(folder) / f"{channel}.txt", ["time", "vout"], samples)
        check_grid(table[:, 0], 0.0, TIME_STEP, "time")
        waves[channel] = table[:, 1]
    return {"stub_echo": stub_echo(table[:, 0], waves["bench_channel"], waves["bench_channel_stub"])}


def main():
    with tempfile.TemporaryDirectory() as folder:
        try:
            simulation.update(simulate(folder))
            simulation.update(simulate_stub(folder))
            failure = None
        except Exception as error:
            failure = f"{type(error).__name__}: {error}"

    results = []
    for name, function, simulated in cases:
        try:
            if simulated and failure:
                raise ChannelError(failure)
            function()
            results.append((name, None))
        except Exception as error:  # a crash is a failure of the case
            results.append((name, f"{type(error).__name__}: {error}"))

    passed = sum(1 for _, error in results if error is None)
    failed = len(results) - passed
    for name, error in results:
        print(f"{'ok  ' if error is None else 'FAIL'} {name}" + ("" if error is None else f": {error}"))
    print(f"channel: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
