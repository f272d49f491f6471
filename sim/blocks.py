# ----------------------------------------------------------------------------
# blocks.py    block measurement decks of the model bench
# ----------------------------------------------------------------------------
"""Every biased block is fed from its own bias cell, and every clock comes
from a real cell or through a source resistance with real edges.  Each deck
runs in its own folder, writes its waveforms with wrdata or prints its
operating points, and is read back here; a missing or garbled result raises
rather than giving a figure.
"""

import concurrent.futures
import math
import os

import numpy as np

from sim import measure, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORKERS = 3

TUNING_CODES = (0, 8, 16)
TUNING_POINTS = (0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 1.0, 1.1, 1.2, 1.3)
VARACTOR_POINTS = (0.4, 0.85, 1.3)
VARACTOR_CODE = 8
VMID = 0.85
DRIFT_STEP = 20.0               # degrees C, moved towards the middle of the range
TEMP_RANGE = (-20.0, 105.0)
DAC_CODES = 16
PUMP_CODE = 8                   # code of the mismatch sweep and the detector runs
PUMP_POINTS = (0.4, 0.625, 0.85, 1.075, 1.3)
LEVELS = 4

CODE_SOURCE = 500               # ohm, output of a code line buffer
CLOCK_SOURCE = 50               # ohm
CLOCK_EDGE = 100e-12

# oscillator runs
OSC_STEP = 4e-12
OSC_STOP = 12e-9
OSC_SETTLE = 7e-9
RAMP_START = 10e-9
RAMP_TIME = 2e-9
RAMP_STOP = 22e-9
RAMP_STEP = 0.05                # V, centred on the point
GAIN_STEP = 0.02                # V, each oscillator moved this far up or down
GAIN_STEP_AT = 10e-9
GAIN_WINDOW = (20e-9, 60e-9)    # after the step, past the varactor gates' fast response
# Step gain points of code 8, inside the loop's +-0.4 band points. A step
# about 1.3 V runs past the control range and gave 0.62 of the curve's gain.
GAIN_POINTS = (0.5, 0.85, 1.2)
STARTUP_STEP = 5e-12
STARTUP_RELEASE = 2e-9
STARTUP_STOP = 250e-9
STARTUP_WINDOW = 5e-9

# detector and pump runs
REF_PERIOD = 4e-9
REF_START = 6e-9                # first reference edge
LOGIC_PERIOD = 4 * REF_PERIOD
LDCLR_EDGE = 14e-9              # first toggle, after the bias has settled
CHARGE_CYCLES = 4               # the free vctrl alternates between cycles
CHARGE_START = REF_START + REF_PERIOD
PFD_STOP = LDCLR_EDGE + LOGIC_PERIOD + 3e-9
PFD_STEP = 5e-12
FB_LEAD = 55e-12                # extra delay of the fb path over the ref path, tt
KPD_PHASES = (-30e-12, -15e-12, 0.0, 15e-12, 30e-12)
KPD_SPAN = 25e-12               # runs this close to the zero of charge set the gain
REFINE_STEPS = (-10e-12, 0.0, 10e-12)
REFINE_ROUNDS = 3
LD_PHASES = (0.0, 40e-12, 70e-12, 80e-12, 90e-12, 100e-12, 110e-12, 120e-12, 140e-12, 200e-12)

# precharge and bias runs
PRE_START = 10e-9
PRE_STOP = 300e-9
PRE_STEP = 0.5e-9
BIAS_RELEASE = 20e-9
BIAS_STOP = 300e-9
BIAS_STEP = 0.1e-9

DIODE_LOADS = {                 # input device of each block that the bias cell feeds
    "vco": "w=4 l=0.25 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16",
    "cp": "w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5",
    "div": "w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58",
    "drv": "w=10 l=0.3 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16",
}
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


class MeasurementFailed(Exception):
    """A deck ran but its waveform gave no figure."""


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def moved_temperature(temp):
    """Corner temperature moved DRIFT_STEP towards the middle of the range."""
    middle = 0.5 * (TEMP_RANGE[0] + TEMP_RANGE[1])
    return temp + DRIFT_STEP if temp < middle else temp - DRIFT_STEP


def _head(title, header, netlist, osc=False, temp=None):
    lines = [title, f".include {header}", f".include {netlist}"]
    if osc:
        lines.append(f".include {os.path.join(ROOT, 'circuits', 'osc.sp')}")
    if temp is not None:
        # a later .temp overrides the header's, and tprobe shows that it took
        lines += [f".temp {temp:g}", "btemp tprobe 0 v=temper", "rtemp tprobe 0 1meg"]
    return lines + ["", "vsup   vdd    0   {vdd}"]


def _tail(analysis, wrdata=None, vectors=(), extra=()):
    lines = [".option method=trap", ".control", "set num_threads=1"]
    if analysis.startswith("tran "):
        lines.append(spice.TRANSIENT_SOLVER)
    lines.append(analysis)
    if wrdata:
        lines.append(f"wrdata {wrdata} {' '.join(vectors)}")
        lines.append('echo "written = 1"')
    lines += list(extra) + [".endc", ".end", ""]
    return "\n".join(lines)


def _bias(name, pd, loads, vdd="vdd"):
    """Bias cell; outputs not in `loads` end in a diode like their block's input."""
    outputs = {}
    lines = []
    for block in ("vco", "cp", "div", "drv"):
        node = loads.get(block, f"{name}_{block}")
        outputs[block] = node
        if block not in loads:
            lines.append(f"x{name}d{block} {node} {node} 0 0 {NFET} {DIODE_LOADS[block]}")
    lines.insert(0, f"x{name} {outputs['vco']} {outputs['cp']} {outputs['div']} "
                    f"{outputs['drv']} {pd} {vdd} 0 bias")
    return lines


