#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py    shortest bench of every block at the crossings
# ----------------------------------------------------------------------------

import argparse
import collections
import concurrent.futures
import glob
import hashlib
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from crossings import blocks, headers, output, report  # noqa: E402

CONFIG = "signoff/swathclock.toml"
WORKERS = 2
SIGNOFF_DECKS = {"pfd": "pfd", "div": "div", "drv": "drv"}    # source -> bench of the configuration

# The vco bench runs at the crossings only, since CI runs it at the corners.
# It is run directly on the crossing's header, because under load it outlasts
# the bench's time-out in the configuration and the passives crossings have no
# corner there.
VCO_CROSSINGS = ("ff_hot_low", "ss_rc_low", "ff_rc_high", "ss_cold")

Crossing = collections.namedtuple("Crossing", "name corner at base passives about")

# The plain corners run first: their headers are the base of the passives
# crossings and their figures stand beside the crossings for comparison.
# Their temperature and supply are given too, because a row with its own
# `at` would otherwise run every combination at the corner.
CROSSINGS = (
    Crossing("ss",         "ss", ("temp=105", "vdd=1.71"), None, None,   "ss, 105 C, 1.71 V, res and cap high (corner)"),
    Crossing("ff",         "ff", ("temp=-20", "vdd=1.89"), None, None,   "ff, -20 C, 1.89 V, res and cap low (corner)"),
    Crossing("ss_cold",    "ss", ("temp=-20", "vdd=1.71"), None, None,   "ss, -20 C, 1.71 V, res and cap high"),
    Crossing("ff_hot_low", "ff", ("temp=105", "vdd=1.71"), None, None,   "ff, 105 C, 1.71 V, res and cap low"),
    Crossing("ss_rc_low",  "ss", (),                       "ss", "low",  "ss, 105 C, 1.71 V, res and cap low"),
    Crossing("ff_rc_high", "ff", (),                       "ff", "high", "ff, -20 C, 1.89 V, res and cap high"),
)


class RunFailed(Exception):
    """A bench that did not run to its end."""


# ----------------------------------------------------------------------------
# Processes
# ----------------------------------------------------------------------------

