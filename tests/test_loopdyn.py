# ----------------------------------------------------------------------------
# test_loopdyn.py    loop equations against hand and textbook answers
# ----------------------------------------------------------------------------

import cmath
import math

import numpy as np
import pytest

from model import loopdyn

ICP = 275e-6
R = 12e3
C1 = 40e-12
C2 = 1.9e-12
KVCO = 110e6
N = 16
PLAN = (ICP, R, C1, C2, KVCO, N)


# ----------------------------------------------------------------------------
# Independent hand evaluation
# ----------------------------------------------------------------------------

def hand_open_loop(f, icp, r, c1, c2, kvco, n):
    """G written out term by term with Python complex numbers."""
    s = complex(0.0, 2 * math.pi * f)
    series = 1 / (r + 1 / (s * c1))          # admittance of the R-C1 branch
    shunt = s * c2
    impedance = 1 / (series + shunt)
    return icp / (2 * math.pi) * impedance * (2 * math.pi * kvco / s) / n


def hand_closed_loop(f, *loop):
    gain = hand_open_loop(f, *loop)
    return gain / (1 + gain)


def hand_root(function, low, high):
    for _ in range(100):
        middle = 0.5 * (low + high)
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def second_order(icp, r, c1, kvco, n):
    """Natural frequency (rad/s) and damping of the loop with C2 = 0."""
    natural = math.sqrt(icp * kvco / (n * c1))
    return natural, r * c1 * natural / 2


# ----------------------------------------------------------------------------
# Transfer functions
# ----------------------------------------------------------------------------

def test_open_loop_matches_hand_arithmetic():
    f = np.array([1e5, 1e6, 3.2e6, 5.1e6, 3e7, 1e9])
    gain = loopdyn.open_loop(f, *PLAN)
    for value, frequency in zip(gain, f):
        assert value == pytest.approx(hand_open_loop(frequency, *PLAN), rel=1e-12)


def test_closed_loop_is_unity_at_dc_and_falls_far_out():
    assert abs(loopdyn.closed_loop(np.array([1.0]), *PLAN)[0]) == pytest.approx(1.0, abs=1e-9)
    assert abs(loopdyn.closed_loop(np.array([1e10]), *PLAN)[0]) < 1e-5


# ----------------------------------------------------------------------------
# Plan's loop
# ----------------------------------------------------------------------------

def test_plan_case_against_hand_evaluation():
    def magnitude(f):
        return abs(hand_closed_loop(f, *PLAN))

    bandwidth = hand_root(lambda f: magnitude(f) - 1 / math.sqrt(2), 4e6, 7e6)
    crossover = hand_root(lambda f: abs(hand_open_loop(f, *PLAN)) - 1, 1e6, 6e6)
    grid = np.linspace(0.2e6, 5e6, 48001)
    peaking = 20 * math.log10(max(magnitude(f) for f in grid))
    margin = 180 + math.degrees(cmath.phase(hand_open_loop(crossover, *PLAN)))

    assert loopdyn.bandwidth(*PLAN) == pytest.approx(bandwidth, rel=1e-6)
    assert loopdyn.crossover(*PLAN) == pytest.approx(crossover, rel=1e-6)
    assert loopdyn.peaking_db(*PLAN) == pytest.approx(peaking, abs=1e-4)
    assert loopdyn.phase_margin(*PLAN) == pytest.approx(margin, abs=1e-6)


def test_plan_case_quoted_figures():
    # quoted to two figures: 5.1 MHz, 3.2 MHz and 0.8 dB
    assert loopdyn.bandwidth(*PLAN) == pytest.approx(5.1e6, abs=0.05e6)
    assert loopdyn.crossover(*PLAN) == pytest.approx(3.2e6, abs=0.05e6)
    assert loopdyn.peaking_db(*PLAN) == pytest.approx(0.8, abs=0.05)


def test_phase_margin_from_zero_and_pole():
    f = loopdyn.crossover(*PLAN)
    omega = 2 * math.pi * f
    pole = R * C1 * C2 / (C1 + C2)
    expected = math.degrees(math.atan(omega * R * C1) - math.atan(omega * pole))
    assert loopdyn.phase_margin(*PLAN) == pytest.approx(expected, abs=1e-6)


def test_bandwidth_rises_with_pump_current():
    currents = [0.6 * ICP, 0.8 * ICP, ICP, 1.2 * ICP, 1.7 * ICP]
    widths = [loopdyn.bandwidth(i, R, C1, C2, KVCO, N) for i in currents]
    assert all(b > a for a, b in zip(widths, widths[1:]))
    assert widths[-1] > 1.5 * widths[0]


def test_peaking_grows_as_the_zero_moves_in():
    # smaller R at a fixed Icp*R lowers damping
    assert loopdyn.peaking_db(ICP * 1.5, R / 1.5, C1, C2, KVCO, N) > loopdyn.peaking_db(*PLAN)


