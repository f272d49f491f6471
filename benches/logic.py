#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    logic bench around the plant, and reset test
# ----------------------------------------------------------------------------

import argparse
import itertools
import os
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import params as paramfile  # noqa: E402
from sim import hdl  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CASES = ("searchcold", "searchloss", "renewal", "protocol", "sweep", "trim", "phases", "drift",
         "refchange", "chain", "timeout", "wakewrite", "moved", "shortstandby", "restarts",
         "register", "halfcode", "clock", "stuck", "outside", "dead")
# run only when named, because it stands as a listed miss
EXTRA_CASES = ("trimrange",)
# Cases that fail on one committed set and stand as listed misses there: their
# failed checks are counted apart, and a listed case that passes fails the
# bench, so that the list is kept true. None fails on the present sets.
LISTED_MISSES = set()
# The per-cycle sweeps run under Verilator alone, which gives the other cases
# the same figures as Icarus in about a quarter of the CPU time.
SWEEP_CASES = ("renewal", "searchcold", "searchloss")
SWEEP_SIMULATOR = "verilator"
SEED = 1
JOBS = 3
STRIDE = 8
# a guard against a hung run, under the bench's own minutes
RUN_TIMEOUT = 5400

# Committed sets with the oscillator's gain or centre moved, for the cases
# that are built from a set's own figures
VARIATIONS = (
    ("gain_low",    ("osc_k1_hz_per_v", "osc_k2_hz_per_v2"), 0.9),
    ("gain_high",   ("osc_k1_hz_per_v", "osc_k2_hz_per_v2"), 1.1),
    ("centre_low",  ("osc_f0_hz",),                          0.9),
    ("centre_high", ("osc_f0_hz",),                          1.1),
)

# The logic keeps clk_logic from refclk in every state, so the refclk cell of
# the transistor netlist must have no power-down pin.
REFCLK_PORTS = ("refin", "ref", "vdd", "vss")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def subckt_ports(netlist, name):
    """Ports of subcircuit `name` in a SPICE netlist, continuation lines joined."""
    with open(netlist) as handle:
        lines = handle.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise ValueError(f"{netlist}: no subcircuit {name}")


def refclk_failures(netlist):
    """1 if refclk has other ports than its own (a power-down), else 0."""
    ports = subckt_ports(netlist, "refclk")
    if tuple(ports) != REFCLK_PORTS:
        print(f"FAIL case=netlist check=refclk_ports ports={','.join(ports)}")
        return 1
    return 0


# ----------------------------------------------------------------------------
# Set variations
# ----------------------------------------------------------------------------

def write_variations(folder, out):
    """Write every variation of the sets in `folder` under out/NAME/CORNER.txt
    and return {NAME/CORNER: path}; a missing or garbled set raises."""
    sets = {}
    for name, keys, factor in VARIATIONS:
        os.makedirs(os.path.join(out, name), exist_ok=True)
        for corner in CORNERS:
            values = paramfile.read(os.path.join(folder, corner + ".txt"))
            for key in keys:
                values[key] *= factor
            path = os.path.abspath(os.path.join(out, name, corner + ".txt"))
            paramfile.write(path, values, f"benches/logic.py --vary from {corner}.txt, "
                                          f"{' and '.join(keys)} times {factor}")
            sets[f"{name}/{corner}"] = path
    return sets


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Slots:
    """At most JOBS simulator processes, granted in the order asked; a
    Verilator build takes two."""

    def __init__(self, count):
        self.free = count
        self.lock = threading.Condition()
        self.tickets = itertools.count()
        self.serving = 0

    # Without the queue, waiters race at every release, and a long run
    # submitted early could start last and set the bench's wall time.
    def take(self, count):
        with self.lock:
            ticket = next(self.tickets)
            self.lock.wait_for(lambda: self.serving == ticket and self.free >= count)
            self.free -= count
            self.serving += 1
            self.lock.notify_all()

    def give(self, count):
        with self.lock:
            self.free += count
            self.lock.notify_all()


def planned_runs(cases, simulators):
    """(simulator, case) pairs to run; a case that no named simulator runs raises."""
    runs = [(simulator, case) for simulator in simulators for case in cases
            if case not in SWEEP_CASES or simulator == SWEEP_SIMULATOR]
    for case in cases:
        if not any(name == case for _, name in runs):
            raise ValueError(f"case {case} runs only under {SWEEP_SIMULATOR}")
    return runs


def set_label(path):
    """Folder and name of a parameter set, which tell a variation from the committed set."""
    return os.path.join(os.path.basename(os.path.dirname(path)), os.path.basename(path))


def case_run(program, params, case, slots, stride=STRIDE):
    """Failed checks of one case; a run that cannot finish counts as one."""
    slots.take(1)
    try:
        result = hdl.run(program, [f"params={params}", f"case={case}", f"seed={SEED}",
                                   f"stride={stride}"],
                         cases=[case], timeout=RUN_TIMEOUT)
        summary = result.cases[case]
        for failure in result.failures:
            print("FAIL " + " ".join(f"{key}={value}" for key, value in failure.items())
                  + f" simulator={program.simulator} params={set_label(params)}")
        return summary["failures"], summary
    except hdl.HdlError as error:
        first = str(error).splitlines()[0] if str(error) else "no output"
        print(f"FAIL case={case} check=run simulator={program.simulator} "
              f"params={set_label(params)} reason={first!r}")
        return 1, {}
    finally:
        slots.give(1)


