"""ngspice runs of the command benches: core slots, run folders, end checks and tables."""

import contextlib
import contextvars
import fcntl
import os
import re
import resource
import subprocess
import threading
import time
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "decks"
KIT = "kit.sp"
INCLUDE = re.compile(r"^[ \t]*\.include[ \t]+(\S+)", re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


_printing = threading.Lock()


def say(text):
    """One whole line at a time, since runs report from several threads."""
    with _printing:
        print(text, flush=True)


def cpu_seconds():
    """The script's own CPU and that of every process it waited for: ngspice, the model and the rest."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def signoff_env(error=SimulationError):
    """Kit header and netlist, run folder and supply of a bench that signoff started."""
    env = {"header": os.environ.get("SIGNOFF_HEADER"), "netlist": os.environ.get("SIGNOFF_NETLIST")}
    if not env["header"] or not env["netlist"] or "SIGNOFF_VDD" not in os.environ:
        raise error("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set; run through signoff sim or signoff run")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise error(f"SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']} is not a number") from None
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    return env, folder, vdd


def place_deck(deck, folder, env, data=None, name=None, decks=DECKS):
    """Writes the plain deck decks/DECK.sp into folder, as name where given, with $ROOT made the
    project's root, beside kit.sp (the run's kit header and netlist) and the data files {file name: text}
    that it includes. Every include without a folder must be kit.sp or a data file, every data file must
    be included, and a file already in the folder with other text fails; returns the deck's path."""
    source = Path(decks) / f"{deck}.sp"
    try:
        text = source.read_text().replace("$ROOT", str(ROOT))
    except OSError as error:
        raise SimulationError(f"no plain deck {deck}: {error}") from None
    files = {KIT: f".include {env['header']}\n.include {env['netlist']}\n", **(data or {})}
    local = {path for path in INCLUDE.findall(text) if "/" not in path}
    if local != set(files):
        raise SimulationError(f"{source.name} includes {', '.join(sorted(local)) or 'nothing'} beside its "
                              f"folder's files, which are {', '.join(sorted(files))}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / (name or source.name)
    for file_name, content in [*files.items(), (path.name, text)]:
        target = folder / file_name
        if target.exists() and target.read_text() != content:
            raise SimulationError(f"{target} holds another run's {file_name}; each deck needs its own folder")
        target.write_text(content)
    return path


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
            # ngspice writes notes to stderr at once and its own lines through a block buffer, so
            # without line buffering a note could land inside a printed result in the shared log
            process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=log,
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


def run_ngspice(deck_path, label=None, quiet=False, rank=None):
    """Runs one deck in its own folder under a core slot of the given rank (by default the thread's
    slot_rank); returns the log text and the CPU seconds used. Every run is the bench's own, and
    nothing is written outside the deck's folder."""
    deck_path = Path(deck_path)
    label = label or deck_path.parent.name + "/" + deck_path.name
    rank = slot_rank.get() if rank is None else rank
    text, seconds, failure = _simulate(deck_path, label, quiet, rank)
    if failure:
        raise SimulationError(failure)
    if not quiet:
        say(f"# finished {label} in {seconds:.1f} CPU s")
    return text, seconds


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
