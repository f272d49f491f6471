# ----------------------------------------------------------------------------
# loopdeck.py    closed-loop deck of the whole IP
# ----------------------------------------------------------------------------
"""The deck drives the IP instance xip through its own supply vdd. Every code
line reaches xip through a sky130_fd_sc_hd__buf_2 on a separate bench supply
vbench, and the reference comes from a PWL source with 100 ps edges through
50 ohm into refin.

Timing, with T = 1/f_ref and t0 = ref_start_ns:

* The reference stays low until its first rising edge, whose midpoint is at
  t0.  Rising edges follow at t0 + j*T and falling edges at t0 + (j + 1/2)*T.
* The step: every reference edge whose nominal time is at or after step_ns
  comes step_ps late.  Edges before step_ns stay on the grid.
* The release: the input of the hold buffer falls (midpoint) at release_ns.
  The PFD sees no edge of either input before the release, so it starts
  without a stale up or down state.

The CML divider runs free while the TSPC stages are held, so the first fb
edge is the chain delay after the div2 rising edge that the first TSPC
stage takes after the release.  probe_deck() runs the deck with the
reference held low and a late release, and align() reads from it the
free-running div2 edges, the buffer delay of hold and the chain delay.  The
edge that started the chain is the last div2 edge before the first div4
edge, because a div2 edge that arrives just after the release can be missed
by the first stage.  align() returns a t0 exactly one chain delay after a
div2 rising edge, with the release midway between that edge and the one
before it, so the first stage never sees a marginal edge and the first fb
edge lands on the first reference edge.  Without a probe, release_ns
defaults to t0 less one oscillator period (the mean wait for a div2 rising
edge at N*f_ref) and 200 ps of buffer and TSPC delay.
"""

import os
import re

import numpy as np

from model.constants import N_DIVIDE
from sim import measure, spice

BUFFER = "sky130_fd_sc_hd__buf_2"
KIT_PATH = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BANK_LINES = [f"b{index}" for index in range(16)]
PUMP_LINES = [f"icp{index}" for index in range(4)]
POWER_DOWNS = ["pd_bias", "pd_vco", "pd_div", "pd_cp", "pd_pfd", "pd_drv"]
CODE_LINES = BANK_LINES + PUMP_LINES + ["pre", "presel0", "presel1", "hold", "ldclr"] + POWER_DOWNS
WRDATA_VECTORS = ["v(xip.ref)", "v(fb)", "i(vdd)", "v(xip.vctrl)"]
PROBE_VECTORS = ["v(hold)", "v(xip.div2)", "v(xip.div4)", "v(fb)", "v(xip.ref)"]
PROBE_RELEASE = 1e-9        # after the earliest reference edge
PROBE_EDGE = 1.5e-9         # single reference edge, after the release
PROBE_TAIL = 2e-9
REF_EDGE = 100e-12
HOLD_EDGE = 50e-12
CHAIN_DELAY = 200e-12
MARGINAL = 0.25             # div2 periods after the release where a missed edge is expected
POWER_WINDOW = 100e-9
SETTLE_STOP = 240e-9
SETTLE_WINDOW = 30e-9
TANK_CM = 0.9               # kick centre when no settled common mode is given
LADDER_NODES = ["xcore.vb2", "xcore.vb3", "xcore.vb4",
                "xcore.g1p", "xcore.g1n", "xcore.g2p", "xcore.g2n",
                "xcore.g3p", "xcore.g3n", "xcore.g4p", "xcore.g4n"]
LAST_CYCLES = 32
LOADS = [
    ("rterm", "outp", "outn", "100"),
    ("ctermp", "outp", "0", "300f"),
    ("ctermn", "outn", "0", "300f"),
    ("cld", "ld", "0", "5f"),
    ("clogic", "clk_logic", "0", "5f"),
    ("cfbl", "fb", "0", "5f"),
    ("ctap", "tap", "0", "5f"),
]



# ----------------------------------------------------------------------------
# Block files, behavioural or transistor
# ----------------------------------------------------------------------------

_ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["refclk", "pfd", "cp", "lpf", "osc", "div2_cml", "div2_tspc", "bias", "drv"]
TRANSISTOR_FILES = {"osc": ["osc.sp", "vco.sp", "bank.sp", "coil.sp"]}


