# ----------------------------------------------------------------------------
# hdl.py    Icarus and Verilator builds, runs and their output
# ----------------------------------------------------------------------------
"""A build is made once and run many times. Benches print three kinds of
line that are read here:

    FAIL case=NAME check=WHAT key=value ...
    CASE name=NAME failures=N key=value ...
    name = number

A run that exits non-zero, times out, prints a garbled line of these kinds or
lacks the summary it was asked for raises HdlError. A bench stops itself with
$fatal at its own simulated-time limit, so the process time-out is only the
last guard and never a pass."""

import csv
import glob
import math
import os
import re
import shutil
import subprocess

from sim import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIMULATORS = ("icarus", "verilator")
PLANT_FILES = ("swathclock_params.sv", "trajectory.sv", "bias.sv", "refclk.sv", "pfd.sv",
               "cp.sv", "lpf.sv", "osc.sv", "div.sv", "swathclock_model.sv")
# Guards against a hung build or run, set for a loaded machine about three
# times slower than the one where a Verilator build took 150 s.
BUILD_TIMEOUT = 2700
RUN_TIMEOUT = 3600
VERILATOR_JOBS = 2

# Computed delays are the point of these models, and a bench may tie a pin
# that a model waits on.
VERILATOR_WARNINGS = ("-Wno-ZERODLY", "-Wno-WAITCONST")

NUMBER = r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
PAIR = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


class HdlError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# File lists
# ----------------------------------------------------------------------------

def plant_sources():
    return [os.path.join(ROOT, "model", "sv", name) for name in PLANT_FILES]


def rtl_sources():
    """rtl/*.sv with the package first."""
    files = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    packages = [path for path in files if path.endswith("_pkg.sv")]
    return packages + [path for path in files if path not in packages]


def bench_sources(*names):
    return [os.path.join(ROOT, "benches", "logic", name) for name in names]


# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------

class Build:
    def __init__(self, simulator, top, command, folder):
        self.simulator = simulator
        self.top = top
        self.command = command
        self.folder = folder


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise HdlError(f"{name} is not installed")
    return path


def _call(command, cwd, timeout, what):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise HdlError(f"{what} timed out after {timeout} s") from error
    return result


def build(simulator, sources, top, folder, defines=(), timeout=BUILD_TIMEOUT):
    """Compile sources with top as the root module into folder."""
    if simulator not in SIMULATORS:
        raise HdlError(f"unknown simulator {simulator!r}")
    folder = os.path.abspath(folder)
    sources = [os.path.abspath(path) for path in sources]
    for path in sources:
        if not os.path.isfile(path):
            raise HdlError(f"missing source {path}")
    os.makedirs(folder, exist_ok=True)
    macros = [f"+define+{name}" for name in defines]

    if simulator == "icarus":
        image = os.path.join(folder, top + ".vvp")
        command = [_tool("iverilog"), "-g2012", "-s", top, "-o", image] + macros + list(sources)
        result = _call(command, folder, timeout, "iverilog")
        if result.returncode != 0 or not os.path.isfile(image):
            raise HdlError(f"iverilog failed:\n{result.stdout}{result.stderr}")
        return Build(simulator, top, [_tool("vvp"), "-n", image], folder)

    objects = os.path.join(folder, "obj_" + top)
    command = ([_tool("verilator"), "--binary", "--timing", "-j", str(VERILATOR_JOBS),
                "--top-module", top, "-Mdir", objects] + list(VERILATOR_WARNINGS)
               + [f"-D{name}" for name in defines] + list(sources))
    # A build holds about 1.3 GB, so it takes run slots as a large deck does.
    with spice.slot(spice.BACKGROUND, "verilator " + top, weight=spice.HEAVY):
        result = _call(command, folder, timeout, "verilator")
    binary = os.path.join(objects, "V" + top)
    if result.returncode != 0 or not os.path.isfile(binary):
        raise HdlError(f"verilator failed:\n{result.stdout}{result.stderr}")
    return Build(simulator, top, [binary], folder)


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

class Result:
    def __init__(self):
        self.cases = {}
        self.failures = []
        self.figures = {}
        self.text = ""


def _pairs(words, line):
    values = {}
    for word in words:
        match = PAIR.match(word)
        if not match or match.group(1) in values:
            raise HdlError(f"garbled line: {line!r}")
        values[match.group(1)] = match.group(2)
    return values


def _number(text, line):
    if not re.fullmatch(NUMBER, text):
        raise HdlError(f"garbled number {text!r} in {line!r}")
    value = float(text)
    if value == -1:
        raise HdlError(f"-1 stands for no value and is never printed: {line!r}")
    return value


