#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_osc.py    oscillator presets for the closed loop
# ----------------------------------------------------------------------------
"""Usage: loop_osc.py FOLDER [--header H] [--transistor CELL ...]

Runs the oscillator with its loop loads (div2_cml, drv, bias, the loop
filter on vctrl and the top level's wire estimates) at two bank codes with vctrl at 0.85 V, fits the
bank law through them, picks the code nearest the target, and measures
that code at a second vctrl to get the gain.  A last run at the predicted
vctrl corrects it by the secant through the nearer point, because the
varactor's gain falls towards low vctrl.  Prints the code and the vctrl
preset that loop_run.py takes.

With --settle, one more 240 ns run at that code and vctrl gives the
settled frequency and, for every node named after --nodes (inside the
oscillator, such as xosc.xcore.vb2), its mean over the last 30 ns as a
loop_run.py --preset.  The varactor bias of the vco takes about 200 ns to
settle, which the short runs do not see.
"""

import argparse
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from model import banklaw  # noqa: E402
from model.constants import N_DIVIDE, lock_reference  # noqa: E402
from sim import loopdeck, measure, spice  # noqa: E402

F_TARGET = N_DIVIDE * lock_reference("tt")
VCTRL_MID = 0.85
VCTRL_SECOND = 0.95
FIT_CODES = (4, 10)
STOP = 12e-9
SKIP = 4e-9
SETTLE_STOP = 240e-9
SETTLE_WINDOW = 30e-9


def osc_deck(header, files, code, vctrl, data, stop=STOP, nodes=()):
    bits = " ".join(f"b{index}" for index in range(16))
    lines = [f"oscillator at bank code {code}, vctrl {vctrl} V", ""]
    lines.append(f".include {header}")
    lines += [f".include {path}" for path in files if not path.endswith("swathclock.sp")]
    lines += ["", "vdd      vdd    0  {vdd}", f"vctrl    vset   0  {vctrl}"]
    for index in range(16):
        level = "{vdd}" if index < code else "0"
        lines.append(f"vb{index:<6d} b{index:<5d} 0  {level}")
    lines += [
        "",
        f"xosc   tp tn vctrl {bits} ib_vco 0 vdd 0  osc",
        "xcml   tp tn div2 ib_div 0 vdd 0            div2_cml",
        "xdrv   tp tn outp outn ib_drv 0 vdd 0       drv",
        "xbias  ib_vco ib_cp ib_div ib_drv 0 vdd 0   bias",
        "xfb1   div2 0 div4 div4b vdd 0              div2_tspc",
        "xlpf   vctrl vz 0                           lpf",
        "rset   vset   vz  1",
        "rcp    ib_cp  0  7k",
        "cwtp   tp     0  10f",
        "cwtn   tn     0  10f",
        "rterm  outp   outn  100",
        "ctp    outp   0  300f",
        "ctn    outn   0  300f",
        "",
        f".ic v(tp)=0.95 v(tn)=0.85 v(vctrl)={vctrl} v(vz)={vctrl}",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 2p {stop * 1e9:g}n 0 2p",
        f"wrdata {data} v(tp) v(tn) " + " ".join(f"v({node})" for node in nodes),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def frequency(header, files, folder, code, vctrl):
    name = f"osc_{code}_{int(round(vctrl * 1000))}"
    data = os.path.join(folder, name + ".data")
    spice.run(osc_deck(header, files, code, vctrl, data), folder, name)
    time, (tp, tn) = spice.read_wrdata(data, 2)
    keep = time >= SKIP
    return measure.frequency(time[keep], tp[keep] - tn[keep], 0.0)


def settle(header, files, folder, code, vctrl, nodes):
    """Settled frequency and node means at the end of a long run."""
    name = f"settle_{code}_{int(round(vctrl * 1000))}"
    data = os.path.join(folder, name + ".data")
    spice.run(osc_deck(header, files, code, vctrl, data, SETTLE_STOP, nodes), folder, name)
    time, columns = spice.read_wrdata(data, 2 + len(nodes))
    keep = time >= SETTLE_STOP - SETTLE_WINDOW
    f = measure.frequency(time[keep], columns[0][keep] - columns[1][keep], 0.0)
    return f, {node: float(np.mean(values[keep])) for node, values in zip(nodes, columns[2:])}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        required="SIGNOFF_HEADER" not in os.environ)
    parser.add_argument("--transistor", nargs="*", default=[])
    parser.add_argument("--settle", action="store_true")
    parser.add_argument("--nodes", nargs="*", default=[])
    args = parser.parse_args()
    folder = os.path.abspath(args.folder)
    files = loopdeck.mixed_netlists(args.transistor)

    low, high = (frequency(args.header, files, folder, code, VCTRL_MID) for code in FIT_CODES)
    law = banklaw.fit(FIT_CODES[0], low, FIT_CODES[1], high)
    code = min(max(round(law.code_for(F_TARGET)), 0), 16)
    centre = law.freq(code)
    second = frequency(args.header, files, folder, code, VCTRL_SECOND)
    kvco = (second - centre) / (VCTRL_SECOND - VCTRL_MID)
    first = VCTRL_MID + (F_TARGET - centre) / kvco

    # secant through the check run and the measured point nearer to it
    check = frequency(args.header, files, folder, code, round(first, 4))
    near_v, near_f = min(((VCTRL_MID, centre), (VCTRL_SECOND, second)),
                         key=lambda point: abs(point[0] - first))
    slope = (check - near_f) / (round(first, 4) - near_v)
    vctrl = round(first, 4) + (F_TARGET - check) / slope

    print(f"f_code{FIT_CODES[0]}_ghz = {low / 1e9:.4f}")
    print(f"f_code{FIT_CODES[1]}_ghz = {high / 1e9:.4f}")
    print(f"unit_ratio = {law.ratio:.5f}")
    print(f"code = {code}")
    print(f"f_code_ghz = {centre / 1e9:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"vctrl_first = {first:.4f}")
    print(f"f_check_ghz = {check / 1e9:.4f}")
    print(f"vctrl = {vctrl:.4f}")

    if args.settle:
        settled, levels = settle(args.header, files, folder, code, round(vctrl, 4), args.nodes)
        print(f"f_settled_ghz = {settled / 1e9:.4f}")
        print(f"vctrl_settled = {round(vctrl, 4) + (F_TARGET - settled) / slope:.4f}")
        print("preset = " + " ".join(f"xip.{node}={volts:.4f}" for node, volts in levels.items()))


if __name__ == "__main__":
    main()