# ----------------------------------------------------------------------------
# Second-order limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("r", [4e3, 12e3, 30e3])
def test_second_order_limit(r):
    loop = (ICP, r, C1, 0.0, KVCO, N)
    natural, damping = second_order(ICP, r, C1, KVCO, N)

    a = 1 + 2 * damping ** 2
    bandwidth = natural * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    assert loopdyn.bandwidth(*loop) == pytest.approx(bandwidth, rel=1e-6)

    x = (math.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    four = 4 * damping ** 2
    peak = (1 + four * x) / ((1 - x) ** 2 + four * x)
    assert loopdyn.peaking_db(*loop) == pytest.approx(10 * math.log10(peak), abs=1e-6)

    tau = r * C1
    square = natural ** 2
    omega = math.sqrt((square ** 2 * tau ** 2 + math.sqrt(square ** 4 * tau ** 4
                                                          + 4 * square ** 2)) / 2)
    assert loopdyn.crossover(*loop) == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert loopdyn.phase_margin(*loop) == pytest.approx(math.degrees(math.atan(omega * tau)),
                                                        abs=1e-6)


def test_small_c2_approaches_second_order():
    third = loopdyn.bandwidth(ICP, R, C1, C1 * 1e-5, KVCO, N)
    second = loopdyn.bandwidth(ICP, R, C1, 0.0, KVCO, N)
    assert third == pytest.approx(second, rel=1e-3)


# ----------------------------------------------------------------------------
# Step responses
# ----------------------------------------------------------------------------

def settle_times():
    return np.concatenate((np.linspace(0, 2e-6, 2001)[:-1], np.linspace(2e-6, 40e-6, 1901)))


def stiffness():
    """Icp*Kvco/(N*(C1+C2)), the s^2 coefficient of G at low frequency."""
    return ICP * KVCO / (N * (C1 + C2))


def test_phase_step_starts_at_step_and_settles():
    t = settle_times()
    error = loopdyn.phase_step(t, 100e-12, *PLAN)
    assert error[0] == pytest.approx(100e-12, rel=1e-12)
    assert error[1] == pytest.approx(100e-12, rel=1e-3)       # vctrl starts at rest
    assert abs(error[-1]) < 1e-6 * 100e-12
    assert error.min() < 0                                  # type II overshoots


def test_phase_step_sign_follows_step():
    t = np.linspace(0, 200e-9, 41)
    assert loopdyn.phase_step(t, -1.0, *PLAN) == pytest.approx(-loopdyn.phase_step(t, 1.0, *PLAN))


def test_phase_step_final_values():
    # E(s) = step*s/(s^2 + K(1 + s*tz)/(1 + s*tp)), so the integral of e is 0
    # and the integral of t*e is -step/K
    t = settle_times()
    error = loopdyn.phase_step(t, 1.0, *PLAN)
    assert np.trapezoid(error, t) == pytest.approx(0.0, abs=1e-4 * np.trapezoid(np.abs(error), t))
    assert np.trapezoid(t * error, t) == pytest.approx(-1 / stiffness(), rel=2e-3)


def test_frequency_step_final_value():
    # E(s) = 2*pi*df/s^2 * 1/(1 + G), whose integral is 2*pi*df/K
    t = settle_times()
    error = loopdyn.frequency_step(t, 1e6, *PLAN)
    assert error[0] == 0.0
    assert abs(error[-1]) < 1e-9
    assert np.trapezoid(error, t) == pytest.approx(2 * math.pi * 1e6 / stiffness(), rel=2e-3)


def test_phase_step_against_second_order_formula():
    r = 4e3
    c2 = C1 * 1e-4
    natural, damping = second_order(ICP, r, C1 + c2, KVCO, N)
    t = np.linspace(0, 1e-6, 201)
    damped = natural * math.sqrt(1 - damping ** 2)
    expected = np.exp(-damping * natural * t) * (
        np.cos(damped * t) - damping / math.sqrt(1 - damping ** 2) * np.sin(damped * t))
    assert damping < 1
    assert loopdyn.phase_step(t, 1.0, ICP, r, C1, c2, KVCO, N) == pytest.approx(expected,
                                                                               abs=1e-3)


def test_matrix_exponential():
    w = 3.0
    rotation = loopdyn.expm(np.array([[0.0, -w], [w, 0.0]]))
    assert rotation == pytest.approx(np.array([[math.cos(w), -math.sin(w)],
                                               [math.sin(w), math.cos(w)]]), abs=1e-12)
    assert loopdyn.expm(np.diag([-40.0, 2.0])) == pytest.approx(np.diag([math.exp(-40),
                                                                        math.exp(2)]),
                                                               rel=1e-10)
    assert loopdyn.expm(np.zeros((3, 3))) == pytest.approx(np.eye(3))


# ----------------------------------------------------------------------------
# Pump trim
# ----------------------------------------------------------------------------

def test_pump_code_follows_cube_law():
    iu = 275e-6 / 15
    i0 = 9 * iu
    assert loopdyn.pump_code(4e9, 4e9, 275e-6, i0, iu) == pytest.approx(6.0)
    # 10 % higher frequency: gain up 1.331 times, current down by the same
    code = loopdyn.pump_code(4.4e9, 4e9, 275e-6, i0, iu)
    assert i0 + code * iu == pytest.approx(275e-6 / 1.331)


def test_pump_code_out_rounds_and_clamps():
    iu = 20e-6
    assert loopdyn.pump_code_out(4e9, 4e9, 300e-6, 180e-6, iu) == 6
    assert loopdyn.pump_code_out(4e9, 4e9, 311e-6, 180e-6, iu) == 7       # 6.55
    assert loopdyn.pump_code_out(4e9, 4e9, 309e-6, 180e-6, iu) == 6       # 6.45
    assert loopdyn.pump_code_out(3.2e9, 4e9, 300e-6, 180e-6, iu) == 15    # 20.3
    assert loopdyn.pump_code_out(4.5e9, 4e9, 100e-6, 180e-6, iu) == 0


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("loop", [
    (-ICP, R, C1, C2, KVCO, N),
    (ICP, 0.0, C1, C2, KVCO, N),
    (ICP, R, C1, -C2, KVCO, N),
    (ICP, R, math.nan, C2, KVCO, N),
    (ICP, R, C1, C2, math.inf, N),
    (ICP, R, C1, C2, KVCO, 0),
])
def test_bad_loop_parameters_raise(loop):
    with pytest.raises(ValueError):
        loopdyn.bandwidth(*loop)
    with pytest.raises(ValueError):
        loopdyn.open_loop(np.array([1e6]), *loop)


def test_step_needs_c2_and_valid_time():
    with pytest.raises(ValueError):
        loopdyn.phase_step(np.linspace(0, 1e-6, 11), 1.0, ICP, R, C1, 0.0, KVCO, N)
    with pytest.raises(ValueError):
        loopdyn.phase_step(np.array([0.0, -1e-9]), 1.0, *PLAN)
    with pytest.raises(ValueError):
        loopdyn.phase_step(np.array([0.0, math.nan]), 1.0, *PLAN)


def test_pump_code_rejects_bad_input():
    with pytest.raises(ValueError):
        loopdyn.pump_code(0.0, 4e9, 275e-6, 165e-6, 18e-6)
    with pytest.raises(ValueError):
        loopdyn.pump_code(4e9, 4e9, 275e-6, 165e-6, 0.0)
    with pytest.raises(ValueError):
        loopdyn.pump_code_out(math.nan, 4e9, 275e-6, 165e-6, 18e-6)


# ----------------------------------------------------------------------------
# Sampling delay and detector gain
# ----------------------------------------------------------------------------

T_REF = 1 / 250e6


def test_plan_case_without_delay_is_unchanged():
    assert loopdyn.bandwidth(*PLAN, delay=0.0) == pytest.approx(5.108e6, rel=2e-4)
    assert loopdyn.peaking_db(*PLAN, delay=0.0) == pytest.approx(0.805, abs=1e-3)


def test_sampling_delay_raises_bandwidth_about_four_percent():
    delay = loopdyn.sampling_delay(250e6)
    assert delay == pytest.approx(2e-9)
    ratio = loopdyn.bandwidth(*PLAN, delay=delay) / loopdyn.bandwidth(*PLAN)
    assert 1.03 < ratio < 1.05
    assert loopdyn.peaking_db(*PLAN, delay=delay) > loopdyn.peaking_db(*PLAN) + 0.03


def test_delay_against_hand_arithmetic():
    delay = T_REF / 2
    for f in (1e5, 3e6, 2e7):
        hand = hand_open_loop(f, *PLAN) * cmath.exp(-2j * math.pi * f * delay)
        assert complex(loopdyn.open_loop(f, *PLAN, delay=delay)) == pytest.approx(hand, rel=1e-9)


def test_delay_costs_phase_margin():
    delay = T_REF / 2
    crossing = loopdyn.crossover(*PLAN, delay=delay)
    lost = loopdyn.phase_margin(*PLAN) - loopdyn.phase_margin(*PLAN, delay=delay)
    lag = 360.0 * crossing * delay
    assert 0.5 * lag < lost < 1.5 * lag


def test_detector_gain_is_pump_current_scale():
    for kpd in (0.7, 1.5):
        scaled = (ICP * kpd, R, C1, C2, KVCO, N)
        assert loopdyn.bandwidth(*PLAN, kpd=kpd) == pytest.approx(loopdyn.bandwidth(*scaled),
                                                                  rel=1e-9)
    assert loopdyn.bandwidth(*PLAN, kpd=1.5) > 1.3 * loopdyn.bandwidth(*PLAN)


@pytest.mark.parametrize("extra", [{"kpd": 0.0}, {"kpd": -1.0}, {"delay": -1e-9},
                                   {"delay": math.nan}])
def test_bad_delay_or_gain_raise(extra):
    with pytest.raises(ValueError):
        loopdyn.bandwidth(*PLAN, **extra)


def test_sampling_delay_rejects_bad_reference():
    with pytest.raises(ValueError):
        loopdyn.sampling_delay(0.0)
