# ----------------------------------------------------------------------------
# oscdeck.py    oscillator decks with the loads of the IP
# ----------------------------------------------------------------------------
"""Each deck holds one oscillator a bank code, all at one vctrl point, with the
tank loaded by the CML divider and the output driver as in the IP.  Every
oscillator has its own bias cell, whose pump output ends in a diode like the
pump's input, and its code lines come through 500 ohm like a buffer's output.
"""

import os

import numpy as np

from sim import measure, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STOP = 13e-9
STEP = 4e-12                # at least 50 points a cycle up to 5 GHz
SETTLE = 7e-9               # start-up, excluded from the frequency
MIN_SWING = 0.1             # differential peak below this is a dead oscillator
CODE_SOURCE = 500           # ohm, output resistance of a code line buffer


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(header, netlist, vctrl, codes):
    """One deck with an oscillator, its loads, bias and code lines per code."""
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
                  f"xbias{code} ibv{code} ibc{code} ibd{code} ibo{code} pd vdd 0 bias",
                  f"xpump{code} ibc{code} ibc{code} 0 0 sky130_fd_pr__nfet_01v8 "
                  "w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5",
                  f"xosc{code} {tp} {tn} vctrl {bits} ibv{code} pd vdd 0 osc",
                  f"xdiv{code} {tp} {tn} div{code} ibd{code} pd vdd 0 div2_cml",
                  f"xtspc{code} div{code} 0 q{code} qb{code} vdd 0 div2_tspc",
                  f"xdrv{code} {tp} {tn} op{code} on{code} ibo{code} pd vdd 0 drv",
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
              spice.TRANSIENT_SOLVER,
              f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
              f"wrdata tank.txt {vectors}",
              "echo \"tank_written = 1\"",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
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


def simulate(header, netlist, folder, vctrl, codes, nice=spice.BACKGROUND):
    """(vctrl, codes, [GHz per code]) from one deck run in its own folder.

    A background run takes the slots of a deck of many oscillators; a
    foreground run takes one foreground slot, sized for a whole-loop run.
    """
    name = f"vco_{int(round(vctrl * 100)):03d}_{codes[0]:02d}"
    work = os.path.join(folder, name)
    weight = 1 if nice == spice.FOREGROUND else spice.HEAVY
    spice.run(deck(header, netlist, vctrl, codes), work, name, expect=("tank_written",),
              nice=nice, weight=weight)
    time, diffs = spice.read_wrdata(os.path.join(work, "tank.txt"), len(codes))
    return vctrl, codes, [tank_frequency(time, diff) / 1e9 for diff in diffs]