def _oscillator(tag, vctrl, code, pd="pd", chain=False):
    """Oscillator at a bank code with its bias, divider, driver and code lines."""
    tp, tn = f"tp{tag}", f"tn{tag}"
    bits = " ".join(f"b{tag}_{unit}" for unit in range(16))
    lines = [f"* oscillator {tag}, code {code}"]
    lines += _bias(f"bias{tag}", pd, {"vco": f"ibv{tag}", "div": f"ibd{tag}", "drv": f"ibo{tag}"})
    lines += [f"xosc{tag} {tp} {tn} {vctrl} {bits} ibv{tag} {pd} vdd 0 osc",
              f"xdiv{tag} {tp} {tn} d2{tag} ibd{tag} {pd} vdd 0 div2_cml",
              f"xfb1{tag} d2{tag} 0 d4{tag} d4b{tag} vdd 0 div2_tspc"]
    if chain:
        lines += [f"xfb2{tag} d4{tag} 0 d8{tag} d8b{tag} vdd 0 div2_tspc",
                  f"xfb3{tag} d8{tag} 0 fb{tag} fbb{tag} vdd 0 div2_tspc",
                  f"xtap{tag} fb{tag} 0 d32{tag} d32b{tag} vdd 0 div2_tspc",
                  f"cfb{tag} fb{tag} 0 5f   $ wire estimate, pfd input"]
    lines += [f"xdrv{tag} {tp} {tn} op{tag} on{tag} ibo{tag} {pd} vdd 0 drv",
              f"rterm{tag} op{tag} on{tag} 100",
              f"cop{tag} op{tag} 0 300f",
              f"con{tag} on{tag} 0 300f"]
    lines += code_lines(tag, code)
    lines += [f".ic v({tp})=0.95 v({tn})=0.85", ""]
    return lines


def code_lines(tag, code):
    """Thermometer code of the bank, each line through a buffer's resistance."""
    return [f"rb{tag}_{unit} b{tag}_{unit} {'vdd' if unit < code else '0'} {CODE_SOURCE}"
            for unit in range(16)]


# ----------------------------------------------------------------------------
# Oscillator decks
# ----------------------------------------------------------------------------

def tuning_deck(header, netlist, vctrl, codes=TUNING_CODES, temp=None, chain=True):
    """Codes at one vctrl point; code 8 carries the whole feedback chain if `chain`."""
    title = f"oscillator at codes {', '.join(map(str, codes))}, vctrl {vctrl} V"
    lines = _head(title, header, netlist, osc=True, temp=temp)
    lines += [f"vctl vctrl 0 {vctrl}", "vpd pd 0 0", ""]
    vectors = []
    chain = chain and VARACTOR_CODE in codes
    for code in codes:
        lines += _oscillator(str(code), "vctrl", code, chain=chain and code == VARACTOR_CODE)
        vectors.append(f"v(tp{code})-v(tn{code})")
    chain_vectors = [f"v(d2{VARACTOR_CODE})", f"v(d4{VARACTOR_CODE})",
                     f"v(d8{VARACTOR_CODE})", f"v(fb{VARACTOR_CODE})"]
    if chain:
        vectors += chain_vectors
    extra = []
    if temp is not None:
        extra = ["let temp_read = v(tprobe)[0]", 'echo "deck_temp_c = $&temp_read"']
    return "\n".join(lines) + "\n" + _tail(f"tran {OSC_STEP:g} {OSC_STOP:g} 0 {OSC_STEP:g}",
                                           "tank.txt", vectors, extra)


def varactor_deck(header, netlist, vctrl, step=RAMP_STEP):
    """Two oscillators at code 8, one held at vctrl and one ramped across it."""
    low, high = vctrl - step / 2, vctrl + step / 2
    lines = _head(f"varactor capacitance on vctrl at {vctrl} V, oscillating", header, netlist,
                  osc=True)
    lines += [f"vhold vheld 0 {vctrl}",
              f"vramp vramped 0 pwl(0 {low:.4f} {RAMP_START:g} {low:.4f} "
              f"{RAMP_START + RAMP_TIME:g} {high:.4f})",
              "vpd pd 0 0", ""]
    lines += _oscillator("h", "vheld", VARACTOR_CODE)
    lines += _oscillator("r", "vramped", VARACTOR_CODE)
    return "\n".join(lines) + "\n" + _tail(
        f"tran {OSC_STEP:g} {RAMP_STOP:g} 0 {OSC_STEP:g}", "charge.txt",
        ["i(vhold)", "i(vramp)", "v(vramped)", "v(tph)-v(tnh)"])


def step_gain_deck(header, netlist, vctrl, code, step=GAIN_STEP):
    """Two oscillators at `code` from the same vctrl, one stepped up and one down."""
    edge = 100e-12
    stop = GAIN_STEP_AT + GAIN_WINDOW[1] + 2e-9
    lines = _head(f"oscillator gain from a vctrl step of {step * 1e3:g} mV, code {code}, "
                  f"{vctrl} V", header, netlist, osc=True)
    for tag, sign in (("u", 1), ("d", -1)):
        moved = vctrl + sign * step
        lines.append(f"vctl{tag} vctrl{tag} 0 pwl(0 {vctrl:.5f} {GAIN_STEP_AT:g} {vctrl:.5f} "
                     f"{GAIN_STEP_AT + edge:g} {moved:.5f})")
    lines += ["vpd pd 0 0", ""]
    lines += _oscillator("u", "vctrlu", code)
    lines += _oscillator("d", "vctrld", code)
    return "\n".join(lines) + "\n" + _tail(
        f"tran {OSC_STEP:g} {stop:g} 0 {OSC_STEP:g}", "step.txt",
        ["v(tpu)-v(tnu)", "v(tpd)-v(tnd)", "v(vctrlu)", "v(vctrld)"])


def startup_deck(header, netlist, vctrl=VMID, code=VARACTOR_CODE):
    """Bias and oscillator released from power-down together."""
    lines = _head("oscillator start-up after power-down", header, netlist, osc=True)
    edge = 50e-12
    lines += [f"vctl vctrl 0 {vctrl}",
              f"vpds pds 0 pwl(0 {{vdd}} {STARTUP_RELEASE - edge / 2:g} {{vdd}} "
              f"{STARTUP_RELEASE + edge / 2:g} 0)",
              f"rpd pds pd {CODE_SOURCE}", ""]
    lines += _oscillator("s", "vctrl", code)
    return "\n".join(lines) + "\n" + _tail(
        f"tran {STARTUP_STEP:g} {STARTUP_STOP:g} 0 {STARTUP_STEP:g}", "startup.txt",
        ["v(tps)-v(tns)", "v(pd)"])


