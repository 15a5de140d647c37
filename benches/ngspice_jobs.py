"""ngspice runs shared by the command benches: core slots, run folders, end checks and tables."""

import contextlib
import contextvars
import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(Exception):
    pass


_printing = threading.Lock()


def say(text):
    """One whole line at a time, since runs report from several threads."""
    with _printing:
        print(text, flush=True)


def slot_count():
    return int(os.environ.get("ILMORA_SLOTS", str(len(os.sched_getaffinity(0)))))


def slot_folder():
    return Path(os.environ.get("ILMORA_SLOT_DIR", f"/tmp/ilmora-slots-{os.getuid()}"))


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


# a waiting run touches its marker at every poll, so a marker left this long belongs to nobody, even
# where its process number has since been given to another process
MARKER_STALE_SECONDS = 30.0


def _outranked(folder, rank):
    """Whether a live run of a higher rank than rank waits for a slot; stale markers are removed."""
    now = time.time()
    for marker in folder.glob("wait-*"):
        parts = marker.name.split("-")
        try:
            other, pid = int(parts[1]), int(parts[2])
            touched = marker.stat().st_mtime
        except (IndexError, ValueError, FileNotFoundError):
            continue
        if other <= rank:
            continue
        if _alive(pid) and now - touched < MARKER_STALE_SECONDS:
            return True
        marker.unlink(missing_ok=True)
    return False


# the slot rank of the runs that a thread starts; submit() carries it into worker threads
slot_rank = contextvars.ContextVar("slot_rank", default=0)


def submit(pool, function, *arguments, rank=None):
    """pool.submit in a copy of the caller's context, so the worker's runs keep the caller's slot rank,
    or take rank when it is given."""
    context = contextvars.copy_context()
    if rank is not None:
        context.run(slot_rank.set, rank)
    return pool.submit(context.run, function, *arguments)


@contextlib.contextmanager
def core_slot(rank=0):
    """Holds one of the machine's cores for one ngspice run.

    Sign-off starts benches and corners side by side and each bench starts runs of its own, so every
    run of every bench takes a lock on one of slot_count() files in one folder and the total stays at
    the core count. A run of a higher rank takes the next free slot before any run of a lower rank,
    so the lane's last runs do not wait behind runs that nothing waits for.
    """
    folder = slot_folder()
    folder.mkdir(parents=True, exist_ok=True)
    count = slot_count()
    handles = [open(folder / f"slot{index}", "a") for index in range(count)]
    marker = folder / f"wait-{rank}-{os.getpid()}-{threading.get_ident()}"
    held = None
    try:
        while held is None:
            if rank > 0:
                marker.touch()
            if not _outranked(folder, rank):
                for handle in handles:
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                        held = handle
                        break
                    except BlockingIOError:
                        continue
            if held is None:
                time.sleep(0.2)
        marker.unlink(missing_ok=True)
        yield
    finally:
        marker.unlink(missing_ok=True)
        if held is not None:
            fcntl.flock(held, fcntl.LOCK_UN)
        for handle in handles:
            handle.close()


def _simulate(deck_path, label, quiet, rank=0):
    """One ngspice run under a core slot; returns the log text, the CPU seconds and the failure, if any."""
    log_path = deck_path.with_suffix(".log")
    with core_slot(rank):
        if not quiet:
            say(f"# started {label}")
        with open(log_path, "w") as log:
            process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(process.pid, 0)
    seconds = usage.ru_utime + usage.ru_stime
    code = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    failure = None
    if code != 0 or "simulation(s) aborted" in text or "Timestep too small" in text:
        failure = f"{label}: ngspice failed (exit {code}); see {log_path}"
    elif "DONE" not in text.split():
        failure = f"{label}: the analysis never reached its end; see {log_path}"
    return text, seconds, failure


# Runs of identical decks, shared by the benches of one project tree. The lane and model benches
# characterise the same blocks at a corner, and the offset bench's first seed runs the same slice
# decks, so a deck that another bench has run (or is running) is taken from that run: the waiting
# bench blocks on the deck's lock and then copies the outputs into its own run folder. The key is
# the deck's text with every included file replaced by the hash of its content (recursively), the
# other files of the run folder, the simulator's start-up file and the simulator itself, so a
# changed netlist, seed, corner header or option gives a new key. A failed run is kept as failed and
# fails alike for the bench that takes it.
shared_runs = []
_file_hashes = {}
_hash_lock = threading.Lock()
INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.I)


def cache_folder():
    return Path(os.environ.get("ILMORA_DECK_CACHE", str(ROOT / "build" / "deck-cache")))


# A file's time stamp moves in clock ticks of a few ms, so a file rewritten within one tick at the
# same size keeps its stamp; only a file older than this is remembered by its stamp.
SETTLED_SECONDS = 2.0


def _file_hash(path, depth=0):
    """Hash of a file's content with its own includes resolved, memoised by path, size and time once
    the file is older than SETTLED_SECONDS."""
    path = Path(path).resolve()
    if not path.is_file():
        raise SimulationError(f"included file {path} is missing")
    stat = path.stat()
    memo = (str(path), stat.st_size, stat.st_mtime_ns)
    settled = time.time() - stat.st_mtime > SETTLED_SECONDS
    with _hash_lock:
        if settled and memo in _file_hashes:
            return _file_hashes[memo]
    if depth > 8:
        raise SimulationError(f"{path}: includes nested more than 8 deep")
    digest = hashlib.sha256()
    data = path.read_bytes()
    if path.suffix.lower() in (".osdi", ".so"):
        digest.update(data)
    else:
        digest.update(_resolved(data.decode(errors="replace"), path.parent, depth + 1).encode())
    value = digest.hexdigest()
    if settled:
        with _hash_lock:
            _file_hashes[memo] = value
    return value