def tally(case, corner, count, listed=LISTED_MISSES):
    """(failures, listed misses) of one finished run of a case on a set."""
    if (case, corner) not in listed:
        return count, 0
    if count == 0:
        print(f"FAIL case={case} check=listed_miss_passed corner={corner}: "
              "the case passes, so it must leave the listed misses")
        return 1, 0
    return 0, count


def build_logic(simulator, folder, slots):
    weight = hdl.VERILATOR_JOBS if simulator == "verilator" else 1
    slots.take(weight)
    try:
        sources = (hdl.plant_sources() + hdl.rtl_sources()
                   + hdl.bench_sources("refsource.sv", "tb_logic.sv"))
        return hdl.build(simulator, sources, "tb_logic", os.path.join(folder, simulator))
    finally:
        slots.give(weight)


def reset_test(folder):
    sources = hdl.rtl_sources() + hdl.bench_sources("tb_reset.sv")
    program = hdl.build("icarus", sources, "tb_reset", os.path.join(folder, "reset"))
    result = hdl.run(program, figures=["unknown_outputs"], timeout=RUN_TIMEOUT)
    return int(result.figures["unknown_outputs"])


def main():
    parser = argparse.ArgumentParser(description="logic bench")
    parser.add_argument("--params", default=os.path.join(ROOT, "model", "params"),
                        help="folder of the parameter sets tt.txt, ss.txt and ff.txt")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR",
                                                        os.path.join(ROOT, "build", "logic")))
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--simulators", default=",".join(hdl.SIMULATORS))
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("LOGIC_JOBS", JOBS)),
                        help="simulator processes at once (default LOGIC_JOBS, else 3)")
    parser.add_argument("--strict", action="store_true",
                        help="exit with an error when any check failed")
    parser.add_argument("--stride", type=int, default=STRIDE,
                        help="per-cycle sweeps take every STRIDE-th cycle (default 8, 1 for all)")
    parser.add_argument("--vary", action="store_true",
                        help="run on the sets with the oscillator's gain and centre moved")
    args = parser.parse_args()

    if args.stride < 1:
        sys.exit(f"logic: --stride must be at least 1, not {args.stride}")
    wall_start = time.time()
    os.makedirs(args.out, exist_ok=True)
    cases = [case for case in args.cases.split(",") if case]
    simulators = [name for name in args.simulators.split(",") if name]
    for name in cases:
        if name not in CASES + EXTRA_CASES:
            sys.exit(f"logic: unknown case {name}")
    try:
        runs = planned_runs(cases, simulators)
    except ValueError as error:
        sys.exit(f"logic: {error}")
    failures = 0
    listed = 0

    # refclk of the transistor netlist
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not os.path.isfile(netlist):
        sys.exit("logic: SIGNOFF_NETLIST does not name a netlist")
    try:
        failures += refclk_failures(netlist)
    except (OSError, ValueError) as error:
        sys.exit(f"logic: {error}")

    # parameter sets
    params = {}
    if args.vary:
        try:
            params = write_variations(args.params, os.path.join(args.out, "sets"))
        except (OSError, paramfile.ParamsError) as error:
            sys.exit(f"logic: {error}")
    else:
        for corner in CORNERS:
            path = os.path.abspath(os.path.join(args.params, corner + ".txt"))
            if os.path.isfile(path):
                params[corner] = path
            else:
                print(f"FAIL case=all check=params corner={corner} missing={path}")
                failures += len(cases) * len(simulators)

    # builds, then every case at every corner on each simulator
    if args.jobs < hdl.VERILATOR_JOBS:
        sys.exit(f"logic: --jobs must be at least {hdl.VERILATOR_JOBS}")
    slots = Slots(args.jobs)
    outcomes = []
    with ThreadPoolExecutor(max_workers=args.jobs + 1) as pool:
        builds = {name: pool.submit(build_logic, name, args.out, slots) for name in simulators}
        reset = pool.submit(reset_test, args.out)
        pending = []
        for simulator in simulators:
            try:
                program = builds[simulator].result()
            except hdl.HdlError as error:
                print(f"FAIL case=all check=build simulator={simulator} "
                      f"reason={str(error).splitlines()[0]!r}")
                failures += len(cases) * len(params)
                continue
            for case in [name for runner, name in runs if runner == simulator]:
                for corner, path in params.items():
                    pending.append((simulator, corner, case,
                                    pool.submit(case_run, program, path, case, slots,
                                                args.stride)))
        for simulator, corner, case, future in pending:
            count, summary = future.result()
            failed, missed = tally(case, corner, count, set() if args.vary else LISTED_MISSES)
            failures += failed
            listed += missed
            outcomes.append((simulator, corner, case, summary))

        try:
            unknown = reset.result()
        except hdl.HdlError as error:
            print(f"logic: the reset test did not run: {str(error).splitlines()[0]}")
            unknown = None

    # table of cases
    for simulator, corner, case, summary in outcomes:
        figures = " ".join(f"{key}={value:g}" for key, value in summary.items())
        print(f"{simulator:9s} {corner:3s} {case:12s} {figures if summary else 'did not finish'}")

    relock = [s["relock_us"] for _, _, _, s in outcomes if "relock_us" in s]
    coldstart = [s["coldstart_us"] for _, _, _, s in outcomes if "coldstart_us" in s]
    change = [s["change_us"] for _, _, _, s in outcomes if "change_us" in s]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"listed_misses = {listed}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    if relock:
        print(f"relock_worst_us = {max(relock):.4f}")
    if coldstart:
        print(f"coldstart_worst_us = {max(coldstart):.4f}")
    if change:
        print(f"change_worst_us = {max(change):.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.time() - wall_start:.1f}")
    if unknown is None or (args.strict and failures):
        sys.exit(1)


if __name__ == "__main__":
    main()
