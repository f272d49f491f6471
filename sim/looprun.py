# ----------------------------------------------------------------------------
# looprun.py    whole transistor loop from preset codes
# ----------------------------------------------------------------------------
"""The oscillator is measured at bank codes 0 and 16 at two vctrl points, with
the same loads as in the IP, and the exact bank law fitted to the two centre
points predicts the bank code of the target.  The chosen code is measured
across its band, as the logic's final counts measure it, vctrl is preset
where that tuning curve meets the target, and a 240 ns run of the code gives
the settled varactor ladder and tank common mode and moves vctrl onto the
settled frequency.  The pump code is the logic's trim, counted on the chosen
code settled at the two gain levels' precharge voltages.  The whole IP
then runs from those presets, with the tank's kick set about the settled
common mode so that the oscillator is within about 1 MHz of its settled
frequency from the first nanoseconds, its feedback chain released on a
reference edge and a 100 ps reference step.

While the transistor loop runs, the blocks are measured for the plant, with
the detector and pump at the loop's own pump code and preset vctrl, and the
model's parameters are fitted from them.  Only what a warm step reads is
measured: the drift, the start-up, the lock window and the bias start are
left to the model bench and written as zero.  The plant then repeats the step
with the same bank and pump codes, from the vctrl where its own oscillator
meets the target.
"""

import concurrent.futures
import csv
import math
import os
import resource
import sys
import time

import numpy as np

from model import fit, params, presets, stepfit, trim
from model.constants import GAIN_LEVELS, N_DIVIDE
from sim import blocks, hdl, loopdeck, measure, oscdeck, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STEP_PS = 100.0
STEP_CYCLES = 3             # reference edges in lock before the step
SETTLE_NS = 208.0           # 100 ps step to within 20 ps of its final value by about 60 ns
TSTEP_PS = 5.0
TUNING_POINTS = (0.4, 0.85, 1.3)

SETTLE_STEPS_PS = (100.0, 200.0, 300.0)
SETTLE_STOP_NS = 1600.0     # a 300 ps step settles by 530 ns in the plant at every corner


# ----------------------------------------------------------------------------
# Oscillator and trajectories
# ----------------------------------------------------------------------------

def measure_oscillator(header, netlist, folder):
    """{(code, vctrl): Hz} at codes 0 and 16 and the two preset vctrl points."""
    points = {}
    for vctrl in (presets.CENTRE, presets.UPPER):
        _, codes, freqs = oscdeck.simulate(header, netlist, folder, vctrl, (0, 16),
                                           nice=spice.FOREGROUND)
        for code, freq in zip(codes, freqs):
            points[code, vctrl] = freq * 1e9
    return points


def curve_slope(curve, vctrl):
    """Gain of a measured tuning curve {vctrl: f} at vctrl, from the parabola
    through its points."""
    volts = np.array(sorted(curve))
    coefficients = np.polyfit(volts, [curve[v] for v in volts], min(2, volts.size - 1))
    slope = float(np.polyval(np.polyder(coefficients), vctrl))
    if not slope > 0:
        raise ValueError(f"tuning curve {curve} has gain {slope:.3g} Hz/V at {vctrl:.3f} V")
    return slope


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
    return edges, errors


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def step_timing(ref_start_ns, f_ref):
    """(step_ns, stop_ns) of the loop deck.

    The step falls midway between two reference edges, so that both the
    transistor run and the model delay the same edge.  The run stops on the
    whole nanosecond after the settling time and the window of the phase
    error, because the deck writes the stop time to six digits.
    """
    period_ns = 1e9 / f_ref
    step_ns = ref_start_ns + (STEP_CYCLES - 0.5) * period_ns
    stop_ns = math.ceil(step_ns + SETTLE_NS + (loopdeck.LAST_CYCLES + 1) * period_ns)
    return step_ns, float(stop_ns)


# ----------------------------------------------------------------------------
# Presets and runs
# ----------------------------------------------------------------------------

