# ----------------------------------------------------------------------------
# spice.py    ngspice batch runs and their figures
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess

import numpy as np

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


class SimulationFailed(Exception):
    """ngspice stopped, complained or left a figure out."""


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


def run(deck, folder, name, expect=(), nice=BACKGROUND):
    """Write `deck` to folder/name.sp, run ngspice in batch and return its figures.

    Every name in `expect` must be printed once as `name = number` and be finite.
    """
    return run_timed(deck, folder, name, expect, nice)[0]


def command(deck_path, nice=BACKGROUND):
    """ngspice batch command line, under `nice` when it is above zero."""
    if nice < 0:
        raise ValueError(f"nice {nice}: a run is never raised above normal priority")
    return (["nice", "-n", str(nice)] if nice else []) + ["ngspice", "-b", deck_path]


def run_timed(deck, folder, name, expect=(), nice=BACKGROUND):
    """As run, with the user CPU seconds of this ngspice process alone."""
    os.makedirs(folder, exist_ok=True)
    deck_path = os.path.join(folder, name + ".sp")
    log_path = os.path.join(folder, name + ".log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    # wait4 gives this child's own usage, where RUSAGE_CHILDREN would add
    # every other run that ended meanwhile
    with open(log_path, "w") as log:
        process = subprocess.Popen(command(deck_path, nice), cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log_path) as handle:
        text = handle.read()
    if process.returncode != 0:
        raise SimulationFailed(f"{deck_path}: ngspice exit {process.returncode}, see {log_path}")
    bad = [line for line in text.splitlines() if FATAL.search(line) and "warning" not in line.lower()]
    if bad:
        raise SimulationFailed(f"{deck_path}: {bad[0].strip()} (see {log_path})")
    figures = parse_figures(text)
    for key in expect:
        if key not in figures:
            raise SimulationFailed(f"{deck_path}: no figure {key} (see {log_path})")
    return figures, usage.ru_utime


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
