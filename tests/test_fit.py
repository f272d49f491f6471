# ----------------------------------------------------------------------------
# test_fit.py    parameters from block measurements
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import fit, params

F0 = 4.4e9
RATIO = 0.0325
K1 = 120e6
K2 = -15e6
POINTS = (0.4, 0.625, 0.85, 1.075, 1.3)


def law_curve(code, vctrl):
    centre = F0 / math.sqrt(1 + code * RATIO)
    x = vctrl - 0.85
    return centre + (K1 * x + K2 * x * x) * (centre / F0) ** 3


def tuning():
    return {(code, v): law_curve(code, v) for code in (0, 8, 16) for v in POINTS}


def measurements():
    means = 165e-6 + 18.3e-6 * np.arange(16)
    return {
        "tuning": tuning(),
        "drift": {"temps": (27.0, 47.0), "freqs": (3.924e9, 3.924e9 * (1 - 20 * 40e-6))},
        "startup": {"start_hz": -20e6, "start_tau": 30e-9, "start_delay": 45e-9},
        "varactor": {0.4: 0.5e-12, 0.85: 0.75e-12, 1.3: 0.6e-12},
        "lpf": (12e3, 40e-12, 1.3e-12),
        "pump": {"up": means * 1.01, "dn": means * 0.99,
                 "up_vctrl": 311e-6 * np.array([1.01, 1.005, 1.0, 0.995, 0.99]),
                 "dn_vctrl": 311e-6 * np.array([0.99, 0.995, 1.0, 1.005, 1.01])},
        "precharge": {"fractions": [0.3, 0.41, 0.52, 0.64], "tau": 15e-9},
        "kpd": [{"phase": p, "charge": 1.2 * means[8] * (p - 4e-12), "reset": 150e-12,
                 "ref_delay": 85e-12} for p in (-20e-12, -10e-12, 0.0, 10e-12, 20e-12)],
        "ld": [{"phase": p, "dirty": p > 110e-12} for p in (60e-12, 100e-12, 140e-12)],
        "div_delay": 470e-12,
        "bias_start": 26e-9,
        "step_gain": [{"code": 8, "vctrl": v, "gain": law_gain(8, v)} for v in (0.4, 0.85, 1.3)],
    }


def law_gain(code, vctrl):
    centre = F0 / math.sqrt(1 + code * RATIO)
    return (K1 + 2 * K2 * (vctrl - 0.85)) * (centre / F0) ** 3


def fitted():
    return fit.parameters(measurements(), 1.8, 27.0, 250e6, POINTS, 8, (0.4, 0.85, 1.3))


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------

def test_oscillator_fit_recovers_the_law():
    values = fit.oscillator(tuning())
    assert values["osc_f0_hz"] == pytest.approx(F0, rel=1e-9)
    assert values["osc_ratio"] == pytest.approx(RATIO, rel=1e-6)
    assert values["osc_k1_hz_per_v"] == pytest.approx(K1, rel=1e-6)
    assert values["osc_k2_hz_per_v2"] == pytest.approx(K2, rel=1e-6)


def test_model_curve_and_gain_at_other_codes():
    values = fit.oscillator(tuning())
    for code in (3, 8, 13):
        for v in (0.5, 1.2):
            assert fit.frequency(values, code, v) == pytest.approx(law_curve(code, v), rel=1e-9)
        step = 1e-4
        slope = (law_curve(code, 1.0 + step) - law_curve(code, 1.0 - step)) / (2 * step)
        assert fit.gain(values, code, 1.0) == pytest.approx(slope, rel=1e-6)


def test_gain_follows_the_cube_of_frequency():
    values = fit.oscillator(tuning())
    ratio = fit.gain(values, 16, 0.85) / fit.gain(values, 0, 0.85)
    assert ratio == pytest.approx((1 + 16 * RATIO) ** -1.5, rel=1e-9)


def test_spline_reproduces_a_cubic_and_its_slope():
    def cubic(v):
        return 3.9e9 + 90e6 * v - 40e6 * v * v + 25e6 * v ** 3

    points = {v: cubic(v) for v in (1.3, 0.4, 0.5, 0.85, 0.6, 1.0)}
    spline = fit.Spline(points)
    for v in (0.4, 0.45, 0.73, 0.85, 1.12, 1.3):
        assert spline(v) == pytest.approx(cubic(v), rel=1e-12)
        slope = 90e6 - 80e6 * v + 75e6 * v * v
        assert spline.slope(v) == pytest.approx(slope, rel=1e-9)