def parse(text):
    """Cases, failures and figures printed by a bench."""
    result = Result()
    result.text = text
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if not words:
            continue
        if words[0] == "FAIL":
            failure = _pairs(words[1:], line)
            if "case" not in failure or "check" not in failure:
                raise HdlError(f"FAIL line without case= and check=: {line!r}")
            result.failures.append(failure)
        elif words[0] == "CASE":
            values = _pairs(words[1:], line)
            name = values.pop("name", None)
            if name is None or "failures" not in values:
                raise HdlError(f"CASE line without name= and failures=: {line!r}")
            if name in result.cases:
                raise HdlError(f"case {name} summarised twice")
            case = {key: _number(value, line) for key, value in values.items()}
            if case["failures"] < 0 or case["failures"] != int(case["failures"]):
                raise HdlError(f"failures must be a count: {line!r}")
            case["failures"] = int(case["failures"])
            result.cases[name] = case
        else:
            match = FIGURE.match(line)
            if match:
                if match.group(1) in result.figures:
                    raise HdlError(f"figure {match.group(1)} printed twice")
                result.figures[match.group(1)] = _number(match.group(2), line)

    for name, case in result.cases.items():
        printed = sum(1 for failure in result.failures if failure["case"] == name)
        if printed != case["failures"]:
            raise HdlError(f"case {name} counts {case['failures']} failures "
                           f"but {printed} FAIL lines were printed")
    summarised = set(result.cases)
    for failure in result.failures:
        if failure["case"] not in summarised:
            raise HdlError(f"FAIL line for case {failure['case']} that has no summary")
    return result


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(program, plusargs=(), cases=None, figures=None, cwd=None, timeout=RUN_TIMEOUT):
    """Run a build and parse its output, at the block decks' lower priority.

    plusargs: strings without the leading +; cases, figures: names whose
    summary must be printed (with neither, at least one of either).
    """
    command = (["nice", "-n", str(spice.BACKGROUND)] + program.command
               + ["+" + word for word in plusargs])
    result = _call(command, cwd or program.folder, timeout, f"{program.simulator} run")
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise HdlError(f"{program.simulator} run exited with {result.returncode}:\n{text[-4000:]}")
    fatal = [line for line in text.splitlines()
             if line.startswith(("FATAL", "ERROR", "%Error", "%Fatal")) or "%Fatal" in line]
    if fatal:
        raise HdlError(f"{program.simulator} run reported: {fatal[0]}")

    parsed = parse(text)
    missing = [name for name in (cases or ()) if name not in parsed.cases]
    missing += [name for name in (figures or ()) if name not in parsed.figures]
    if missing:
        raise HdlError(f"no summary for {', '.join(missing)}")
    if not cases and not figures and not parsed.cases and not parsed.figures:
        raise HdlError("the run printed no summary")
    return parsed


# ----------------------------------------------------------------------------
# Phase step of the plant
# ----------------------------------------------------------------------------

def build_step(simulator, folder):
    sources = plant_sources() + bench_sources("refsource.sv", "tb_step.sv")
    return build(simulator, sources, "tb_step", folder)


def read_trajectory(path):
    """(t_ref, error) lists in seconds from a tb_step CSV."""
    times, errors = [], []
    with open(path, newline="") as handle:
        rows = csv.reader(handle)
        header = next(rows, None)
        if header != ["t_ref_s", "error_s"]:
            raise HdlError(f"{path}: unexpected header {header}")
        for row in rows:
            if len(row) != 2:
                raise HdlError(f"{path}: garbled row {row}")
            time, error = float(row[0]), float(row[1])
            if not (math.isfinite(time) and math.isfinite(error)):
                raise HdlError(f"{path}: non-finite row {row}")
            times.append(time)
            errors.append(error)
    if not times:
        raise HdlError(f"{path}: no reference edge was paired")
    return times, errors


def _real(value):
    """A plusarg number that $value$plusargs reads; a numpy scalar's repr is
    np.float64(...), which the simulators take as no value."""
    return repr(float(value))


def phase_step(program, params, bank, icp, vctrl, f_ref, stop_ns, step_ps=100.0,
               step_ns=20.0, vz=None, ref_start_ns=4.0, warm=True, folder=None):
    """Phase error t_fb - t_ref at the pfd for every reference edge of a step run."""
    folder = folder or program.folder
    path = os.path.join(folder, "step_trajectory.csv")
    if os.path.exists(path):
        os.remove(path)
    plusargs = [f"params={params}", f"bank={int(bank)}", f"icp={int(icp)}",
                f"vctrl={_real(vctrl)}", f"vz={_real(vctrl if vz is None else vz)}",
                f"fref={_real(f_ref)}", f"stop_ns={_real(stop_ns)}", f"step_ps={_real(step_ps)}",
                f"step_ns={_real(step_ns)}", f"ref_start_ns={_real(ref_start_ns)}", f"csv={path}"]
    if warm:
        plusargs.append("plant_warm")
    result = run(program, plusargs, figures=["pairs"], cwd=folder)
    times, errors = read_trajectory(path)
    if len(times) != result.figures["pairs"]:
        raise HdlError(f"{path} holds {len(times)} rows, the bench paired {result.figures['pairs']}")
    return times, errors


def fb_edges(program, params, bank, vctrl, stop_ns, folder=None, start_state=None):
    """fb rising edge times of an open-loop run (pump and detector powered down),
    with the divider powered up in start_state when it is given."""
    folder = folder or program.folder
    path = os.path.join(folder, "fb_edges.csv")
    if os.path.exists(path):
        os.remove(path)
    plusargs = [f"params={params}", f"bank={int(bank)}", "icp=0", f"vctrl={_real(vctrl)}",
                "fref=250e6", f"stop_ns={_real(stop_ns)}", f"edges={path}", "open_loop",
                "plant_warm"]
    if start_state is not None:
        plusargs.append(f"div_start={int(start_state)}")
    run(program, plusargs, figures=["pairs"], cwd=folder)
    with open(path) as handle:
        lines = handle.read().split()
    if not lines or lines[0] != "t_fb_s":
        raise HdlError(f"{path}: unexpected header")
    return [float(line) for line in lines[1:]]