# ----------------------------------------------------------------------------
# Pump and detector decks
# ----------------------------------------------------------------------------

def _bits(code):
    return [code >> bit & 1 for bit in range(4)]


def _alter_bits(code):
    return [f"alter vb{bit} dc = {'$vddv' if value else 0}"
            for bit, value in enumerate(_bits(code))]


def pump_deck(header, netlist):
    """Static up and down currents at every DAC code and over vctrl."""
    lines = _head("pump currents at every code and over vctrl", header, netlist)
    lines += ["vpd pd 0 0", f"vsw vsw 0 {VMID}", "vmu vsw cu 0", "vmd vsw cd 0", ""]
    lines += _bias("bu", "pd", {"cp": "ibu"}) + _bias("bd", "pd", {"cp": "ibd"})
    for bit in range(4):
        lines.append(f"vb{bit} bs{bit} 0 0")
        lines.append(f"rb{bit} bs{bit} b{bit} {CODE_SOURCE}")
    lines += ["xup vdd 0 0 vdd b0 b1 b2 b3 0 0 0 ibu cu cu pd vdd 0 cp",
              "xdn 0 vdd vdd 0 b0 b1 b2 b3 0 0 0 ibd cd cd pd vdd 0 cp", ""]
    control = []
    for code in range(DAC_CODES):
        control += _alter_bits(code)
        control += ["op", f"let up_a = -i(vmu)", f"let dn_a = i(vmd)",
                    f'echo "up_{code:02d} = $&up_a"', f'echo "dn_{code:02d} = $&dn_a"']
    control += _alter_bits(PUMP_CODE)
    for index, vctrl in enumerate(PUMP_POINTS):
        control += [f"alter vsw dc = {vctrl}", "op", "let up_a = -i(vmu)", "let dn_a = i(vmd)",
                    f'echo "upv_{index} = $&up_a"', f'echo "dnv_{index} = $&dn_a"']
    start = ["op", "let vddnow = v(vdd)", 'set vddv = "$&vddnow"']
    return "\n".join(lines) + "\n" + _tail("\n".join(start + control))


def pfd_deck(header, netlist, phase, pump=True, code=PUMP_CODE, vctrl=VMID, load=None):
    """refclk and a div2_tspc drive the detector, and the pump if `pump`, fb late by `phase`.

    With a `load` (the varactor's capacitance) the pump drives the filter and
    that load from vctrl and is free to move it, as in the loop; otherwise
    vctrl and vz are held at `vctrl`.
    """
    title = "detector and pump charge" if pump else "detector lock window"
    lines = _head(f"{title}, fb late by {phase * 1e12:.0f} ps", header, netlist)
    half = REF_PERIOD / 2
    clock = REF_PERIOD / 2
    # The fb stage is held until half a clock period before its first wanted
    # edge, so it starts from a known state and its output rises on that
    # clock edge and every second one after.
    first = REF_START + phase - FB_LEAD
    clock_start = first - 2 * clock
    release = first - clock / 2
    lines += [
        f"vrefs refs 0 pulse(0 {{vdd}} {REF_START - CLOCK_EDGE / 2:g} {CLOCK_EDGE:g} "
        f"{CLOCK_EDGE:g} {half - CLOCK_EDGE:g} {REF_PERIOD:g})",
        f"rrefs refs refin {CLOCK_SOURCE}",
        f"vclks clks 0 pulse({{vdd}} 0 {clock_start - CLOCK_EDGE / 2:g} {CLOCK_EDGE:g} "
        f"{CLOCK_EDGE:g} {clock / 2 - CLOCK_EDGE:g} {clock:g})",
        f"rclks clks clkin {CLOCK_SOURCE}",
        f"xckp clk clkin vdd vdd {PFET} w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"xckn clk clkin 0 0 {NFET} w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"vholds holds 0 pwl(0 {{vdd}} {release - 25e-12:g} {{vdd}} {release + 25e-12:g} 0)",
        f"rhold holds hold {CODE_SOURCE}",
        f"vldc ldcs 0 pulse(0 {{vdd}} {LDCLR_EDGE:g} 50p 50p {LOGIC_PERIOD - 50e-12:g} "
        f"{2 * LOGIC_PERIOD:g})",
        f"rldc ldcs ldclr {CODE_SOURCE}",
        "vpd pd 0 0",
        "",
        "xref refin ref vdd 0 refclk",
        "xlog1 ref 0 r2 r2b vdd 0 div2_tspc",
        "xlog2 r2 0 clog clogb vdd 0 div2_tspc",
        "xfbd clk hold fb fbb vdd 0 div2_tspc",
        "xtap fb 0 d32 d32b vdd 0 div2_tspc",
        "xpfd ref fb up upb dn dnb ld ldclr pd vdd 0 pfd",
        "cref ref 0 5f   $ wire estimate",
        "cfb fb 0 5f   $ wire estimate",
        "cfbl fb 0 5f   $ logic port, as in the IP",
        "cld ld 0 5f",
    ]
    vectors = ["v(refin)", "v(ref)", "v(fb)", "v(up)", "v(dn)", "v(ld)"]
    if pump:
        if load is None:
            lines += [f"vctl vctrl 0 {vctrl}"]
            output = "vctrl vctrl"
        else:
            # The switch pairs' common nodes and the dump buffer share charge
            # with vctrl as it moves, which a held vctrl hides.
            lines += ["vctl vcp vctrl 0", "xlpf vctrl vz 0 lpf",
                      f"cvar vctrl 0 {load:g}   $ varactor on vctrl, oscillating",
                      f".ic v(vctrl)={vctrl} v(vz)={vctrl}"]
            output = "vcp vz"
        lines += _bias("bp", "pd", {"cp": "ibc"})
        for bit, value in enumerate(_bits(code)):
            lines.append(f"rc{bit} icp{bit} {'vdd' if value else '0'} {CODE_SOURCE}")
        lines += [f"xcp up upb dn dnb icp0 icp1 icp2 icp3 0 0 0 ibc {output} pd vdd 0 cp", ""]
        vectors.append("i(vctl)")
        stop = CHARGE_START + (CHARGE_CYCLES + 1) * REF_PERIOD
    else:
        # pump inputs as loads
        lines += ["cup up 0 20f", "cupb upb 0 20f", "cdn dn 0 20f", "cdnb dnb 0 20f"]
        stop = PFD_STOP
    return "\n".join(lines) + "\n" + _tail(
        f"tran {PFD_STEP:g} {stop:g} 0 {PFD_STEP:g}", "pfd.txt", vectors)


