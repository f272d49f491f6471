#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_osc.py    oscillator presets for the closed loop
# ----------------------------------------------------------------------------
"""Usage: loop_osc.py FOLDER [--header H] [--transistor CELL ...]

Runs the oscillator with its loop loads (div2_cml, drv, bias and the top
level's wire estimates) at two bank codes with vctrl at 0.85 V, fits the
bank law through them, picks the code nearest the target, and measures
that code at a second vctrl to get the gain.  Prints the code and the
vctrl preset that loop_run.py takes.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from loop_run import netlists  # noqa: E402
from model import banklaw, measure, spice  # noqa: E402

F_TARGET = 16 * 250e6
VCTRL_MID = 0.85
VCTRL_SECOND = 0.95
FIT_CODES = (4, 10)
STOP = 12e-9
SKIP = 4e-9


def osc_deck(header, files, code, vctrl, data):
    bits = " ".join(f"b{index}" for index in range(16))
    lines = [f"oscillator at bank code {code}, vctrl {vctrl} V", ""]
    lines.append(f".include {header}")
    lines += [f".include {path}" for path in files if not path.endswith("swathclock.sp")]
    lines += ["", "vdd      vdd    0  {vdd}", f"vctrl    vctrl  0  {vctrl}"]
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
        "rcp    ib_cp  0  7k",
        "cwtp   tp     0  10f",
        "cwtn   tn     0  10f",
        "rterm  outp   outn  100",
        "ctp    outp   0  300f",
        "ctn    outn   0  300f",
        "",
        ".ic v(tp)=0.95 v(tn)=0.85",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 2p {STOP * 1e9:g}n 0 2p",
        f"wrdata {data} v(tp) v(tn)",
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--header", default=os.environ.get("LOOP_HEADER", "/work/hdr/tt.spice"))
    parser.add_argument("--transistor", nargs="*", default=[])
    args = parser.parse_args()
    folder = os.path.abspath(args.folder)
    files = netlists(args.transistor)

    low, high = (frequency(args.header, files, folder, code, VCTRL_MID) for code in FIT_CODES)
    law = banklaw.fit(FIT_CODES[0], low, FIT_CODES[1], high)
    code = min(max(round(law.code_for(F_TARGET)), 0), 16)
    centre = law.freq(code)
    second = frequency(args.header, files, folder, code, VCTRL_SECOND)
    kvco = (second - centre) / (VCTRL_SECOND - VCTRL_MID)
    vctrl = VCTRL_MID + (F_TARGET - centre) / kvco

    print(f"f_code{FIT_CODES[0]}_ghz = {low / 1e9:.4f}")
    print(f"f_code{FIT_CODES[1]}_ghz = {high / 1e9:.4f}")
    print(f"unit_ratio = {law.ratio:.5f}")
    print(f"code = {code}")
    print(f"f_code_ghz = {centre / 1e9:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"vctrl = {vctrl:.4f}")


if __name__ == "__main__":
    main()