def test_spline_refuses_too_few_repeated_or_garbled_points():
    for points in ({0.4: 1.0, 0.85: 2.0, 1.3: 3.0},
                   {0.4: 1.0, 0.6: 2.0, 0.85: float("nan"), 1.3: 3.0},
                   {0.4: 1.0, 0.6: 2.0, float("inf"): 2.5, 1.3: 3.0}):
        with pytest.raises(fit.FitFailed):
            fit.Spline(points)


RIPPLE = 0.06                   # of the law's gain, period 0.36 V as the varactor's segments
RIPPLE_POINTS = (0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 1.0, 1.1, 1.2, 1.3)


def rippled(code, vctrl):
    centre = F0 / math.sqrt(1 + code * RATIO)
    x = vctrl - 0.85
    wave = RIPPLE * K1 * 0.36 / (2 * math.pi) * math.sin(2 * math.pi * x / 0.36)
    return centre + (K1 * x + wave) * (centre / F0) ** 3


def rippled_gain(code, vctrl):
    centre = F0 / math.sqrt(1 + code * RATIO)
    x = vctrl - 0.85
    return K1 * (1 + RIPPLE * math.cos(2 * math.pi * x / 0.36)) * (centre / F0) ** 3


def test_measured_curve_follows_the_local_slope_at_other_codes():
    # The gain swings 6 % either side of the mean every 0.36 V; a parabola
    # over 0.4 to 1.3 V sees almost none of it, the spline all of it.
    tuning = {(code, v): rippled(code, v) for code in (0, 8, 16) for v in RIPPLE_POINTS}
    values = fit.oscillator(tuning)
    curve = fit.MeasuredCurve(tuning, values)
    for code in (3, 11, 16):
        for v in (0.85, 1.03, 1.21):
            assert curve.gain(code, v) == pytest.approx(rippled_gain(code, v), rel=0.01)
            assert curve.frequency(code, v) == pytest.approx(rippled(code, v), abs=40e3)
    assert curve.gain(11, 0.85) / curve.gain(11, 1.03) == pytest.approx(1.06 / 0.94, rel=0.01)
    assert curve.centre(11) == pytest.approx(rippled(11, 0.85), abs=20e3)


def test_measured_curve_carries_the_centres_in_either_code_order():
    tuning = {(code, v): rippled(code, v) * (1 + 0.002 * code / 16)
              for code in (16, 0, 8) for v in RIPPLE_POINTS}
    values = fit.oscillator(tuning)
    forward = fit.MeasuredCurve(tuning, values)
    backward = fit.MeasuredCurve(dict(reversed(list(tuning.items()))), values)
    for code in (0, 5, 8, 16):
        tolerance = 1e-9 if code in (0, 8, 16) else 1e-4
        assert forward.centre(code) == pytest.approx(rippled(code, 0.85) * (1 + 0.002 * code / 16),
                                                     rel=tolerance)
        assert backward.centre(code) == pytest.approx(forward.centre(code), rel=1e-12)
        assert backward.gain(code, 1.1) == pytest.approx(forward.gain(code, 1.1), rel=1e-12)
    with pytest.raises(fit.FitFailed):
        fit.MeasuredCurve({key: value for key, value in tuning.items() if key[0] == 8}, values)


def test_band_points_run_across_the_band_in_twentieths():
    assert fit.BAND_OFFSETS[0] == -0.4 and fit.BAND_OFFSETS[-1] == 0.4
    assert 0.0 in fit.BAND_OFFSETS and len(fit.BAND_OFFSETS) == 17
    assert all(b - a == pytest.approx(0.05) for a, b in zip(fit.BAND_OFFSETS, fit.BAND_OFFSETS[1:]))


def test_lock_point_offsets():
    values = fit.oscillator(tuning())
    vctrl, target = fit.lock_point(values, 8, 0.0)
    assert vctrl == pytest.approx(0.85, abs=1e-9)
    band = law_curve(8, 1.3) - law_curve(8, 0.4)
    high, target_high = fit.lock_point(values, 8, 0.4)
    low, target_low = fit.lock_point(values, 8, -0.4)
    assert target_high - target == pytest.approx(0.4 * band, rel=1e-9)
    assert fit.frequency(values, 8, high) == pytest.approx(target_high, rel=1e-12)
    assert low < 0.85 < high
    with pytest.raises(fit.FitFailed):
        fit.lock_point(values, 8, 0.6)