def oscillator_presets(header, netlist, netlists, folder, f_target, code=None):
    """Bank code, pump code, vctrl and the settled ladder for the target."""
    points = measure_oscillator(header, netlist, folder)
    preset = presets.presets(points, f_target, code)
    preset["points"] = points

    # the chosen code across its band
    curve = {}
    for vctrl in TUNING_POINTS:
        _, _, freqs = oscdeck.simulate(header, netlist, folder, vctrl, (preset["code"],),
                                       nice=spice.FOREGROUND)
        curve[vctrl] = freqs[0] * 1e9
    preset["curve"] = curve
    preset["vctrl_law"] = preset["vctrl"]
    preset["vctrl_curve"] = measure.tuning_point(curve, f_target)

    # settled varactor ladder, and vctrl moved onto the settled frequency
    settle_dir = os.path.join(folder, "settle")
    deck = loopdeck.settle_deck(header, netlists, preset["code"], preset["vctrl_curve"])
    spice.run(deck, settle_dir, "settle", nice=spice.FOREGROUND)
    f_settled, drift, levels, tank_cm = loopdeck.settled_levels(
        os.path.join(settle_dir, "settle.data"))
    vctrl = preset["vctrl_curve"] + (f_target - f_settled) / curve_slope(curve, preset["vctrl_curve"])
    preset["vctrl"] = min(max(vctrl, presets.VCTRL_RANGE[0]), presets.VCTRL_RANGE[1])
    preset["f_settled"] = f_settled
    preset["settle_drift"] = drift
    preset["ladder"] = {f"xip.xosc.{node}": volts for node, volts in levels.items()}
    preset["tank_cm"] = tank_cm
    return preset


def transistor_step(header, netlists, folder, f_ref, preset, vdd):
    """Probe, alignment and the closed loop; figures and the trajectory."""
    probe_dir = os.path.join(folder, "probe")
    probe = loopdeck.probe_deck(header, netlists, preset["code"], preset["pump"],
                                preset["vctrl"], wrdata="probe.data", tstep_ps=TSTEP_PS,
                                presets=preset["ladder"], tank_cm=preset["tank_cm"])
    spice.run(probe, probe_dir, "probe", nice=spice.FOREGROUND)
    ref_start_ns, release_ns = loopdeck.align(os.path.join(probe_dir, "probe.data"), vdd)
    step_ns, stop_ns = step_timing(ref_start_ns, f_ref)

    loop_dir = os.path.join(folder, "loop")
    deck = loopdeck.loop_deck(header, netlists, preset["code"], preset["pump"], preset["vctrl"],
                              f_ref, step_ps=STEP_PS, stop_ns=stop_ns, tstep_ps=TSTEP_PS,
                              wrdata="loop.data", ref_start_ns=ref_start_ns,
                              step_ns=step_ns, release_ns=release_ns, presets=preset["ladder"],
                              tank_cm=preset["tank_cm"])
    _, cpu = spice.run_timed(deck, loop_dir, "loop", nice=spice.FOREGROUND)

    wrdata = os.path.join(loop_dir, "loop.data")
    figures = loopdeck.measure_loop(wrdata, vdd, stop_ns * 1e-9)
    edges, errors = write_trajectory(wrdata, vdd, os.path.join(folder, "lock_trajectory.csv"))
    figures.update({"ref_start_ns": ref_start_ns, "release_ns": release_ns,
                    "step_ns": step_ns, "stop_ns": stop_ns, "loop_cpu_s": cpu})
    return figures, (edges, errors, step_ns * 1e-9), ref_start_ns


def level_frequencies(header, netlists, folder, code, fractions, vdd):
    """{level: (vctrl, Hz)} of the chosen code settled at the precharge voltage
    of each gain level; fractions are the precharge levels over vdd.

    The logic counts a level for 16 us after precharge, so each level is a
    settle_deck run, read over its last 30 ns.  A 13 ns oscillator deck reads
    the tank before its tail has settled, some MHz apart at each level.
    """
    if len(fractions) <= max(GAIN_LEVELS):
        raise ValueError(f"level_frequencies: {len(fractions)} precharge levels, "
                         f"need level {max(GAIN_LEVELS)}")
    volts = {level: fractions[level] * vdd for level in GAIN_LEVELS}
    for level, vctrl in volts.items():
        if not 0 < vctrl < vdd:
            raise ValueError(f"level_frequencies: level {level} at {vctrl!r} V, "
                             f"outside 0 to {vdd} V")

    def settled(level):
        work = os.path.join(folder, f"gain_level{level}")
        spice.run(loopdeck.settle_deck(header, netlists, code, volts[level]), work, "settle",
                  nice=spice.FOREGROUND)
        return loopdeck.settled_levels(os.path.join(work, "settle.data"))[0]

    # one run a level, side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(GAIN_LEVELS)) as pool:
        jobs = {level: pool.submit(settled, level) for level in GAIN_LEVELS}
        return {level: (volts[level], job.result()) for level, job in jobs.items()}