def precharge_deck(header, netlist, c_varactor=0.6e-12):
    """Each precharge level from 0 V into the filter and the varactor's load."""
    lines = _head("precharge of vctrl and vz at each level", header, netlist)
    edge = 50e-12
    lines += [f"vpres pres 0 pwl(0 0 {PRE_START - edge / 2:g} 0 {PRE_START + edge / 2:g} {{vdd}})",
              f"rpre pres pre {CODE_SOURCE}", "vpd pd 0 0", "vhi hi 0 {vdd}", ""]
    vectors = []
    for level in range(LEVELS):
        s0 = "hi" if level & 1 else "0"
        s1 = "hi" if level & 2 else "0"
        lines += _bias(f"b{level}", "pd", {"cp": f"ib{level}"})
        lines += [f"xcp{level} 0 vdd 0 vdd 0 0 0 0 pre {s0} {s1} ib{level} c{level} z{level} "
                  "pd vdd 0 cp",
                  f"xlpf{level} c{level} z{level} 0 lpf",
                  f"cvar{level} c{level} 0 {c_varactor:g}   $ varactor on vctrl at mid level",
                  ""]
        vectors += [f"v(c{level})", f"v(z{level})"]
    lines.append(".ic " + " ".join(f"v(c{level})=0 v(z{level})=0" for level in range(LEVELS)))
    return "\n".join(lines) + "\n" + _tail(
        f"tran {PRE_STEP:g} {PRE_STOP:g} 0 {PRE_STEP:g}", "precharge.txt", vectors + ["v(vdd)"])


def lpf_deck(header, netlist, vctrl=VMID):
    """Admittance of the filter at vctrl over frequency."""
    lines = _head("filter admittance at vctrl", header, netlist)
    lines += [f"vin vctrl 0 dc {vctrl} ac 1", "xlpf vctrl vz 0 lpf", ""]
    control = []
    for index, frequency in enumerate(LPF_FREQUENCIES):
        control += [f"ac lin 1 {frequency:g} {frequency:g}",
                    "let yre = -real(i(vin))", "let yim = -imag(i(vin))",
                    f'echo "yre_{index} = $&yre"', f'echo "yim_{index} = $&yim"']
    return "\n".join(lines) + "\n" + _tail("\n".join(control))


LPF_FREQUENCIES = (10e3, 3e6, 300e6)


def bias_deck(header, netlist):
    """Bias cell released from power-down into its blocks' input devices."""
    lines = _head("bias start-up from power-down", header, netlist)
    edge = 50e-12
    lines += [f"vpds pds 0 pwl(0 {{vdd}} {BIAS_RELEASE - edge / 2:g} {{vdd}} "
              f"{BIAS_RELEASE + edge / 2:g} 0)",
              f"rpd pds pd {CODE_SOURCE}",
              "xb ovco ocp odiv odrv pd vdd 0 bias"]
    for block in ("vco", "cp", "div", "drv"):
        lines += [f"vm{block} o{block} d{block} 0",
                  f"xd{block} d{block} d{block} 0 0 {NFET} {DIODE_LOADS[block]}",
                  f"cw{block} o{block} 0 50f   $ wire estimate"]
    return "\n".join(lines) + "\n" + _tail(
        f"tran {BIAS_STEP:g} {BIAS_STOP:g} 0 {BIAS_STEP:g}", "bias.txt",
        ["i(vmcp)", "i(vmvco)", "v(pd)"])


# ----------------------------------------------------------------------------
# Waveform measurements
# ----------------------------------------------------------------------------