def test_oscillator_fit_needs_both_ends():
    points = {key: value for key, value in tuning().items() if key[0] != 16}
    with pytest.raises(fit.FitFailed):
        fit.oscillator(points)
    swapped = {(16 - code, v): f for (code, v), f in tuning().items()}
    with pytest.raises(fit.FitFailed):
        fit.oscillator(swapped)


# ----------------------------------------------------------------------------
# Whole set
# ----------------------------------------------------------------------------

def test_parameters_cover_every_name_and_write():
    values = fitted()
    assert set(values) == set(params.NAMES)
    text = params.format_text(values, "tests")
    assert params.parse(text) == pytest.approx(values)


def test_parameters_known_answers():
    values = fitted()
    assert values["osc_tc_ppm_per_c"] == pytest.approx(-40.0, rel=1e-6)
    assert values["cp_i0_a"] == pytest.approx(165e-6, rel=1e-6)
    assert values["cp_iu_a"] == pytest.approx(18.3e-6, rel=1e-6)
    assert values["cp_mismatch"] == pytest.approx(0.02, rel=1e-6)
    assert values["cp_mismatch_per_v"] == pytest.approx(-0.04 / 0.9, rel=0.02)
    assert values["pfd_gain"] == pytest.approx(1.2, rel=1e-6)
    assert values["pfd_offset_s"] == pytest.approx(4e-12, rel=1e-6)
    assert values["ld_window_s"] == pytest.approx(120e-12)
    assert values["var_c_lo_f"] < values["var_c_mid_f"]
    assert values["var_c_hi_f"] == pytest.approx(0.6e-12)


def test_falling_detector_charge_fails():
    data = measurements()
    for run in data["kpd"]:
        run["charge"] = -run["charge"]
    with pytest.raises(fit.FitFailed):
        fit.parameters(data, 1.8, 27.0, 250e6, POINTS, 8, (0.4, 0.85, 1.3))


def test_missing_measurement_fails():
    data = measurements()
    del data["lpf"]
    with pytest.raises(KeyError):
        fit.parameters(data, 1.8, 27.0, 250e6, POINTS, 8, (0.4, 0.85, 1.3))


def test_step_parameters_measure_what_a_step_reads_and_zero_the_rest():
    data = measurements()
    for name in ("drift", "startup", "ld", "bias_start"):
        del data[name]
    step = fit.step_parameters(data, 1.8, 27.0, 250e6, POINTS, 8, (0.4, 0.85, 1.3))
    whole = fitted()
    assert set(step) == set(params.NAMES)
    for name in params.NAMES:
        if name in fit.NOT_IN_STEP:
            assert step[name] == 0.0 and whole[name] != 0.0
        else:
            assert step[name] == pytest.approx(whole[name])


def test_names_outside_the_step_are_never_zero_by_default():
    # the whole set gets them from its own measurements or not at all
    names = fit._step_names(measurements(), 1.8, 27.0, 250e6, POINTS, 8, (0.4, 0.85, 1.3))
    assert set(params.NAMES) - set(names) == set(fit.NOT_IN_STEP)
    with pytest.raises(params.ParamsError):
        params.format_text(names, "tests")


def test_step_parameters_need_the_steps_measurements():
    data = measurements()
    del data["kpd"]
    with pytest.raises(KeyError):
        fit.step_parameters(data, 1.8, 27.0, 250e6, POINTS, 8, (0.4, 0.85, 1.3))


def test_varactor_parabola_through_points():
    values = fitted()
    assert fit.varactor(values, 0.4) == pytest.approx(0.5e-12)
    assert fit.varactor(values, 0.85) == pytest.approx(0.75e-12)
    assert 0.5e-12 < fit.varactor(values, 0.6) < 0.8e-12


def test_vctrl_factor():
    factor = fit.vctrl_factor(POINTS, [1.0, 1.0, 2.0, 3.0, 3.0], [1.0, 1.0, 2.0, 3.0, 3.0])
    assert factor(0.85) == pytest.approx(1.0)
    assert factor(1.3) == pytest.approx(1.5)
    with pytest.raises(fit.FitFailed):
        fit.vctrl_factor(POINTS, [1.0, 2.0], [1.0, 2.0])


# ----------------------------------------------------------------------------
# Loop after trim
# ----------------------------------------------------------------------------

