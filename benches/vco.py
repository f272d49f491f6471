#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco.py    Oscillator coverage, band overlap and band-search margin
# ----------------------------------------------------------------------------
"""Sign-off bench of the oscillator at one corner.

Every bank code 0 to 16 is simulated at vctrl 0.4, 0.85 and 1.3 V, with the
tank loaded by the CML divider and the output driver.  Each deck holds the
oscillators of half the codes at one vctrl point, and two decks run at a
time.  The band search of the logic is then replayed on counts of the
measured table, over count phases and synchroniser read slips.
"""

import concurrent.futures
import csv
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import banklaw, measure, spice  # noqa: E402

CODES = tuple(range(17))
VCTRL = (0.4, 0.85, 1.3)
CENTRE = 0.85
GROUPS = (CODES[:9], CODES[9:])
STOP = 13e-9
STEP = 4e-12                # at least 50 points a cycle up to 5 GHz
SETTLE = 7e-9               # start-up, excluded from the frequency
MIN_SWING = 0.1             # differential peak below this is a dead oscillator
REFERENCES = np.arange(244.0, 256.0 + 1e-9, 0.25) * 1e-3   # GHz
PHASES = (0.0, 0.25, 0.5, 0.75)
SLIPS = ((0,), (1,), (-1,), (1, -1), (-1, 1))
CODE_SOURCE = 500           # ohm, output resistance of a code line buffer
WORKERS = 2


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck(header, netlist, vctrl, codes):
    """One deck with an oscillator, its loads and its code lines per code."""
    lines = [f"oscillator at codes {codes[0]} to {codes[-1]}, vctrl {vctrl} V",
             f".include {header}",
             f".include {netlist}",
             f".include {os.path.join(ROOT, 'circuits', 'osc.sp')}",
             "",
             "vsup   vdd    0   {vdd}",
             f"vctl   vctrl  0   {vctrl}",
             "vpd    pd     0   0",
             ""]
    for code in codes:
        tp, tn = f"tp{code}", f"tn{code}"
        bits = " ".join(f"b{code}_{unit}" for unit in range(16))
        lines += [f"* code {code}",
                  f"xosc{code} {tp} {tn} vctrl {bits} ibv{code} pd vdd 0 osc",
                  f"iosc{code} vdd ibv{code} 100u",
                  f"xdiv{code} {tp} {tn} div{code} ibd{code} pd vdd 0 div2_cml",
                  f"idiv{code} vdd ibd{code} 100u",
                  f"cdiv{code} div{code} 0 5f",
                  f"xdrv{code} {tp} {tn} op{code} on{code} ibo{code} pd vdd 0 drv",
                  f"idrv{code} vdd ibo{code} 100u",
                  f"rterm{code} op{code} on{code} 100",
                  f"cop{code} op{code} 0 300f",
                  f"con{code} on{code} 0 300f"]
        for unit in range(16):
            level = "vdd" if unit < code else "0"
            lines.append(f"rb{code}_{unit} b{code}_{unit} {level} {CODE_SOURCE}")
        lines += [f".ic v({tp})=0.95 v({tn})=0.85", ""]
    vectors = " ".join(f"v(tp{code})-v(tn{code})" for code in codes)
    lines += [".option method=trap",
              ".control",
              "set num_threads=1",
              f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
              f"wrdata tank.txt {vectors}",
              "echo \"tank_written = 1\"",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def tank_frequency(time, diff, settle=SETTLE, min_swing=MIN_SWING):
    """Frequency of a differential tank voltage from its zero crossings after settle."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if time.shape != diff.shape or time.ndim != 1:
        raise ValueError("tank_frequency: time and voltage must be equal 1-D arrays")
    late = time >= settle
    if np.count_nonzero(late) < 2:
        raise ValueError(f"tank_frequency: no samples after {settle:g} s")
    swing = 0.5 * (np.max(diff[late]) - np.min(diff[late]))
    if not swing >= min_swing:
        raise ValueError(f"tank_frequency: swing {swing:.3g} V, oscillator did not start")
    return measure.frequency(time[late], diff[late], 0.0, "rise")


def bands(table):
    """(low, high) of every code from a table {vctrl: [f per code]}."""
    low_curve = np.asarray(table[VCTRL[0]], dtype=float)
    high_curve = np.asarray(table[VCTRL[-1]], dtype=float)
    if low_curve.shape != high_curve.shape or low_curve.ndim != 1:
        raise ValueError("bands: curves of unequal length")
    if not (np.all(np.isfinite(low_curve)) and np.all(np.isfinite(high_curve))):
        raise ValueError("bands: non-finite frequency")
    return np.column_stack((np.minimum(low_curve, high_curve),
                            np.maximum(low_curve, high_curve)))


def band_margin(target, low, high):
    """Target's distance inside [low, high] as percent of the band, negative outside."""
    if not (math.isfinite(target) and math.isfinite(low) and math.isfinite(high)) or high <= low:
        raise ValueError(f"band_margin: bad band {low}..{high} or target {target}")
    return 100.0 * min(target - low, high - target) / (high - low)


def law_margin(table, references=REFERENCES, phases=PHASES, slips=SLIPS):
    """Worst band margin of the code that the logic's search picks.

    Counts come from the centre curve (vctrl 0.85 V), the chosen code is
    judged on its measured band.  A search that fails counts as -100 %.
    Returns (worst margin, reference of the worst case).
    """
    centre = [float(f) for f in table[CENTRE]]
    edges = bands(table)
    if len(centre) != len(edges):
        raise ValueError("law_margin: centre curve and bands differ in length")
    worst, worst_ref = math.inf, None
    for reference in references:
        target = banklaw.N_DIVIDE * reference
        for phase in phases:
            for pattern in slips:
                count_at = banklaw.counts_from_table(centre, reference, phase, pattern)
                try:
                    code, _ = banklaw.search(count_at)
                    margin = band_margin(target, *edges[code])
                except banklaw.CalibrationFailed:
                    margin = -100.0
                if margin < worst:
                    worst, worst_ref = margin, reference
    return worst, worst_ref


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def simulate(header, netlist, folder, vctrl, codes):
    name = f"vco_{int(round(vctrl * 100)):03d}_{codes[0]:02d}"
    work = os.path.join(folder, name)
    spice.run(deck(header, netlist, vctrl, codes), work, name, expect=("tank_written",))
    time, diffs = spice.read_wrdata(os.path.join(work, "tank.txt"), len(codes))
    return vctrl, codes, [tank_frequency(time, diff) / 1e9 for diff in diffs]


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code"] + [f"f_ghz_vctrl_{v:.2f}" for v in VCTRL])
        for code in CODES:
            writer.writerow([code] + [f"{table[v][code]:.6f}" for v in VCTRL])


def main():
    try:
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"vco.py: environment variable {missing} is not set", file=sys.stderr)
        return 2
    os.makedirs(folder, exist_ok=True)

    table = {v: [math.nan] * len(CODES) for v in VCTRL}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(simulate, header, netlist, folder, v, codes)
                for v in VCTRL for codes in GROUPS]
        for job in jobs:
            vctrl, codes, freqs = job.result()
            for code, freq in zip(codes, freqs):
                table[vctrl][code] = freq
    write_table(os.path.join(folder, "vco_table.csv"), table)

    edges = bands(table)
    margin, margin_ref = law_margin(table)
    figures = {
        "cover_low_ghz": float(np.min(edges[:, 0])),
        "cover_high_ghz": float(np.max(edges[:, 1])),
        "overlap_min_pct": measure.band_overlap(edges),
        "law_margin_pct": margin,
        "law_margin_ref_mhz": margin_ref * 1e3,
    }
    for code in (0, 8, 16):
        low, high = edges[code]
        figures[f"kvco_code{code}_mhz_per_v"] = (high - low) * 1e3 / (VCTRL[-1] - VCTRL[0])
    for key, value in figures.items():
        if not math.isfinite(value):
            print(f"vco.py: {key} is not finite", file=sys.stderr)
            return 1
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, ValueError) as error:
        print(f"vco.py: {error}", file=sys.stderr)
        sys.exit(1)