def tank_frequency(time, diff, start, stop=None, min_swing=0.1):
    """Mean frequency of a differential tank voltage between start and stop."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    stop = time[-1] if stop is None else stop
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementFailed(f"tank_frequency: no samples in [{start:g}, {stop:g}]")
    swing = 0.5 * (np.max(diff[inside]) - np.min(diff[inside]))
    if not swing >= min_swing:
        raise MeasurementFailed(f"tank_frequency: swing {swing:.3g} V, oscillator dead")
    return measure.frequency(time[inside], diff[inside], 0.0, "rise")


def stage_delay(time, clock, output, clock_level, output_level, clock_edge="rise"):
    """Mean delay from the last clock edge before each rising output edge."""
    clock_edges = measure.crossings(time, clock, clock_level, clock_edge)
    output_edges = measure.crossings(time, output, output_level, "rise")
    delays = []
    for edge in output_edges:
        before = clock_edges[clock_edges < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise MeasurementFailed("stage_delay: no output edge after a clock edge")
    return float(np.mean(delays))


def ramp_capacitance(time, held, ramped, volts, ramp_start, stop, span=2e-9):
    """Capacitance from the extra charge that a ramp of `volts` draws.

    held and ramped are the branch currents of the two vctrl sources, and
    the charge delivered into the circuit is minus their integral.  The
    running charge is averaged over `span` before the ramp and at the end,
    which removes the ripple at the tank frequency.
    """
    time, held = measure._waveform(time, held, "ramp_capacitance")
    time, ramped = measure._waveform(time, ramped, "ramp_capacitance")
    if (volts == 0 or not ramp_start < stop or ramp_start - span < time[0]
            or stop > time[-1]):
        raise MeasurementFailed(f"ramp_capacitance: bad window or step "
                                f"{ramp_start}, {stop}, {volts}")
    extra = -(ramped - held)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (extra[1:] + extra[:-1]) * np.diff(time))))
    before = (time >= ramp_start - span) & (time <= ramp_start)
    after = (time >= stop - span) & (time <= stop)
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise MeasurementFailed("ramp_capacitance: too few samples to average")
    return float((np.mean(charge[after]) - np.mean(charge[before])) / volts)


def step_gain(time, raised, lowered, volts, step_at=GAIN_STEP_AT, window=GAIN_WINDOW):
    """Gain from two oscillators moved apart by `volts` at step_at.

    Both start alike, so their slow settling after start-up cancels in the
    difference of their mean frequencies over `window` after the step.
    """
    if not volts > 0:
        raise MeasurementFailed(f"step_gain: the oscillators were moved {volts} V apart")
    start, stop = step_at + window[0], step_at + window[1]
    if stop > np.asarray(time)[-1]:
        raise MeasurementFailed("step_gain: window runs past the data")
    gain = (tank_frequency(time, raised, start, stop)
            - tank_frequency(time, lowered, start, stop)) / volts
    if not gain > 0:
        raise MeasurementFailed(f"step_gain: {gain / 1e6:.1f} MHz/V, the raised oscillator "
                                f"is not the faster")
    return gain


def exponential_fit(time, value, taus=None):
    """Best value(t) = final + offset*exp(-t/tau) by least squares over a tau grid.

    Returns (final, offset, tau); time counts from the moment the offset holds.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 4 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise MeasurementFailed("exponential_fit: need at least 4 finite samples")
    span = time[-1] - time[0]
    if taus is None:
        taus = np.geomspace(span / 200, span * 2, 400)
    best = None
    for tau in taus:
        basis = np.column_stack([np.ones_like(time), np.exp(-time / tau)])
        solution, residual, _, _ = np.linalg.lstsq(basis, value, rcond=None)
        error = float(np.sum((basis @ solution - value) ** 2))
        if best is None or error < best[0]:
            best = (error, solution[0], solution[1], tau)
    _, final, offset, tau = best
    if tau in (taus[0], taus[-1]):
        raise MeasurementFailed(f"exponential_fit: time constant {tau:.3g} s at the grid edge")
    return float(final), float(offset), float(tau)


