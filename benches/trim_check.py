#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_check.py    the pump trim at one corner on freshly measured pump currents
# ----------------------------------------------------------------------------
"""The model bench's pump deck and loop equations at one corner, with every
other block taken from that corner's committed parameter set.

This is a make target (make trim-tt), not a sign-off bench.  It runs the
pump's DAC and vctrl sweep on transistors (schematic), puts those currents
into the committed set's loop (its tuning law, filter, varactor and detector
gain), applies the trim exactly as the model bench does, and fails when the
least or greatest bandwidth over every bank code and band point leaves the
specification's window.  The sign-off rows bandwidth_low and bandwidth_high
are the model bench's, which measures every block afresh; this check uses the
parameter file's tuning law where the model bench uses the measured curves,
so its figures differ from the bench's by a few per cent (4.41 to 5.21 MHz
at tt, against 4.28 to 5.67 MHz in the model bench of the CI run of commit
07baeb5).  It is only meant for tt, where the law and the measured curves
agree best; at ss the law alone gives 3.97 MHz and this check would fail on
the clean circuits.

The header comes from the sign-off tool itself: one nominal run of the
driver's deck at the corner, whose run deck holds the models, temperature
and supply before its cells (as make crossings takes them).
"""

import argparse
import glob
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from crossings.run import deck_header, RunFailed  # noqa: E402
from model import fit, params  # noqa: E402
from sim import blocks, loopdeck, spice  # noqa: E402

CONFIG = "signoff/swathclock.toml"
LIMITS = "signoff/swathclock.limits.toml"
CELLS = ("cp", "bias")
NOMINAL = {"tt": ("temp=27", "vdd=1.8")}


class TrimCheckFailed(Exception):
    """The check could not run to its end."""


def window(limits_path=LIMITS):
    """(least, greatest) bandwidth in MHz, from the specification's locked limits."""
    with open(os.path.join(ROOT, limits_path), "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    try:
        return float(rows["bandwidth_low"]["min"]), float(rows["bandwidth_high"]["max"])
    except KeyError as missing:
        raise TrimCheckFailed(f"{limits_path}: no bandwidth limit {missing}") from None


def corner_header(corner, folder):
    """Model header of a corner from one nominal sign-off run of the driver's deck."""
    if corner not in NOMINAL:
        raise TrimCheckFailed(f"corner {corner!r}: this check runs at {sorted(NOMINAL)} only")
    out = os.path.join(folder, "signoff")
    command = ["signoff", "sim", CONFIG, "drv", "--corner", corner, "-j", "1",
               "--samples", "0", "--out", out]
    for setting in NOMINAL[corner]:
        command += ["--at", setting]
    with open(os.path.join(folder, "signoff.log"), "w") as log:
        code = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    runs = [path for path in glob.glob(os.path.join(out, "spec", "drv", "*")) if os.path.isdir(path)]
    if len(runs) != 1:
        raise TrimCheckFailed(f"signoff sim drv at {corner}: {len(runs)} run folders (exit {code})")
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(deck_header(os.path.join(runs[0], "run.sp")))
    return header


def cells_netlist(folder):
    return spice.include_netlist(os.path.join(folder, "cells.spice"), "cells of the pump deck",
                                 [os.path.join(ROOT, "circuits", cell + ".sp") for cell in CELLS])


def judge(values, pump, limits):
    """Worst loop points after trim with these pump currents; (figures, misses)."""
    factor = fit.vctrl_factor(blocks.PUMP_POINTS, pump["up_vctrl"], pump["dn_vctrl"])
    low, high, peak = fit.worst(fit.loop_points(values, fit.pump_means(pump), factor))
    figures = {"bw_min_mhz": low["bandwidth"] / 1e6, "bw_max_mhz": high["bandwidth"] / 1e6,
               "peaking_db": peak["peaking"], "bw_min_code": low["code"],
               "bw_min_pump_code": low["pump"]}
    misses = []
    if not figures["bw_min_mhz"] >= limits[0]:
        misses.append(f"bandwidth {figures['bw_min_mhz']:.3f} MHz below {limits[0]} MHz")
    if not figures["bw_max_mhz"] <= limits[1]:
        misses.append(f"bandwidth {figures['bw_max_mhz']:.3f} MHz above {limits[1]} MHz")
    return figures, misses


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/trim")
    args = parser.parse_args()
    folder = os.path.abspath(os.path.join(ROOT, args.out))
    os.makedirs(folder, exist_ok=True)

    limits = window()
    values = params.read(os.path.join(ROOT, "model", "params", f"{args.corner}.txt"))
    header = corner_header(args.corner, folder)
    if abs(loopdeck.header_vdd(header) - values["vdd_v"]) > 1e-9:
        raise TrimCheckFailed(f"header supply {loopdeck.header_vdd(header)} V is not the set's "
                              f"{values['vdd_v']} V")
    pump = blocks.measure_pump(header, cells_netlist(folder), folder)
    figures, misses = judge(values, pump, limits)
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    for miss in misses:
        print(f"trim check: {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TrimCheckFailed, RunFailed, spice.SimulationFailed, blocks.MeasurementFailed,
            params.ParamsError, fit.FitFailed, OSError, ValueError) as error:
        print(f"trim_check.py: {error}", file=sys.stderr)
        sys.exit(2)
