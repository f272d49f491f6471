#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    tuning-curve and lock-transient figures
# ----------------------------------------------------------------------------
"""Generator of doc/tuning_tt.png and doc/lock_tt.png.

It reads the tables that the vco and loop benches leave in their run
folders (vco_table.csv and lock_trajectory.csv) and writes small PNG files.
Usage: python3 doc/plots.py VCO_TABLE LOCK_TRAJECTORY RUN_LABEL
"""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def tuning(table, out, label):
    rows = read(table)
    columns = [key for key in rows[0] if key.startswith("f_ghz_vctrl_")]
    vctrl = [float(key.rsplit("_", 1)[1]) for key in columns]
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for row in rows:
        axes.plot(vctrl, [float(row[key]) for key in columns], color="tab:blue", lw=1)
    axes.axhspan(3.904, 4.096, color="tab:orange", alpha=0.2, label="3.904 to 4.096 GHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Oscillator, codes 0 to 16, {label}", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def lock(trajectory, out, label):
    rows = read(trajectory)
    time = [float(row["t_ns"]) for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    top.plot(time, [float(row["phase_error_ps"]) for row in rows], ".-", ms=2, lw=0.8)
    top.axhspan(-20, 20, color="tab:green", alpha=0.15, label="20 ps")
    top.set_ylabel("PFD phase error (ps)")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.plot(time, [float(row["vctrl_v"]) for row in rows], lw=0.8, color="tab:red")
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Transistor loop, 100 ps reference step, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    tuning(argv[1], os.path.join(HERE, "tuning_tt.png"), argv[3])
    lock(argv[2], os.path.join(HERE, "lock_tt.png"), argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
