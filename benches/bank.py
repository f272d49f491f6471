#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bank.py    Band overlap with the sign-off bank netlist
# ----------------------------------------------------------------------------
"""The oscillator of the vco bench, with the bank taken from the sign-off
netlist alone and every other cell from the project's circuits.  Only the
band edges, vctrl 0.4 and 1.3 V, are simulated.
"""

import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

# Appended, not inserted, so that the model package wins over benches/model.py.
sys.path.append(os.path.join(ROOT, "benches"))

from sim import spice, stress  # noqa: E402
import vco  # noqa: E402

BANK        = "bank"
BANK_PORTS  = ("tp", "tn") + tuple(f"b{unit}" for unit in range(16)) + ("vpb", "vss")
BEFORE_BANK = ("vco",)
AFTER_BANK  = ("coil", "div2_cml", "div2_tspc", "bias", "drv")
PARENT      = "osc"
EDGES       = (vco.VCTRL[0], vco.VCTRL[-1])


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def circuit_path(cell):
    return os.path.join(ROOT, "circuits", cell + ".sp")


def check_sources(bank_text, circuit_texts):
    """Raise NetlistError unless the bank comes from bank_text alone.

    circuit_texts maps file names to texts, none of which may define the
    bank or a cell that the bank netlist also defines.
    """
    own = stress.read_subcircuits([bank_text])
    if BANK not in own:
        raise stress.NetlistError(f"the bank netlist defines no subcircuit {BANK}")
    ports = own[BANK][0]
    if ports != BANK_PORTS:
        # osc connects the bank by position, so a reordered port list would
        # run without an error and give a wrong oscillator
        raise stress.NetlistError(f"subcircuit {BANK} has ports {' '.join(ports)}, "
                                  f"expected {' '.join(BANK_PORTS)}")
    for name, text in circuit_texts.items():
        found = stress.read_subcircuits([text])
        if BANK in found:
            raise stress.NetlistError(f"{name} defines subcircuit {BANK}")
        shared = sorted(set(found) & set(own))
        if shared:
            raise stress.NetlistError(f"{name} and the bank netlist both define "
                                      f"{', '.join(shared)}")


def cell_netlist(bank_netlist, folder):
    """Write the checked netlist of every cell below osc in folder and return its path."""
    with open(bank_netlist) as handle:
        bank_text = handle.read()
    texts = {}
    for cell in BEFORE_BANK + AFTER_BANK + (PARENT,):
        with open(circuit_path(cell)) as handle:
            texts[cell + ".sp"] = handle.read()
    check_sources(bank_text, texts)

    # Same order as the vco bench's netlist, so that the decks expand alike.
    includes = [circuit_path(cell) for cell in BEFORE_BANK]
    includes.append(os.path.abspath(bank_netlist))
    includes += [circuit_path(cell) for cell in AFTER_BANK]
    return spice.include_netlist(os.path.join(folder, "oscillator_cells.spice"),
                                 "cells below osc, the bank from the sign-off netlist", includes)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    try:
        header, netlist, folder, _, _ = spice.bench_environment()
    except spice.BenchEnvironmentError as error:
        print(f"bank.py: {error}", file=sys.stderr)
        return 2

    cells = cell_netlist(netlist, folder)
    table = vco.tuning_table(header, cells, folder, EDGES)
    vco.write_table(os.path.join(folder, "bank_table.csv"), table)

    figures = vco.band_figures(table)
    figures["bench_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    return vco.print_figures(figures, "bank.py")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, stress.NetlistError, ValueError, OSError) as error:
        print(f"bank.py: {error}", file=sys.stderr)
        sys.exit(1)