def execute(command, folder, log_name, env=None, cwd=None):
    """Run a command with its output in folder/log_name; returns (exit code, CPU s, wall s)."""
    os.makedirs(folder, exist_ok=True)
    start = time.monotonic()
    with open(os.path.join(folder, log_name), "w") as log:
        process = subprocess.Popen(command, cwd=cwd or folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, time.monotonic() - start


def read(path):
    with open(path) as handle:
        return handle.read()


def record(folder, **fields):
    with open(os.path.join(folder, "status.json"), "w") as handle:
        json.dump(fields, handle, indent=1)


def finished(folder):
    path = os.path.join(folder, "status.json")
    return json.load(open(path)) if os.path.isfile(path) else None


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def localise(deck_path, folder=None):
    """Deck text with every include but hdr.spice made absolute.

    With a folder, each included file is copied there first and the copy is
    included, so that the run keeps the circuits it ran on.
    """
    deck_dir = os.path.dirname(os.path.abspath(deck_path))
    lines = []
    for line in read(deck_path).splitlines():
        match = re.match(r"^(\s*\.include\s+)(\S+)\s*$", line, re.IGNORECASE)
        if match and match.group(2) != "hdr.spice":
            name = match.group(2).strip("\"'")
            for base in (deck_dir, ROOT):
                path = os.path.normpath(os.path.join(base, name))
                if os.path.isfile(path):
                    break
            else:
                raise RunFailed(f"{deck_path}: include {name} not found")
            if folder is not None:
                copy = os.path.join(folder, "cells", os.path.basename(path))
                os.makedirs(os.path.dirname(copy), exist_ok=True)
                shutil.copyfile(path, copy)
                path = copy
            line = match.group(1) + path
        lines.append(line)
    if not any(re.match(r"^\s*\.include\s+hdr\.spice\s*$", line, re.IGNORECASE) for line in lines):
        raise RunFailed(f"{deck_path}: does not include hdr.spice")
    return "\n".join(lines) + "\n"


def signoff_deck(deck_path, header, cells):
    """A sign-off deck with the crossing's header and the bench's cells before its body."""
    body = read(deck_path).splitlines()
    title = body[0]
    return "\n".join([title, header.rstrip("\n"), f".include {cells}"] + body[1:]) + "\n"


def check_log(text, code, what):
    bad = output.fatal_lines(text)
    if code != 0 or bad:
        raise RunFailed(f"{what}: exit {code}" + (f", {bad[0]}" if bad else ""))


# ----------------------------------------------------------------------------
# Sources at one crossing
# ----------------------------------------------------------------------------

def run_signoff(crossing, bench, folder):
    """signoff sim of one bench at a corner of the configuration; returns its run folder."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing.corner, "-j", "1",
               "--samples", "0", "--out", os.path.join(folder, "signoff")]
    for setting in crossing.at:
        command += ["--at", setting]
    code, cpu, wall = execute(command, folder, "signoff.log", cwd=ROOT)
    runs = glob.glob(os.path.join(folder, "signoff", "spec", bench, "*"))
    runs = [path for path in runs if os.path.isdir(path)]
    if len(runs) != 1:
        raise RunFailed(f"signoff sim {bench} at {crossing.name}: {len(runs)} run folders (exit {code})")
    return runs[0], code, cpu, wall


def digest(relative):
    with open(os.path.join(ROOT, relative), "rb") as handle:
        return hashlib.sha1(handle.read()).hexdigest()[:8]


def source_files(source):
    """Project files that one source runs on, with the first 8 hex digits of their SHA-1."""
    if source == "vco":
        files = ["benches/vco.py"] + [f"circuits/{cell}.sp" for cell in bench_cells("vco")]
    elif source in SIGNOFF_DECKS:
        bench = SIGNOFF_DECKS[source]
        files = [f"benches/{bench}.sp"] + [f"circuits/{cell}.sp" for cell in bench_cells(bench)]
    else:
        deck = os.path.join(ROOT, blocks.DECKS[source])
        files = [blocks.DECKS[source]]
        for line in read(deck).splitlines():
            match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
            if match and match.group(1) != "hdr.spice":
                for base in (os.path.dirname(deck), ROOT):
                    path = os.path.normpath(os.path.join(base, match.group(1)))
                    if os.path.isfile(path):
                        files.append(os.path.relpath(path, ROOT))
                        break
    return {relative: digest(relative) for relative in files}


def run_source(crossing, source, out, header_of, cells_of):
    """Run one source at one crossing; returns the path of its log."""
    folder = os.path.join(out, crossing.name, source)
    done = finished(folder)
    if done is not None:
        if done.get("cells"):
            cells_of[(crossing.name, source)] = done["cells"]
        if not done["ok"]:
            raise RunFailed(done["error"])
        return done["log"]
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    started = time.monotonic()
    try:
        files = source_files(source)
        if source == "vco":
            log, cpu = run_vco(crossing, folder, header_of, cells_of)
        elif source in SIGNOFF_DECKS:
            log, cpu = run_signoff_deck(crossing, source, folder, header_of, cells_of)
        else:
            deck = os.path.join(ROOT, blocks.DECKS[source])
            with open(os.path.join(folder, "hdr.spice"), "w") as handle:
                handle.write(header_of[crossing.name])
            with open(os.path.join(folder, source + ".sp"), "w") as handle:
                handle.write(localise(deck, folder))
            code, cpu, _ = execute(["ngspice", "-b", source + ".sp"], folder, "run.log")
            log = os.path.join(folder, "run.log")
            check_log(read(log), code, f"{source} at {crossing.name}")
    except (RunFailed, headers.HeaderError, OSError) as error:
        record(folder, ok=False, error=str(error), wall_s=time.monotonic() - started,
               cells=cells_of.get((crossing.name, source)), files=locals().get("files", {}))
        raise RunFailed(str(error)) from error
    record(folder, ok=True, log=log, cpu_s=cpu, wall_s=time.monotonic() - started,
           cells=cells_of.get((crossing.name, source)), files=files, finished=time.strftime("%H:%M"))
    return log


def bench_cells(name):
    """Cells of a bench, as the configuration lists them."""
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        config = tomllib.load(handle)
    found = [bench.get("cell") for bench in config.get("bench", []) if bench.get("name") == name]
    if len(found) != 1:
        raise RunFailed(f"{CONFIG}: {len(found)} benches named {name}")
    cells = found[0] or []
    return [cells] if isinstance(cells, str) else list(cells)


def run_vco(crossing, folder, header_of, cells_of):
    """The oscillator's sign-off bench on the crossing's header and the schematic cells."""
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(header_of[crossing.name])
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        handle.write("* cells of the vco bench, schematic view\n")
        for cell in bench_cells("vco"):
            path = os.path.join(ROOT, "circuits", cell + ".sp")
            if not os.path.isfile(path):
                raise RunFailed(f"vco bench: no schematic {path}")
            handle.write(read(path).rstrip("\n") + "\n")
    env = dict(os.environ, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist,
               SIGNOFF_DIR=folder, SIGNOFF_CORNER=crossing.corner,
               SIGNOFF_TEMP=str(headers.temperature(header_of[crossing.name])))
    code, cpu, _ = execute([sys.executable, os.path.join(ROOT, "benches", "vco.py")], folder,
                           "command.log", env=env)
    log = os.path.join(folder, "command.log")
    if code != 0:
        raise RunFailed(f"vco bench at {crossing.name}: exit {code}: " + " ".join(read(log).split()[-40:]))
    return log, cpu


def run_signoff_deck(crossing, source, folder, header_of, cells_of):
    bench = SIGNOFF_DECKS[source]
    deck = os.path.join(ROOT, "benches", bench + ".sp")
    if crossing.base is None:
        run, code, cpu, _ = run_signoff(crossing, bench, folder)
        cells_of[(crossing.name, source)] = os.path.join(run, "cells.spice")
        log = os.path.join(run, "run.log")
        if not os.path.isfile(log):
            raise RunFailed(f"{bench} at {crossing.name}: signoff exit {code}, no run log")
        check_log(read(log), 0, f"{bench} at {crossing.name}")
        return log, cpu
    cells = os.path.join(folder, "cells.spice")
    shutil.copyfile(cells_of[(crossing.base, source)], cells)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(signoff_deck(deck, header_of[crossing.name], cells))
    code, cpu, _ = execute(["ngspice", "-b", "run.sp"], folder, "run.log")
    log = os.path.join(folder, "run.log")
    check_log(read(log), code, f"{bench} at {crossing.name}")
    return log, cpu


# ----------------------------------------------------------------------------
# Headers
# ----------------------------------------------------------------------------

def deck_header(run_deck):
    """The model header that signoff put before the cells in a deck bench's run.sp."""
    lines = read(run_deck).splitlines()
    marks = [k for k, line in enumerate(lines) if line.strip() == ".include cells.spice"]
    if len(marks) != 1:
        raise RunFailed(f"{run_deck}: {len(marks)} cell includes, expected one")
    header = lines[:marks[0]]
    if not any(line.startswith(".temp") for line in header) or \
            not any(line.startswith(".param vdd=") for line in header):
        raise RunFailed(f"{run_deck}: no .temp or vdd before the cells")
    headers.passives("\n".join(header))
    return "\n".join(header) + "\n"


def make_headers(out, header_of):
    """Headers of every crossing: signoff's for the corners and --at, swapped for the passives.

    signoff sim of the driver's deck (one nominal run, a few seconds) writes the
    header into its run deck; that is taken for the corners and the --at crossings.
    """
    for crossing in CROSSINGS:
        if crossing.base is not None:
            continue
        folder = os.path.join(out, crossing.name, "header")
        done = finished(folder)
        if done is None:
            shutil.rmtree(folder, ignore_errors=True)
            run, _, _, _ = run_signoff(crossing, "drv", folder)
            header = deck_header(os.path.join(run, "run.sp"))
            with open(os.path.join(folder, "header.spice"), "w") as handle:
                handle.write(header)
            record(folder, ok=True, log=os.path.join(folder, "header.spice"))
        header_of[crossing.name] = read(os.path.join(folder, "header.spice"))
    for crossing in CROSSINGS:
        if crossing.base is None:
            continue
        header_of[crossing.name] = headers.swap_passives(
            header_of[crossing.base], crossing.passives,
            f"{crossing.name}: {crossing.about}, passives swapped from the {crossing.base} header")
        folder = os.path.join(out, crossing.name, "header")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "header.spice"), "w") as handle:
            handle.write(header_of[crossing.name])


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def tree_state():
    head = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True).stdout.strip()
    status = subprocess.run(["git", "-C", ROOT, "status", "--porcelain"],
                            capture_output=True, text=True).stdout
    changed = sorted({line[3:] for line in status.splitlines()
                      if line[3:].startswith(("circuits/", "benches/"))})
    files = sorted(glob.glob(os.path.join(ROOT, "circuits", "*.sp"))
                   + glob.glob(os.path.join(ROOT, "benches", "*.*"))
                   + glob.glob(os.path.join(ROOT, "benches", "blocks", "*.sp")))
    hashes = {os.path.relpath(path, ROOT): hashlib.sha1(open(path, "rb").read()).hexdigest()[:8]
              for path in files}
    return {"commit": head or "unknown", "dirty": bool(status.strip()), "changed": changed,
            "sha1": hashes}