def mixed_netlists(transistor):
    """Block files with the named cells as transistors and the rest behavioural."""
    files = []
    for cell in CELLS:
        if cell in transistor:
            files += [os.path.join(_ROOT, "circuits", name)
                      for name in TRANSISTOR_FILES.get(cell, [cell + ".sp"])]
        else:
            files.append(os.path.join(_ROOT, "model", "behav", cell + ".sp"))
    return files + [os.path.join(_ROOT, "circuits", "swathclock.sp")]


# ----------------------------------------------------------------------------
# Netlist look-ups
# ----------------------------------------------------------------------------

def kit_file():
    """The kit's standard-cell SPICE file, from PDK_ROOT as set now."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit buffers cannot be found")
    return os.path.join(root, KIT_PATH)


def subckt_ports(path, name):
    """Port names of `.subckt name` in a SPICE file, continuation lines joined."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port and port.lower() != "params:"]
    raise ValueError(f"{path}: no .subckt {name}")


def header_vdd(header):
    """Supply voltage that a corner header sets with `.param vdd=`."""
    with open(header) as handle:
        for line in handle:
            match = re.match(r"\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", line, re.IGNORECASE)
            if match:
                return float(match.group(1))
    raise ValueError(f"{header}: no .param vdd")


def top_ports(netlists):
    """Ports of swathclock, from whichever netlist defines it."""
    for path in netlists:
        try:
            return subckt_ports(path, "swathclock")
        except ValueError:
            continue
    raise ValueError("no netlist defines .subckt swathclock")


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def reference_edges(f_ref, ref_start, step, step_time, stop):
    """(time, rising) midpoints of every reference edge before stop."""
    half = 0.5 / f_ref
    edges = []
    index = 0
    while True:
        nominal = ref_start + index * half
        if nominal > stop:
            return edges
        late = step if nominal >= step_time - 1e-15 else 0.0
        edges.append((nominal + late, index % 2 == 0))
        index += 1


