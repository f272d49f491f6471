#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    whole transistor loop from a reference phase step
# ----------------------------------------------------------------------------
"""Sign-off bench of the closed loop at one corner.

The oscillator is measured at bank codes 0 and 16 at two vctrl points, with
the same loads as in the IP.  The exact bank law fitted to the two centre
points predicts the bank code of the target, and the pump code follows from
the law's frequency of that code.  The chosen code is then measured across
its band, as the logic's final counts measure it, and vctrl is preset where
that tuning curve meets the target.  The whole IP then runs from those
presets with its feedback chain released on a reference edge and a 100 ps
reference step.
"""

import csv
import math
import os
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import vco  # noqa: E402
from model import banklaw, loopdeck, loopdyn, measure, spice  # noqa: E402

F_REF = 250e6
STEP_PS = 100.0
STOP_NS = 500.0
TSTEP_PS = 5.0
CENTRE = 0.85
UPPER = 1.05
VCTRL_RANGE = (0.4, 1.3)

# pump DAC: I = I0 + code*Iu, nominal current at the nominal frequency
I_NOMINAL = 275e-6
I_BASE = 165e-6
I_UNIT = 18.3e-6
F_NOMINAL = 4.0e9


# ----------------------------------------------------------------------------
# Presets from the oscillator
# ----------------------------------------------------------------------------

def presets(points, f_target):
    """Bank code, vctrl and pump code from f at codes 0 and 16, vctrl CENTRE and UPPER.

    points: {(code, vctrl): f in Hz}.
    """
    law = banklaw.fit(0, points[0, CENTRE], 16, points[16, CENTRE])
    code = int(min(max(round(law.code_for(f_target)), 0), 16))
    f_code = law.freq(code)

    # gain at the chosen code, scaled from both ends by the cube law
    gains = []
    for end in (0, 16):
        gain = (points[end, UPPER] - points[end, CENTRE]) / (UPPER - CENTRE)
        gains.append(banklaw.kvco_scale(gain, points[end, CENTRE], f_code))
    kvco = 0.5 * (gains[0] + gains[1])
    if not kvco > 0:
        raise ValueError(f"oscillator gain {kvco:.3g} Hz/V is not positive")

    vctrl = CENTRE + (f_target - f_code) / kvco
    vctrl = min(max(vctrl, VCTRL_RANGE[0]), VCTRL_RANGE[1])
    pump = loopdyn.pump_code_out(f_code, F_NOMINAL, I_NOMINAL, I_BASE, I_UNIT)
    return {"code": code, "f_code": f_code, "kvco": kvco, "kvco_spread": gains[0] / gains[1],
            "vctrl": vctrl, "pump": pump, "cu_ratio": law.ratio}


def tuning_point(curve, f_target):
    """vctrl where a measured tuning curve {vctrl: f} reaches f_target.

    A parabola through the points, solved inside their span; a target
    outside the span takes the nearer end.
    """
    vctrl = np.array(sorted(curve))
    freq = np.array([curve[v] for v in vctrl])
    if vctrl.size < 2 or not np.all(np.isfinite(freq)):
        raise ValueError(f"tuning_point: bad curve {curve}")
    if not np.all(np.diff(freq) > 0):
        raise ValueError(f"tuning_point: frequency does not rise with vctrl {curve}")
    if f_target <= freq[0]:
        return float(vctrl[0])
    if f_target >= freq[-1]:
        return float(vctrl[-1])
    degree = min(2, vctrl.size - 1)
    coefficients = np.polyfit(vctrl, freq - f_target, degree)
    roots = [r.real for r in np.roots(coefficients)
             if abs(r.imag) < 1e-12 and vctrl[0] <= r.real <= vctrl[-1]]
    if len(roots) != 1:
        return float(np.interp(f_target, freq, vctrl))
    return float(roots[0])


def measure_oscillator(header, netlist, folder):
    points = {}
    for vctrl in (CENTRE, UPPER):
        _, codes, freqs = vco.simulate(header, netlist, folder, vctrl, (0, 16))
        for code, freq in zip(codes, freqs):
            points[code, vctrl] = freq * 1e9
    return points


# ----------------------------------------------------------------------------
# Loop run
# ----------------------------------------------------------------------------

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


def main():
    try:
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"loop.py: environment variable {missing} is not set", file=sys.stderr)
        return 2
    os.makedirs(folder, exist_ok=True)
    vdd = loopdeck.header_vdd(header)
    netlists = [netlist, os.path.join(ROOT, "circuits", "osc.sp"),
                os.path.join(ROOT, "circuits", "swathclock.sp")]
    f_target = banklaw.N_DIVIDE * F_REF

    points = measure_oscillator(header, netlist, folder)
    preset = presets(points, f_target)

    # the chosen code across its band
    curve = {}
    for vctrl in vco.VCTRL:
        _, _, freqs = vco.simulate(header, netlist, folder, vctrl, (preset["code"],))
        curve[vctrl] = freqs[0] * 1e9
    preset["vctrl_law"] = preset["vctrl"]
    preset["vctrl"] = tuning_point(curve, f_target)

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
                              f_ref=F_REF, step_ps=STEP_PS, stop_ns=STOP_NS, tstep_ps=TSTEP_PS,
                              wrdata="loop.data", ref_start_ns=ref_start_ns,
                              release_ns=release_ns)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(deck, loop_dir, "loop")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    wrdata = os.path.join(loop_dir, "loop.data")
    figures = loopdeck.measure_loop(wrdata, vdd, STOP_NS * 1e-9)
    write_trajectory(wrdata, vdd, os.path.join(folder, "lock_trajectory.csv"))

    figures.update({
        "preset_code": preset["code"],
        "preset_vctrl_v": preset["vctrl"],
        "law_vctrl_v": preset["vctrl_law"],
        "f_code_centre_ghz": curve[vco.CENTRE] / 1e9,
        "preset_pump_code": preset["pump"],
        "predicted_f_code_ghz": preset["f_code"] / 1e9,
        "kvco_mhz_per_v": preset["kvco"] / 1e6,
        "kvco_end_ratio": preset["kvco_spread"],
        "f_code0_ghz": points[0, CENTRE] / 1e9,
        "f_code16_ghz": points[16, CENTRE] / 1e9,
        "loop_cpu_s": cpu,
    })
    for key, value in figures.items():
        if not math.isfinite(value):
            print(f"loop.py: {key} is not finite", file=sys.stderr)
            return 1
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, banklaw.CalibrationFailed, ValueError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        sys.exit(1)
