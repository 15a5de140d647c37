#!/usr/bin/env python3
"""ngspice runs of the benches: each run its own, core slots and their ranks."""
import contextlib
import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from harness import case, expect, expect_raises, finish  # noqa: E402
import ngspice_jobs  # noqa: E402

DECK = """* rc step for the run tests
.include {part}
v1 in 0 pwl(0 0 1n 1)
xrc in out rc_part
.tran 1p 5n
.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(out)
echo DONE
.endc
.end
"""
PART = ".subckt rc_part a b\nr1 a b {ohm}\nc1 b 0 1p\n.ends\n"
BROKEN = "* a deck that never reaches its end\nv1 in 0 1\n.tran 10p 1n\n.control\nrun\n.endc\n.end\n"


def setup(root, name, ohm=1000):
    """A run folder with its deck, and the included part in a folder of its own."""
    parts = root / f"parts_{name}"
    parts.mkdir(parents=True, exist_ok=True)
    (parts / "part.sp").write_text(PART.format(ohm=ohm))
    folder = root / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "rc.sp"
    deck.write_text(DECK.format(part=parts / "part.sp"))
    return deck


def last_value(path):
    return float(path.read_text().strip().split("\n")[-1].split()[1])


@contextlib.contextmanager
def kept_environment(*names):
    """Puts the named environment variables back as they were."""
    saved = {name: os.environ.get(name) for name in names}
    try:
        yield
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def in_scratch(test):
    def run():
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            with kept_environment("ILMORA_SLOT_DIR", "SPICE_USERINIT_DIR"):
                os.environ["ILMORA_SLOT_DIR"] = str(root / "slots")
                os.environ.pop("SPICE_USERINIT_DIR", None)
                test(root)
    return run


def files_under(root):
    return {path for path in root.rglob("*") if path.is_file() and "slots" not in path.relative_to(root).parts}


@case("every run of an identical deck is the bench's own, costs its own CPU and writes only in its folder")
@in_scratch
def _(root):
    first, second = setup(root, "a"), setup(root, "b")
    before = files_under(root)
    _, seconds = ngspice_jobs.run_ngspice(first, quiet=True)
    text, again = ngspice_jobs.run_ngspice(second, quiet=True)
    _, rerun = ngspice_jobs.run_ngspice(first, quiet=True)
    expect(seconds > 0 and again > 0 and rerun > 0, f"CPU seconds {seconds}, {again}, {rerun}")
    expect(0.3 < again / seconds < 3 and 0.3 < rerun / seconds < 3,
           f"the same deck costs alike each time: {seconds:.3f}, {again:.3f}, {rerun:.3f} CPU s")
    expect("DONE" in text.split(), "each run has its own log")
    new = files_under(root) - before
    outside = [path for path in new if path.parent not in (first.parent, second.parent)]
    expect(not outside, f"written outside the run folders: {sorted(map(str, outside))}")
    expect(not any((root / name).exists() for name in ("build", "cache")), "no store of runs")
    # an RC of 1 ns reaches 1 - e^-4 of the step 4 ns after the ramp's end; 2 ns would stop at 1 - e^-2
    for deck in (first, second):
        expect(abs(last_value(deck.parent / "out.txt") - (1 - 2.718281828 ** -4)) < 0.03,
               f"the run itself is right: {last_value(deck.parent / 'out.txt')}")
    other = setup(root, "c", ohm=2000)
    ngspice_jobs.run_ngspice(other, quiet=True)
    expect(last_value(other.parent / "out.txt") < last_value(first.parent / "out.txt") - 0.05, "a slower RC is slower")


@case("a failed run fails each time it runs")
@in_scratch
def _(root):
    paths = []
    for name in ("a", "b"):
        folder = root / name
        folder.mkdir()
        paths.append(folder / "broken.sp")
        paths[-1].write_text(BROKEN)
    for path in paths + paths[:1]:
        try:
            ngspice_jobs.run_ngspice(path, None, True)
            expect(False, f"{path.parent.name} passed")
        except ngspice_jobs.SimulationError as error:
            expect("never reached its end" in str(error), str(error))
        expect(path.with_suffix(".log").exists(), "with the failed run's own log")


