# ----------------------------------------------------------------------------
# noisedecks.py    noise and sensitivity decks of the model bench
# ----------------------------------------------------------------------------
"""ngspice has no periodic noise analysis and its devices are silent in
transient, so the budget is built from sensitivities taken in transient and
device noise taken by .noise about fixed bias points.  What it gives is an
estimate, never a simulation of noise in time.
"""

import concurrent.futures
import math
import os

import numpy as np

from model import fit, loopdyn, noise
from model.constants import N_DIVIDE
from sim import blocks, looprun, measure, spice

WORKERS = 2

# sensitivity run
PUSH_TAIL = 100e-6              # A drawn from the tail node
PUSH_GATE = 0.5e-6              # A into each gate of one varactor segment
PUSH_SUPPLY = 0.02              # V
PUSH_STOP = 24e-9
PUSH_WINDOW = (8e-9, 24e-9)
SEGMENTS = 4

# impulse sensitivity run
KICKS = 24
KICK_SPACING = 5                # whole cycles between kicks
KICK_START = 8e-9
KICK_CURRENT = 1e-3
KICK_EDGE = 1e-12
KICK_FLAT = 4e-12
KICK_STEP = 2e-12
BIAS_POINTS = 8

# tank figures
SWING_CYCLES = 4
SWING_MIN = 0.1                 # V, below this the oscillator is taken as dead
AC_SPAN = 0.01                  # of f0 either side
AC_POINTS = 3
AC_DRIVE = 0.5                  # V a side, so 1 V differential

# .noise sweeps
BASEBAND = (1e3, 1e9, 10)       # start, stop, points a decade
TANK_SWEEP = (1e3, 1e10, 5)
EDGE_SWEEP = (1e3, 1e11, 10)


class NoiseRunFailed(spice.SimulationFailed):
    """A noise or sensitivity deck ran but left a result out."""


# ----------------------------------------------------------------------------
# .noise results
# ----------------------------------------------------------------------------

def read_noise(path):
    """(frequencies, onoise^2, inoise^2) of one .noise analysis written with
    wrdata; ngspice gives densities per root hertz, squared here."""
    try:
        f, (output, source) = spice.read_wrdata(path, 2)
    except spice.SimulationFailed as error:
        raise NoiseRunFailed(f"no .noise result: {error}") from None
    if f.size < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseRunFailed(f"{path}: frequencies are not positive and rising")
    return f, output ** 2, source ** 2


def read_tables(folder, names):
    """{name: read_noise} of every named analysis in a run folder."""
    return {name: read_noise(os.path.join(folder, f"{name}.txt")) for name in names}


def _noise(name, output, source, sweep):
    """Control lines of one .noise analysis; its spectra are in the plot
    before the one it leaves current, whatever ngspice numbered them."""
    start, stop, points = sweep
    return [f"noise {output} {source} dec {points} {start:g} {stop:g}",
            "setplot previous",
            f"wrdata {name}.txt onoise_spectrum inoise_spectrum"]


def _noise_tail(analyses):
    # KLU breaks .noise, so these decks keep the default solver. The shunt
    # conductance lets the dc points converge with the dynamic nodes of the
    # TSPC stages floating, which otherwise took gmin stepping at every
    # sweep point without end on the sign-off netlist.
    lines = [".option rshunt=1e12", ".control", "set num_threads=1"]
    lines += analyses + [".endc", ".end", ""]
    return "\n".join(lines)


def _run_noise(deck, folder, name, names):
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    figures, cpu = spice.run_timed(deck, work, name)
    return read_tables(work, names), figures, cpu


# ----------------------------------------------------------------------------
# Sensitivities in transient
# ----------------------------------------------------------------------------

def _supplied(lines, supply):
    return [" ".join(supply if word == "vdd" else word for word in line.split(" "))
            for line in lines]