def run_files(block, crossing, out):
    """Files and digests recorded by the runs of one block at one crossing."""
    files = {}
    for source in block.sources:
        done = finished(os.path.join(out, crossing.name, source)) or {}
        recorded = done.get("files")
        if not recorded:
            files[f"{source} run"] = "not recorded"
        else:
            files.update(recorded)
    return files


def judge(block, crossing, logs, errors):
    """(checks, reason) of one block at one crossing; reason is None when it ran."""
    runs = {}
    for source in block.sources:
        key = (crossing.name, source)
        if source == "vco" and crossing.name not in VCO_CROSSINGS:
            continue
        if key in errors:
            return [], f"{source}: {errors[key]}"
        try:
            runs[source] = output.parse(read(logs[key]))
        except OSError as error:
            return [], f"{source}: {error}"
    try:
        return block.judge(runs), None
    except (output.OutputError, ValueError) as error:
        return [], str(error)


def main():
    parser = argparse.ArgumentParser(description="Run every block's shortest bench at the crossings.")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "crossings"))
    parser.add_argument("--only", nargs="*", default=None, help="blocks to run")
    parser.add_argument("--reuse", action="store_true", help="keep runs that finished in --out")
    parser.add_argument("--record", help="write the results tables to this file; with --only, "
                        "the other blocks' sections already in it are kept")
    args = parser.parse_args()

    out = os.path.abspath(args.out)
    if not args.reuse and os.path.isdir(out):
        shutil.rmtree(out)
    os.makedirs(out, exist_ok=True)
    chosen = [block for block in blocks.BLOCKS if args.only is None or block.name in args.only]
    if args.only is not None and len(chosen) != len(args.only):
        print(f"run.py: unknown block among {args.only}", file=sys.stderr)
        return 2

    started = time.monotonic()
    state = tree_state()
    header_of, cells_of, errors, logs = {}, {}, {}, {}
    make_headers(out, header_of)

    # Signoff-corner runs first, since the passives crossings take their cells from them
    sources = []
    for block in chosen:
        for source in block.sources:
            if source not in sources:
                sources.append(source)
    for group in ([c for c in CROSSINGS if c.base is None], [c for c in CROSSINGS if c.base]):
        tasks = [(crossing, source) for crossing in group for source in sources if source != "vco"]
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = {pool.submit(run_source, crossing, source, out, header_of, cells_of):
                    (crossing.name, source) for crossing, source in tasks}
            for job in concurrent.futures.as_completed(jobs):
                key = jobs[job]
                try:
                    logs[key] = job.result()
                except (RunFailed, KeyError) as error:
                    errors[key] = str(error)

    # The vco bench runs two decks at a time of its own, so it runs alone
    if "vco" in sources:
        for crossing in sorted(CROSSINGS, key=lambda c: VCO_CROSSINGS.index(c.name)
                               if c.name in VCO_CROSSINGS else -1):
            if crossing.name not in VCO_CROSSINGS:
                continue
            try:
                logs[(crossing.name, "vco")] = run_source(crossing, "vco", out, header_of, cells_of)
            except RunFailed as error:
                errors[(crossing.name, "vco")] = str(error)

    results = {}
    failed = 0
    for block in chosen:
        results[block.name] = {}
        for crossing in CROSSINGS:
            checks, reason = judge(block, crossing, logs, errors)
            ok = reason is None and all(item.ok for item in checks)
            failed += not ok
            results[block.name][crossing.name] = {
                "ok": ok, "reason": reason, "files": run_files(block, crossing, out),
                "checks": [item._asdict() for item in checks]}
            verdict = "pass" if ok else "FAIL"
            detail = reason or ", ".join(f"{item.figure}={item.value:.4g}" for item in checks
                                         if not item.ok)
            print(f"{block.name:11s} {crossing.name:11s} {verdict} {detail}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    this_run = {"blocks": [block.name for block in chosen], "tree": state,
                "wall_s": round(time.monotonic() - started), "cpu_s": round(usage.ru_utime + usage.ru_stime)}
    merged = os.path.join(out, "results.json")
    summary = {"crossings": {c.name: c.about for c in CROSSINGS}, "blocks": {}, "tree_of": {}, "runs": []}
    if args.reuse and os.path.isfile(merged):
        with open(merged) as handle:
            summary = json.load(handle)
    summary["runs"].append(this_run)
    for name, value in results.items():
        summary["blocks"][name] = value
        summary["tree_of"][name] = state
    summary["blocks"] = {block.name: summary["blocks"][block.name] for block in blocks.BLOCKS
                         if block.name in summary["blocks"]}
    with open(merged, "w") as handle:
        json.dump(summary, handle, indent=1)
    # A run of some blocks keeps the other blocks' sections of the record,
    # which already lists the runs before this one
    if args.record:
        if args.only is not None and os.path.isfile(args.record):
            with open(args.record) as handle:
                text = report.merge(handle.read(), dict(summary, runs=[this_run]),
                                    [block.name for block in blocks.BLOCKS])
        else:
            text = report.render(summary)
        with open(args.record, "w") as handle:
            handle.write(text)
    print(f"wall {this_run['wall_s']} s, CPU {this_run['cpu_s']} s, "
          f"tree {state['commit']}{' with uncommitted changes' if state['dirty'] else ''}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