def trimmed_pump(f_low, f_high, f_ref):
    """(driven code, unrounded code) of the logic's trim from the chosen code's
    frequencies at the low and high gain levels, each counted over one window
    with zero phase and no slip."""
    counts = [trim.count(f, f_ref) for f in (f_low, f_high)]
    real = trim.code_real(counts[1] - counts[0], trim.reference_register(f_ref))
    return trim.code_out(real), real


def plant_preset(params_path, preset, f_ref):
    """(vctrl, offset) of the plant at the preset code: the vctrl at which its
    oscillator meets the target, as the transistor run's vctrl is placed on its
    own settled curve, and its frequency at the transistor run's vctrl less
    the target."""
    values = params.read(params_path)
    f_target = N_DIVIDE * f_ref
    vctrl = fit.plant_vctrl(values, preset["code"], f_target)
    offset = fit.frequency(values, preset["code"], preset["vctrl"]) - f_target
    return vctrl, offset


def model_step(params_path, folder, f_ref, preset, ref_start_ns, step_ns, stop_ns):
    """The plant on the same step from the same bank and pump codes, warm and on
    the target, in Icarus.  Returns the trajectory and the plant's preset."""
    os.makedirs(folder, exist_ok=True)
    vctrl, offset = plant_preset(params_path, preset, f_ref)
    program = hdl.build_step("icarus", folder)
    times, errors = hdl.phase_step(program, params_path, preset["code"], preset["pump"],
                                   vctrl, f_ref, stop_ns + 2e9 / f_ref,
                                   step_ps=STEP_PS, step_ns=step_ns, vz=vctrl,
                                   ref_start_ns=ref_start_ns, warm=True, folder=folder)
    times = np.asarray(times)
    step_time = times[0] + (STEP_CYCLES - 0.5) / f_ref
    return (times, np.asarray(errors), step_time), {"model_preset_vctrl_v": vctrl,
                                                    "model_preset_offset_mhz": offset / 1e6}


def step_cycles(trajectory):
    """Errors of the reference edges from the step on."""
    times, errors, step_time = (np.asarray(item) for item in trajectory)
    period = float(np.median(np.diff(times)))
    return errors[times >= step_time - 0.25 * period]


def settled_error(trajectory, cycles):
    """Mean error over the LAST_CYCLES edges that end `cycles` edges after the step."""
    after = step_cycles(trajectory)
    if after.size < cycles or cycles < loopdeck.LAST_CYCLES:
        raise ValueError(f"settled_error: {after.size} edges after the step, need {cycles}")
    return float(np.mean(after[cycles - loopdeck.LAST_CYCLES:cycles]))


# ----------------------------------------------------------------------------
# Bandwidth from the trajectories
# ----------------------------------------------------------------------------

def model_bandwidth(values, data, code, pump, vctrl):
    """Bandwidth of the model at one bank code, pump code and vctrl, taken as
    the model bench takes it (fit.measured_loop, fit.point_figures) from the
    measurements `data` and the parameter set's filter, varactor and detector
    gain."""
    try:
        means, factor, curve, ratio = fit.measured_loop(values, data, blocks.PUMP_POINTS)
        return fit.point_figures(values, means, factor, curve, ratio, code, vctrl, pump,
                                 values["f_ref_hz"])["bandwidth"]
    except (KeyError, IndexError, TypeError) as error:
        raise fit.FitFailed(f"model_bandwidth: garbled measurements ({error!r})") from None