def push_deck(header, netlist, code, vctrl):
    """Seven copies of the oscillator: as it is, with extra tail current, with
    each varactor segment's gates raised, and on a raised supply."""
    lines = blocks._head(f"oscillator pushing at code {code}, vctrl {vctrl:.4f} V",
                         header, netlist, osc=True)
    lines += [f"vsups vdds 0 {{vdd + {PUSH_SUPPLY}}}", f"vctl vctrl 0 {vctrl:.5f}", "vpd pd 0 0",
              ""]
    tags = ["r", "t"] + [f"g{segment}" for segment in range(1, SEGMENTS + 1)]
    for tag in tags:
        lines += blocks._oscillator(tag, "vctrl", code)
    lines += _supplied(blocks._oscillator("s", "vctrl", code), "vdds")
    lines.append(f"ipt xosct.xcore.tail 0 dc {PUSH_TAIL:g}")
    for segment in range(1, SEGMENTS + 1):
        for side in "pn":
            lines.append(f"ipg{segment}{side} 0 xoscg{segment}.xcore.g{segment}{side} "
                         f"dc {PUSH_GATE:g}")
    vectors = [f"v(tp{tag})-v(tn{tag})" for tag in tags + ["s"]]
    for segment in range(1, SEGMENTS + 1):
        vectors += [f"v(xoscg{segment}.xcore.g{segment}p)", f"v(xoscr.xcore.g{segment}p)"]
    return "\n".join(lines) + "\n" + blocks._tail(
        f"tran {blocks.OSC_STEP:g} {PUSH_STOP:g} 0 {blocks.OSC_STEP:g}", "push.txt", vectors)


def pushing(time, columns, window=PUSH_WINDOW):
    """Frequency sensitivities from the copies of push_deck: tail (Hz/A),
    each segment's gates (Hz/V, both gates of the segment moved) and supply
    (Hz/V)."""
    start, stop = window
    freqs = [blocks.tank_frequency(time, column, start, stop) for column in columns[:7]]
    base = freqs[0]
    inside = (time >= start) & (time <= stop)
    segments = []
    for segment in range(SEGMENTS):
        raised, held = columns[7 + 2 * segment], columns[8 + 2 * segment]
        moved = float(np.mean(raised[inside] - held[inside]))
        if not moved > 1e-3:
            raise NoiseRunFailed(f"pushing: segment {segment + 1} gates moved {moved * 1e3:.3f} mV")
        segments.append((freqs[2 + segment] - base) / moved)
    return {"tail": (freqs[1] - base) / PUSH_TAIL, "segments": segments,
            "supply": (freqs[6] - base) / PUSH_SUPPLY, "frequency": base}


# ----------------------------------------------------------------------------
# Impulse sensitivity function
# ----------------------------------------------------------------------------

def kick_times(period, kicks=KICKS, spacing=KICK_SPACING, start=KICK_START):
    """Start of each kick, stepping a whole number of cycles and 1/kicks of
    a cycle, so the kicks fall evenly over the phase."""
    return start + np.arange(kicks) * (spacing + 1.0 / kicks) * period


def kick_charge(current=KICK_CURRENT, edge=KICK_EDGE, flat=KICK_FLAT):
    return current * (flat + edge)


def isf_deck(header, netlist, code, vctrl, period):
    """An oscillator kicked with small charges from tn to tp, and its
    unkicked twin."""
    starts = kick_times(period)
    stop = starts[-1] + (KICK_SPACING + 1) * period
    points = ["0 0"]
    for start in starts:
        for moment, level in ((start, 0), (start + KICK_EDGE, KICK_CURRENT),
                              (start + KICK_EDGE + KICK_FLAT, KICK_CURRENT),
                              (start + 2 * KICK_EDGE + KICK_FLAT, 0)):
            points.append(f"{moment:.6e} {level:g}")
    lines = blocks._head(f"impulse sensitivity at code {code}, vctrl {vctrl:.4f} V",
                         header, netlist, osc=True)
    lines += [f"vctl vctrl 0 {vctrl:.5f}", "vpd pd 0 0", ""]
    lines += blocks._oscillator("r", "vctrl", code)
    lines += blocks._oscillator("k", "vctrl", code)
    lines.append("ikick tnk tpk pwl(" + " ".join(points) + ")")
    return "\n".join(lines) + "\n" + blocks._tail(
        f"tran {KICK_STEP:g} {stop:g} 0 {KICK_STEP:g}", "kick.txt",
        ["v(tpr)-v(tnr)", "v(tpk)-v(tnk)", "v(tpr)", "v(tnr)"])