def pwl(points):
    """PWL source text, four points a line."""
    pairs = [f"{time * 1e12:.3f}p {value}" for time, value in points]
    rows = [" ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def reference_source(edges, stop):
    points = [(0.0, "0")]
    for time, rising in edges:
        low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
        points.append((time - REF_EDGE / 2, low))
        points.append((time + REF_EDGE / 2, high))
    if not edges:
        points.append((stop, "0"))
    return "vref     refsrc  0  " + pwl(points)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def loop_deck(header, netlists, code, icp_code, vctrl0, f_ref, step_ps=100.0,
              stop_ns=500.0, tstep_ps=5.0, wrdata="loop.data", ref_start_ns=4.0,
              step_ns=20.0, release_ns=None, kick=0.05, kit=None, presets=None,
              tank_cm=TANK_CM):
    """Text of the closed-loop deck.

    header: corner model header to include; netlists: every block file plus
    circuits/swathclock.sp; code: bank code (b0 .. b[code-1] high);
    icp_code: pump DAC code 0..15; vctrl0: preset of vctrl and vz in volts;
    kick: the .ic imbalance on tp and tn in volts that starts the oscillator;
    tank_cm: the common mode of tp and tn around which the kick is set, the
    oscillating tank's mean from settled_levels (a kick about any other
    level moves the varactor gates through their coupling capacitors, which
    undoes the presets below and restarts the ladder's settling);
    presets: further {node: volts} initial conditions, node names as the
    simulator flattens them (xip.xosc.xcore.vb2).
    """
    if f_ref <= 0 or stop_ns <= 0 or tstep_ps <= 0:
        raise ValueError("f_ref, stop_ns and tstep_ps must be positive")
    stop = stop_ns * 1e-9
    ref_start = ref_start_ns * 1e-9
    if release_ns is None:
        release = ref_start - (1.0 / (N_DIVIDE * f_ref) + CHAIN_DELAY)
    else:
        release = release_ns * 1e-9
    if not release < ref_start:
        raise ValueError(f"release at {release * 1e9:.3f} ns is not before the first reference edge")
    if not ref_start < step_ns * 1e-9 < stop:
        raise ValueError(f"step at {step_ns} ns outside the run")
    edges = reference_edges(f_ref, ref_start, step_ps * 1e-12, step_ns * 1e-9, stop)
    title = (f"swathclock closed loop, bank code {code}, pump code {icp_code}, "
             f"{step_ps:g} ps reference step")
    return _deck(title, header, netlists, code, icp_code, vctrl0, edges, release, stop,
                 tstep_ps, wrdata, WRDATA_VECTORS, kick, kit, presets, tank_cm)


def probe_deck(header, netlists, code, icp_code, vctrl0, earliest_ns=4.0, tstep_ps=5.0,
               wrdata="probe.data", kick=0.05, kit=None, presets=None, tank_cm=TANK_CM):
    """Short deck for align(): hold released PROBE_RELEASE after earliest_ns,
    one reference rising edge PROBE_EDGE after the release, and the run
    stopped PROBE_TAIL after the release."""
    release = earliest_ns * 1e-9 + PROBE_RELEASE
    stop = release + PROBE_TAIL
    title = f"swathclock divider probe, bank code {code}"
    edges = [(release + PROBE_EDGE, True)]
    return _deck(title, header, netlists, code, icp_code, vctrl0, edges, release, stop,
                 tstep_ps, wrdata, PROBE_VECTORS, kick, kit, presets, tank_cm)


def _deck(title, header, netlists, code, icp_code, vctrl0, edges, release, stop, tstep_ps,
          wrdata, vectors, kick, kit, presets, tank_cm):
    if not 0 <= code <= 16 or int(code) != code:
        raise ValueError(f"bank code {code} outside 0..16")
    if not 0 <= icp_code <= 15 or int(icp_code) != icp_code:
        raise ValueError(f"pump code {icp_code} outside 0..15")
    if not 0.0 < vctrl0 < 1.8:
        raise ValueError(f"vctrl preset {vctrl0} V outside the supply")
    if release < HOLD_EDGE:
        raise ValueError(f"release at {release * 1e9:.3f} ns is before the start")
    if not kick < tank_cm < 1.8 - kick:
        raise ValueError(f"tank common mode {tank_cm} V with kick {kick} V outside the supply")

    kit = kit or kit_file()
    buffer_ports = subckt_ports(kit, BUFFER)
    ip_ports = top_ports(netlists)
    high = {f"b{index}" for index in range(int(code))}
    high |= {f"icp{bit}" for bit in range(4) if (int(icp_code) >> bit) & 1}

    lines = [title, ""]
    lines.append(f".include {header}")
    lines.append(f".include {kit}")
    lines += [f".include {path}" for path in netlists]

    lines += ["", "* supplies"]
    lines.append("vdd      vdd     0  {vdd}")
    lines.append("vbench   vbench  0  {vdd}")

    lines += ["", "* reference"]
    lines.append(reference_source(edges, stop))
    lines.append("rref     refsrc  refin  50")

    lines += ["", "* code lines"]
    wiring = {"A": None, "VGND": "0", "VNB": "0", "VPB": "vbench", "VPWR": "vbench", "X": None}
    unknown = [port for port in buffer_ports if port.upper() not in wiring]
    if unknown or len(buffer_ports) != len(wiring):
        raise ValueError(f"{BUFFER}: unexpected ports {buffer_ports}")
    for name in CODE_LINES:
        if name == "hold":
            source = pwl([(0.0, "{vdd}"), (release - HOLD_EDGE / 2, "{vdd}"),
                          (release + HOLD_EDGE / 2, "0")])
        else:
            source = "{vdd}" if name in high else "0"
        lines.append(f"v{name:<8s} {name}_in  0  {source}")
        nodes = []
        for port in buffer_ports:
            nodes.append({"A": f"{name}_in", "X": name}.get(port.upper(), wiring[port.upper()]))
        lines.append(f"xbuf_{name:<8s} {' '.join(nodes)}  {BUFFER}")

    lines += ["", "* IP"]
    ip_nodes = ["0" if port == "vss" else port for port in ip_ports]
    rows = [" ".join(ip_nodes[index:index + 12]) for index in range(0, len(ip_nodes), 12)]
    lines.append("xip " + "\n+ ".join(rows) + "\n+ swathclock")

    lines += ["", "* loads"]
    lines += [f"{name:<8s} {a:<9s} {b:<6s} {value}" for name, a, b, value in LOADS]

    lines += ["", "* presets"]
    lines.append(f".ic v(xip.vctrl)={vctrl0:.6f} v(xip.vz)={vctrl0:.6f}")
    lines.append(f".ic v(xip.tp)={tank_cm + kick:.4f} v(xip.tn)={tank_cm - kick:.4f}")
    for node, volts in sorted((presets or {}).items()):
        if not re.fullmatch(r"[A-Za-z0-9_.]+", node) or not 0.0 <= volts <= 2.0:
            raise ValueError(f"bad preset {node} = {volts}")
        lines.append(f".ic v({node})={volts:.6f}")

    lines += ["", ".control", "set num_threads=1", "option method=trap", spice.TRANSIENT_SOLVER]
    lines.append(f"tran {tstep_ps:g}p {stop * 1e9:.6g}n 0 {tstep_ps:g}p")
    lines.append(f"wrdata {wrdata} " + " ".join(vectors))
    lines.append("rusage")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Oscillator settling
# ----------------------------------------------------------------------------

def settle_deck(header, netlists, code, vctrl, stop_ns=SETTLE_STOP * 1e9, tstep_ps=5.0,
                wrdata="settle.data", nodes=LADDER_NODES):
    """The oscillator at one bank code with its loads in the IP (div2_cml and the
    first TSPC stage, drv into the termination, the bias cell, the filter on
    vctrl with vz held at vctrl), run long enough for the varactor bias ladder
    to settle.  wrdata holds tp, tn and the named nodes of xosc."""
    if not 0 <= code <= 16 or int(code) != code:
        raise ValueError(f"bank code {code} outside 0..16")
    if not 0.0 < vctrl < 1.8:
        raise ValueError(f"vctrl {vctrl} V outside the supply")
    if not stop_ns * 1e-9 > SETTLE_WINDOW:
        raise ValueError(f"settling run of {stop_ns} ns is shorter than its window")
    bits = " ".join(f"b{index}" for index in range(16))
    lines = [f"oscillator settling at bank code {code}, vctrl {vctrl:.4f} V", ""]
    lines.append(f".include {header}")
    lines += [f".include {path}" for path in netlists]
    lines += ["", "* supplies and code lines",
              "vdd      vdd    0  {vdd}",
              f"vset     vset   0  {vctrl:.6f}"]
    for index in range(16):
        level = "vdd" if index < code else "0"
        lines.append(f"rb{index:<7d} b{index:<5d} {level}  500")
    lines += ["",
              "* oscillator and its loads",
              f"xosc     tp tn vctrl {bits} ib_vco 0 vdd 0  osc",
              "xcml     tp tn div2 ib_div 0 vdd 0   div2_cml",
              "xfb1     div2 0 div4 div4b vdd 0     div2_tspc",
              "xdrv     tp tn outp outn ib_drv 0 vdd 0  drv",
              "xbias    ib_vco ib_cp ib_div ib_drv 0 vdd 0  bias",
              "xpump    ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 "
              "w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5",
              "xlpf     vctrl vz 0  lpf",
              "rset     vset  vz  1",
              "cwtp     tp    0   10f",
              "cwtn     tn    0   10f",
              "rterm    outp  outn  100",
              "ctermp   outp  0   300f",
              "ctermn   outn  0   300f",
              "",
              f".ic v(tp)=0.95 v(tn)=0.85 v(vctrl)={vctrl:.6f} v(vz)={vctrl:.6f}",
              ".control", "set num_threads=1", "option method=trap", spice.TRANSIENT_SOLVER,
              f"tran {tstep_ps:g}p {stop_ns:g}n 0 {tstep_ps:g}p",
              f"wrdata {wrdata} v(tp) v(tn) " + " ".join(f"v(xosc.{node})" for node in nodes),
              "rusage", ".endc", ".end", ""]
    return "\n".join(lines)


def settled_levels(wrdata_path, nodes=LADDER_NODES, window=SETTLE_WINDOW):
    """(frequency, drift, {node: mean volts}, tank common mode) over the last
    `window` of a settle_deck run.  drift is the second half's frequency less
    the first's; the common mode is the mean of (tp + tn)/2."""
    time, columns = spice.read_wrdata(wrdata_path, 2 + len(nodes))
    keep = time >= time[-1] - window
    if np.count_nonzero(keep) < 100:
        raise ValueError("settle: too few samples in the window")
    late, diff = time[keep], columns[0][keep] - columns[1][keep]
    early_half = late < late[-1] - 0.5 * window
    drift = (measure.frequency(late[~early_half], diff[~early_half], 0.0)
             - measure.frequency(late[early_half], diff[early_half], 0.0))
    freq = measure.frequency(late, diff, 0.0)
    levels = {node: float(np.mean(values[keep])) for node, values in zip(nodes, columns[2:])}
    tank_cm = float(np.mean(columns[0][keep] + columns[1][keep])) / 2
    return freq, drift, levels, tank_cm


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def measure_loop(wrdata_path, vdd, stop):
    """Worst phase error over the last 32 reference cycles and the IP's
    mean power over the last 100 ns, from a loop deck's wrdata file."""
    time, (ref, fb, current, _) = spice.read_wrdata(wrdata_path, len(WRDATA_VECTORS))
    error = measure.worst_phase_error(time, ref, fb, 0.5 * vdd, last=LAST_CYCLES)

    # the simulator ends exactly at tstop, which stop_ns*1e-9 can overshoot by rounding
    if time[-1] < stop <= time[-1] * (1 + 1e-9):
        stop = time[-1]
    power = measure.average_power(time, -current, vdd, stop - POWER_WINDOW, stop)
    return {"phase_error_ps": error * 1e12, "power_mw": power * 1e3}


def align(wrdata_path, vdd, earliest_ns=4.0):
    """(ref_start_ns, release_ns) for loop_deck from a probe_deck run.

    The first reference edge reaches the PFD (ref) at or after earliest_ns,
    exactly one chain delay after a free-running div2 rising edge.  The
    source edge leads it by the delay of the reference buffer.
    """
    time, (hold, div2, div4, fb, ref) = spice.read_wrdata(wrdata_path, len(PROBE_VECTORS))
    level = 0.5 * vdd
    earliest = earliest_ns * 1e-9
    probe_release = earliest + PROBE_RELEASE

    released = measure.crossings(time, hold, level, "fall")
    if released.size != 1:
        raise ValueError(f"probe: hold falls {released.size} times, expected once")
    div_edges = measure.crossings(time, div2, level, "rise")
    free = div_edges[div_edges < released[0]]
    if free.size < 3:
        raise ValueError(f"probe: {free.size} div2 edges before the release, need 3")
    period = float(np.median(np.diff(free)))

    # edge that started the chain
    stage = measure.crossings(time, div4, level, "rise")
    stage = stage[stage > released[0]]
    fb_edges = measure.crossings(time, fb, level, "rise")
    fb_edges = fb_edges[fb_edges > released[0]]
    if stage.size == 0 or fb_edges.size == 0:
        raise ValueError("probe: no div4 or fb edge after the release")
    candidates = div_edges[(div_edges > released[0]) & (div_edges < stage[0])]
    if candidates.size == 0:
        raise ValueError("probe: div4 rose before any div2 edge after the release")
    if candidates.size > 2:
        raise ValueError(f"probe: {candidates.size - 1} div2 edges missed after the release")
    if candidates.size == 2 and candidates[0] - released[0] > MARGINAL * period:
        raise ValueError(f"probe: div2 edge {(candidates[0] - released[0]) * 1e12:.0f} ps "
                         "after the release was missed")
    trigger = candidates[-1]
    if stage[0] - trigger > 0.5 * period or fb_edges[0] < stage[0]:
        raise ValueError(f"probe: first stage took {(stage[0] - trigger) * 1e12:.0f} ps, "
                         f"div2 period {period * 1e12:.0f} ps")
    chain = fb_edges[0] - trigger
    buffer = released[0] - probe_release

    ref_edges = measure.crossings(time, ref, level, "rise")
    if ref_edges.size != 1:
        raise ValueError(f"probe: ref rises {ref_edges.size} times, expected once")
    ref_delay = ref_edges[0] - (probe_release + PROBE_EDGE)

    for index in range(1, free.size):
        if free[index] + chain >= earliest:
            ref_start = free[index] + chain - ref_delay
            release = 0.5 * (free[index - 1] + free[index]) - buffer
            return ref_start * 1e9, release * 1e9
    raise ValueError("probe: no free-running div2 edge late enough")


def cpu_seconds(log_text):
    """CPU time that `rusage` printed into an ngspice log."""
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log_text)
    if not match:
        raise ValueError("no CPU time in the log")
    return float(match.group(1))