def bandwidth_figures(params_path, preset, measured, predicted=None, plant_vctrl=None,
                      data=None):
    """The transistor loop's bandwidth fitted on its own trajectory, the
    model's at the same codes and vctrl from the measurements `data`, and
    the same fit on the plant's trajectory at the plant's vctrl.  A figure
    that cannot be had is left out, with the reason on stderr."""
    if params_path is None:
        print("looprun: no loop bandwidth: no fitted parameter file", file=sys.stderr)
        return {}
    try:
        values = params.read(params_path)
        loop = stepfit.loop_figures(values, preset["code"], preset["pump"], preset["vctrl"])
    except (OSError, ValueError) as error:  # ParamsError and StepFitFailed too
        print(f"looprun: no loop bandwidth: {error}", file=sys.stderr)
        return {}
    figures = {}
    try:
        if data is None:
            raise fit.FitFailed("no block measurements")
        model_bw = model_bandwidth(values, data, preset["code"], preset["pump"], preset["vctrl"])
        figures["model_bw_mhz"] = model_bw / 1e6
    except ValueError as error:
        print(f"looprun: no model bandwidth: {error}", file=sys.stderr)
        model_bw = None

    try:
        result = stepfit.fit_step(stepfit.step_errors(*measured), loop)
        figures.update({
            "loop_bw_mhz": result["bandwidth"] / 1e6,
            "loop_gain_factor": result["gain"],
            "loop_fit_rms_ps": result["rms"] * 1e12,
        })
        if model_bw is not None:
            figures["bw_agreement_pct"] = (100 * abs(model_bw - result["bandwidth"])
                                           / result["bandwidth"])
    except ValueError as error:
        print(f"looprun: no transistor loop bandwidth: {error}", file=sys.stderr)

    if predicted is None or plant_vctrl is None:
        print("looprun: no plant gain factor: the plant step did not run", file=sys.stderr)
        return figures
    try:
        plant = stepfit.loop_figures(values, preset["code"], preset["pump"], plant_vctrl)
        figures["plant_gain_factor"] = stepfit.fit_step(stepfit.step_errors(*predicted),
                                                        plant)["gain"]
    except ValueError as error:
        print(f"looprun: no plant gain factor: {error}", file=sys.stderr)
    return figures


# ----------------------------------------------------------------------------
# Settling of the plant after larger steps
# ----------------------------------------------------------------------------

def model_lock_point(values, f_ref):
    """(bank code, pump code, vctrl) at which the parameter set's own plant
    locks on 16 f_ref: the code whose centre is nearest, the trim counted at
    the two gain levels, and the vctrl on the law."""
    f_target = N_DIVIDE * f_ref
    place = ((values["osc_f0_hz"] / f_target) ** 2 - 1.0) / values["osc_ratio"]
    code = int(min(max(math.floor(place + 0.5), 0), 16))
    vdd = values["vdd_v"]
    low, high = (fit.frequency(values, code, values[f"pre_frac{level}"] * vdd)
                 for level in GAIN_LEVELS)
    return code, trim.trim(low, high, f_ref), fit.plant_vctrl(values, code, f_target)


def settle_figures(params_path, folder, f_ref):
    """Settling time to 20 ps after each of SETTLE_STEPS_PS, from the plant in
    Icarus at its own lock point.  A step that does not settle within the run
    is left out, with the reason on stderr."""
    try:
        values = params.read(params_path)
        code, pump, vctrl = model_lock_point(values, f_ref)
        program = hdl.build_step("icarus", folder)
    except (OSError, ValueError, hdl.HdlError) as error:
        print(f"looprun: no settling figures: {error}", file=sys.stderr)
        return {}
    figures = {"settle_bank_code": code, "settle_pump_code": pump}

    ref_start_ns = 4.0
    step_ns = ref_start_ns + (STEP_CYCLES - 0.5) * 1e9 / f_ref
    for step in SETTLE_STEPS_PS:
        name = f"settle_{int(step)}ps_ns"
        try:
            times, errors = hdl.phase_step(program, params_path, code, pump, vctrl, f_ref,
                                           SETTLE_STOP_NS, step_ps=step, step_ns=step_ns,
                                           vz=vctrl, ref_start_ns=ref_start_ns, warm=True,
                                           folder=folder)
            times = np.asarray(times)
            step_time = times[0] + (STEP_CYCLES - 0.5) / f_ref
            figures[name] = stepfit.settling_time(times, errors, step_time) * 1e9
        except (hdl.HdlError, ValueError) as error:
            print(f"looprun: no {name} after a {step:.0f} ps step: {error}", file=sys.stderr)
    return figures


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def fit_plant(header, netlist, folder, temp, vdd, f_ref, preset, precharge, generator):
    """The step's block measurements at the loop's pump code and preset vctrl,
    and the parameter file fitted from them; returns its path and the
    measurements."""
    data = blocks.measure_step(header, netlist, folder, vdd,
                               (preset["pump"], preset["vctrl"]), precharge=precharge,
                               oscillator=(preset["code"], preset["vctrl"]))
    values = fit.step_parameters(data, vdd, temp, f_ref, blocks.PUMP_POINTS, preset["pump"],
                                 blocks.VARACTOR_POINTS)
    path = os.path.join(folder, "params.txt")
    params.write(path, values, f"{generator}; zero, not read by a warm step: "
                 + " ".join(fit.NOT_IN_STEP))
    return path, data


