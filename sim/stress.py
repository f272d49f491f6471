# ----------------------------------------------------------------------------
# stress.py    terminal voltages of the oscillator's devices
# ----------------------------------------------------------------------------
"""The devices are found by walking the subcircuits from osc down, so a device
added to vco or bank is judged without a change here.  A kit transistor is
judged on its oxide, drain-source and junction voltages, a MIM capacitor on
the voltage across it.
"""

import re
from dataclasses import dataclass

import numpy as np

from sim import spice

TRANSISTORS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
}
CAPACITORS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
RESISTOR = re.compile(r"^sky130_fd_pr__res_")
PASSIVES = ("r", "c", "l", "k")
EXPRESSION = re.compile(r"\{[^}]*\}")
EQUALS = re.compile(r"\s*=\s*")

OXIDE_PAIRS = ("gate-source", "gate-drain", "gate-bulk")
PAIRS = OXIDE_PAIRS + ("drain-source", "source-bulk", "drain-bulk")

# oscillator runs
STEP = 4e-12
MIN_SWING = 0.1                 # V, differential peak of a running oscillator
SETTLE_RISE = 0.01              # V, largest rise of a device voltage between windows
CODE_SOURCE = 500               # ohm, output of a logic line buffer

# A released copy starts powered down, so its record holds the power-down
# state and the start-up with its overshoot. The varactor ladder recovers
# from the start-up over more than 100 ns, so the settled swing comes from
# a kicked copy, started at its own operating point with the pd line low.
RELEASE = 2e-9
RELEASE_EDGE = 50e-12
RELEASE_STOP = 80e-9
RELEASE_WINDOW = 10e-9
RELEASE_KICK = 0.2e-3           # A, only makes the start deterministic
KICK_STOP = 22e-9
KICK_RECORD = 14e-9             # the kick's own transient is not judged
KICK_WINDOW = 3e-9
KICK_CURRENT = 2e-3
KICK_WIDTH = 100e-12


class NetlistError(Exception):
    """The hierarchy holds something the bench cannot map."""


class WaveformError(Exception):
    """A recorded waveform is missing, garbled or unsettled."""


@dataclass(frozen=True)
class Device:
    path: str                   # instance path below the top, e.g. xbank.xs0
    model: str
    kind: str                   # "n", "p" or "mim"
    nets: tuple                 # flat nets: d g s b, or the two plates


# ----------------------------------------------------------------------------
# Netlist reader
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with comments dropped and continuations joined, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        line = EQUALS.sub("=", EXPRESSION.sub("0", line))
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(texts):
    """{name: (ports, [element tokens])} from the text of one or more netlists."""
    subcircuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            tokens = [token for token in line.split() if "=" not in token]
            if tokens[0] == ".subckt":
                if current is not None:
                    raise NetlistError(f"subcircuit {tokens[1]} opens inside {current}")
                if len(tokens) < 2:
                    raise NetlistError(f"unnamed subcircuit: {line}")
                current = tokens[1]
                if current in subcircuits:
                    raise NetlistError(f"subcircuit {current} is defined twice")
                subcircuits[current] = (tuple(tokens[2:]), [])
            elif tokens[0] == ".ends":
                if current is None:
                    raise NetlistError(".ends without .subckt")
                current = None
            elif current is not None and not tokens[0].startswith("."):
                subcircuits[current][1].append(tuple(tokens))
        if current is not None:
            raise NetlistError(f"subcircuit {current} is not closed")
    return subcircuits


def flat_net(net, connections, prefix):
    """ngspice's name of a net seen inside the instance at prefix."""
    if net in connections:
        return connections[net]
    if net in ("0", "gnd"):
        return "0"
    return f"{prefix}.{net}" if prefix else net