def isf_from_run(time, reference, kicked, period):
    """(phases, shifts) of each kick from the two tank waveforms."""
    starts = kick_times(period)
    centres = starts + KICK_EDGE + 0.5 * KICK_FLAT
    first = starts[0] - 4 * period
    ref_edges = measure.crossings(time, reference, 0.0, "rise")
    kick_edges = measure.crossings(time, kicked, 0.0, "rise")
    ref_edges = ref_edges[ref_edges > first]
    if ref_edges.size < KICKS * KICK_SPACING or kick_edges.size < ref_edges.size:
        raise NoiseRunFailed(f"isf: {ref_edges.size} reference edges after the first kick")
    paired = np.array([kick_edges[np.argmin(np.abs(kick_edges - edge))] for edge in ref_edges])
    measured = float(np.median(np.diff(ref_edges)))
    return noise.kick_shifts(ref_edges, paired, centres, measured)


def bias_points(time, tp, tn, diff, period, count=BIAS_POINTS):
    """(phases, tp, tn) of `count` points of the last settled cycle before
    the first kick, phase 0 at the tank's rising crossing."""
    edges = measure.crossings(time, diff, 0.0, "rise")
    edges = edges[edges < kick_times(period)[0] - period]
    if edges.size < 2:
        raise NoiseRunFailed("bias_points: no whole cycle before the first kick")
    start, stop = edges[-2], edges[-1]
    phases = 2 * math.pi * np.arange(count) / count
    moments = start + (stop - start) * phases / (2 * math.pi)
    return phases, np.interp(moments, time, tp), np.interp(moments, time, tn)


