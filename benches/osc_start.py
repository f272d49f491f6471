#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# osc_start.py    Oscillator start margin over every bank code
# ----------------------------------------------------------------------------
"""Start margin of the oscillator at one corner.

The start margin is the current that the bias cell delivers into the tail
mirror's input (ibias), over the least current into that input with which the
oscillator still starts.  An oscillator has started when its differential peak
over the last 2 ns of a 20 ns run from a 20 mV kick is at least 0.1 V.  The
least current is found by geometric bisection between 2 and 200 uA to 1.9 %,
or to 3.7 % where that is clear of the margin's limit, at vctrl 0.4 and 1.3 V
and every code 0 to 16, with the tank loaded by the CML divider and the output
driver.  The worst code is printed with its margin.
"""

import math
import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from sim import blocks, spice  # noqa: E402

CODES = tuple(range(16, -1, -1))        # the highest code is usually the worst
VCTRL = (0.4, 1.3)
LOW = 2e-6                              # A, bisection bounds
HIGH = 200e-6
RESOLUTION = 1.019                      # 100:1 in 8 steps
COARSE = 1.037                          # 100:1 in 7 steps
CLEAR = 1.1                             # bracket clear of the margin line
MARGIN_LINE = 2.0                       # margin at which the search stays fine
STOP = 20e-9
STEP = 4e-12
WINDOW = 2e-9
START_SWING = 0.1                       # V, differential peak
KICK = 0.02                             # V, differential at t = 0
CODE_SOURCE = 500                       # ohm, code line buffer


class MarginError(Exception):
    """A figure that could not be measured."""


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def steps_for(low, high, resolution=RESOLUTION):
    """Bisection steps that narrow low..high to `resolution` or finer."""
    if not (0 < low < high) or not resolution > 1:
        raise MarginError(f"bad bisection bounds {low}..{high}, resolution {resolution}")
    return max(1, math.ceil(math.log2(math.log(high / low) / math.log(resolution))))


def least_current(starts, low=LOW, high=HIGH, steps=None, line=None):
    """Least current between low and high at which starts(current) holds.

    Geometric bisection, returning the smallest current seen to start, or
    inf when even `high` does not start.  `low` must be a current that does
    not start (or the search floor).  Without `steps` the bisection stops at
    RESOLUTION.  With `line`, the current at which the margin would equal
    its limit, it stops at COARSE once the bracket lies clear of the line.
    """
    if steps is None:
        steps = steps_for(low, high)
    if not (0 < low < high) or steps < 1:
        raise MarginError(f"bad bisection bounds {low}..{high}, {steps} steps")
    if not starts(high):
        return math.inf
    for _ in range(steps):
        if line is not None and high / low <= COARSE and (low > line * CLEAR or high < line / CLEAR):
            break
        middle = math.sqrt(low * high)
        if starts(middle):
            high = middle
        else:
            low = middle
    return high


def worst_point(starts, points, line=None, low=LOW, high=HIGH):
    """(least current, point) of the point that needs the most current.

    starts(point, current) tells whether the oscillator starts there.  A
    point that starts at the worst current found so far cannot be worse and
    costs one run.  One that does not start there needs more, so its search
    begins at that current.
    """
    worst, worst_at = -math.inf, None
    for point in points:
        floor = low
        if worst_at is not None:
            if starts(point, worst):
                continue
            floor = worst
        least = least_current(lambda current: starts(point, current), low=floor, high=high,
                              line=line)
        if least > worst:
            worst, worst_at = least, point
        if math.isinf(least):
            break
    if worst_at is None:
        raise MarginError("no point was searched")
    return worst, worst_at


def margin(delivered, least):
    """Delivered over least current, 0 when nothing starts."""
    if not (math.isfinite(delivered) and delivered > 0):
        raise MarginError(f"delivered current {delivered!r} is not positive")
    if not least > 0:
        raise MarginError(f"least current {least!r} is not positive")
    return delivered / least


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _head(title, header, netlist):
    return [title,
            f".include {header}",
            f".include {netlist}",
            f".include {os.path.join(ROOT, 'circuits', 'osc.sp')}",
            "",
            "vsup   vdd    0      {vdd}",
            "vpd    pd     0      0"]


