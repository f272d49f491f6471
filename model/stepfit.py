# ----------------------------------------------------------------------------
# stepfit.py    loop gain and settling from phase-step trajectories
# ----------------------------------------------------------------------------
"""The loop is taken as sampled at each reference edge: the pump delivers
Kpd*Icp*e of charge into vctrl for an error e = t_fb - t_ref, and between
edges the filter and the oscillator run freely,

    d/dt (v1, v2, e) = (  (v2 - v1)/(R*C1),
                          (v1 - v2)/(R*C2),
                         -Kvco*v2/(N*f_ref) )

with C2 including the varactor.  After a step the error of the k-th edge is
fitted as offset + amplitude*h_k(g), where h is the loop's response to a
unit error at the first edge with its gain Kpd*Icp*Kvco scaled by g.

The offset is free because the detector and pump leave a static phase
offset towards which the error settles instead of zero.  The amplitude is
free because the loop bench steps the reference only three edges after the
start, when neither the transistor loop nor the plant has settled, so the
first edge after the step is not a clean measure of its size.  Both enter
linearly and are solved at each gain factor, which is searched on a log
grid and refined by golden section, a fixed number of evaluations.
"""

import csv
import math

import numpy as np

from model import fit, loopdyn
from model.constants import N_DIVIDE

FIT_EDGES = 60              # reference edges from the first one after the step
GAIN_RANGE = (0.1, 10.0)
GRID_POINTS = 81
REFINE_STEPS = 60
RESIDUAL_LIMIT = 0.05       # rms residual over the step's amplitude
STEP_MINIMUM_S = 20e-12

SETTLE_BAND_S = 20e-12
SETTLE_HELD = 32            # edges that must lie in the band at the end of a run


class StepFitFailed(ValueError):
    """The trajectory or the loop figures cannot give a fit."""


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------

def loop_figures(values, code, pump, vctrl):
    """Pump current at its code, filter, C2 with the varactor, the oscillator's
    gain at vctrl and the detector gain, from a parameter set."""
    if not 0 <= pump <= loopdyn.CODE_MAX or not 0 <= code <= 16:
        raise StepFitFailed(f"loop_figures: bank code {code} or pump code {pump} out of range")
    if not math.isfinite(vctrl):
        raise StepFitFailed(f"loop_figures: vctrl {vctrl} is not finite")
    try:
        figures = {
            "icp": values["cp_i0_a"] + pump * values["cp_iu_a"],
            "r": values["lpf_r_ohm"],
            "c1": values["lpf_c1_f"],
            "c2": values["lpf_c2_f"] + fit.varactor(values, vctrl),
            "kvco": fit.gain(values, code, vctrl),
            "n": N_DIVIDE,
            "kpd": values["pfd_gain"],
            "f_ref": values["f_ref_hz"],
        }
    except KeyError as missing:
        raise StepFitFailed(f"loop_figures: the parameter set has no {missing}") from None
    numbers = [figures[name] for name in ("icp", "r", "c1", "c2", "kvco", "kpd", "f_ref")]
    if not all(math.isfinite(value) and value > 0 for value in numbers):
        raise StepFitFailed(f"loop_figures: a figure is not positive: {figures}")
    return figures


def bandwidth(figures, gain=1.0):
    """-3 dB bandwidth of the loop with its gain scaled by `gain`, with the
    sampling delay, as the model's bandwidth figures are taken."""
    return loopdyn.bandwidth(gain * figures["icp"], figures["r"], figures["c1"], figures["c2"],
                             figures["kvco"], figures["n"], kpd=figures["kpd"],
                             delay=loopdyn.sampling_delay(figures["f_ref"]))


# ----------------------------------------------------------------------------
# Sampled loop
# ----------------------------------------------------------------------------

def unit_response(figures, gain, edges):
    """Error at `edges` successive reference edges for a unit error at the
    first and the filter at rest."""
    r, c1, c2 = figures["r"], figures["c1"], figures["c2"]
    period = 1.0 / figures["f_ref"]
    drift = figures["kvco"] * period / figures["n"]
    free = np.array([
        [-1 / (r * c1),  1 / (r * c1),  0.0],
        [ 1 / (r * c2), -1 / (r * c2),  0.0],
        [ 0.0,          -drift,         0.0],
    ])
    kick = np.eye(3)
    kick[1, 2] = gain * figures["kpd"] * figures["icp"] / c2
    cycle = loopdyn.expm(free * period) @ kick

    state = np.array([0.0, 0.0, 1.0])
    response = np.empty(edges)
    for k in range(edges):
        response[k] = state[2]
        state = cycle @ state
    return response