def settled_cycles(time, diff, before, cycles=SWING_CYCLES):
    """(differential peak amplitude, frequency) of the last `cycles` whole
    cycles that end before `before`, the amplitude being half of each
    cycle's peak-to-peak."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    try:
        edges = measure.crossings(time, diff, 0.0, "rise")
    except ValueError as error:
        raise NoiseRunFailed(f"settled_cycles: {error}") from None
    edges = edges[edges < before]
    if edges.size < cycles + 1:
        raise NoiseRunFailed(f"settled_cycles: {max(edges.size - 1, 0)} whole cycles before "
                             f"{before:g} s, {cycles} needed")
    edges = edges[-(cycles + 1):]
    amplitudes = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        amplitudes.append(0.5 * (np.max(diff[inside]) - np.min(diff[inside])))
    swing = float(np.mean(amplitudes))
    if not swing >= SWING_MIN:
        raise NoiseRunFailed(f"settled_cycles: swing {swing:.3g} V, oscillator dead")
    return swing, cycles / (edges[-1] - edges[0])


# ----------------------------------------------------------------------------
# Bank and coil admittance
# ----------------------------------------------------------------------------

AC_SOURCES = ("vqp", "vqn", "vlp", "vln")


def passive_deck(header, netlist, code, common, f0):
    """The bank at its code and the coil, each alone and driven
    differentially about f0."""
    bits = " ".join(f"bq_{unit}" for unit in range(16))
    lines = blocks._head(f"bank and coil admittance at code {code}", header, netlist)
    lines += ["", "* bank, outer plates at the tank's common mode",
              f"xbank qp qn {bits} vdd 0 bank"]
    lines += blocks.code_lines("q", code)
    lines += [f"vqp qp 0 dc {common:.5f} ac {AC_DRIVE:g}",
              f"vqn qn 0 dc {common:.5f} ac {AC_DRIVE:g} 180",
              "", "* coil",
              "xcoil lp ln lc coil",
              f"vlp lp 0 dc 0 ac {AC_DRIVE:g}",
              f"vln ln 0 dc 0 ac {AC_DRIVE:g} 180", ""]
    vectors = []
    analyses = [f"ac lin {AC_POINTS} {(1 - AC_SPAN) * f0:.6e} {(1 + AC_SPAN) * f0:.6e}"]
    for source in AC_SOURCES:
        analyses += [f"let {source}_re = real(i({source}))",
                     f"let {source}_im = imag(i({source}))"]
        vectors += [f"{source}_re", f"{source}_im"]
    analyses += [f"wrdata passive.txt {' '.join(vectors)}", 'echo "written = 1"']
    lines += [".control", "set num_threads=1"] + analyses + [".endc", ".end", ""]
    return "\n".join(lines)


def read_admittances(path):
    """(frequencies, bank admittance, coil admittance) of passive_deck, in S."""
    try:
        f, columns = spice.read_wrdata(path, 2 * len(AC_SOURCES))
    except spice.SimulationFailed as error:
        raise NoiseRunFailed(f"no .ac result: {error}") from None
    currents = [columns[2 * index] + 1j * columns[2 * index + 1]
                for index in range(len(AC_SOURCES))]

    # A source's current is counted into its positive node, so the part
    # draws the negative of it. Each side is driven by half the
    # differential voltage, so Y = (I_p - I_n) / (2 * V_diff).
    volts = 2 * AC_DRIVE
    bank = -(currents[0] - currents[1]) / (2 * volts)
    coil = -(currents[2] - currents[3]) / (2 * volts)
    return f, bank, coil


def _passive(header, netlist, code, common, f0, folder):
    work = os.path.join(folder, "passive")
    _, cpu = spice.run_timed(passive_deck(header, netlist, code, common, f0), work, "passive",
                             ("written",))
    return read_admittances(os.path.join(work, "passive.txt")), cpu


# ----------------------------------------------------------------------------
# .noise decks
# ----------------------------------------------------------------------------

def tank_deck(header, netlist, code, vctrl, points):
    """Core and bank with the tank held at each bias point of the cycle,
    and the coil alone, each giving the differential short-circuit current."""
    bits = " ".join(f"bn_{unit}" for unit in range(16))
    lines = blocks._head(f"tank current noise at bias points, code {code}", header, netlist)
    lines += [f"vctl vctrl 0 {vctrl:.5f}", "vpd pd 0 0", ""]
    lines += blocks._bias("biasn", "pd", {"vco": "ibvn"})
    lines += [f"xcore tp tn vctrl ibvn pd vdd 0 vco",
              f"xbank tp tn {bits} vdd 0 bank"]
    lines += blocks.code_lines("n", code)
    phases, tps, tns = points
    lines += [f"vtp tp 0 dc {tps[0]:.5f} ac 1", f"vtn tn 0 dc {tns[0]:.5f}",
              "htp sp 0 vtp 0.5", "htn sn 0 vtn 0.5",
              "xcoil ca cb cc coil", "vca ca 0 dc 0 ac 1", "vcb cb 0 dc 0",
              "hca sa 0 vca 0.5", "hcb sb 0 vcb 0.5", ""]
    analyses = []
    for index, (tp, tn) in enumerate(zip(tps, tns)):
        analyses += [f"alter vtp dc = {tp:.5f}", f"alter vtn dc = {tn:.5f}"]
        analyses += _noise(f"tank{index}", "v(sp,sn)", "vtp", TANK_SWEEP)
    analyses += _noise("coil", "v(sa,sb)", "vca", TANK_SWEEP)
    return "\n".join(lines) + "\n" + _noise_tail(analyses)


def baseband_deck(header, netlist, code, vctrl, pump, weights):
    """The oscillator at its dc point with a current port on the tail and
    its gates summed by their frequency weights (MHz/V), the pump with both
    sides on into a held vctrl, and the filter into a held vctrl."""
    lines = blocks._head(f"baseband noise at code {code}, pump code {pump}", header, netlist,
                         osc=True)
    lines += [f"vctl vctrl 0 {vctrl:.5f}", "vpd pd 0 0", ""]
    lines += [line for line in blocks._oscillator("n", "vctrl", code)
              if not line.startswith(".ic")]
    lines.append("ipt xoscn.xcore.tail 0 dc 0 ac 1")
    previous = "0"
    for segment, weight in enumerate(weights, start=1):
        for side in "pn":
            node = f"fs{segment}{side}"
            lines.append(f"eg{segment}{side} {node} {previous} xoscn.xcore.g{segment}{side} 0 "
                         f"{weight / 2:.6g}")
            previous = node
    lines += ["", "* pump, both sides on"]
    lines += blocks._bias("bp", "pd", {"cp": "ibc"})
    for bit, value in enumerate(blocks._bits(pump)):
        lines.append(f"rc{bit} icp{bit} {'vdd' if value else '0'} {blocks.CODE_SOURCE}")
    lines += ["xcp vdd 0 vdd 0 icp0 icp1 icp2 icp3 0 0 0 ibc pout pz pd vdd 0 cp",
              f"vpo pout 0 dc {vctrl:.5f} ac 1", f"vpz pz 0 dc {vctrl:.5f}", "hpo ps 0 vpo 1",
              "", "* filter",
              "xlf lf lz 0 lpf", f"vlf lf 0 dc {vctrl:.5f} ac 1", "hlf ls 0 vlf 1", ""]
    analyses = (_noise("tail", "v(xoscn.xcore.tail)", "ipt", BASEBAND)
                + _noise("gates", f"v({previous})", "ipt", BASEBAND)
                + _noise("pump", "v(ps)", "vpo", BASEBAND)
                + _noise("filter", "v(ls)", "vlf", BASEBAND))
    return "\n".join(lines) + "\n" + _noise_tail(analyses)


EDGE_STAGES = ("refbuf", "cml", "tspc", "up", "dn")
EDGE_PORTS = {                  # forced source, output, sign of the output's slope
    "refbuf": ("vrin", "eref", 1),
    "cml": ("vcz", "ecout", -1),
    "tspc": ("vst", "etout", -1),
    "up": ("vtu", "eup", -1),
    "dn": ("vtd", "edn", -1),
}
TRIP_STEPS = 14
TRIP_TOLERANCE = 0.02           # V of the output from mid-supply


def _trip_search(name, source, output, sign, vdd):
    """Control lines that bisect the forced source until the output sits at
    mid-supply.

    A dc sweep is not used because under the sign-off tool's ngspice settings
    every sweep point of this deck fell into gmin stepping and the sweep never
    ended; a single op from the last solution converges."""
    half = 0.5 * vdd
    return ["set lo = 0", f"set hi = {vdd:.4f}",
            f"repeat {TRIP_STEPS}",
            "let middle = ($lo + $hi) / 2",
            'set value = "$&middle"',
            f"alter {source} dc = $value",
            "op",
            f"let side = (v({output}) - {half:.4f}) * {sign}",
            "if side > 0", 'set hi = "$value"', "else", 'set lo = "$value"', "end",
            "end",
            f"let settled = v({output})",
            f'echo "trip_{name} = $value"',
            f'echo "trip_out_{name} = $&settled"']


def edge_deck(header, netlist, vdd):
    """The last stage of each edge on the reference and feedback paths held
    at its trip point: the reference buffer from its input, the divider
    outputs and the detector outputs from their internal driving node."""
    lines = blocks._head("edge stages at their trip points", header, netlist)
    lines += ["vpd pd 0 0", "vhalf vh 0 {0.5 * vdd}", "",
              "* reference buffer into the detector and logic divider",
              "vrin rin 0 dc 0 ac 1", "xrb rin eref vdd 0 refclk",
              "xrl eref 0 erl erlb vdd 0 div2_tspc", "cref eref 0 10f   $ pfd input and wire",
              "", "* feedback divider stage",
              "xtd 0 0 etout etoutb vdd 0 div2_tspc", "vst xtd.state 0 dc 0 ac 1",
              "xtl etout 0 etl etlb vdd 0 div2_tspc", "cto etout 0 5f   $ wire estimate",
              "", "* cml divider output"]
    lines += blocks._bias("be", "pd", {"div": "ibe"})
    lines += ["xcd vh vh ecout ibe pd vdd 0 div2_cml", "vcz xcd.z 0 dc 0 ac 1",
              "xcl ecout 0 ecl eclb vdd 0 div2_tspc",
              "", "* detector outputs into the pump's switch drivers",
              "xpd 0 0 eup eupb edn ednb eld 0 pd vdd 0 pfd",
              "vra xpd.ra 0 dc 0", "vtu xpd.tu2 0 dc 0 ac 1", "vtd xpd.td2 0 dc 0 ac 1",
              "cup eup 0 20f", "cupb eupb 0 20f", "cdn edn 0 20f", "cdnb ednb 0 20f", ""]
    analyses = []
    for name in EDGE_STAGES:
        source, output, sign = EDGE_PORTS[name]
        analyses += _trip_search(name, source, output, sign, vdd)
    for name in EDGE_STAGES:
        source, output, _ = EDGE_PORTS[name]
        analyses += _noise(name, f"v({output})", source, EDGE_SWEEP)
    return "\n".join(lines) + "\n" + _noise_tail(analyses)


def edge_rms(f, psd, slew, vdd):
    """rms noise of a node at its trip point that an edge of `slew` sees.

    Only noise above 1/(2 pi^2 t) counts, t the edge's transition time over
    the whole swing: for a single-pole output this equals white current
    noise integrated on the node over the transition, where the static gain
    at the trip point would inflate the slower part."""
    corner = slew / (2 * math.pi ** 2 * vdd)
    if corner >= f[-1]:
        raise NoiseRunFailed(f"edge_rms: corner {corner:.3g} Hz above the sweep")
    return math.sqrt(noise.integrate(f, psd, (max(corner, f[0]), f[-1])))


def edge_slew(time, value, vdd, edge="rise", after=0.0):
    """Mean |dv/dt| of a waveform at its mid-supply crossings."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    moments = measure.crossings(time, value, 0.5 * vdd, edge)
    moments = moments[moments > after]
    if moments.size == 0:
        raise NoiseRunFailed("edge_slew: no edge")
    slope = np.gradient(value, time)
    return float(np.mean(np.abs(np.interp(moments, time, slope))))


