# ----------------------------------------------------------------------------
# looprun.py    whole transistor loop from preset codes
# ----------------------------------------------------------------------------
"""The oscillator is measured at bank codes 0 and 16 at two vctrl points, with
the same loads as in the IP.  The exact bank law fitted to the two centre
points predicts the bank code of the target, and the pump code follows from
the law's frequency of that code.  The chosen code is then measured across
its band, as the logic's final counts measure it, and vctrl is preset where
that tuning curve meets the target.  The whole IP then runs from those
presets with its feedback chain released on a reference edge and a 100 ps
reference step.
"""

import csv
import os
import resource

import numpy as np

from model import presets
from model.constants import N_DIVIDE
from sim import loopdeck, measure, oscdeck, spice

STEP_PS = 100.0
STOP_NS = 500.0
TSTEP_PS = 5.0
TUNING_POINTS = (0.4, 0.85, 1.3)


# ----------------------------------------------------------------------------
# Oscillator points
# ----------------------------------------------------------------------------

def measure_oscillator(header, netlist, folder):
    """{(code, vctrl): Hz} at codes 0 and 16 and the two preset vctrl points."""
    points = {}
    for vctrl in (presets.CENTRE, presets.UPPER):
        _, codes, freqs = oscdeck.simulate(header, netlist, folder, vctrl, (0, 16))
        for code, freq in zip(codes, freqs):
            points[code, vctrl] = freq * 1e9
    return points


def write_trajectory(wrdata, vdd, path):
    """Phase error of every reference edge and vctrl, for the lock plot."""
    time, (ref, fb, _, vctrl) = spice.read_wrdata(wrdata, len(loopdeck.WRDATA_VECTORS))
    edges, errors = measure.phase_errors(time, ref, fb, 0.5 * vdd)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["t_ns", "phase_error_ps", "vctrl_v"])
        for edge, error in zip(edges, errors):
            writer.writerow([f"{edge * 1e9:.4f}", f"{error * 1e12:.3f}",
                             f"{np.interp(edge, time, vctrl):.5f}"])


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(header, netlist, folder, f_ref):
    """Figures of the transistor loop at one corner, reference f_ref."""
    vdd = loopdeck.header_vdd(header)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    netlists = [netlist, os.path.join(root, "circuits", "osc.sp"),
                os.path.join(root, "circuits", "swathclock.sp")]
    f_target = N_DIVIDE * f_ref

    points = measure_oscillator(header, netlist, folder)
    preset = presets.presets(points, f_target)

    # the chosen code across its band
    curve = {}
    for vctrl in TUNING_POINTS:
        _, _, freqs = oscdeck.simulate(header, netlist, folder, vctrl, (preset["code"],))
        curve[vctrl] = freqs[0] * 1e9
    preset["vctrl_law"] = preset["vctrl"]
    preset["vctrl"] = measure.tuning_point(curve, f_target)

    # feedback chain alignment
    probe_dir = os.path.join(folder, "probe")
    os.makedirs(probe_dir, exist_ok=True)
    probe = loopdeck.probe_deck(header, netlists, preset["code"], preset["pump"],
                                preset["vctrl"], wrdata="probe.data", tstep_ps=TSTEP_PS)
    spice.run(probe, probe_dir, "probe")
    ref_start_ns, release_ns = loopdeck.align(os.path.join(probe_dir, "probe.data"), vdd)

    # closed loop
    loop_dir = os.path.join(folder, "loop")
    deck = loopdeck.loop_deck(header, netlists, preset["code"], preset["pump"], preset["vctrl"],
                              f_ref, step_ps=STEP_PS, stop_ns=STOP_NS, tstep_ps=TSTEP_PS,
                              wrdata="loop.data", ref_start_ns=ref_start_ns,
                              release_ns=release_ns)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(deck, loop_dir, "loop")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    wrdata = os.path.join(loop_dir, "loop.data")
    figures = loopdeck.measure_loop(wrdata, vdd, STOP_NS * 1e-9)
    write_trajectory(wrdata, vdd, os.path.join(folder, "lock_trajectory.csv"))

    figures.update({
        "reference_mhz": f_ref / 1e6,
        "preset_code": preset["code"],
        "preset_vctrl_v": preset["vctrl"],
        "law_vctrl_v": preset["vctrl_law"],
        "f_code_centre_ghz": curve[presets.CENTRE] / 1e9,
        "preset_pump_code": preset["pump"],
        "predicted_f_code_ghz": preset["f_code"] / 1e9,
        "kvco_mhz_per_v": preset["kvco"] / 1e6,
        "kvco_end_ratio": preset["kvco_spread"],
        "f_code0_ghz": points[0, presets.CENTRE] / 1e9,
        "f_code16_ghz": points[16, presets.CENTRE] / 1e9,
        "loop_cpu_s": cpu,
    })
    return figures