def _residual(errors, response):
    """(sum of squares, offset, amplitude) of errors against offset + amplitude*h."""
    basis = np.stack([np.ones_like(response), response], axis=1)
    (offset, amplitude), *_ = np.linalg.lstsq(basis, errors, rcond=None)
    residual = errors - basis @ np.array([offset, amplitude])
    return float(residual @ residual), float(offset), float(amplitude)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def step_errors(times, errors, step_time, edges=FIT_EDGES):
    """Errors of the first `edges` reference edges after the step, which
    must come one a period with the first within a period of the step."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or times.size < 2:
        raise StepFitFailed("step_errors: times and errors must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))
            and math.isfinite(step_time)):
        raise StepFitFailed("step_errors: a time or error is not finite")
    after = times > step_time
    if np.count_nonzero(after) < edges:
        raise StepFitFailed(f"step_errors: {np.count_nonzero(after)} edges after the step, "
                            f"need {edges}")
    t, e = times[after][:edges], errors[after][:edges]
    period = float(np.median(np.diff(times)))
    if not period > 0 or np.any(np.abs(np.diff(t) / period - 1.0) > 0.1):
        raise StepFitFailed("step_errors: the edges after the step are not one a period")
    if t[0] - step_time > period:
        raise StepFitFailed("step_errors: no edge within a period of the step")
    return e


def fit_step(errors, figures, edges=FIT_EDGES):
    """Gain factor, offset, rms residual and bandwidth of the loop that
    follows `errors`, the errors of successive edges from the first after the
    step."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < edges:
        raise StepFitFailed(f"fit_step: {errors.size} edges, need {edges}")
    errors = errors[:edges]

    def cost(log_gain):
        return _residual(errors, unit_response(figures, math.exp(log_gain), edges))[0]

    # log grid, then golden section on the bracket of its best point
    low, high = (math.log(bound) for bound in GAIN_RANGE)
    grid = np.linspace(low, high, GRID_POINTS)
    costs = [cost(point) for point in grid]
    best = int(np.argmin(costs))
    if best == 0 or best == GRID_POINTS - 1:
        raise StepFitFailed(f"fit_step: the best gain factor lies at the end of "
                            f"{GAIN_RANGE[0]} to {GAIN_RANGE[1]}")
    a, b = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    left, right = b - ratio * (b - a), a + ratio * (b - a)
    cost_left, cost_right = cost(left), cost(right)
    for _ in range(REFINE_STEPS):
        if cost_left < cost_right:
            b, right, cost_right = right, left, cost_left
            left = b - ratio * (b - a)
            cost_left = cost(left)
        else:
            a, left, cost_left = left, right, cost_right
            right = a + ratio * (b - a)
            cost_right = cost(right)
    gain = math.exp(0.5 * (a + b))

    squares, offset, amplitude = _residual(errors, unit_response(figures, gain, edges))
    if abs(amplitude) < STEP_MINIMUM_S:
        raise StepFitFailed(f"fit_step: a step of {amplitude * 1e12:.2f} ps is too small to fit")
    rms = math.sqrt(squares / edges)
    if rms > RESIDUAL_LIMIT * abs(amplitude):
        raise StepFitFailed(f"fit_step: the loop equations miss the trajectory by "
                            f"{rms * 1e12:.2f} ps rms on a {abs(amplitude) * 1e12:.1f} ps step")
    return {"gain": gain, "offset": offset, "amplitude": amplitude, "rms": rms, "edges": edges,
            "bandwidth": bandwidth(figures, gain)}


# ----------------------------------------------------------------------------
# Trajectory files
# ----------------------------------------------------------------------------

def read_lock_trajectory(path):
    """(reference edge times, errors) in seconds from the loop bench's
    lock_trajectory.csv."""
    times, errors = [], []
    try:
        with open(path, newline="") as handle:
            rows = csv.reader(handle)
            header = next(rows, None)
            if header is None or header[:2] != ["t_ns", "phase_error_ps"]:
                raise StepFitFailed(f"{path}: unexpected header {header}")
            for row in rows:
                if len(row) != len(header):
                    raise StepFitFailed(f"{path}: garbled row {row}")
                try:
                    time, error = float(row[0]) * 1e-9, float(row[1]) * 1e-12
                except ValueError:
                    raise StepFitFailed(f"{path}: garbled row {row}") from None
                if not (math.isfinite(time) and math.isfinite(error)):
                    raise StepFitFailed(f"{path}: non-finite row {row}")
                times.append(time)
                errors.append(error)
    except OSError as error:
        raise StepFitFailed(f"{path}: {error}") from None
    if len(times) < 2 or np.any(np.diff(times) <= 0):
        raise StepFitFailed(f"{path}: fewer than two rising edge times")
    return np.array(times), np.array(errors)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settling_time(times, errors, step_time, band=SETTLE_BAND_S, held=SETTLE_HELD):
    """Time from the step to the first reference edge after which every error
    to the end of the run lies within +-band."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise StepFitFailed("settling_time: times and errors must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))
            and math.isfinite(step_time)):
        raise StepFitFailed("settling_time: a time or error is not finite")
    after = times > step_time
    t, e = times[after], errors[after]
    if t.size <= held:
        raise StepFitFailed(f"settling_time: {t.size} edges after the step, need more than {held}")
    period = float(np.median(np.diff(t)))
    if not period > 0 or np.any(np.abs(np.diff(t) / period - 1.0) > 0.1):
        raise StepFitFailed("settling_time: the edges after the step are not one a period")
    outside = np.nonzero(np.abs(e) > band)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if t.size - first < held:
        raise StepFitFailed(f"settling_time: the error does not stay within "
                            f"{band * 1e12:.0f} ps for the last {held} edges of the run")
    return float(t[first] - step_time)