def devices(subcircuits, top, nets, prefix=""):
    """Every transistor and MIM capacitor below subcircuit top.

    nets are the flat nets on top's ports and prefix is ngspice's path of
    the instance.  A device of any other kind raises NetlistError.
    """
    if top not in subcircuits:
        raise NetlistError(f"subcircuit {top} is not in the netlist")
    ports, elements = subcircuits[top]
    if len(ports) != len(nets):
        raise NetlistError(f"{prefix or top}: {len(nets)} nets on {len(ports)} ports of {top}")
    connections = dict(zip(ports, nets))
    found = []
    for tokens in elements:
        name = tokens[0]
        path = f"{prefix}.{name}" if prefix else name
        if name[0] == "x":
            model, pins = tokens[-1], tokens[1:-1]
            flat = tuple(flat_net(pin, connections, prefix) for pin in pins)
            if model in TRANSISTORS:
                if len(pins) != 4:
                    raise NetlistError(f"{path}: {model} with {len(pins)} pins")
                found.append(Device(path, model, TRANSISTORS[model], flat))
            elif model in CAPACITORS:
                if len(pins) != 2:
                    raise NetlistError(f"{path}: {model} with {len(pins)} pins")
                found.append(Device(path, model, "mim", flat))
            elif RESISTOR.match(model):
                continue
            elif model in subcircuits:
                found += devices(subcircuits, model, flat, path)
            else:
                raise NetlistError(f"{path}: cannot map {model}")
        elif name[0] in PASSIVES:
            continue
        else:
            raise NetlistError(f"{path}: cannot map element {' '.join(tokens)}")
    return found


def strip_top(path):
    """Device path without the top instance, e.g. xbank.xs0."""
    return path.split(".", 1)[1] if "." in path else path


def threshold_vector(device):
    """ngspice vector of the kit model's threshold inside a transistor."""
    return f"@m.{device.path}.m{device.model}[vth]"


def voltage_vector(net):
    return f"v({net})"


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def inverted(kind, gate, source, drain, threshold):
    """Samples at which the channel is inverted at its source end.

    The source end is the lower of source and drain for an NMOS, the higher
    for a PMOS, and the channel counts as inverted where the gate passes it
    by more than the model's own threshold at that sample.
    """
    threshold = np.abs(threshold)
    if kind == "n":
        return gate - np.minimum(source, drain) > threshold
    if kind == "p":
        return np.maximum(source, drain) - gate > threshold
    raise ValueError(f"inverted: no channel in a device of kind {kind}")


def transistor_waves(kind, drain, gate, source, bulk, threshold):
    """{pair: |voltage| at every sample} of one transistor.

    Gate to bulk counts only at samples where the channel is not inverted,
    because an inverted channel carries the oxide's field to source and
    drain, and it is zero elsewhere.
    """
    waves = [np.asarray(wave, dtype=float) for wave in (drain, gate, source, bulk, threshold)]
    drain, gate, source, bulk, threshold = waves
    if any(wave.ndim != 1 or wave.shape != drain.shape for wave in waves) or drain.size == 0:
        raise WaveformError("transistor_waves: terminal waveforms of unequal length")
    if not all(np.all(np.isfinite(wave)) for wave in waves):
        raise WaveformError("transistor_waves: non-finite sample")
    open_channel = ~inverted(kind, gate, source, drain, threshold)
    return {
        "gate-source": np.abs(gate - source),
        "gate-drain": np.abs(gate - drain),
        "gate-bulk": np.where(open_channel, np.abs(gate - bulk), 0.0),
        "drain-source": np.abs(drain - source),
        "source-bulk": np.abs(source - bulk),
        "drain-bulk": np.abs(drain - bulk),
    }


def transistor_stress(kind, drain, gate, source, bulk, threshold):
    """{pair: largest |voltage| in V} of one transistor over a waveform."""
    return {pair: float(np.max(wave)) for pair, wave in
            transistor_waves(kind, drain, gate, source, bulk, threshold).items()}


def capacitor_waves(top, bottom):
    top = np.asarray(top, dtype=float)
    bottom = np.asarray(bottom, dtype=float)
    if top.shape != bottom.shape or top.ndim != 1 or top.size == 0:
        raise WaveformError("capacitor_waves: plate waveforms of unequal length")
    if not (np.all(np.isfinite(top)) and np.all(np.isfinite(bottom))):
        raise WaveformError("capacitor_waves: non-finite sample")
    return {"top-bottom": np.abs(top - bottom)}