def _oscillator(code, vctrl):
    bits = " ".join(f"b{unit}" for unit in range(16))
    lines = [f"vctl   vctrl  0      {vctrl}",
             f"xosc   tp tn vctrl {bits} ibias pd vdd 0 osc",
             "xbl    ibx ibc ibd ibo pd vdd 0 bias",
             f"xdx    ibx ibx 0 0 sky130_fd_pr__nfet_01v8 {blocks.DIODE_LOADS['vco']}",
             f"xdc    ibc ibc 0 0 sky130_fd_pr__nfet_01v8 {blocks.DIODE_LOADS['cp']}",
             "xdiv   tp tn dv ibd pd vdd 0 div2_cml",
             "xtspc  dv 0 q qb vdd 0 div2_tspc",
             "xdrv   tp tn op on ibo pd vdd 0 drv",
             "rterm  op on 100",
             "cop    op 0 300f",
             "con    on 0 300f"]
    for unit in range(16):
        level = "vdd" if unit < code else "0"
        lines.append(f"rb{unit}    b{unit} {level} {CODE_SOURCE}")
    return lines


def start_deck(header, netlist, code, vctrl, current):
    """One oscillator fed a bench current into ibias, kicked and left to grow."""
    lines = _head(f"oscillator start at code {code}, vctrl {vctrl} V, {current * 1e6:.3f} uA",
                  header, netlist)
    lines += _oscillator(code, vctrl)
    lines += [f"ibench vdd    ibias  {current:.6g}",
              f".ic v(tp)={0.9 + KICK / 2:g} v(tn)={0.9 - KICK / 2:g}",
              ".option method=trap",
              ".control",
              "set num_threads=1",
              spice.TRANSIENT_SOLVER,
              f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
              "let vd = v(tp) - v(tn)",
              f"meas tran late_peak max vd from={STOP - WINDOW:g} to={STOP:g}",
              "echo \"late_peak = $&late_peak\"",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def delivered_deck(header, netlist):
    """The bias cell's own current into ibias at code 16, operating point."""
    lines = _head("bias cell current into the oscillator's tail mirror", header, netlist)
    lines += _oscillator(16, 0.85)
    lines += ["xbias  ibs ibc2 ibd2 ibo2 pd vdd 0 bias",
              f"xdc2   ibc2 ibc2 0 0 sky130_fd_pr__nfet_01v8 {blocks.DIODE_LOADS['cp']}",
              f"xdd2   ibd2 ibd2 0 0 sky130_fd_pr__nfet_01v8 {blocks.DIODE_LOADS['div']}",
              f"xdo2   ibo2 ibo2 0 0 sky130_fd_pr__nfet_01v8 {blocks.DIODE_LOADS['drv']}",
              "vmib   ibs    ibias  0",
              ".control",
              "set num_threads=1",
              "op",
              "let delivered = i(vmib)",
              "echo \"delivered = $&delivered\"",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def started(figures):
    """Whether a start run grew to START_SWING; a missing peak is an error."""
    peak = figures.get("late_peak")
    if peak is None or not math.isfinite(peak):
        raise MarginError(f"start run printed no late_peak ({figures!r})")
    return peak >= START_SWING


def main():
    try:
        header, netlist, folder, _, _ = spice.bench_environment()
    except spice.BenchEnvironmentError as error:
        print(f"osc_start.py: {error}", file=sys.stderr)
        return 2
    runs = []

    def starts(vctrl, code, current):
        name = f"start_{code:02d}_{int(round(vctrl * 100)):03d}_{len(runs):03d}"
        figures = spice.run(start_deck(header, netlist, code, vctrl, current),
                            os.path.join(folder, name), name, expect=("late_peak",))
        runs.append(name)
        return started(figures)

    delivered = spice.run(delivered_deck(header, netlist), os.path.join(folder, "delivered"),
                          "delivered", expect=("delivered",))["delivered"]

    points = [(vctrl, code) for vctrl in VCTRL for code in CODES]
    worst, (worst_vctrl, worst_at) = worst_point(
        lambda point, current: starts(*point, current), points, line=delivered / MARGIN_LINE)

    figures = {
        "start_margin": margin(delivered, worst) if math.isfinite(worst) else 0.0,
        "start_margin_code": worst_at,
        "start_margin_vctrl": worst_vctrl,
        "least_start_ua": worst * 1e6 if math.isfinite(worst) else -1.0,
        "delivered_ua": delivered * 1e6,
        "start_runs": len(runs),
        "bench_cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, MarginError) as error:
        print(f"osc_start.py: {error}", file=sys.stderr)
        sys.exit(1)
