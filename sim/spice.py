# ----------------------------------------------------------------------------
# spice.py    ngspice batch runs and their figures
# ----------------------------------------------------------------------------

import contextlib
import fcntl
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FATAL = re.compile(r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix)",
                   re.IGNORECASE)


# Block decks run at a lower priority than the whole-loop transistor run,
# the longest single process of a sign-off run, so that it keeps a core
# while every bench and corner share the machine.
BACKGROUND = 10
FOREGROUND = 0

# KLU runs a transient about a fifth faster with the same edges, but breaks
# .noise, so it is set in transient decks only.
TRANSIENT_SOLVER = "option klu"

# Every ngspice run takes slots, lock files shared by every bench of every
# configuration, so that sign-off runs side by side stay within the machine's
# memory. A background slot stands for about 0.8 GB: a block deck takes one,
# and a deck of seven to nine oscillators (up to 1.6 GB) or a Verilator build
# (1.3 GB) takes two, so twelve slots hold about 9.6 GB at worst, and at
# least six runs have a core while decks of two slots are running. The four
# whole-loop runs of a sign-off run (loop at tt, ss and ff, loop_mid at ff),
# up to 2.2 GB each, have a slot each of their own and never queue behind
# block decks or each other. The short decks that a loop bench runs one after
# another before its whole-loop run (presets, precharge, settling and gain
# levels) take foreground slots too, one slot a deck, so that the longest
# single process of the run starts early instead of after every block deck
# queued before them. A run that must wait takes a ticket, and no run takes
# a slot that the oldest earlier waiter for two slots still needs, so that a deck of
# many oscillators is not passed over by the stream of decks that need one;
# runs for one slot take the free ones in no set order, so that a bench
# whose decks run one after another (the start-margin search) is not put
# behind every deck queued before it. Runs of two slots hold at most half
# the pool at once, so that the runs of one slot keep the other half.
SLOT_FOLDER = os.path.join(ROOT, "build", "spice-slots")
SLOT_COUNTS = {"background": 12, "foreground": 4}
SLOT_VARIABLES = {"folder":     "SPICE_SLOT_FOLDER",
                  "background": "SPICE_BACKGROUND_SLOTS",
                  "foreground": "SPICE_FOREGROUND_SLOTS"}
SLOT_MOST = 64
SLOT_POLL = 0.5                 # s between tries while a pool is full
HEAVY = 2                       # slots of a deck of many oscillators


class SimulationFailed(Exception):
    """ngspice stopped, complained or left a figure out."""


class SlotError(SimulationFailed):
    """The run slots can't be read from the environment, made or locked."""


class BenchEnvironmentError(ValueError):
    """A variable the sign-off tool sets for a bench is missing or garbled."""


