#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    block measurements, fitted model and transistor loop
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import banklaw  # noqa: E402
from model.constants import lock_reference  # noqa: E402
from sim import looprun, spice  # noqa: E402


def environment():
    try:
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        raise ValueError(f"environment variable {missing} is not set") from None
    os.makedirs(folder, exist_ok=True)
    return header, netlist, folder, corner


def report(figures):
    for key, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{key} is not finite")
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop", action="store_true",
                        help="go on to the whole transistor loop and the model on the same step")
    args = parser.parse_args()
    header, netlist, folder, corner = environment()

    figures = {}
    if args.loop:
        figures.update(looprun.run(header, netlist, folder, lock_reference(corner)))
    report(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, banklaw.CalibrationFailed, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