# ----------------------------------------------------------------------------
# The budget of one corner
# ----------------------------------------------------------------------------

def operating_point(values, data, f_ref):
    """Bank code, pump code, vctrl and the loop there, as the model bench
    takes it (fit.measured_loop and fit.point_figures)."""
    code, pump, vctrl = looprun.model_lock_point(values, f_ref)
    means, factor, curve, ratio = fit.measured_loop(values, data, blocks.PUMP_POINTS)
    record = fit.point_figures(values, means, factor, curve, ratio, code, vctrl, pump, f_ref)
    loop = noise.Loop(record["icp"], values["lpf_r_ohm"], values["lpf_c1_f"], record["c2"],
                      record["kvco"], N_DIVIDE, kpd=values["pfd_gain"],
                      delay=loopdyn.sampling_delay(f_ref))
    return {"code": code, "pump": pump, "vctrl": vctrl, "loop": loop,
            "bandwidth": record["bandwidth"]}


def _transient(function, args, folder, name, filename, columns, weight=1):
    deck = function(*args)
    work = os.path.join(folder, name)
    _, cpu = spice.run_timed(deck, work, name, ("written",), weight=weight)
    time, values = spice.read_wrdata(os.path.join(work, filename), columns)
    return time, values, cpu


def run_budget(header, netlist, folder, values, data, f_ref):
    """Every source's output phase spectrum at this corner; returns
    (figures, frequencies, {source: spectrum})."""
    folder = os.path.join(folder, "noise")
    vdd = values["vdd_v"]
    point = operating_point(values, data, f_ref)
    code, vctrl = point["code"], point["vctrl"]
    period = 1.0 / fit.frequency(values, code, vctrl)
    cpu = 0.0

    # sensitivities and kicks, side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        push_job = pool.submit(_transient, push_deck, (header, netlist, code, vctrl), folder,
                               "push", "push.txt", 7 + 2 * SEGMENTS, spice.HEAVY)
        kick_job = pool.submit(_transient, isf_deck, (header, netlist, code, vctrl, period),
                               folder, "kick", "kick.txt", 4)
        time, columns, used = push_job.result()
        cpu += used
        push = pushing(time, columns)
        kick_time, (reference, kicked, tp, tn), used = kick_job.result()
        cpu += used
    phases, shifts = isf_from_run(kick_time, reference, kicked, period)
    h, h_rms, h_dc = noise.isf(phases, shifts, kick_charge())
    points = bias_points(kick_time, tp, tn, reference, period)

    # The unkicked twin's amplitude still falls by a few per cent between
    # the first kick and the end of the run, so the swing and f0 are read
    # from its last cycles and the change since the bias points is printed.
    early_swing, _ = settled_cycles(kick_time, reference, kick_times(period)[0] - period)
    swing, tank_f0 = settled_cycles(kick_time, reference, kick_time[-1])
    common = float(np.mean(0.5 * (points[1] + points[2])))

    # device noise
    weights = [gain / 1e6 for gain in push["segments"]]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        tank_job = pool.submit(_run_noise, tank_deck(header, netlist, code, vctrl, points),
                               folder, "tank", [f"tank{index}" for index in range(BIAS_POINTS)]
                               + ["coil"])
        base_job = pool.submit(_run_noise,
                               baseband_deck(header, netlist, code, vctrl, point["pump"], weights),
                               folder, "baseband", ("tail", "gates", "pump", "filter"))
        tank, _, used = tank_job.result()
        cpu += used
        base, _, used = base_job.result()
        cpu += used
    # edge stages and the tank's passive parts
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        edge_job = pool.submit(_run_noise, edge_deck(header, netlist, vdd), folder, "edges",
                               EDGE_STAGES)
        passive_job = pool.submit(_passive, header, netlist, code, common, tank_f0, folder)
        edges, trips, used = edge_job.result()
        cpu += used
        (ac_f, bank_y, coil_y), used = passive_job.result()
        cpu += used
    quality = noise.tank_quality(tank_f0, noise.admittance_at(ac_f, coil_y, tank_f0),
                                 noise.admittance_at(ac_f, bank_y, tank_f0))
    for name in EDGE_STAGES:
        settled = trips.get(f"trip_out_{name}")
        if settled is None or abs(settled - 0.5 * vdd) > TRIP_TOLERANCE:
            raise NoiseRunFailed(f"edge stage {name}: output {settled} V at its trip search's end")

    f = noise.grid()
    carrier = N_DIVIDE * f_ref
    free = {}

    # tank sources through the impulse sensitivity
    f0 = 1.0 / period
    white, slow = [], []
    coil_f, coil_psd, _ = tank["coil"]
    coil_white = float(noise.interpolate(coil_f, coil_psd, f0))
    for index in range(BIAS_POINTS):
        tf, psd, _ = tank[f"tank{index}"]
        at_carrier = float(noise.interpolate(tf, psd, f0))
        white.append(at_carrier + coil_white)
        slow.append(np.maximum(noise.interpolate(tf, psd, f) - at_carrier, 0.0))
    tank_white = noise.cycle_mean(h, points[0], np.array(white))
    tank_slow = noise.cycle_slow(h, points[0], np.array(slow))
    free["osc"] = noise.tank_phase(f, tank_white, tank_slow)

    # frequency-modulating sources
    tf, _, tail_current = base["tail"]
    tail_frequency = push["tail"] ** 2 * noise.interpolate(tf, tail_current, f)
    free["tail"] = noise.from_frequency(f, tail_frequency)
    gf, gate_psd, _ = base["gates"]
    free["gates"] = noise.from_frequency(f, 1e12 * noise.interpolate(gf, gate_psd, f))

    loop = point["loop"]
    spectra = {name: noise.shaped(loop, f, psd, "oscillator") for name, psd in free.items()}

    # currents into vctrl
    duty = values["pfd_reset_s"] * f_ref
    pf, pump_psd, _ = base["pump"]
    pump_current = noise.interpolate(pf, noise.switched(pf, pump_psd, duty), f)
    spectra["pump"] = noise.shaped(loop, f, pump_current, "current")
    lf, filter_psd, _ = base["filter"]
    spectra["filter"] = noise.shaped(loop, f, noise.interpolate(lf, filter_psd, f), "current")

    # edges
    slews = edge_slews(folder, vdd)
    sigma = {}
    for name in EDGE_STAGES:
        ef, psd, _ = edges[name]
        rms = edge_rms(ef, psd, slews[name], vdd)
        sigma[name] = noise.edge_sigma(rms, slews[name])
    reference_sources = {
        "refbuf": sigma["refbuf"],
        "pfd": math.hypot(sigma["up"], sigma["dn"]),
        "div": math.sqrt(sigma["cml"] ** 2 + 3 * sigma["tspc"] ** 2),
    }
    for name, value in reference_sources.items():
        spectra[name] = noise.shaped(loop, f, noise.edge_phase(value, f_ref, f), "reference")

    jitters = noise.budget(f, spectra, carrier)
    figures = {"jitter_ps": jitters["total"] * 1e12}
    for name in spectra:
        figures[f"jitter_{name}_ps"] = jitters[name] * 1e12
    figures.update({
        "supply_pushing_mhz_per_v": push["supply"] / 1e6,
        "tail_pushing_mhz_per_ma": push["tail"] / 1e9,
        "isf_rms_per_pc": h_rms * 1e-12,
        "isf_dc_per_pc": h_dc * 1e-12,
        "tank_swing_v": swing,
        "tank_swing_drift_pct": 100 * (swing / early_swing - 1),
        "tank_f0_ghz": tank_f0 / 1e9,
        "coil_q": quality["coil_q"],
        "bank_q": quality["bank_q"],
        "tank_q": quality["tank_q"],
        "bank_c_ff": quality["bank_c"] * 1e15,
        "tank_c_ff": quality["tank_c"] * 1e15,
        "noise_bank_code": code,
        "noise_pump_code": point["pump"],
        "noise_vctrl_v": vctrl,
        "noise_loop_bw_mhz": point["bandwidth"] / 1e6,
        "noise_cpu_s": cpu,
    })
    return figures, f, spectra