def worst_pair(stress):
    """(pair, volts) of the largest entry, the first listed on a tie."""
    if not stress:
        raise ValueError("worst_pair: no pairs")
    pair = max(stress, key=lambda key: stress[key])
    return pair, stress[pair]


def device_waves(device, waves):
    """{pair: |voltage| at every sample} of one device. A missing vector raises."""
    def wave(vector):
        if vector not in waves:
            raise WaveformError(f"{device.path}: no waveform {vector}")
        return waves[vector]

    def net_wave(net):
        return np.zeros_like(wave("time")) if net == "0" else wave(voltage_vector(net))

    if device.kind == "mim":
        return capacitor_waves(*(net_wave(net) for net in device.nets))
    drain, gate, source, bulk = (net_wave(net) for net in device.nets)
    return transistor_waves(device.kind, drain, gate, source, bulk,
                            wave(threshold_vector(device)))


def device_stress(device, waves):
    """{pair: largest |voltage| in V} of one device."""
    return {pair: float(np.max(wave)) for pair, wave in device_waves(device, waves).items()}


def device_peaks(device, waves):
    """{pair: (largest |voltage| in V, time of the first sample at it)} of one device."""
    time = waves["time"]
    return {pair: (float(wave[index]), float(time[index]))
            for pair, wave in device_waves(device, waves).items()
            for index in [int(np.argmax(wave))]}


