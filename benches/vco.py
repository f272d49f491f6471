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
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import banklaw  # noqa: E402
from model.constants import REFERENCE_RANGE, REFERENCE_STEP  # noqa: E402
from sim import measure, oscdeck, spice  # noqa: E402

CODES = tuple(range(17))
VCTRL = (0.4, 0.85, 1.3)
CENTRE = 0.85
GROUPS = (CODES[:9], CODES[9:])
REFERENCES = np.arange(REFERENCE_RANGE[0], REFERENCE_RANGE[1] + 1.0, REFERENCE_STEP) / 1e9   # GHz
PHASES = (0.0, 0.25, 0.5, 0.75)
SLIPS = ((0,), (1,), (-1,), (1, -1), (-1, 1))
WORKERS = 2


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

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


def band_figures(table):
    """Cover and least overlap of the bands of a table {vctrl: [GHz per code]}."""
    edges = bands(table)
    return {
        "cover_low_ghz": float(np.min(edges[:, 0])),
        "cover_high_ghz": float(np.max(edges[:, 1])),
        "overlap_min_pct": measure.band_overlap(edges),
    }


def print_figures(figures, program):
    """Print every figure as `name = number`, or nothing and return 1 if one is not finite."""
    for key, value in figures.items():
        if not math.isfinite(value):
            print(f"{program}: {key} is not finite", file=sys.stderr)
            return 1
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    return 0


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def tuning_table(header, netlist, folder, points=VCTRL):
    """{vctrl: [GHz per code]} from a deck per code group and vctrl point."""
    table = {v: [math.nan] * len(CODES) for v in points}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(oscdeck.simulate, header, netlist, folder, v, codes)
                for v in points for codes in GROUPS]
        for job in jobs:
            vctrl, codes, freqs = job.result()
            for code, freq in zip(codes, freqs):
                table[vctrl][code] = freq
    return table


def write_table(path, table):
    points = sorted(table)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code"] + [f"f_ghz_vctrl_{v:.2f}" for v in points])
        for code in CODES:
            writer.writerow([code] + [f"{table[v][code]:.6f}" for v in points])


def main():
    try:
        header, netlist, folder, _, _ = spice.bench_environment()
    except spice.BenchEnvironmentError as error:
        print(f"vco.py: {error}", file=sys.stderr)
        return 2

    table = tuning_table(header, netlist, folder)
    write_table(os.path.join(folder, "vco_table.csv"), table)

    edges = bands(table)
    margin, margin_ref = law_margin(table)
    figures = band_figures(table)
    figures["law_margin_pct"] = margin
    figures["law_margin_ref_mhz"] = margin_ref * 1e3
    for code in (0, 8, 16):
        low, high = edges[code]
        figures[f"kvco_code{code}_mhz_per_v"] = (high - low) * 1e3 / (VCTRL[-1] - VCTRL[0])
    figures["bench_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    return print_figures(figures, "vco.py")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, ValueError) as error:
        print(f"vco.py: {error}", file=sys.stderr)
        sys.exit(1)