@case("a waiting run of a higher rank takes the freed slot first, whichever waited longer")
@in_scratch
def _(root):
    import subprocess
    import threading
    import time
    saved = os.environ.get("ILMORA_SLOTS")
    os.environ["ILMORA_SLOTS"] = "1"
    try:
        for first_rank, second_rank in ((0, 1), (1, 0)):
            order, release = [], threading.Event()

            def hold():
                with ngspice_jobs.core_slot():
                    release.wait(10)

            def wait(rank):
                with ngspice_jobs.core_slot(rank):
                    order.append(rank)

            holder = threading.Thread(target=hold)
            holder.start()
            time.sleep(0.3)
            waiters = []
            for rank in (first_rank, second_rank):
                waiters.append(threading.Thread(target=wait, args=(rank,)))
                waiters[-1].start()
                time.sleep(0.5)
            release.set()
            for thread in [holder] + waiters:
                thread.join(10)
            expect(order == [1, 0], f"rank 0 waiting {'first' if first_rank == 0 else 'second'}: order {order}")

        # the marker of a run that died waiting holds nobody back
        dead = subprocess.Popen(["true"])
        dead.wait()
        (root / "slots" / f"wait-1-{dead.pid}-1").touch()
        done = []
        thread = threading.Thread(target=lambda: done.append(ngspice_jobs.core_slot(0).__enter__() is None))
        thread.start()
        thread.join(5)
        expect(done == [True] and not (root / "slots" / f"wait-1-{dead.pid}-1").exists(),
               "a dead waiter's marker is removed and the slot taken")

        # a marker that nobody has touched for a while holds nobody back, whatever its process number
        old = root / "slots" / f"wait-1-{os.getpid()}-2"
        old.touch()
        stale = time.time() - 2 * ngspice_jobs.MARKER_STALE_SECONDS
        os.utime(old, (stale, stale))
        expect(not ngspice_jobs._outranked(root / "slots", 0) and not old.exists(),
               "a stale marker of a live process is removed and outranks nobody")
        fresh = root / "slots" / f"wait-1-{os.getpid()}-3"
        fresh.touch()
        expect(ngspice_jobs._outranked(root / "slots", 0) and fresh.exists(), "a fresh marker of a live process outranks")
        fresh.unlink()
    finally:
        if saved is None:
            os.environ.pop("ILMORA_SLOTS", None)
        else:
            os.environ["ILMORA_SLOTS"] = saved


@case("a worker's runs keep the rank of the thread that submitted them, or the rank given")
@in_scratch
def _(root):
    import concurrent.futures
    import contextlib
    import contextvars
    seen = []
    real_slot = ngspice_jobs.core_slot

    @contextlib.contextmanager
    def recording_slot(rank=0):
        seen.append(rank)
        with real_slot(rank):
            yield

    def ranked_here():
        ngspice_jobs.slot_rank.set(1)
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            carried = ngspice_jobs.submit(pool, ngspice_jobs.slot_rank.get).result()
            given = ngspice_jobs.submit(pool, ngspice_jobs.slot_rank.get, rank=2).result()
            plain = pool.submit(ngspice_jobs.slot_rank.get).result()
            ngspice_jobs.submit(pool, ngspice_jobs.run_ngspice, setup(root, "ranked"), None, True).result()
            ngspice_jobs.submit(pool, ngspice_jobs.run_ngspice, setup(root, "given", ohm=1500), None, True,
                                rank=0).result()
        return carried, given, plain, ngspice_jobs.slot_rank.get()

    ngspice_jobs.core_slot = recording_slot
    try:
        carried, given, plain, after = contextvars.copy_context().run(ranked_here)
    finally:
        ngspice_jobs.core_slot = real_slot
    expect((carried, given, plain) == (1, 2, 0), f"carried, given and plain: {(carried, given, plain)}")
    expect(seen == [1, 0], f"ngspice runs at the submitting thread's rank, then at the rank given: {seen}")
    expect(after == 1 and ngspice_jobs.slot_rank.get() == 0, "the rank stays in the context that set it")