def windows(time, window):
    """Masks of the window before the last and of the last window of a record."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 4:
        raise WaveformError("windows: time must be a 1-D array of 4 or more samples")
    if time[-1] - time[0] < 2 * window:
        raise WaveformError(f"windows: the record is shorter than {2 * window:g} s")
    last = time > time[-1] - window
    before = (time > time[-1] - 2 * window) & ~last
    return before, last


def largest(found, waves, mask=None):
    """Largest transistor voltage of a list of devices, over the samples in mask."""
    if mask is not None:
        waves = {name: wave[mask] for name, wave in waves.items()}
    values = [worst_pair(device_stress(device, waves))[1]
              for device in found if device.kind != "mim"]
    if not values:
        raise ValueError("largest: no transistor")
    return max(values)


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_named(path):
    """{vector: samples} from a wrdata file with vector names and one time column."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
        if not names or names[0] != "time":
            raise WaveformError(f"{path}: no header of vector names")
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: unreadable waveform file ({error})") from error
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a vector name repeats")
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise WaveformError(f"{path}: {len(names)} names over data of shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite samples")
    if np.any(np.diff(data[:, 0]) <= 0.0):
        raise WaveformError(f"{path}: time does not rise")
    return {name: data[:, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    name: str                   # suffix of the oscillator's nets and instances
    code: int
    released: bool              # released from power-down, else kicked


def timing(instance):
    """(stop, first recorded time, settling window) of a copy's deck."""
    if instance.released:
        return RELEASE_STOP, 0.0, RELEASE_WINDOW
    return KICK_STOP, KICK_RECORD, KICK_WINDOW


def instance_lines(instance):
    """Oscillator with its bias cell, loads, code lines and power-down line."""
    suffix, code = instance.name, instance.code
    tp, tn, pd = f"tp{suffix}", f"tn{suffix}", f"pd{suffix}"
    bits = " ".join(f"b{suffix}_{unit}" for unit in range(16))
    if instance.released:
        edge = (RELEASE - RELEASE_EDGE / 2, RELEASE + RELEASE_EDGE / 2)
        pd_source = f"pwl(0 {{vdd}} {edge[0]:g} {{vdd}} {edge[1]:g} 0)"
        start, current = edge[1], RELEASE_KICK
    else:
        pd_source = "0"
        start, current = 0.0, KICK_CURRENT
    points = [(0.0, 0.0)] + ([(start, 0.0)] if start > 0.0 else []) + [
        (start + RELEASE_EDGE, current), (start + RELEASE_EDGE + KICK_WIDTH, current),
        (start + 2 * RELEASE_EDGE + KICK_WIDTH, 0.0)]
    kick = " ".join(f"{time:g} {value:g}" for time, value in points)
    lines = [f"* code {code}, {'released' if instance.released else 'kicked'}",
             f"xbias{suffix} ibv{suffix} ibc{suffix} ibd{suffix} ibo{suffix} {pd} vdd 0 bias",
             f"xpump{suffix} ibc{suffix} ibc{suffix} 0 0 sky130_fd_pr__nfet_01v8 "
             "w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5",
             f"xosc{suffix} {tp} {tn} vctrl {bits} ibv{suffix} {pd} vdd 0 osc",
             f"xdiv{suffix} {tp} {tn} div{suffix} ibd{suffix} {pd} vdd 0 div2_cml",
             f"xtspc{suffix} div{suffix} 0 q{suffix} qb{suffix} vdd 0 div2_tspc",
             f"xdrv{suffix} {tp} {tn} op{suffix} on{suffix} ibo{suffix} {pd} vdd 0 drv",
             f"rterm{suffix} op{suffix} on{suffix} 100",
             f"cop{suffix} op{suffix} 0 300f",
             f"con{suffix} on{suffix} 0 300f",
             f"vpd{suffix} pds{suffix} 0 {pd_source}",
             f"rpd{suffix} pds{suffix} {pd} {CODE_SOURCE}",
             f"ikick{suffix} {tn} {tp} pwl({kick})"]
    for unit in range(16):
        level = "vdd" if unit < code else "0"
        lines.append(f"rb{suffix}_{unit} b{suffix}_{unit} {level} {CODE_SOURCE}")
    return lines + [""]


def top_nets(instance, ports):
    """Flat nets on the ports of osc for one instance, in port order."""
    suffix = instance.name
    by_port = {"tp": f"tp{suffix}", "tn": f"tn{suffix}", "vctrl": "vctrl",
               "ibias": f"ibv{suffix}", "pd": f"pd{suffix}", "vdd": "vdd", "vss": "0"}
    by_port.update({f"b{unit}": f"b{suffix}_{unit}" for unit in range(16)})
    missing = [port for port in ports if port not in by_port]
    if missing:
        raise NetlistError(f"osc has ports the bench does not drive: {' '.join(missing)}")
    return tuple(by_port[port] for port in ports)


def vectors(found):
    """Every vector the measurement reads for a list of devices, in a fixed order."""
    names = []
    for device in found:
        names += [voltage_vector(net) for net in device.nets if net != "0"]
        if device.kind != "mim":
            names.append(threshold_vector(device))
    return list(dict.fromkeys(names))


def deck(header, netlist, osc, vctrl, instances, records):
    """One transient of several copies of one kind at one vctrl.

    records maps a wrdata file name to the vectors written to it.
    """
    kinds = {timing(instance) for instance in instances}
    if len(kinds) != 1:
        raise ValueError("deck: released and kicked copies need decks of their own")
    stop, record_start, _ = kinds.pop()
    lines = [f"oscillator device voltages at vctrl {vctrl} V",
             f".include {header}",
             f".include {netlist}",
             f".include {osc}",
             "",
             "vsup   vdd    0   {vdd}",
             f"vctl   vctrl  0   {vctrl}",
             ""]
    for instance in instances:
        lines += instance_lines(instance)
    lines += [".option method=trap",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              spice.TRANSIENT_SOLVER]
    for names in records.values():
        lines += [f"save {' '.join(names[start:start + 50])}"
                  for start in range(0, len(names), 50)]
    lines.append(f"tran {STEP:g} {stop:g} {record_start:g} {STEP:g}")
    for file_name, names in records.items():
        lines.append(f"wrdata {file_name} {' '.join(names)}")
    lines += ['echo "stress_written = 1"', ".endc", ".end", ""]
    return "\n".join(lines)