def edge_slews(folder, vdd):
    """Slew at each edge stage's output, read from the model bench's own
    detector and oscillator runs in the folder above."""
    above = os.path.dirname(folder)
    pfd_run = os.path.join(above, blocks._phase_name("kpd", 0.0), "pfd.txt")
    time, (_, ref, _, up, dn, _, _) = spice.read_wrdata(pfd_run, 7)
    start = blocks.CHARGE_START
    tune_run = os.path.join(above, f"tune_{int(round(blocks.VMID * 1000)):04d}", "tank.txt")
    tune_time, columns = spice.read_wrdata(tune_run, len(blocks.TUNING_CODES) + 4)
    d2, d4, d8, fb = columns[len(blocks.TUNING_CODES):]
    settle = blocks.OSC_SETTLE
    return {
        "refbuf": edge_slew(time, ref, vdd, after=start),
        "up": edge_slew(time, up, vdd, after=start),
        "dn": edge_slew(time, dn, vdd, after=start),
        "cml": edge_slew(tune_time, d2, vdd, after=settle),
        "tspc": min(edge_slew(tune_time, wave, vdd, after=settle) for wave in (d4, d8, fb)),
    }


def write_csv(path, f, spectra):
    """L(f) of every source and the total at the output, dBc/Hz."""
    names = list(spectra)
    total = sum(np.asarray(spectra[name]) for name in names)
    with open(path, "w") as handle:
        handle.write("f_hz," + ",".join(f"l_{name}_dbc" for name in names) + ",l_total_dbc\n")
        for index, frequency in enumerate(f):
            row = [noise.ssb_dbc(np.array([max(spectra[name][index], 1e-300)]))[0]
                   for name in names]
            row.append(noise.ssb_dbc(np.array([total[index]]))[0])
            handle.write(f"{frequency:.6e}," + ",".join(f"{value:.3f}" for value in row) + "\n")