@case("a bench's header, netlist, folder and supply come from signoff, and a missing or garbled one fails")
def _():
    class BenchError(Exception):
        pass
    with kept_environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"), \
            tempfile.TemporaryDirectory() as scratch:
        good = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "0.665",
                "SIGNOFF_DIR": str(Path(scratch) / "run")}
        os.environ.update(good)
        env, folder, vdd = ngspice_jobs.signoff_env(BenchError)
        expect(env == {"header": "h.spice", "netlist": "n.spice"} and vdd == 0.665, f"read {env} {vdd}")
        expect(folder == Path(scratch) / "run" and folder.is_dir(), f"run folder {folder}")
        for name, value in (("SIGNOFF_HEADER", None), ("SIGNOFF_NETLIST", ""), ("SIGNOFF_VDD", None),
                            ("SIGNOFF_VDD", "0.7V")):
            os.environ.update(good)
            if value is None:
                del os.environ[name]
            else:
                os.environ[name] = value
            expect_raises(BenchError, ngspice_jobs.signoff_env, BenchError)

INTERLEAVED = """* results printed between messages on stderr
v1 a 0 1
r1 a 0 1k
.control
op
foreach index {indices}
  echo "result line$index 0.0123456789"
  let nothing = missing_vector_$index
end
echo DONE
.endc
.end
"""


@case("printed results stay whole between the messages that ngspice writes to stderr")
def _():
    with tempfile.TemporaryDirectory() as scratch:
        deck = Path(scratch) / "run" / "interleaved.sp"
        deck.parent.mkdir()
        deck.write_text(INTERLEAVED.format(indices=" ".join(str(index) for index in range(1, 201))))
        text, _ = ngspice_jobs.run_ngspice(deck, quiet=True)
        lines = [line for line in text.split("\n") if "result line" in line]
        whole = [line for line in lines if line.startswith("result line") and line.endswith(" 0.0123456789")]
        expect(len(whole) == 200 and len(lines) == 200, f"{len(whole)} whole result lines of {len(lines)}")


PLAIN = """* plain deck for the placing tests
.include kit.sp
.include $ROOT/benches/parts/bench_refs.sp
.include stimulus.sp
.end
"""


@case("a plain deck is placed with its root, kit and data files, and a missing, extra or clashing file fails")
def _():
    with tempfile.TemporaryDirectory() as scratch:
        decks = Path(scratch) / "decks"
        decks.mkdir()
        (decks / "plain.sp").write_text(PLAIN)
        env = {"header": "/kit/h.spice", "netlist": "/kit/n.spice"}
        path = ngspice_jobs.place_deck("plain", Path(scratch) / "run", env, {"stimulus.sp": "v1 a 0 1\n"},
                                       decks=decks)
        text = path.read_text()
        expect(path.name == "plain.sp" and f".include {ngspice_jobs.ROOT}/benches/parts/bench_refs.sp" in text
               and "$ROOT" not in text, f"placed deck:\n{text}")
        expect((path.parent / "kit.sp").read_text() == ".include /kit/h.spice\n.include /kit/n.spice\n",
               "kit.sp includes the header, then the netlist")
        expect((path.parent / "stimulus.sp").read_text() == "v1 a 0 1\n", "data file written as given")
        again = ngspice_jobs.place_deck("plain", Path(scratch) / "run", env, {"stimulus.sp": "v1 a 0 1\n"},
                                        decks=decks)
        expect(again == path, "the same deck placed again in its folder")
        expect_raises(ngspice_jobs.SimulationError, ngspice_jobs.place_deck, "plain", Path(scratch) / "run", env,
                      {"stimulus.sp": "v1 a 0 2\n"}, None, decks)
        expect_raises(ngspice_jobs.SimulationError, ngspice_jobs.place_deck, "plain", Path(scratch) / "other", env,
                      {}, None, decks)
        expect_raises(ngspice_jobs.SimulationError, ngspice_jobs.place_deck, "plain", Path(scratch) / "third", env,
                      {"stimulus.sp": "", "spare.sp": ""}, None, decks)
        expect_raises(ngspice_jobs.SimulationError, ngspice_jobs.place_deck, "absent", Path(scratch) / "fourth", env,
                      {}, None, decks)


finish("ngspice jobs")