def decay_start(freqs, tail=5):
    """Index of the window from which a start-up frequency decays to its end.

    The frequency first moves with the swing's growth, which can leave an
    early window further from the settled value, and on the other side,
    than the decay itself.  The decay is therefore taken from the largest
    offset that has the sign of the second half's mean offset.
    """
    freqs = np.asarray(freqs, dtype=float)
    if freqs.size < 2 * tail or not np.all(np.isfinite(freqs)):
        raise MeasurementFailed(f"decay_start: need {2 * tail} finite windows, got {freqs.size}")
    offsets = freqs - np.median(freqs[-tail:])
    sign = np.sign(np.mean(offsets[freqs.size // 2:]))
    if sign == 0:
        raise MeasurementFailed("decay_start: the frequency does not decay to its end")
    return int(np.argmax(np.where(np.sign(offsets) == sign, np.abs(offsets), -1.0)))


def windowed_frequency(time, diff, start, window):
    """(window centres, frequencies) of a tank over consecutive windows from start."""
    edges = measure.crossings(time, diff, 0.0, "rise")
    edges = edges[edges >= start]
    centres, freqs = [], []
    begin = start
    last = edges[-1] if edges.size else start
    while begin + window <= last:
        inside = edges[(edges >= begin) & (edges < begin + window)]
        if inside.size >= 3:
            centres.append(0.5 * (inside[0] + inside[-1]))
            freqs.append((inside.size - 1) / (inside[-1] - inside[0]))
        begin += window
    if len(freqs) < 4:
        raise MeasurementFailed("windowed_frequency: fewer than 4 windows")
    return np.array(centres), np.array(freqs)


def swing_delay(time, diff, release, fraction=0.9):
    """Time from release until the tank's cycle peaks reach `fraction` of their final value."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    edges = measure.crossings(time, diff, 0.0, "rise")
    edges = edges[edges > release]
    if edges.size < 10:
        raise MeasurementFailed("swing_delay: the oscillator did not start")
    peaks = np.array([np.max(diff[(time >= a) & (time < b)]) if np.any((time >= a) & (time < b))
                      else 0.0 for a, b in zip(edges[:-1], edges[1:])])
    final = np.median(peaks[-20:])
    reached = np.nonzero(peaks >= fraction * final)[0]
    if final <= 0.1 or reached.size == 0:
        raise MeasurementFailed("swing_delay: no final swing")
    return float(edges[reached[0]] - release)


def rise_time_to(time, value, start, fraction):
    """Time after start at which value first reaches `fraction` of its final value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    final = value[-1]
    initial = np.interp(start, time, value)
    if abs(final - initial) < 1e-12:
        raise MeasurementFailed("rise_time_to: the value does not move")
    level = initial + fraction * (final - initial)
    after = time >= start
    crossed = np.nonzero((value[after] - level) * np.sign(final - initial) >= 0)[0]
    if crossed.size == 0:
        raise MeasurementFailed("rise_time_to: the level is never reached")
    return float(time[after][crossed[0]] - start)


def charge_per_cycle(time, current, ref, vdd, cycles=CHARGE_CYCLES, after=None):
    """Charge into vctrl per reference cycle, over whole cycles between mid-edges.

    current is the branch current of the vctrl source, positive when the
    pump pushes charge into vctrl.  The window starts half a period after a
    reference edge at or after `after` so that no pulse is cut.
    """
    edges = measure.crossings(time, ref, 0.5 * vdd, "rise")
    if after is not None:
        edges = edges[edges >= after]
    if edges.size < cycles + 1:
        raise MeasurementFailed(f"charge_per_cycle: {edges.size} reference edges, "
                                f"need {cycles + 1}")
    period = float(np.median(np.diff(edges)))
    start = edges[0] + 0.5 * period
    stop = start + cycles * period
    if stop > time[-1]:
        raise MeasurementFailed("charge_per_cycle: window runs past the data")
    inside = (time >= start) & (time <= stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]))
    return float(np.trapezoid(i, t) / cycles)


def mean_phase(time, ref, fb, vdd, after):
    """Mean t_fb - t_ref of the reference edges after `after`."""
    edges, errors = measure.phase_errors(time, ref, fb, 0.5 * vdd)
    late = errors[edges >= after]
    if late.size == 0:
        raise MeasurementFailed("mean_phase: no paired edges")
    return float(np.mean(late))


def pulse_width(time, pulse, vdd, after):
    """Mean width of the pulses of `pulse` that start after `after`."""
    rises = measure.crossings(time, pulse, 0.5 * vdd, "rise")
    falls = measure.crossings(time, pulse, 0.5 * vdd, "fall")
    widths = []
    for rise in rises[rises >= after]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise MeasurementFailed("pulse_width: no whole pulse")
    return float(np.mean(widths))


def linear_slope(x, y):
    """(slope, intercept) of the least-squares line; needs two distinct x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.shape != y.shape or np.ptp(x) == 0:
        raise MeasurementFailed("linear_slope: need two distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def filter_values(frequencies, admittances, iterations=50):
    """(R, C1, C2) of Y = jwC2 + 1/(R + 1/(jwC1)) from a low, a mid and a high point."""
    (f1, f2, f3) = frequencies
    y1, y2, y3 = (complex(y) for y in admittances)
    w1, w2, w3 = (2 * math.pi * f for f in frequencies)
    c2 = y3.imag / w3
    r = c1 = None
    try:
        for _ in range(iterations):
            c1 = -1.0 / (w1 * (1.0 / (y1 - 1j * w1 * c2)).imag)
            r = (1.0 / (y2 - 1j * w2 * c2)).real
            branch = 1.0 / (r + 1.0 / (1j * w3 * c1))
            c2 = (y3 - branch).imag / w3
    except ZeroDivisionError:
        raise MeasurementFailed("filter_values: admittances fit no R-C network") from None
    values = (r, c1, c2)
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise MeasurementFailed(f"filter_values: no positive solution {values}")
    for w, y in ((w1, y1), (w2, y2), (w3, y3)):
        model = 1j * w * c2 + 1.0 / (r + 1.0 / (1j * w * c1))
        if abs(model - y) > 1e-3 * abs(y):
            raise MeasurementFailed("filter_values: the network does not reproduce the sweep")
    return values


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _run(deck, folder, name, expect=(), nice=spice.BACKGROUND):
    work = os.path.join(folder, name)
    figures = spice.run(deck, work, name, expect=expect, nice=nice)
    return work, figures


def _read(work, filename, columns):
    return spice.read_wrdata(os.path.join(work, filename), columns)


def _tuning(header, netlist, folder, vctrl, vdd):
    name = f"tune_{int(round(vctrl * 1000)):04d}"
    work, _ = _run(tuning_deck(header, netlist, vctrl), folder, name, ("written",))
    count = len(TUNING_CODES) + 4
    time, columns = _read(work, "tank.txt", count)
    result = {"freq": {code: tank_frequency(time, columns[index], OSC_SETTLE)
                       for index, code in enumerate(TUNING_CODES)}}
    if vctrl == VMID:
        diff = columns[TUNING_CODES.index(VARACTOR_CODE)]
        d2, d4, d8, fb = columns[len(TUNING_CODES):]
        start = time >= OSC_SETTLE
        t = time[start]
        # the slave latch follows inn, so div2 moves on the tank's falling crossing
        cml = stage_delay(t, diff[start], d2[start], 0.0, 0.5 * vdd, "fall")
        tspc = sum(stage_delay(t, a[start], b[start], 0.5 * vdd, 0.5 * vdd)
                   for a, b in ((d2, d4), (d4, d8), (d8, fb)))
        result["div_delay"] = cml + tspc
    return result


def _drift(header, netlist, folder, temp):
    """Code 8 at vctrl 0.85 V alone, at a given temperature."""
    name = f"drift_{'m' if temp < 0 else 'p'}{abs(int(round(temp))):03d}"
    deck = tuning_deck(header, netlist, VMID, codes=(VARACTOR_CODE,), temp=temp, chain=False)
    work, figures = _run(deck, folder, name, ("written", "deck_temp_c"))
    if abs(figures["deck_temp_c"] - temp) > 1e-6:
        raise MeasurementFailed(f"{name}: deck ran at {figures['deck_temp_c']} C, not {temp} C")
    time, (diff,) = _read(work, "tank.txt", 1)
    return tank_frequency(time, diff, OSC_SETTLE)


def _varactor(header, netlist, folder, vctrl):
    work, _ = _run(varactor_deck(header, netlist, vctrl), folder,
                   f"varactor_{int(round(vctrl * 1000)):04d}", ("written",))
    time, (held, ramped, volts, diff) = _read(work, "charge.txt", 4)
    tank_frequency(time, diff, OSC_SETTLE, RAMP_START)
    moved = volts[-1] - volts[0]
    if abs(moved - RAMP_STEP) > 1e-3:
        raise MeasurementFailed(f"varactor at {vctrl} V: ramp moved {moved:.4f} V")
    return ramp_capacitance(time, held, ramped, moved, RAMP_START, RAMP_STOP)


def _step_gain(header, netlist, folder, code, vctrl):
    work, _ = _run(step_gain_deck(header, netlist, vctrl, code), folder,
                   f"step_gain_{code:02d}_{int(round(vctrl * 1000)):04d}", ("written",))
    time, (raised, lowered, high, low) = _read(work, "step.txt", 4)
    moved = high[-1] - low[-1]
    if abs(moved - 2 * GAIN_STEP) > 1e-3:
        raise MeasurementFailed(f"step gain: vctrl moved {moved:.4f} V apart")
    return {"code": code, "vctrl": vctrl, "gain": step_gain(time, raised, lowered, moved)}


def _startup(header, netlist, folder):
    work, _ = _run(startup_deck(header, netlist), folder, "startup", ("written",))
    time, (diff, _) = _read(work, "startup.txt", 2)
    begin = STARTUP_RELEASE + swing_delay(time, diff, STARTUP_RELEASE)
    centres, freqs = windowed_frequency(time, diff, begin, STARTUP_WINDOW)

    extreme = decay_start(freqs)
    final, offset, tau = exponential_fit(centres[extreme:] - centres[extreme], freqs[extreme:])
    return {"start_hz": offset, "start_tau": tau, "start_final": final,
            "start_delay": centres[extreme] - STARTUP_RELEASE}


def _pump(header, netlist, folder):
    names = [f"up_{code:02d}" for code in range(DAC_CODES)]
    names += [f"dn_{code:02d}" for code in range(DAC_CODES)]
    names += [f"{side}v_{index}" for side in ("up", "dn") for index in range(len(PUMP_POINTS))]
    _, figures = _run(pump_deck(header, netlist), folder, "pump", names)
    up = np.array([figures[f"up_{code:02d}"] for code in range(DAC_CODES)])
    dn = np.array([figures[f"dn_{code:02d}"] for code in range(DAC_CODES)])
    upv = np.array([figures[f"upv_{index}"] for index in range(len(PUMP_POINTS))])
    dnv = np.array([figures[f"dnv_{index}"] for index in range(len(PUMP_POINTS))])
    if np.any(up <= 0) or np.any(dn <= 0) or np.any(upv <= 0) or np.any(dnv <= 0):
        raise MeasurementFailed("pump: a current is not positive (bias cell did not start?)")
    return {"up": up, "dn": dn, "up_vctrl": upv, "dn_vctrl": dnv}


def _phase_name(prefix, phase):
    picoseconds = int(round(phase * 1e12))
    return f"{prefix}_{'m' if picoseconds < 0 else 'p'}{abs(picoseconds):03d}"


def _pfd_charge(header, netlist, folder, phase, vdd, point=(PUMP_CODE, VMID)):
    """point: pump code, vctrl and, to leave vctrl free on the filter, the varactor's capacitance."""
    code, vctrl = point[:2]
    load = point[2] if len(point) > 2 else None
    work, _ = _run(pfd_deck(header, netlist, phase, code=code, vctrl=vctrl, load=load), folder,
                   _phase_name("kpd", phase), ("written",))
    time, (refin, ref, fb, up, dn, ld, current) = _read(work, "pfd.txt", 7)
    return {
        "requested": phase,
        "phase": mean_phase(time, ref, fb, vdd, CHARGE_START),
        "charge": charge_per_cycle(time, current, ref, vdd, after=CHARGE_START),
        "ref_delay": stage_delay(time, refin, ref, 0.5 * vdd, 0.5 * vdd),
        "reset": pulse_width(time, up, vdd, CHARGE_START),
    }


def _pfd_window(header, netlist, folder, phase, vdd):
    work, _ = _run(pfd_deck(header, netlist, phase, pump=False), folder,
                   _phase_name("ld", phase), ("written",))
    time, (refin, ref, fb, up, dn, ld) = _read(work, "pfd.txt", 6)
    # ld shows the latch that recorded the logic cycle before the last toggle
    read = LDCLR_EDGE + LOGIC_PERIOD + 2e-9
    return {"phase": mean_phase(time, ref, fb, vdd, LDCLR_EDGE),
            "dirty": bool(np.interp(read, time, ld) > 0.5 * vdd)}


def _precharge(header, netlist, folder, nice=spice.BACKGROUND):
    work, _ = _run(precharge_deck(header, netlist), folder, "precharge", ("written",), nice)
    time, columns = _read(work, "precharge.txt", 2 * LEVELS + 1)
    vdd = columns[-1]
    fractions, taus = [], []
    for level in range(LEVELS):
        vctrl, vz = columns[2 * level], columns[2 * level + 1]
        if abs(vctrl[-1] - vz[-1]) > 0.01:
            raise MeasurementFailed(f"precharge level {level}: vctrl {vctrl[-1]:.3f} V "
                                    f"against vz {vz[-1]:.3f} V")
        fractions.append(float(vz[-1] / vdd[-1]))
        taus.append(rise_time_to(time, vz, PRE_START, 1 - math.exp(-1)))
    return {"fractions": fractions, "tau": max(taus)}


def _lpf(header, netlist, folder):
    names = [f"y{part}_{index}" for index in range(len(LPF_FREQUENCIES)) for part in ("re", "im")]
    _, figures = _run(lpf_deck(header, netlist), folder, "lpf", names)
    admittances = [complex(figures[f"yre_{index}"], figures[f"yim_{index}"])
                   for index in range(len(LPF_FREQUENCIES))]
    return filter_values(LPF_FREQUENCIES, admittances)


def _bias_start(header, netlist, folder):
    work, _ = _run(bias_deck(header, netlist), folder, "bias", ("written",))
    time, (icp, ivco, pd) = _read(work, "bias.txt", 3)
    if not icp[-1] > 10e-6:
        raise MeasurementFailed(f"bias: {icp[-1] * 1e6:.1f} uA into the pump, no start")
    return rise_time_to(time, icp, BIAS_RELEASE, 0.9)


def zero_crossing(runs):
    """Phase of zero charge, interpolated between the two runs that bracket it.

    Returns (phase, bracketed); without a bracket, the least-squares line of
    every run gives the estimate.
    """
    ordered = sorted(runs, key=lambda run: run["phase"])
    for first, second in zip(ordered[:-1], ordered[1:]):
        if first["charge"] <= 0 <= second["charge"]:
            share = -first["charge"] / (second["charge"] - first["charge"])
            return first["phase"] + share * (second["phase"] - first["phase"]), True
    slope, intercept = linear_slope([run["phase"] for run in ordered],
                                    [run["charge"] for run in ordered])
    if not slope > 0:
        raise MeasurementFailed("zero_crossing: detector charge does not rise with phase")
    return -intercept / slope, False


def refine_detector(header, netlist, folder, vdd, runs, rounds=REFINE_ROUNDS,
                    point=(PUMP_CODE, VMID)):
    """Detector runs around the phase of zero charge, where the loop locks.

    A pump whose up and down currents differ locks away from zero phase,
    and there its gain is that of the side whose pulse grows, so more runs
    are made about the zero until it lies inside the runs with three of
    them within KPD_SPAN of it.
    """
    runs = list(runs)
    for _ in range(rounds):
        zero, bracketed = zero_crossing(runs)
        near = [run for run in runs if abs(run["phase"] - zero) <= KPD_SPAN]
        if bracketed and len(near) >= 3:
            break
        shift = np.mean([run["phase"] - run["requested"] for run in runs])
        phases = [zero - shift + step for step in REFINE_STEPS]
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs += list(pool.map(
                lambda phase: _pfd_charge(header, netlist, folder, phase, vdd, point), phases))
    zero, bracketed = zero_crossing(runs)
    if not bracketed:
        raise MeasurementFailed(f"detector: no zero of charge found near {zero * 1e12:.0f} ps")
    near = [run for run in runs if abs(run["phase"] - zero) <= KPD_SPAN]
    if len(near) < 3:
        raise MeasurementFailed("detector: fewer than three runs near the zero of charge")
    return near


def measure_pump(header, netlist, folder):
    """The pump's currents alone, at every DAC code and over vctrl."""
    return _pump(header, netlist, folder)


def measure_precharge(header, netlist, folder, nice=spice.BACKGROUND):
    """The precharge levels alone, which the pump trim needs first; nice
    chooses the slot pool (spice.FOREGROUND ahead of a whole-loop run)."""
    return _precharge(header, netlist, folder, nice)


def measure_all(header, netlist, folder, temp, vdd, detector=(PUMP_CODE, VMID),
                precharge=None, oscillators=None):
    """Every block measurement of one corner, at most WORKERS decks at a time.

    detector: the pump code and vctrl of the detector-and-pump runs; precharge:
    the levels when they were measured already; oscillators: the (bank code,
    vctrl) points of the step gain, by default code 8 at GAIN_POINTS.
    """
    oscillators = oscillators or [(VARACTOR_CODE, vctrl) for vctrl in GAIN_POINTS]
    drift_temp = moved_temperature(temp)
    jobs = {"startup": (_startup, header, netlist, folder),
            "drift_base": (_drift, header, netlist, folder, temp),
            "drift": (_drift, header, netlist, folder, drift_temp),
            "bias": (_bias_start, header, netlist, folder)}
    for phase in LD_PHASES:
        jobs[f"ld_{phase}"] = (_pfd_window, header, netlist, folder, phase, vdd)
    data, results = _measure(header, netlist, folder, vdd, detector, precharge, oscillators,
                             jobs)
    data.update({
        "drift": {"temps": (temp, drift_temp),
                  "freqs": (results["drift_base"], results["drift"])},
        "startup": results["startup"],
        "ld": [results[f"ld_{phase}"] for phase in LD_PHASES],
        "bias_start": results["bias"],
    })
    return data


def measure_step(header, netlist, folder, vdd, detector, precharge=None, oscillator=None):
    """What a warm phase step of the model reads: the tuning law, the step
    gain, the varactor, the pump, the detector near zero, the filter and the
    dividers' delays."""
    oscillator = oscillator or (VARACTOR_CODE, VMID)
    data, _ = _measure(header, netlist, folder, vdd, detector, precharge, [oscillator], {})
    return data


def _measure(header, netlist, folder, vdd, detector, precharge, oscillators, jobs):
    """The step's measurements and any further `jobs`; (data, results)."""
    jobs = dict(jobs)
    for index, point in enumerate(oscillators):
        jobs[f"step_gain_{index}"] = (_step_gain, header, netlist, folder) + tuple(point)
    for vctrl in VARACTOR_POINTS:
        jobs[f"varactor_{vctrl}"] = (_varactor, header, netlist, folder, vctrl)
    for vctrl in TUNING_POINTS:
        jobs[f"tune_{vctrl}"] = (_tuning, header, netlist, folder, vctrl, vdd)
    jobs["pump"] = (_pump, header, netlist, folder)
    if precharge is None:
        jobs["precharge"] = (_precharge, header, netlist, folder)
    jobs["lpf"] = (_lpf, header, netlist, folder)

    results = {"precharge": precharge}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(job[0], *job[1:]): key for key, job in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()

    # the detector runs load vctrl with the varactor measured above
    caps = [results[f"varactor_{vctrl}"] for vctrl in VARACTOR_POINTS]
    load = float(np.polyval(np.polyfit(VARACTOR_POINTS, caps, 2), detector[1]))
    if not load > 0:
        raise MeasurementFailed(f"detector: varactor load {load:.3g} F at {detector[1]} V")
    point = (detector[0], detector[1], load)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(
            lambda phase: _pfd_charge(header, netlist, folder, phase, vdd, point), KPD_PHASES))
    kpd = refine_detector(header, netlist, folder, vdd, runs, point=point)

    tuning = {}
    for vctrl in TUNING_POINTS:
        for code, freq in results[f"tune_{vctrl}"]["freq"].items():
            tuning[code, vctrl] = freq
    data = {
        "tuning": tuning,
        "div_delay": results[f"tune_{VMID}"]["div_delay"],
        "step_gain": [results[f"step_gain_{index}"] for index in range(len(oscillators))],
        "varactor": {vctrl: results[f"varactor_{vctrl}"] for vctrl in VARACTOR_POINTS},
        "pump": results["pump"],
        "kpd": kpd,
        "precharge": results["precharge"],
        "lpf": results["lpf"],
    }
    return data, results
