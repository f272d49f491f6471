#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_plot.py    phase noise by source figure
# ----------------------------------------------------------------------------
"""Generator of doc/noise_ss.png from the noise_budget.csv that the model
bench leaves in its run folder.
Usage: python3 doc/noise_plot.py NOISE_BUDGET_CSV RUN_LABEL [PNG]
"""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
LABELS = {
    "osc": "oscillator tank",
    "tail": "bias and tail (pushing)",
    "gates": "varactor ladder and gates",
    "pump": "pump",
    "filter": "filter resistor",
    "refbuf": "reference buffer",
    "pfd": "detector",
    "div": "dividers",
    "total": "total",
}


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def plot(table, label, out):
    rows = read(table)
    frequency = [float(row["f_hz"]) for row in rows]
    columns = [key for key in rows[0] if key.startswith("l_")]
    figure, axes = plt.subplots(figsize=(5.6, 3.8), dpi=100)
    for key in columns:
        name = key[2:-4]
        style = {"color": "black", "lw": 1.8} if name == "total" else {"lw": 1.0}
        axes.semilogx(frequency, [float(row[key]) for row in rows],
                      label=LABELS.get(name, name), **style)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_ylim(-190, -90)
    axes.set_title(f"Phase noise by source (estimate), {label}", fontsize=8)
    axes.legend(fontsize=6.5, loc="lower left", ncol=2)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    out = argv[3] if len(argv) == 4 else os.path.join(HERE, "noise_ss.png")
    plot(argv[1], argv[2], out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
