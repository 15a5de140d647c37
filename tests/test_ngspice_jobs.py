#!/usr/bin/env python3
"""Runs shared between benches: the content key of a deck and the copy of an identical run."""
import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from harness import case, expect, expect_raises, finish  # noqa: E402
import ngspice_jobs  # noqa: E402

DECK = """* rc step for the shared-run tests
.include {part}
v1 in 0 pwl(0 0 1n 1)
xrc in out rc_part
.tran 10p 5n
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


def setup(root, name, ohm=1000, part_name="part.sp", extra=None):
    """A run folder with its deck, and the included part in a folder of its own."""
    parts = root / f"parts_{name}"
    parts.mkdir(parents=True, exist_ok=True)
    (parts / part_name).write_text(PART.format(ohm=ohm))
    folder = root / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "rc.sp"
    deck.write_text(DECK.format(part=parts / part_name))
    if extra:
        (folder / extra[0]).write_text(extra[1])
    return deck


def last_value(path):
    return float(path.read_text().strip().split("\n")[-1].split()[1])


def with_cache(test):
    def run():
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            saved = {name: os.environ.get(name) for name in ("ILMORA_DECK_CACHE", "ILMORA_SLOT_DIR", "SPICE_USERINIT_DIR")}
            os.environ["ILMORA_DECK_CACHE"] = str(root / "cache")
            os.environ["ILMORA_SLOT_DIR"] = str(root / "slots")
            os.environ.pop("SPICE_USERINIT_DIR", None)
            ngspice_jobs.shared_runs.clear()
            try:
                test(root)
            finally:
                for name, value in saved.items():
                    if value is None:
                        os.environ.pop(name, None)
                    else:
                        os.environ[name] = value
    return run


@case("the key follows included content, not its path")
@with_cache
def _(root):
    first, second = setup(root, "a"), setup(root, "b")
    expect(ngspice_jobs.deck_key(first) == ngspice_jobs.deck_key(second), "same content in other folders")
    expect(ngspice_jobs.deck_key(first) != ngspice_jobs.deck_key(setup(root, "c", ohm=2000)),
           "a changed part changes the key")
    expect(ngspice_jobs.deck_key(first) != ngspice_jobs.deck_key(setup(root, "d", extra=("codes.inc", "x"))),
           "another file in the run folder changes the key")
    titled = setup(root, "f")
    titled.write_text(titled.read_text().replace("* rc step for the shared-run tests", "* the same deck, titled for another bench"))
    (root / "parts_f" / "part.sp").write_text("* part of another bench\n" + PART.format(ohm=1000))
    expect(ngspice_jobs.deck_key(first) == ngspice_jobs.deck_key(titled), "whole-line comments are not content")
    changed = setup(root, "e")
    changed.write_text(changed.read_text().replace(".tran 10p 5n", ".tran 10p 6n"))
    expect(ngspice_jobs.deck_key(first) != ngspice_jobs.deck_key(changed), "a changed deck line changes the key")


@case("a file rewritten at once at the same size gives a new key")
@with_cache
def _(root):
    deck = setup(root, "a", extra=("codes.inc", "code = 1\n"))
    first = ngspice_jobs.deck_key(deck)
    # the stamps are put back, as a rewrite within one clock tick leaves them
    for path, text in ((deck.parent / "codes.inc", "code = 2\n"), (root / "parts_a" / "part.sp", None)):
        stamp = path.stat()
        path.write_text(text or path.read_text().replace("1p", "2p"))
        os.utime(path, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
        expect(ngspice_jobs.deck_key(deck) != first, f"a same-size rewrite of {path.name} was missed")
        first = ngspice_jobs.deck_key(deck)


@case("a missing include fails the key")
@with_cache
def _(root):
    deck = setup(root, "a")
    (root / "parts_a" / "part.sp").unlink()
    expect_raises(ngspice_jobs.SimulationError, ngspice_jobs.deck_key, deck)


@case("an identical deck is taken from the first run, with its outputs and without its seconds")
@with_cache
def _(root):
    first, second = setup(root, "a"), setup(root, "b")
    _, seconds = ngspice_jobs.run_ngspice(first, quiet=True)
    expect(seconds >= 0 and not ngspice_jobs.shared_runs, "the first run is the bench's own")
    text, taken = ngspice_jobs.run_ngspice(second, quiet=True)
    expect(taken == 0.0 and len(ngspice_jobs.shared_runs) == 1, f"taken {taken}, shared {ngspice_jobs.shared_runs}")
    expect(abs(ngspice_jobs.shared_seconds() - seconds) < 1e-9, "the shared seconds are the first run's")
    expect("DONE" in text.split(), "the first run's log comes with it")
    expect(last_value(second.parent / "out.txt") == last_value(first.parent / "out.txt"), "the table is the same")
    # an RC of 1 ns reaches 1 - e^-4 of the step 4 ns after the ramp's end; 2 ns would stop at 1 - e^-2
    expect(abs(last_value(first.parent / "out.txt") - (1 - 2.718281828 ** -4)) < 0.03,
           f"the run itself is right: {last_value(first.parent / 'out.txt')}")
    other = setup(root, "c", ohm=2000)
    _, own = ngspice_jobs.run_ngspice(other, quiet=True)
    expect(len(ngspice_jobs.shared_runs) == 1, "a changed part runs on its own")
    expect(last_value(other.parent / "out.txt") < last_value(first.parent / "out.txt") - 0.05, "and slower")


@case("a failed run fails alike for the bench that takes it")
@with_cache
def _(root):
    paths = []
    for name in ("a", "b"):
        folder = root / name
        folder.mkdir()
        paths.append(folder / "broken.sp")
        paths[-1].write_text(BROKEN)
    expect_raises(ngspice_jobs.SimulationError, ngspice_jobs.run_ngspice, paths[0], None, True)
    try:
        ngspice_jobs.run_ngspice(paths[1], None, True)
        expect(False, "the copy passed")
    except ngspice_jobs.SimulationError as error:
        expect("never reached its end" in str(error) and "identical run" in str(error), str(error))
    expect(paths[1].with_suffix(".log").exists(), "with the failed run's log")


@case("a waiting run of a higher rank takes the freed slot first, whichever waited longer")
@with_cache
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
@with_cache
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


finish("ngspice jobs")
