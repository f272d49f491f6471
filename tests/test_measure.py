# ----------------------------------------------------------------------------
# test_measure.py    waveform measurements on signals with known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from sim import measure

HIGH = 1.8
MID = 0.9
REF_PERIOD = 4e-9
RAMP = 10e-12


# ----------------------------------------------------------------------------
# Test signals
# ----------------------------------------------------------------------------

def uneven_time(stop, step, seed=7):
    """Time base with steps spread over 0.5 to 1.5 of `step`, as a solver writes it."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def pulses(time, rises, width):
    """Trapezoid pulses crossing MID exactly at each rise and at rise + width."""
    corners_t = [time[0]]
    corners_v = [0.0]
    for rise in rises:
        for edge, before, after in ((rise, 0.0, HIGH), (rise + width, HIGH, 0.0)):
            corners_t += [edge - RAMP / 2, edge + RAMP / 2]
            corners_v += [before, after]
    corners_t.append(time[-1])
    corners_v.append(0.0)
    return np.interp(time, corners_t, corners_v)


def clocks(errors, cycles=40, start=1e-9):
    """Reference and feedback clocks, feedback edge k late by errors[k]."""
    time = uneven_time(start + (cycles + 0.5) * REF_PERIOD, 2e-12)
    ref_edges = start + REF_PERIOD * np.arange(cycles)
    ref = pulses(time, ref_edges, REF_PERIOD / 2)
    fb = pulses(time, ref_edges + np.asarray(errors), REF_PERIOD / 2)
    return time, ref, fb, ref_edges


# ----------------------------------------------------------------------------
# Crossings and frequency
# ----------------------------------------------------------------------------

def test_sine_crossings_on_uneven_steps():
    f = 4.000e9
    time = uneven_time(5e-9, 1e-12)
    value = MID + MID * np.sin(2 * np.pi * f * time)
    rises = measure.crossings(time, value, MID, "rise")
    falls = measure.crossings(time, value, MID, "fall")
    # the sample at t = 0 sits on the level, which is not a crossing
    assert rises == pytest.approx(np.arange(1, rises.size + 1) / f, abs=0.2e-12)
    assert falls == pytest.approx((np.arange(falls.size) + 0.5) / f, abs=0.2e-12)


def test_crossing_interpolates_between_samples():
    time = [0.0, 1.0, 3.0, 4.0]
    value = [0.0, 1.0, -1.0, 2.0]
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([0.5, 3.5])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([1.5])


def test_frequency_of_uneven_sine():
    f = 4.000e9
    time = uneven_time(10e-9, 1.5e-12)
    value = MID + MID * np.sin(2 * np.pi * f * time + 0.3)
    assert measure.frequency(time, value, MID) == pytest.approx(f, rel=1e-3)
    assert measure.frequency(time, value, MID, "fall", skip=5) == pytest.approx(f, rel=1e-3)


def test_frequency_skips_start_up():
    time = np.linspace(0, 10e-9, 20001)
    slow = np.sin(2 * np.pi * 1e9 * time)
    fast = np.sin(2 * np.pi * 2e9 * time)
    value = np.where(time < 3e-9, slow, fast)
    assert measure.frequency(time, value, 0.0, skip=4) == pytest.approx(2e9, rel=1e-6)


@pytest.mark.parametrize("time, value, edge", [
    ([0, 1, 2], [0, 1], "rise"),
    ([0], [0], "rise"),
    ([0, 1, 2], [0, math.nan, 1], "rise"),
    ([0, 1, math.inf], [0, 1, 0], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 1], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, 1, 0], "both"),
])
def test_crossings_reject_garbled_input(time, value, edge):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.5, edge)


def test_frequency_needs_two_crossings():
    time = np.linspace(0, 1, 101)
    value = np.sin(2 * np.pi * 1.2 * time)
    with pytest.raises(ValueError):
        measure.frequency(time, value, 0.0, "rise", skip=1)
    with pytest.raises(ValueError):
        measure.frequency(time, np.zeros(101), 0.5)


# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------

def test_duty_cycle_and_its_inverse():
    period = 250e-12
    time = uneven_time(20 * period, 1e-12)
    rises = 20e-12 + period * np.arange(19)
    value = pulses(time, rises, 0.3 * period)
    assert measure.duty_cycle(time, value, MID) == pytest.approx(30.0, abs=0.05)
    assert measure.duty_cycle(time, HIGH - value, MID) == pytest.approx(70.0, abs=0.05)


def test_duty_cycle_averages_whole_cycles():
    time = np.linspace(0, 4.5e-9, 45001)
    rises = np.array([0.1e-9, 1.1e-9, 2.1e-9, 3.1e-9])
    widths = np.array([0.2e-9, 0.4e-9, 0.6e-9, 0.8e-9])
    value = sum(pulses(time, [rise], width) for rise, width in zip(rises, widths))
    # three whole cycles, because the fourth pulse has no closing rise
    assert measure.duty_cycle(time, value, MID) == pytest.approx(40.0, abs=0.01)


def test_duty_cycle_needs_two_rises():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(ValueError):
        measure.duty_cycle(time, pulses(time, [0.2e-9], 0.3e-9), MID)


# ----------------------------------------------------------------------------
# Phase error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("late", [30e-12, -30e-12])
def test_phase_error_sign(late):
    time, ref, fb, ref_edges = clocks(np.full(40, late))
    edges, errors = measure.phase_errors(time, ref, fb, MID)
    assert edges == pytest.approx(ref_edges, abs=1e-15)
    assert errors == pytest.approx(np.full(40, late), abs=1e-15)


def test_phase_error_skips_start_up():
    time, ref, _, ref_edges = clocks(np.zeros(40))
    fb = pulses(time, ref_edges[3:] + 50e-12, REF_PERIOD / 2)
    edges, errors = measure.phase_errors(time, ref, fb, MID)
    assert edges == pytest.approx(ref_edges[3:], abs=1e-15)
    assert errors == pytest.approx(np.full(37, 50e-12), abs=1e-15)


def test_phase_error_skips_a_late_edge_cut_off_by_the_record():
    time, ref, fb, ref_edges = clocks(np.full(40, 30e-12))
    keep = time < ref_edges[-1] + 10e-12
    edges, errors = measure.phase_errors(time[keep], ref[keep], fb[keep], MID)
    assert edges == pytest.approx(ref_edges[:-1], abs=1e-15)
    assert errors == pytest.approx(np.full(39, 30e-12), abs=1e-15)


def test_phase_error_missing_feedback_edge_raises():
    time, ref, _, ref_edges = clocks(np.zeros(40))
    fb = pulses(time, np.delete(ref_edges, 20), REF_PERIOD / 2)
    with pytest.raises(ValueError):
        measure.phase_errors(time, ref, fb, MID)


def test_phase_error_without_feedback_raises():
    time, ref, _, _ = clocks(np.zeros(40))
    with pytest.raises(ValueError):
        measure.phase_errors(time, ref, np.zeros(time.size), MID)
    with pytest.raises(ValueError):
        measure.phase_errors(time, ref, ref[:-1], MID)


def test_phase_error_of_half_rate_feedback_raises():
    time, ref, _, ref_edges = clocks(np.zeros(40))
    fb = pulses(time, ref_edges[::2], REF_PERIOD)
    with pytest.raises(ValueError):
        measure.phase_errors(time, ref, fb, MID)


def spread_errors(position, worst):
    """Errors of 5 ps except one of `worst` at `position` of the last 32."""
    errors = np.full(40, 5e-12)
    errors[2] = 200e-12            # before the window, never counted
    errors[8 + position] = worst
    return errors


@pytest.mark.parametrize("position", [0, 31])
@pytest.mark.parametrize("worst", [40e-12, -40e-12])
def test_worst_phase_error_early_and_late(position, worst):
    time, ref, fb, _ = clocks(spread_errors(position, worst))
    assert measure.worst_phase_error(time, ref, fb, MID) == pytest.approx(40e-12, abs=1e-15)


def test_worst_phase_error_counts_the_window():
    time, ref, fb, _ = clocks(spread_errors(0, -40e-12))
    assert measure.worst_phase_error(time, ref, fb, MID, last=31) == pytest.approx(5e-12,
                                                                                   abs=1e-15)
    assert measure.worst_phase_error(time, ref, fb, MID, last=38) == pytest.approx(200e-12,
                                                                                   abs=1e-15)
    with pytest.raises(ValueError):
        measure.worst_phase_error(time, ref, fb, MID, last=41)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_power_of_supply_branch_current():
    time = uneven_time(10e-9, 10e-12)
    branch = np.full(time.size, -10e-3)       # ngspice i(vdd) of a supply delivering 10 mA
    power = measure.average_power(time, -branch, 1.8, 1e-9, 9e-9)
    assert power == pytest.approx(18e-3, rel=1e-12)


def test_power_interpolates_window_ends():
    time = np.array([0.0, 1.0, 2.0, 4.0, 5.0])
    current = 2.0 * time
    # linear current, so the mean over [0.5, 3.5] is its value at 2.0
    assert measure.average_power(time, current, 1.5, 0.5, 3.5) == pytest.approx(1.5 * 4.0)


def test_power_weights_by_time_not_samples():
    time = np.concatenate((np.linspace(0, 1e-9, 1001), np.linspace(1.001e-9, 4e-9, 4)))
    current = np.where(time <= 1e-9, 20e-3, 0.0)
    # 20 mA for 1 ns then a ramp to zero over 1 ps then zero for 3 ns
    expected = 1.8 * (20e-3 * 1e-9 + 0.5 * 20e-3 * 1e-12) / 4e-9
    assert measure.average_power(time, current, 1.8, 0.0, 4e-9) == pytest.approx(expected,
                                                                                  rel=1e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9),
                                         (6e-9, 5e-9), (math.nan, 5e-9)])
def test_power_rejects_bad_window(start, stop):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.average_power(time, np.ones(101), 1.8, start, stop)


def test_power_rejects_garbled_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.ones(101)
    current[50] = math.nan
    with pytest.raises(ValueError):
        measure.average_power(time, current, 1.8, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        measure.average_power(time, np.ones(100), 1.8, 1e-9, 9e-9)


# ----------------------------------------------------------------------------
# Band overlap
# ----------------------------------------------------------------------------

WIDE = [(4.00e9, 4.10e9), (3.94e9, 4.04e9), (3.88e9, 3.98e9)]      # 40 % each


def test_band_overlap_known_answer():
    assert measure.band_overlap(WIDE) == pytest.approx(40.0)
    assert measure.band_overlap(WIDE[:2]) == pytest.approx(40.0)


def test_band_overlap_narrowest_pair_first_and_last():
    narrow = [(4.08e9, 4.18e9), (4.05e9, 4.11e9)]    # 30 MHz of a 60 MHz band: 50 %
    tight = [(3.7945e9, 3.8945e9)]                  # 14.5 MHz of 100 MHz: 14.5 %
    assert measure.band_overlap(narrow + WIDE[:1]) == pytest.approx(50.0)
    assert measure.band_overlap(WIDE + tight) == pytest.approx(14.5)
    assert measure.band_overlap(tight[::-1] + WIDE[::-1]) == pytest.approx(14.5)


def test_band_overlap_gap_is_negative():
    bands = [(4.00e9, 4.10e9), (3.88e9, 3.98e9)]
    assert measure.band_overlap(bands) == pytest.approx(-20.0)


@pytest.mark.parametrize("bands", [
    [(4.0e9, 4.1e9)],
    [],
    [(4.0e9, 4.1e9), (4.0e9, 3.9e9)],
    [(4.0e9, 4.1e9), (3.9e9, 3.9e9)],
    [(4.0e9, 4.1e9), (3.9e9, math.nan)],
    [(4.0e9, 4.1e9, 4.2e9), (3.9e9, 4.0e9, 4.1e9)],
])
def test_band_overlap_rejects_bad_bands(bands):
    with pytest.raises(ValueError):
        measure.band_overlap(bands)


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------

def step_trajectory(step_time, cycles, start=4e-9, offset=0.0, scale=1.0, step=-100e-12):
    """Reference edges and a damped response to a phase step at step_time."""
    times = start + REF_PERIOD * np.arange(cycles)
    since = np.clip(times - step_time, 0.0, None)
    errors = np.where(times >= step_time,
                      scale * step * np.exp(-since / 60e-9) * np.cos(since / 40e-9), 0.0)
    return times + offset, errors


def test_trajectory_error_of_equal_runs_is_zero():
    times, errors = step_trajectory(20e-9, 60)
    shifted = step_trajectory(20e-9 + 7e-9, 60, start=11e-9)
    assert measure.trajectory_error_pct((times, errors, 20e-9), (*shifted, 27e-9),
                                        100e-12, REF_PERIOD) == pytest.approx(0.0, abs=1e-9)


def test_trajectory_error_known_answer():
    transistor = (*step_trajectory(20e-9, 60), 20e-9)
    model = (*step_trajectory(20e-9, 60, scale=1.3), 20e-9)
    # the first sample after the step carries the whole step, so 30 % of it
    for pair in ((transistor, model), (model, transistor)):
        assert measure.trajectory_error_pct(*pair, 100e-12, REF_PERIOD) == pytest.approx(30.0)
    longer = (*step_trajectory(20e-9, 80, scale=1.3), 20e-9)
    assert measure.trajectory_error_pct(transistor, longer, 100e-12,
                                        REF_PERIOD) == pytest.approx(30.0)


@pytest.mark.parametrize("where", [5, 40])
def test_trajectory_error_finds_the_worst_cycle_in_both_orders(where):
    times, errors = step_trajectory(20e-9, 60)
    bumped = errors.copy()
    bumped[where] += 12e-12
    bumped[50 - where // 5] -= 7e-12
    first = measure.trajectory_error_pct((times, errors, 20e-9), (times, bumped, 20e-9),
                                         100e-12, REF_PERIOD)
    second = measure.trajectory_error_pct((times, bumped, 20e-9), (times, errors, 20e-9),
                                          100e-12, REF_PERIOD)
    assert first == pytest.approx(12.0) and second == pytest.approx(12.0)


def test_trajectory_error_ignores_cycles_before_the_step():
    times, errors = step_trajectory(20e-9, 60)
    early = errors.copy()
    early[:3] = 50e-12
    assert measure.trajectory_error_pct((times, errors, 20e-9), (times, early, 20e-9),
                                        100e-12, REF_PERIOD) == pytest.approx(0.0, abs=1e-9)


def test_trajectory_error_of_inverted_sign_is_twice_the_response():
    times, errors = step_trajectory(20e-9, 60)
    assert measure.trajectory_error_pct((times, errors, 20e-9), (times, -errors, 20e-9),
                                        100e-12, REF_PERIOD) == pytest.approx(200.0, rel=1e-6)


def test_trajectory_error_refuses_misaligned_or_garbled_input():
    times, errors = step_trajectory(20e-9, 60)
    good = (times, errors, 20e-9)
    short = (times[:30], errors[:30], 20e-9)
    gap = (np.delete(times, 20), np.delete(errors, 20), 20e-9)
    late_step = (times, errors, 20e-9 + 3 * REF_PERIOD + 0.5 * REF_PERIOD)
    after_end = (times, errors, times[-1] + REF_PERIOD)
    nan = (times, np.where(times > 50e-9, np.nan, errors), 20e-9)
    unequal = (times, errors[:-1], 20e-9)
    for model in (short, gap, nan, unequal, after_end, late_step):
        with pytest.raises(ValueError):
            measure.trajectory_error_pct(good, model, 100e-12, REF_PERIOD)
    with pytest.raises(ValueError):
        measure.trajectory_error_pct(gap, good, 100e-12, REF_PERIOD)
    with pytest.raises(ValueError):
        measure.trajectory_error_pct(good, good, 100e-12, 0.5 * REF_PERIOD)
    with pytest.raises(ValueError):
        measure.trajectory_error_pct(good, good, 0.0, REF_PERIOD)
    with pytest.raises(ValueError):
        measure.trajectory_error_pct(good, (times, errors, float("nan")), 100e-12, REF_PERIOD)
