#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# osc_stress.py    Largest terminal voltages of oscillator devices
# ----------------------------------------------------------------------------
"""Released and kicked copies have decks of their own, run one after the other."""

import csv
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from sim import spice, stress  # noqa: E402

VCTRL = (0.4, 1.3)
CODES = (0, 8, 16)
RELEASED = tuple(stress.Instance(f"{code}r", code, True) for code in CODES)
KICKED = tuple(stress.Instance(f"{code}k", code, False) for code in CODES)
INSTANCES = RELEASED + KICKED
TOP = "osc"
TRANSISTOR = ("n", "p")
INVERSION_RULE = ("gate to bulk is judged only at samples where the channel is not inverted, "
                  "and a channel counts as inverted where the gate passes the lower of source "
                  "and drain (NMOS) or the higher (PMOS) by more than the kit model's own vth "
                  "at that sample")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def find_devices(netlist, osc):
    texts = []
    for path in (netlist, osc):
        with open(path) as handle:
            texts.append(handle.read())
    subcircuits = stress.read_subcircuits(texts)
    if TOP not in subcircuits:
        raise stress.NetlistError(f"no subcircuit {TOP}")
    ports = subcircuits[TOP][0]
    found = {}
    for instance in INSTANCES:
        nets = stress.top_nets(instance, ports)
        found[instance] = stress.devices(subcircuits, TOP, nets, f"xosc{instance.name}")
        if not any(device.kind != "mim" for device in found[instance]):
            raise stress.NetlistError(f"no transistor below {TOP}")
    return found


def check_settled(instance, vctrl, found, waves):
    """Raise unless the oscillator swings and its device voltages no longer rise."""
    before, last = stress.windows(waves["time"], stress.timing(instance)[2])
    diff = waves[f"v(tp{instance.name})"] - waves[f"v(tn{instance.name})"]
    swing = float(np.max(np.abs(diff[last])))
    if swing < stress.MIN_SWING:
        raise stress.WaveformError(f"{case(instance, vctrl)}: swing {swing:.3f} V, "
                                   "the oscillator is not running")
    # A released copy need only be past its start-up peak, since the slow
    # recovery after it is what the kicked copies measure settled.
    groups = [found] if instance.released else [[device] for device in found]
    for group in groups:
        transistors = [device for device in group if device.kind != "mim"]
        if not transistors:
            continue
        rise = (stress.largest(transistors, waves, last)
                - stress.largest(transistors, waves, before))
        if rise > stress.SETTLE_RISE:
            what = "the worst device" if instance.released else transistors[0].path
            raise stress.WaveformError(f"{case(instance, vctrl)}: {what} still rises "
                                       f"{1e3 * rise:.1f} mV in the last window")


def case(instance, vctrl):
    start = "released" if instance.released else "kicked"
    return f"code {instance.code}, vctrl {vctrl:.2f} V, {start}"


def run_deck(header, netlist, osc, folder, vctrl, instances, found):
    """[(vctrl, instance, device, {pair: (V, s)})] and the CPU seconds of one deck."""
    kind = "release" if instances[0].released else "kick"
    name = f"stress_{kind}_{int(round(vctrl * 100)):03d}"
    work = os.path.join(folder, name)
    records = {f"{name}_{instance.name}.txt": list(dict.fromkeys(
        [f"v(tp{instance.name})", f"v(tn{instance.name})"] + stress.vectors(found[instance])))
        for instance in instances}
    text = stress.deck(header, netlist, osc, vctrl, instances, records)
    _, cpu = spice.run_timed(text, work, name, expect=("stress_written",))

    rows = []
    for instance in instances:
        waves = stress.read_named(os.path.join(work, f"{name}_{instance.name}.txt"))
        check_settled(instance, vctrl, found[instance], waves)
        rows += [(vctrl, instance, device, stress.device_peaks(device, waves))
                 for device in found[instance]]
    return rows, cpu


