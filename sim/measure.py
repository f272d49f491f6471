# ----------------------------------------------------------------------------
# measure.py    waveform measurements of the benches
# ----------------------------------------------------------------------------
"""Times are in seconds and every waveform is sampled on its own, possibly
non-uniform, time base as ngspice writes it.  A garbled input raises
ValueError rather than giving a figure."""

import math

import numpy as np

EDGES = ("rise", "fall")


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _waveform(time, value, name):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise ValueError(f"{name}: time and value must be one-dimensional")
    if time.size != value.size:
        raise ValueError(f"{name}: {time.size} time samples against {value.size} values")
    if time.size < 2:
        raise ValueError(f"{name}: fewer than 2 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError(f"{name}: non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{name}: time is not strictly increasing")
    return time, value


def _finite(number, name, what):
    number = float(number)
    if not math.isfinite(number):
        raise ValueError(f"{name}: {what} is {number}")
    return number


# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Linearly interpolated times at which `value` crosses `level`.

    A sample exactly at the level counts as above it, so a waveform that
    touches the level without passing through gives no crossing.
    """
    time, value = _waveform(time, value, "crossings")
    level = _finite(level, "crossings", "level")
    if edge not in EDGES:
        raise ValueError(f"crossings: edge must be one of {EDGES}, not {edge!r}")

    below = value < level
    if edge == "rise":
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]

    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def frequency(time, value, level, edge="rise", skip=0):
    """Mean frequency from the crossings left after the first `skip`."""
    if int(skip) != skip or skip < 0:
        raise ValueError(f"frequency: skip must be a whole number >= 0, not {skip}")
    edges = crossings(time, value, level, edge)[int(skip):]
    if edges.size < 2:
        raise ValueError(f"frequency: {edges.size} crossings after skipping {skip}, need 2")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(time, value, level):
    """Percent of time above `level` over the whole cycles between rising edges."""
    time, value = _waveform(time, value, "duty_cycle")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if rises.size < 2:
        raise ValueError(f"duty_cycle: {rises.size} rising edges, need 2")

    # crossings alternate, so every cycle holds exactly one fall
    inside = falls[(falls > rises[0]) & (falls < rises[-1])]
    high = np.sum(inside - rises[:-1])
    return 100.0 * high / (rises[-1] - rises[0])


# ----------------------------------------------------------------------------
# Phase error at the detector
# ----------------------------------------------------------------------------

def phase_errors(time, ref, fb, level):
    """Error t_fb - t_ref of every rising reference edge, positive when fb is late.

    Each reference edge is paired with the nearest rising feedback edge.
    A reference edge with no feedback edge within half a reference period
    is an error, with two exceptions that are skipped: edges before the
    first feedback edge (start-up), and edges within half a period of the
    end of the data, whose late partner may lie past the last sample.
    Returns (reference edge times, errors) in seconds.
    """
    time, ref = _waveform(time, ref, "phase_errors")
    time, fb = _waveform(time, fb, "phase_errors")
    ref_edges = crossings(time, ref, level, "rise")
    fb_edges = crossings(time, fb, level, "rise")
    if ref_edges.size < 2:
        raise ValueError(f"phase_errors: {ref_edges.size} reference edges, need 2")
    if fb_edges.size < 1:
        raise ValueError("phase_errors: no feedback edge")

    half_period = 0.5 * np.median(np.diff(ref_edges))

    # nearest feedback edge to each reference edge
    index = np.searchsorted(fb_edges, ref_edges)
    before = np.clip(index - 1, 0, fb_edges.size - 1)
    after = np.clip(index, 0, fb_edges.size - 1)
    pick_after = np.abs(fb_edges[after] - ref_edges) < np.abs(fb_edges[before] - ref_edges)
    nearest = np.where(pick_after, after, before)
    errors = fb_edges[nearest] - ref_edges

    paired = np.abs(errors) <= half_period
    startup = ref_edges < fb_edges[0]
    record_end = ref_edges > time[-1] - half_period
    unpaired = ~paired & ~startup & ~record_end
    if np.any(unpaired):
        first = ref_edges[np.argmax(unpaired)]
        raise ValueError(f"phase_errors: reference edge at {first:.6e} s has no feedback edge "
                         f"within half a period")
    return ref_edges[paired], errors[paired]


def worst_phase_error(time, ref, fb, level, last=32):
    """Largest |t_fb - t_ref| over the last `last` reference edges, in seconds."""
    if int(last) != last or last < 1:
        raise ValueError(f"worst_phase_error: last must be a whole number >= 1, not {last}")
    _, errors = phase_errors(time, ref, fb, level)
    if errors.size < last:
        raise ValueError(f"worst_phase_error: {errors.size} paired edges, need {last}")
    return float(np.max(np.abs(errors[-int(last):])))


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def average_power(time, current, vdd, start, stop):
    """Mean of vdd*current over [start, stop], in watts.

    `current` must be positive when drawn from the supply.  ngspice gives
    a source's branch current flowing into its + terminal, so a supply
    source vdd feeding the circuit reads negative and is passed as -i(vdd).
    """
    time, current = _waveform(time, current, "average_power")
    vdd = _finite(vdd, "average_power", "vdd")
    start = _finite(start, "average_power", "start")
    stop = _finite(stop, "average_power", "stop")
    if not start < stop:
        raise ValueError(f"average_power: empty window [{start}, {stop}]")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"average_power: window [{start}, {stop}] outside the data "
                         f"[{time[0]}, {time[-1]}]")

    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]))
    charge = np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))
    return vdd * charge / (stop - start)


# ----------------------------------------------------------------------------
# Bank coverage
# ----------------------------------------------------------------------------

def band_overlap(bands):
    """Least overlap of adjacent bands, in percent of the narrower band.

    `bands` holds (low, high) for each code in code order.  The result is
    negative when some adjacent pair leaves a gap.
    """
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2:
        raise ValueError("band_overlap: bands must be (low, high) pairs")
    if bands.shape[0] < 2:
        raise ValueError(f"band_overlap: {bands.shape[0]} bands, need 2")
    if not np.all(np.isfinite(bands)):
        raise ValueError("band_overlap: non-finite band edge")
    low, high = bands[:, 0], bands[:, 1]
    if np.any(low >= high):
        raise ValueError("band_overlap: a band has low >= high")

    width = high - low
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    return float(np.min(100.0 * shared / np.minimum(width[:-1], width[1:])))


# ----------------------------------------------------------------------------
# Tuning curves
# ----------------------------------------------------------------------------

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


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------

def _step_samples(times, errors, step_time, period, name):
    """Errors of the reference edges from step_time on, one a cycle."""
    times, errors = _waveform(times, errors, name)
    after = times >= step_time - 0.25 * period
    times, errors = times[after], errors[after]
    if times.size < 2:
        raise ValueError(f"{name}: {times.size} reference edges after the step, need 2")
    if times[0] > step_time + 0.75 * period:
        raise ValueError(f"{name}: first edge {times[0] - step_time:.3e} s after the step")
    spacing = np.diff(times)
    if np.any(np.abs(spacing - period) > 0.1 * period):
        where = times[1:][np.argmax(np.abs(spacing - period))]
        raise ValueError(f"{name}: reference edges not one period apart near {where:.6e} s")
    return errors


def trajectory_error_pct(transistor, model, step, period):
    """Largest |model - transistor| phase error over the cycles from the step
    on, in percent of the step.

    transistor, model: (edge times, errors t_fb - t_ref, step time) in
    seconds, each on its own time base.  The k-th reference edge at or after
    each step time is compared with the other's k-th.  The model must cover
    every cycle of the transistor run.
    """
    step = _finite(step, "trajectory_error_pct", "step")
    period = _finite(period, "trajectory_error_pct", "period")
    if step == 0 or not period > 0:
        raise ValueError(f"trajectory_error_pct: step {step} and period {period}")
    measured = _step_samples(*transistor[:2], _finite(transistor[2], "transistor", "step time"),
                             period, "transistor")
    predicted = _step_samples(*model[:2], _finite(model[2], "model", "step time"),
                              period, "model")
    if predicted.size < measured.size:
        raise ValueError(f"trajectory_error_pct: model has {predicted.size} cycles after the "
                         f"step, transistors {measured.size}")
    difference = np.abs(predicted[:measured.size] - measured)
    return float(100.0 * np.max(difference) / abs(step))