def test_loop_points_cover_every_code_and_point():
    values = fitted()
    means = 0.5 * (np.asarray(measurements()["pump"]["up"]) + np.asarray(measurements()["pump"]["dn"]))
    records = fit.loop_points(values, means, lambda v: 1.0)
    assert {(r["code"], r["offset"]) for r in records} == {
        (code, offset) for code in range(17) for offset in fit.BAND_OFFSETS}
    low, high, peak = fit.worst(records)
    assert low["bandwidth"] <= high["bandwidth"]
    assert all(0 <= r["pump"] <= 15 for r in records)


def test_delay_raises_the_worst_bandwidth():
    values = fitted()
    means = 165e-6 + 18.3e-6 * np.arange(16)
    with_delay = fit.worst(fit.loop_points(values, means, lambda v: 1.0))[1]["bandwidth"]
    without = fit.worst(fit.loop_points(values, means, lambda v: 1.0, delay=False))[1]["bandwidth"]
    assert 1.02 < with_delay / without < 1.06


def test_worst_of_nothing_fails():
    with pytest.raises(fit.FitFailed):
        fit.worst([])


def test_ld_window_in_either_order():
    phases = [60e-12, 180e-12, 100e-12, 140e-12]
    assert fit.ld_window(phases, [False, True, False, True]) == pytest.approx(120e-12)
    assert fit.ld_window(phases[::-1], [True, False, True, False]) == pytest.approx(120e-12)
    with pytest.raises(fit.FitFailed):
        fit.ld_window(phases, [True, False, False, True])
    with pytest.raises(fit.FitFailed):
        fit.ld_window(phases, [False] * 4)


@pytest.mark.parametrize("target", [3.93e9, 3.95e9])
def test_plant_vctrl_puts_the_plant_on_the_target(target):
    values = fit.oscillator(tuning())
    vctrl = fit.plant_vctrl(values, 8, target)
    assert 0.4 < vctrl < 1.3
    assert fit.frequency(values, 8, vctrl) == pytest.approx(target, abs=1.0)


def test_plant_vctrl_rises_with_the_target_and_refuses_targets_out_of_reach():
    values = fit.oscillator(tuning())
    low, high = fit.plant_vctrl(values, 8, 3.93e9), fit.plant_vctrl(values, 8, 3.95e9)
    # 20 MHz over a gain near 100 MHz/V: a factor of 2 or a sign would show
    assert 0.1 < high - low < 0.3
    for target in (fit.frequency(values, 8, 0.39), fit.frequency(values, 8, 1.31)):
        with pytest.raises(fit.FitFailed):
            fit.plant_vctrl(values, 8, target)


# ----------------------------------------------------------------------------
# Drift a lock survives
# ----------------------------------------------------------------------------

class LinearCurve:
    """Every code at fc + K*(v - 0.85), no cube law, for known answers."""

    def __init__(self, fc=4.0e9, k=100e6):
        self.fc, self.k = fc, k

    def frequency(self, code, vctrl):
        return self.fc - 50e6 * code + self.k * (vctrl - fit.VMID)

    def centre(self, code):
        return self.frequency(code, fit.VMID)


@pytest.mark.parametrize("tc_ppm", [-66.0, 130.0])
def test_drift_span_known_answer_in_both_directions(tc_ppm):
    curve = LinearCurve()
    values = {"osc_tc_ppm_per_c": tc_ppm}
    span, code, side, sign = fit.drift_span(values, curve, [0])
    # a lock 0.35 band (0.315 K) off centre keeps 0.135 K = 13.5 MHz to its nearer end
    f_lock = 4.0e9 + 0.315 * 100e6 * (1 if side > 0 else -1)
    end = 4.0e9 + 0.45 * 100e6 * (1 if side > 0 else -1)
    assert span == pytest.approx(abs((f_lock / end - 1) / (tc_ppm * 1e-6)), rel=1e-9)
    assert span == pytest.approx(13.5e6 / 4.045e9 / abs(tc_ppm) * 1e6, rel=1e-6)
    # the same hertz are the smaller fraction above centre, so that lock runs out
    # first, on heating when the drift is negative and on cooling when positive
    assert side > 0 and sign == (1 if tc_ppm < 0 else -1)


def test_drift_span_takes_the_least_code_in_either_order():
    curve = LinearCurve()
    values = {"osc_tc_ppm_per_c": -100.0}
    forward = fit.drift_span(values, curve, [0, 16])
    backward = fit.drift_span(values, curve, [16, 0])
    assert forward == backward
    # the same hertz are a larger fraction of code 16's lower frequency
    assert forward[1] == 0
    assert forward[0] < fit.drift_span(values, curve, [16])[0]