def worst(results, kinds, pairs, cell=None):
    """(V, vctrl, instance, device, pair, s) of the largest listed pair."""
    best = None
    for vctrl, instance, device, peaks in results:
        if device.kind not in kinds:
            continue
        if cell is not None and not stress.strip_top(device.path).startswith(cell + "."):
            continue
        for pair in pairs:
            volts, time = peaks[pair]
            if best is None or volts > best[0]:
                best = (volts, vctrl, instance, device, pair, time)
    if best is None:
        raise ValueError(f"no device of kind {'/'.join(kinds)} in {cell or TOP}")
    return best


def describe(best):
    volts, vctrl, instance, device, pair, time = best
    if not instance.released:
        moment = "settled after a kick"
    elif time < stress.RELEASE:
        moment = "in power-down"
    else:
        moment = f"{1e9 * (time - stress.RELEASE):.1f} ns after release"
    return (f"{stress.strip_top(device.path)} ({device.model}), {pair}, {volts:.3f} V "
            f"at code {instance.code}, vctrl {vctrl:.2f} V, {moment}")


def write_table(path, results):
    columns = stress.PAIRS + ("top-bottom",)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vctrl_v", "code", "start", "device", "model"] + list(columns))
        for vctrl, instance, device, peaks in results:
            writer.writerow([f"{vctrl:.2f}", instance.code,
                             "release" if instance.released else "kick",
                             stress.strip_top(device.path), device.model]
                            + [f"{peaks[pair][0]:.4f}" if pair in peaks else ""
                               for pair in columns])


def main():
    try:
        header, netlist, folder, _, _ = spice.bench_environment()
    except spice.BenchEnvironmentError as error:
        print(f"osc_stress.py: {error}", file=sys.stderr)
        return 2
    osc = os.path.join(ROOT, "circuits", "osc.sp")
    found = find_devices(netlist, osc)

    results, cpu = [], 0.0
    for vctrl in VCTRL:
        for instances in (RELEASED, KICKED):
            rows, seconds = run_deck(header, netlist, osc, folder, vctrl, instances, found)
            results += rows
            cpu += seconds
    write_table(os.path.join(folder, "stress_table.csv"), results)

    overall = worst(results, TRANSISTOR, stress.PAIRS)
    figures = {
        "device_voltage_v": overall[0],
        "oxide_voltage_v": worst(results, TRANSISTOR, stress.OXIDE_PAIRS)[0],
        "drain_source_voltage_v": worst(results, TRANSISTOR, ("drain-source",))[0],
        "junction_voltage_v": worst(results, TRANSISTOR, ("source-bulk", "drain-bulk"))[0],
        "mim_voltage_v": worst(results, ("mim",), ("top-bottom",))[0],
        "bench_cpu_s": cpu,
    }
    for key, value in figures.items():
        if not math.isfinite(value):
            print(f"osc_stress.py: {key} is not finite", file=sys.stderr)
            return 1

    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    print(f"worst device: {describe(overall)}")
    cells = sorted({stress.strip_top(device.path).split(".")[0]
                    for _, _, device, _ in results if device.kind in TRANSISTOR})
    for cell in cells:
        print(f"worst in {cell}: {describe(worst(results, TRANSISTOR, stress.PAIRS, cell))}")
    print(f"inversion rule: {INVERSION_RULE}")
    print(f"judged over the whole record of copies released from power-down at "
          f"{1e9 * stress.RELEASE:g} ns (to {1e9 * stress.RELEASE_STOP:g} ns) and from "
          f"{1e9 * stress.KICK_RECORD:g} to {1e9 * stress.KICK_STOP:g} ns of copies kicked at "
          "their operating point, with the MIM capacitors listed but not judged, as they are "
          "rated far higher")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, stress.NetlistError, stress.WaveformError,
            OSError, ValueError) as error:
        print(f"osc_stress.py: {error}", file=sys.stderr)
        sys.exit(1)