def run(header, netlist, folder, f_ref, temp, generator, code=None):
    """Figures of the transistor loop at one corner, reference f_ref, and its
    agreement with the plant fitted in the same run; code, when given, is the
    bank code instead of the law's nearest."""
    vdd = loopdeck.header_vdd(header)
    netlists = [netlist, os.path.join(ROOT, "circuits", "osc.sp"),
                os.path.join(ROOT, "circuits", "swathclock.sp")]
    f_target = N_DIVIDE * f_ref
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    wall_start = time.time()

    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        levels = pool.submit(blocks.measure_precharge, header, netlist, folder,
                             spice.FOREGROUND)
        preset = oscillator_presets(header, netlist, netlists, folder, f_target, code)
        precharge = levels.result()

    # pump trim from the gain levels
    low, high = GAIN_LEVELS
    gain = level_frequencies(header, netlists, folder, preset["code"], precharge["fractions"],
                             vdd)
    preset["pump"], pump_real = trimmed_pump(gain[low][1], gain[high][1], f_ref)

    # The plant's measurements run beside the transistor loop.  A fit that
    # fails leaves model_error_pct out, which fails its own row, and keeps the
    # transistor figures.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        loop = pool.submit(transistor_step, header, netlists, folder, f_ref, preset, vdd)
        try:
            params_path, data = fit_plant(header, netlist, folder, temp, vdd, f_ref, preset,
                                          precharge, generator)
        except (spice.SimulationFailed, blocks.MeasurementFailed, params.ParamsError,
                ValueError) as error:  # FitFailed is a ValueError
            print(f"looprun: no fitted plant: {error}", file=sys.stderr)
            params_path, data = None, None
        figures, measured, ref_start_ns = loop.result()
    cycles = step_cycles(measured).size
    figures["final_error_ps"] = settled_error(measured, cycles) * 1e12
    figures["pump_code_real"] = pump_real

    # the model on the same step
    predicted, plant = None, {}
    if params_path is not None:
        try:
            predicted, plant = model_step(params_path, os.path.join(folder, "model_step"),
                                          f_ref, preset, ref_start_ns, figures["step_ns"],
                                          figures["stop_ns"])
            figures.update(plant)
            figures["model_error_pct"] = measure.trajectory_error_pct(
                measured, predicted, STEP_PS * 1e-12, 1.0 / f_ref)
            figures["model_final_error_ps"] = settled_error(predicted, cycles) * 1e12
        except (hdl.HdlError, ValueError) as error:  # FitFailed is a ValueError
            print(f"looprun: the model step did not run: {error}", file=sys.stderr)
    figures.update(bandwidth_figures(params_path, preset, measured, predicted,
                                     plant.get("model_preset_vctrl_v"), data))

    points, curve = preset["points"], preset["curve"]
    figures.update({
        "reference_mhz": f_ref / 1e6,
        "preset_code": preset["code"],
        "preset_pump_code": preset["pump"],
        "preset_vctrl_v": preset["vctrl"],
        "law_vctrl_v": preset["vctrl_law"],
        "curve_vctrl_v": preset["vctrl_curve"],
        "f_settled_ghz": preset["f_settled"] / 1e9,
        "settle_drift_mhz": preset["settle_drift"] / 1e6,
        "ladder_vb2_v": preset["ladder"]["xip.xosc.xcore.vb2"],
        "tank_cm_v": preset["tank_cm"],
        "f_code_centre_ghz": curve[presets.CENTRE] / 1e9,
        "predicted_f_code_ghz": preset["f_code"] / 1e9,
        "kvco_mhz_per_v": preset["kvco"] / 1e6,
        "kvco_end_ratio": preset["kvco_spread"],
        "f_code0_ghz": points[0, presets.CENTRE] / 1e9,
        "f_code16_ghz": points[16, presets.CENTRE] / 1e9,
        f"level{low}_vctrl_v": gain[low][0],
        f"level{high}_vctrl_v": gain[high][0],
        f"f_level{low}_mhz": gain[low][1] / 1e6,
        f"f_level{high}_mhz": gain[high][1] / 1e6,
        "bench_cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start,
        "bench_wall_s": time.time() - wall_start,
    })
    return figures