def test_drift_span_halves_when_the_drift_doubles():
    curve = LinearCurve()
    single = fit.drift_span({"osc_tc_ppm_per_c": -60.0}, curve, [8])[0]
    double = fit.drift_span({"osc_tc_ppm_per_c": -120.0}, curve, [8])[0]
    assert double == pytest.approx(single / 2, rel=1e-9)


def test_drift_span_without_drift_fails():
    with pytest.raises(fit.FitFailed):
        fit.drift_span({"osc_tc_ppm_per_c": 0.0}, LinearCurve(), [0])
    with pytest.raises(fit.FitFailed):
        fit.drift_span({"osc_tc_ppm_per_c": float("nan")}, LinearCurve(), [0])


class BentCurve:
    """Every code at fc + K*x + a*x^2 with x = vctrl - 0.85, for known gains."""

    def __init__(self, bend, fc=4.0e9, k=100e6):
        self.fc, self.k, self.a = fc, k, bend * k

    def frequency(self, code, vctrl):
        x = vctrl - fit.VMID
        return self.fc - 50e6 * code + self.k * x + self.a * x * x

    def centre(self, code):
        return self.frequency(code, fit.VMID)

    def gain(self, code, vctrl):
        return self.k + 2 * self.a * (vctrl - fit.VMID)


@pytest.mark.parametrize("bend, side", [(0.25, -0.4), (-0.25, 0.4)])
def test_kvco_spread_known_answer_on_the_right_side(bend, side):
    # The band over 0.4 to 1.3 V is 0.9 K whatever the bend, so 0.4 band is
    # 0.36 K, and the gain there is K*sqrt(1 +- 1.44*bend): 0.8 K on the
    # flatter side and 1.166 K on the other.
    spread, code, offset = fit.kvco_spread({}, BentCurve(bend), [0])
    assert spread == pytest.approx(0.2, rel=1e-6)
    assert code == 0 and offset == side


def test_kvco_spread_picks_the_worst_code_in_either_order():
    class TwoCodes(BentCurve):
        def gain(self, code, vctrl):
            scale = 2.0 if code == 16 else 1.0
            return self.k + scale * 2 * self.a * (vctrl - fit.VMID)

    curve = TwoCodes(0.1)
    forward = fit.kvco_spread({}, curve, [0, 16])
    backward = fit.kvco_spread({}, curve, [16, 0])
    assert forward == backward and forward[1] == 16
    assert forward[0] > fit.kvco_spread({}, curve, [0])[0]


def test_kvco_spread_of_a_straight_curve_is_zero_and_a_dead_one_fails():
    assert fit.kvco_spread({}, BentCurve(0.0), [0, 8])[0] == pytest.approx(0.0, abs=1e-9)

    class Dead(BentCurve):
        def gain(self, code, vctrl):
            return 0.0

    with pytest.raises(fit.FitFailed):
        fit.kvco_spread({}, Dead(0.0), [0])
    with pytest.raises(fit.FitFailed):
        fit.kvco_spread({}, BentCurve(0.1), [])


# ----------------------------------------------------------------------------
# Gain of a small vctrl step
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", (0.85, 1.1))
def test_one_step_gain_scales_the_law_gain_and_keeps_the_centres(ratio):
    data = measurements()
    data["step_gain"] = [{"code": 6, "vctrl": 0.57, "gain": ratio * law_gain(6, 0.57)}]
    values = fit.parameters(data, 1.8, 27.0, 250e6, POINTS, 8, (0.4, 0.85, 1.3))
    assert values["osc_k1_hz_per_v"] == pytest.approx(ratio * K1, rel=1e-6)
    assert values["osc_k2_hz_per_v2"] == pytest.approx(ratio * K2, rel=1e-5)
    assert fit.gain(values, 6, 0.57) == pytest.approx(ratio * law_gain(6, 0.57), rel=1e-6)
    assert fit.centre(values, 6) == pytest.approx(law_curve(6, 0.85), rel=1e-9)