def _resolved(text, folder, depth=0):
    """Deck text with each included path replaced by the hash of the file's content, and without its
    whole-line comments (sign-off heads each bench's netlist with the bench's name)."""
    lines = []
    for line in text.split("\n"):
        if line.lstrip().startswith("*"):
            continue
        match = INCLUDE.match(line)
        if match:
            name = match.group(2).strip("\"'")
            target = Path(name) if Path(name).is_absolute() else folder / name
            line = f"{match.group(1)}<{_file_hash(target, depth)}>{match.group(3)}"
        lines.append(line)
    return "\n".join(lines)


def deck_key(deck_path):
    """The content key of a run: the resolved deck, the run folder's other files, the start-up file
    and the simulator."""
    deck_path = Path(deck_path)
    digest = hashlib.sha256()
    digest.update(_resolved(deck_path.read_text(), deck_path.parent).encode())
    for other in sorted(deck_path.parent.iterdir()):
        if other.is_file() and other != deck_path:
            digest.update(f"\0file {other.name}\0".encode() + _file_hash(other).encode())
    init = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if os.environ.get("SPICE_USERINIT_DIR") and init.is_file():
        digest.update(b"\0spiceinit\0" + _file_hash(init).encode())
        for line in init.read_text().split("\n"):
            match = re.match(r"\s*osdi\s+(\S+)", line)
            if match:
                digest.update(b"\0osdi\0" + _file_hash(match.group(1).strip("'\"")).encode())
    simulator = shutil.which("ngspice")
    if not simulator:
        raise SimulationError("ngspice is not on the path")
    stat = Path(simulator).resolve().stat()
    digest.update(f"\0ngspice {Path(simulator).resolve()} {stat.st_size} {stat.st_mtime_ns}".encode())
    return digest.hexdigest()


def _snapshot(folder):
    return {entry.name: (entry.stat().st_size, entry.stat().st_mtime_ns) for entry in folder.iterdir() if entry.is_file()}


def run_ngspice(deck_path, label=None, quiet=False, rank=None):
    """Runs one deck in its own folder under a core slot of the given rank (by default the thread's
    slot_rank); returns the log text and the CPU seconds used.

    A deck already run by another bench of this tree is taken from that run, and its seconds are
    then 0 here and listed in shared_runs.
    """
    deck_path = Path(deck_path)
    label = label or deck_path.parent.name + "/" + deck_path.name
    rank = slot_rank.get() if rank is None else rank
    folder = deck_path.parent
    key = deck_key(deck_path)
    cache = cache_folder()
    cache.mkdir(parents=True, exist_ok=True)
    entry = cache / key
    with open(cache / f"{key}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            meta_path = entry / "run.json"
            if meta_path.is_file():
                meta = json.loads(meta_path.read_text())
                for name in meta["outputs"]:
                    shutil.copyfile(entry / name, folder / name)
                text = (folder / deck_path.with_suffix(".log").name).read_text(errors="replace")
                shared_runs.append((label, meta["seconds"]))
                if not quiet:
                    say(f"# took {label} from the identical run of {meta['label']} in {meta['folder']} "
                        f"({meta['seconds']:.1f} CPU s there)")
                if meta["failure"]:
                    raise SimulationError(f"{label}: {meta['failure']} (the identical run in {meta['folder']})")
                return text, 0.0
            before = _snapshot(folder)
            text, seconds, failure = _simulate(deck_path, label, quiet, rank)
            after = _snapshot(folder)
            outputs = sorted(name for name, mark in after.items() if before.get(name) != mark)
            staging = cache / f"{key}.part{os.getpid()}"
            shutil.rmtree(staging, ignore_errors=True)
            staging.mkdir()
            for name in outputs:
                shutil.copyfile(folder / name, staging / name)
            plain_failure = failure.split(": ", 1)[1] if failure else None
            (staging / "run.json").write_text(json.dumps({"label": label, "folder": str(folder), "seconds": seconds,
                                                          "failure": plain_failure, "outputs": outputs}))
            shutil.rmtree(entry, ignore_errors=True)
            staging.rename(entry)
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
    if failure:
        raise SimulationError(failure)
    if not quiet:
        say(f"# finished {label} in {seconds:.1f} CPU s")
    return text, seconds


def shared_seconds():
    """CPU seconds of the runs taken from another bench's identical run."""
    return sum(seconds for _, seconds in shared_runs)


def check_end(path, stop):
    """An aborted transient can still exit 0, so the table must reach the stop time."""
    with open(path, "rb") as table:
        table.seek(0, os.SEEK_END)
        table.seek(max(0, table.tell() - 4096))
        last = table.read().decode(errors="replace").strip().split("\n")[-1].split()
    try:
        end = float(last[0])
    except (IndexError, ValueError):
        raise SimulationError(f"{path}: garbled last line") from None
    if end < stop - 2e-12:
        raise SimulationError(f"{path}: the transient stopped at {end:.4e} s of {stop:.4e} s")


def read_table(path, columns):
    """A wrdata table with a header line, as a dict of columns; every named column must be there."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split() if lines else []
    if not header or header[0] != "time" or any(name not in header for name in columns):
        raise SimulationError(f"{path}: expected columns time {' '.join(columns)}, found {' '.join(header)}")
    try:
        rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if any(len(row) != len(header) for row in rows):
        raise SimulationError(f"{path}: a row does not have {len(header)} columns")
    if len(rows) < 10:
        raise SimulationError(f"{path}: only {len(rows)} rows")
    return {name: [row[header.index(name)] for row in rows] for name in header}