def bench_environment(environ=None):
    """Header, netlist, run folder, corner and temperature of a sign-off
    bench from the variables the sign-off tool sets; the folder is made."""
    environ = os.environ if environ is None else environ
    try:
        header = os.path.abspath(environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(environ["SIGNOFF_NETLIST"])
        folder = os.path.abspath(environ["SIGNOFF_DIR"])
        corner = environ["SIGNOFF_CORNER"]
        text = environ["SIGNOFF_TEMP"]
    except KeyError as missing:
        raise BenchEnvironmentError(f"environment variable {missing} is not set") from None
    try:
        temp = float(text)
    except ValueError:
        raise BenchEnvironmentError(f"SIGNOFF_TEMP {text!r} is not a number") from None
    if not math.isfinite(temp):
        raise BenchEnvironmentError(f"SIGNOFF_TEMP {text!r} is not finite")
    os.makedirs(folder, exist_ok=True)
    return header, netlist, folder, corner, temp


# ----------------------------------------------------------------------------
# Run slots
# ----------------------------------------------------------------------------

def slot_settings(environ=None):
    """(folder, {pool: count}) of the run slots, from the environment or the defaults."""
    environ = os.environ if environ is None else environ
    folder = environ.get(SLOT_VARIABLES["folder"], SLOT_FOLDER)
    if not folder.strip():
        raise SlotError(f"{SLOT_VARIABLES['folder']} is empty")
    counts = {}
    for pool, default in SLOT_COUNTS.items():
        name = SLOT_VARIABLES[pool]
        text = environ.get(name)
        if text is None:
            counts[pool] = default
            continue
        try:
            counts[pool] = int(text.strip())
        except ValueError:
            raise SlotError(f"{name} {text!r} is not a whole number") from None
        if not 1 <= counts[pool] <= SLOT_MOST:
            raise SlotError(f"{name} {text!r} is not between 1 and {SLOT_MOST}")
    return os.path.abspath(folder), counts


def slot_pool(nice):
    return "foreground" if nice == FOREGROUND else "background"


def _pause(seconds):
    time.sleep(seconds)


def _open(path):
    try:
        return os.open(path, os.O_RDWR | os.O_CREAT | os.O_CLOEXEC, 0o666)
    except OSError as error:
        raise SlotError(f"slot {path}: {error.strerror}") from None


def _try_lock(path):
    """Descriptor of the locked slot file, or None while another run holds it."""
    descriptor = _open(path)
    # flock and not lockf, because a POSIX record lock belongs to the whole
    # process and would let the threads of one bench share a slot.
    try:
        fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        os.close(descriptor)
        return None
    except OSError as error:
        os.close(descriptor)
        raise SlotError(f"slot {path}: {error.strerror}") from None
    return descriptor


def _waiting(queue, ticket):
    """Slots held back for the oldest live waiter for more than one slot
    queued before `ticket` (before every waiter when ticket is None), or 0.
    Waiters for one slot hold none back, so that they take slots in no set
    order among themselves and a bench whose decks run one after another is
    not put behind every deck queued before it. A ticket whose waiter has
    died is removed."""
    try:
        names = sorted(os.listdir(queue))
    except FileNotFoundError:
        return 0
    for name in names:
        if ticket is not None and name >= ticket:
            break
        try:
            weight = int(name.rsplit("-", 1)[1])
        except (IndexError, ValueError):
            raise SlotError(f"slot queue {queue}: garbled ticket {name}") from None
        if weight < 2:
            continue
        path = os.path.join(queue, name)
        descriptor = _try_lock(path)
        if descriptor is not None:            # nobody holds it: a dead waiter's
            with contextlib.suppress(OSError):
                os.unlink(path)
            os.close(descriptor)
            continue
        return weight
    return 0


def _take(paths, weight, mutex, queue=None, ticket=None):
    """Descriptors of `weight` locked slot files, or None while too few are free.

    The slots are taken all at once under the pool's mutex, so two runs that
    each need two slots never hold one apiece and wait for each other. A run
    takes them only if the slots left free still cover the oldest run for
    more than one slot queued before it, so a deck that needs two slots is
    not passed over for ever by runs that need one.
    """
    guard = _open(mutex)
    try:
        fcntl.flock(guard, fcntl.LOCK_EX)
        free = []
        for path in paths:
            descriptor = _try_lock(path)
            if descriptor is not None:
                free.append(descriptor)
        ahead = _waiting(queue, ticket) if queue is not None else 0
        if len(free) - ahead >= weight:
            for descriptor in free[weight:]:
                os.close(descriptor)
            return free[:weight]
        for descriptor in free:
            os.close(descriptor)
        return None
    finally:
        os.close(guard)


@contextlib.contextmanager
def slot(nice=BACKGROUND, name="run", environ=None, weight=1):
    """Hold `weight` slots of the pool that `nice` runs in; gives their descriptors.

    A run that finds its pool full waits for as long as it takes, and says
    how long on stderr; the bench's own time limit bounds the wait.
    """
    folder, counts = slot_settings(environ)
    pool = slot_pool(nice)
    if isinstance(weight, bool) or not isinstance(weight, int) or weight < 1:
        raise SlotError(f"{name}: slot weight {weight!r} is not a whole number of at least 1")
    if weight > counts[pool]:
        raise SlotError(f"{name} needs {weight} {pool} slots, the pool has {counts[pool]}")
    try:
        os.makedirs(folder, exist_ok=True)
    except OSError as error:
        raise SlotError(f"slot folder {folder}: {error.strerror}") from None
    paths = [os.path.join(folder, f"{pool}-{index}.lock") for index in range(counts[pool])]
    mutex = os.path.join(folder, f"{pool}.mutex")
    queue = os.path.join(folder, f"{pool}.queue")

    start = time.monotonic()
    tries = 0
    # A run of more than one slot first takes one of the pool's passes, a
    # quarter as many as its slots, so that such runs hold at most half the
    # pool and the runs of one slot keep the other half.
    wide = []
    if weight > 1:
        passes = [os.path.join(folder, f"{pool}-wide-{index}.lock")
                  for index in range(max(1, counts[pool] // 4))]
        wide = _take(passes, 1, mutex + "-wide")
        while wide is None:
            tries += 1
            _pause(SLOT_POLL)
            wide = _take(passes, 1, mutex + "-wide")
    try:
        held = _take(paths, weight, mutex, queue)
        if held is None:
            # a ticket, locked while this run waits, orders it among the waiters
            os.makedirs(queue, exist_ok=True)
            ticket = f"{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}-{weight}"
            mark = _try_lock(os.path.join(queue, ticket))
            try:
                while held is None:
                    tries += 1
                    _pause(SLOT_POLL)
                    held = _take(paths, weight, mutex, queue, ticket)
            finally:
                with contextlib.suppress(OSError):
                    os.unlink(os.path.join(queue, ticket))
                if mark is not None:
                    os.close(mark)
    except BaseException:
        for descriptor in wide:
            os.close(descriptor)
        raise
    if tries:
        print(f"spice: {name} waited {time.monotonic() - start:.0f} s for {weight} of "
              f"{counts[pool]} {pool} slots", file=sys.stderr)
    try:
        yield tuple(held)
    finally:
        for descriptor in list(held) + list(wide):
            os.close(descriptor)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(deck, folder, name, expect=(), nice=BACKGROUND, weight=1):
    """Write `deck` to folder/name.sp, run ngspice in batch and return its figures.

    Every name in `expect` must be printed once as `name = number` and be
    finite. The run holds `weight` slots of its pool while ngspice runs.
    """
    return run_timed(deck, folder, name, expect, nice, weight)[0]


def include_netlist(path, title, files):
    """Write a netlist at path that includes each file in turn; gives path."""
    with open(path, "w") as handle:
        handle.write(f"* {title}\n")
        for name in files:
            handle.write(f".include {name}\n")
    return path


def command(deck_path, nice=BACKGROUND):
    """ngspice batch command line, under `nice` when it is above zero."""
    if nice < 0:
        raise ValueError(f"nice {nice}: a run is never raised above normal priority")
    return (["nice", "-n", str(nice)] if nice else []) + ["ngspice", "-b", deck_path]


def run_timed(deck, folder, name, expect=(), nice=BACKGROUND, weight=1):
    """As run, with the user CPU seconds of this ngspice process alone (0
    when the run's results were taken from the run cache)."""
    os.makedirs(folder, exist_ok=True)
    deck_path = os.path.join(folder, name + ".sp")
    log_path = os.path.join(folder, name + ".log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    cache = cache_folder()
    with slot(nice, name, weight=weight) as held:
        if cache is None:
            returncode, cpu = _ngspice(deck_path, log_path, folder, nice, held)
        else:
            returncode, cpu = _cached(cache, deck, deck_path, log_path, folder, name, nice, held)
    with open(log_path) as handle:
        text = handle.read()
    if returncode != 0:
        raise SimulationFailed(f"{deck_path}: ngspice exit {returncode}, see {log_path}")
    bad = [line for line in text.splitlines() if FATAL.search(line) and "warning" not in line.lower()]
    if bad:
        raise SimulationFailed(f"{deck_path}: {bad[0].strip()} (see {log_path})")
    figures = parse_figures(text)
    for key in expect:
        if key not in figures:
            raise SimulationFailed(f"{deck_path}: no figure {key} (see {log_path})")
    return figures, cpu


def _ngspice(deck_path, log_path, folder, nice, held):
    """(exit code, user CPU s) of ngspice on deck_path, its output in log_path.

    wait4 gives this child's own usage, where RUSAGE_CHILDREN would add every
    other run that ended meanwhile. ngspice is handed the slot's descriptor,
    so that the slot stays taken for as long as it runs, even when this
    process is killed first.
    """
    with open(log_path, "w") as log:
        process = subprocess.Popen(command(deck_path, nice), cwd=folder, pass_fds=held,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime


# ----------------------------------------------------------------------------
# Run cache
# ----------------------------------------------------------------------------

# Within one sign-off run the model bench and the loop benches of a corner
# run some of the same decks (tuning, varactor, pump, filter, precharge), on
# the same header and cells. With SPICE_CACHE_FOLDER set, a run whose deck,
# with every project file it includes written out in place of its include
# line, matches one already run takes that run's files instead of running
# again. make signoff empties the folder first, so that nothing outlives the
# run that made it. The key keeps the deck's name and leaves out comment
# lines, which name the bench; the kit's model files are taken as they stand.
CACHE_VARIABLE = "SPICE_CACHE_FOLDER"
CACHE_DONE = "done"
INCLUDE = re.compile(r"^\s*\.inc(lude)?\s+(\S+)\s*$", re.IGNORECASE)


def cache_folder(environ=None):
    """The run cache's folder from the environment, or None when it is off."""
    environ = os.environ if environ is None else environ
    folder = environ.get(CACHE_VARIABLE)
    if folder is None:
        return None
    if not folder.strip():
        raise SimulationFailed(f"{CACHE_VARIABLE} is empty")
    return folder


def deck_key(deck, name, root=ROOT):
    """SHA-256 of a deck's name and text, each include of a project file
    under root replaced by that file's own text (recursively), comment and
    blank lines left out."""
    digest = hashlib.sha256()
    digest.update(f"name {name}\n".encode())

    def add(text, seen):
        for line in text.splitlines():
            stripped = line.strip()
            if not stripped or stripped.startswith("*"):
                continue
            match = INCLUDE.match(line)
            if match:
                path = os.path.realpath(match.group(2).strip("'\""))
                if path.startswith(os.path.realpath(root) + os.sep):
                    if path in seen:
                        raise SimulationFailed(f"{name}: {path} includes itself")
                    try:
                        with open(path) as handle:
                            included = handle.read()
                    except OSError as error:
                        raise SimulationFailed(f"{name}: include {path}: {error.strerror}") \
                            from None
                    digest.update(f"begin {os.path.basename(path)}\n".encode())
                    add(included, seen | {path})
                    digest.update(b"end\n")
                    continue
            digest.update(stripped.encode() + b"\n")

    add(deck, frozenset())
    return digest.hexdigest()


def _cached(cache, deck, deck_path, log_path, folder, name, nice, held):
    """(exit code, user CPU s) of the deck, from the run cache when a run of
    the same key finished there, else run and stored. A run of the same key
    that another bench holds is waited for; a failed run is not stored."""
    key = deck_key(deck, name)
    entry = os.path.join(cache, key)
    try:
        os.makedirs(cache, exist_ok=True)
    except OSError as error:
        raise SimulationFailed(f"run cache {cache}: {error.strerror}") from None
    guard = _open(entry + ".lock")
    try:
        fcntl.flock(guard, fcntl.LOCK_EX)
        if os.path.isfile(os.path.join(entry, CACHE_DONE)):
            for item in sorted(os.listdir(entry)):
                if item != CACHE_DONE:
                    shutil.copyfile(os.path.join(entry, item), os.path.join(folder, item))
            print(f"spice: {name} taken from the run cache", file=sys.stderr)
            return 0, 0.0
        returncode, cpu = _ngspice(deck_path, log_path, folder, nice, held)
        if returncode == 0:
            shutil.rmtree(entry, ignore_errors=True)
            os.makedirs(entry)
            for item in sorted(os.listdir(folder)):
                source = os.path.join(folder, item)
                if item != os.path.basename(deck_path) and os.path.isfile(source):
                    shutil.copyfile(source, os.path.join(entry, item))
            with open(os.path.join(entry, CACHE_DONE), "w") as handle:
                handle.write(f"{cpu}\n")
        return returncode, cpu
    finally:
        os.close(guard)


def parse_figures(text):
    """Figures printed as `name = number`; a repeated or non-finite one is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        key, value = match.group(1).lower(), float(match.group(2))
        if not math.isfinite(value):
            raise SimulationFailed(f"figure {key} is {value}")
        if key in figures:
            raise SimulationFailed(f"figure {key} printed twice")
        figures[key] = value
    return figures


def read_wrdata(path, columns):
    """Read an ngspice `wrdata` file of `columns` vectors into (time, [values...])."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationFailed(f"{path}: unreadable wrdata ({error})") from error
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise SimulationFailed(f"{path}: expected {2 * columns} columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise SimulationFailed(f"{path}: non-finite samples")
    time = data[:, 0]
    for index in range(1, columns):
        if not np.array_equal(data[:, 2 * index], time):
            raise SimulationFailed(f"{path}: column {index} on another time base")
    return time, [data[:, 2 * index + 1] for index in range(columns)]