def test_three_step_gains_refit_the_law_gain():
    # a step gain falling 20 MHz/V over the band at code 8, in either order
    data = measurements()
    scale = (law_curve(8, 0.85) / F0) ** 3
    steps = [{"code": 8, "vctrl": v, "gain": (100e6 - 20e6 * (v - 0.85) / 0.9) * scale}
             for v in (1.3, 0.4, 0.85)]
    data["step_gain"] = steps
    values = fit.parameters(data, 1.8, 27.0, 250e6, POINTS, 8, (0.4, 0.85, 1.3))
    assert values["osc_k1_hz_per_v"] == pytest.approx(100e6, rel=1e-6)
    assert values["osc_k2_hz_per_v2"] == pytest.approx(-20e6 / 1.8, rel=1e-5)
    for step in steps:
        assert fit.gain(values, 8, step["vctrl"]) == pytest.approx(step["gain"], rel=1e-6)


def test_step_ratio_known_answer_between_points_and_failures():
    curve = fit.MeasuredCurve(tuning(), fitted())
    steps = [{"code": 12, "vctrl": 1.0, "gain": 0.8 * law_gain(12, 1.0)},
             {"code": 12, "vctrl": 0.5, "gain": 0.9 * law_gain(12, 0.5)}]
    ratio = fit.step_ratio(curve, steps)
    assert ratio(1.0) == pytest.approx(0.8, rel=1e-6)
    assert ratio(0.5) == pytest.approx(0.9, rel=1e-6)
    assert ratio(0.75) == pytest.approx(0.85, rel=1e-6)
    assert ratio(1.3) == pytest.approx(0.8, rel=1e-6)
    assert fit.step_ratio(curve, steps[::-1])(0.6) == pytest.approx(ratio(0.6), rel=1e-12)
    for gain in (0.0, -0.8 * law_gain(12, 1.0), float("nan")):
        with pytest.raises(fit.FitFailed):
            fit.step_ratio(curve, [dict(steps[0], gain=gain)])
    with pytest.raises(fit.FitFailed):
        fit.step_ratio(curve, [])
    with pytest.raises(fit.FitFailed):
        fit.step_ratio(curve, [steps[0], steps[0]])
    data = measurements()
    del data["step_gain"]
    with pytest.raises(KeyError):
        fit.parameters(data, 1.8, 27.0, 250e6, POINTS, 8, (0.4, 0.85, 1.3))


def test_step_ratio_scales_the_loop_gain_and_the_trim_counts_together():
    # A uniform 0.8 lowers the gain the loop sees and the count difference
    # that the trim sees alike, so the trim drives about 1/0.8 of the current
    # and the bandwidth stays near where it was wherever the DAC has room.
    values = fitted()
    means = 165e-6 + 18.3e-6 * np.arange(16)
    flat = fit.vctrl_factor(POINTS, [1.0] * 5, [1.0] * 5)
    curve = fit.LawCurve(values)
    full = fit.loop_points(values, means, flat)
    low = fit.loop_points(values, means, flat, gain_ratio=0.8)
    assert len(full) > 0 and len(low) > 0
    for record in low:
        assert record["kvco"] == pytest.approx(0.8 * curve.gain(record["code"], record["vctrl"]),
                                               rel=1e-9)
    def code0_current(records):
        currents = [r["icp"] for r in records if r["code"] == 0]
        return sum(currents) / len(currents)
    assert 1.15 < code0_current(low) / code0_current(full) < 1.35
    # the greatest bandwidth, where the DAC is not at its top
    assert 0.9 < fit.worst(low)[1]["bandwidth"] / fit.worst(full)[1]["bandwidth"] < 1.1
    for bad in (0.0, lambda v: -1.0):
        with pytest.raises(fit.FitFailed):
            fit.loop_points(values, means, flat, gain_ratio=bad)


def test_step_curve_integrates_the_scaled_gain_from_the_centre():
    values = fitted()
    curve = fit.LawCurve(values)
    settled = fit.StepCurve(curve, lambda v: 0.6 + 0.4 * v)
    for code in (0, 9, 16):
        assert settled.frequency(code, 0.85) == pytest.approx(curve.centre(code), rel=1e-12)
        for v in (0.4, 0.62, 1.07, 1.3):
            grid = np.linspace(0.85, v, 2001)
            gains = np.array([curve.gain(code, x) * (0.6 + 0.4 * x) for x in grid])
            expected = curve.centre(code) + float(np.sum((gains[1:] + gains[:-1]) / 2 * np.diff(grid)))
            assert settled.frequency(code, v) == pytest.approx(expected, abs=2e3)
            assert settled.gain(code, v) == pytest.approx(curve.gain(code, v) * (0.6 + 0.4 * v),
                                                          rel=1e-12)
    with pytest.raises(fit.FitFailed):
        fit.StepCurve(curve, lambda v: 0.0).frequency(3, 1.0)
