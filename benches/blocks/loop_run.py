#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_run.py    closed loop with behavioural or transistor blocks
# ----------------------------------------------------------------------------
"""Usage: loop_run.py FOLDER [--header H] [--transistor CELL ...] [--code K --vctrl V]

Every block not named after --transistor uses its view in model/behav.
Without --code, the bank code and the vctrl preset come from the law of
the behavioural oscillator view.
"""

import argparse
import math
import os
import re
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from model.constants import N_DIVIDE, lock_reference  # noqa: E402
from sim import loopdeck, measure, spice  # noqa: E402

F_REF = lock_reference("tt")


def view_params(cell):
    """Numeric .param values at the top of a behavioural view."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}
    values = {}
    with open(os.path.join(ROOT, "model", "behav", cell + ".sp")) as handle:
        for line in handle:
            match = re.match(r"\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)(meg|[fpnumkg])?\s", line + " ")
            if match:
                values[match.group(1)] = float(match.group(2)) * scale.get(match.group(3) or "", 1.0)
    return values


def behavioural_presets(f_target):
    """Nearest bank code and the vctrl that puts it on target, by the view's own law."""
    p = view_params("osc")

    def law(code):
        return p["osc_f0"] / math.sqrt(1 + p["osc_cunit"] * code)

    code = min(range(17), key=lambda k: abs(law(k) - f_target))
    kvco = p["osc_kvco"] * (law(code) / p["osc_fkvco"]) ** 3
    return code, p["osc_vc0"] + (f_target - law(code)) / kvco


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        required="SIGNOFF_HEADER" not in os.environ)
    parser.add_argument("--transistor", nargs="*", default=[])
    parser.add_argument("--code", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--icp", type=int, default=6)
    parser.add_argument("--stop", type=float, default=500.0, help="ns")
    parser.add_argument("--step", type=float, default=100.0, help="ps")
    parser.add_argument("--name", default="loop")
    parser.add_argument("--preset", nargs="*", default=[], metavar="NODE=VOLTS",
                        help="further initial conditions, such as xip.xosc.xcore.vb2=1.45")
    args = parser.parse_args()

    unknown = set(args.transistor) - set(CELLS)
    if unknown:
        parser.error(f"unknown cells {sorted(unknown)}")
    if (args.code is None) != (args.vctrl is None):
        parser.error("give --code and --vctrl together")
    if args.code is None:
        args.code, args.vctrl = behavioural_presets(N_DIVIDE * F_REF)

    presets = {}
    for item in args.preset:
        node, _, volts = item.partition("=")
        presets[node] = float(volts)

    folder = os.path.abspath(args.folder)
    files = loopdeck.mixed_netlists(args.transistor)
    vdd = loopdeck.header_vdd(args.header)

    # probe the free-running divider, then place the first reference edge
    probe = os.path.join(folder, args.name + "_probe.data")
    spice.run(loopdeck.probe_deck(args.header, files, args.code, args.icp, args.vctrl,
                                  wrdata=probe, presets=presets), folder, args.name + "_probe")
    ref_start, release = loopdeck.align(probe, vdd)

    data = os.path.join(folder, args.name + ".data")
    deck = loopdeck.loop_deck(args.header, files, args.code, args.icp, args.vctrl, f_ref=F_REF,
                              step_ps=args.step, stop_ns=args.stop, wrdata=data,
                              ref_start_ns=ref_start, release_ns=release, presets=presets)
    started = time.time()
    spice.run(deck, folder, args.name)
    wall = time.time() - started
    with open(os.path.join(folder, args.name + ".log")) as handle:
        cpu = loopdeck.cpu_seconds(handle.read())
    figures = loopdeck.measure_loop(data, vdd, args.stop * 1e-9)
    time_base, (ref, fb, _, vctrl) = spice.read_wrdata(data, 4)
    edges, errors = measure.phase_errors(time_base, ref, fb, 0.5 * vdd)

    print(f"transistor = {' '.join(args.transistor) or 'none'}")
    print(f"code {args.code}, vctrl0 {args.vctrl:.4f} V, icp {args.icp}")
    print(f"first reference edge {ref_start:.4f} ns, release {release:.4f} ns")
    print(f"phase_error_ps = {figures['phase_error_ps']:.2f}")
    print(f"power_mw = {figures['power_mw']:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {wall:.1f}")
    for edge, error in zip(edges[::5], errors[::5]):
        level = np.interp(edge, time_base, vctrl)
        print(f"  {edge * 1e9:7.1f} ns  error {error * 1e12:8.2f} ps  vctrl {level:.4f} V")


if __name__ == "__main__":
    main()
