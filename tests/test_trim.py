# ----------------------------------------------------------------------------
# test_trim.py    pump trim through the loop equations
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import fit, loopdyn, trim
from model.constants import (PUMP_BASE, PUMP_NOMINAL, PUMP_NOMINAL_FREQUENCY, PUMP_UNIT,
                             TRIM_BASE, TRIM_P, TRIM_WINDOW)

TRIM_P_STEP = 20000


# ----------------------------------------------------------------------------
# Arithmetic of the logic
# ----------------------------------------------------------------------------

def test_count_on_target_is_four_windows():
    assert trim.count(16 * 250e6, 250e6, window=256) == 1024
    assert trim.count(16 * 250e6, 250e6) == 4 * TRIM_WINDOW


def test_count_phase_and_slip():
    f_ref = 250e6
    f = 4e9 + 0.3 * 4 * f_ref / TRIM_WINDOW        # 0.3 LSB above an integer count
    target = 4 * TRIM_WINDOW
    assert trim.count(f, f_ref) == target
    assert trim.count(f, f_ref, phase=0.8) == target + 1
    assert trim.count(f, f_ref, slip=-1) == target - 1
    assert trim.count(f, f_ref, phase=0.8, slip=1) == target + 2
    with pytest.raises(ValueError):
        trim.count(f, f_ref, slip=2)
    with pytest.raises(ValueError):
        trim.count(f, f_ref, phase=1.0)
    with pytest.raises(ValueError):
        trim.count(math.nan, f_ref)


def test_code_real_follows_the_formula():
    assert trim.code_real(80, 1000) == pytest.approx(TRIM_P / 80e3 - TRIM_BASE)
    # gain scaled by the cube of the reference on a later change
    assert trim.code_real(80, 1000, 1024) == pytest.approx(
        TRIM_P * 1000 ** 2 / (80 * 1024 ** 3) - TRIM_BASE)
    assert trim.code_real(80, 1000, 1024) < trim.code_real(80, 1000)
    with pytest.raises(ValueError):
        trim.code_real(0, 1000)
    with pytest.raises(ValueError):
        trim.code_real(-3, 1000)


def test_code_out_rounds_half_up_and_clamps():
    assert trim.code_out(5.5) == 6
    assert trim.code_out(5.49) == 5
    assert trim.code_out(-0.6) == 0
    assert trim.code_out(15.4) == 15
    assert trim.code_out(22.0) == 15
    with pytest.raises(ValueError):
        trim.code_out(math.inf)


def test_more_gain_gives_less_current():
    f_ref = 250e6
    low = trim.trim(3.95e9, 4.03e9, f_ref)
    high = trim.trim(3.95e9, 4.06e9, f_ref)
    assert high < low


def test_code_spread_brackets_the_ideal_count():
    f_ref, constant = 250e6, 1800000
    f_low, f_high = 3.95e9, 4.00e9
    spread = trim.code_spread(f_low, f_high, f_ref, constant)
    ideal = trim.trim(f_low, f_high, f_ref, trim_p=constant)
    assert spread[0] <= ideal <= spread[-1]
    assert spread == list(range(spread[0], spread[-1] + 1))

    # each count is floor(x) - 1 .. floor(x) + 2, so dc moves by 3 LSB either way
    low = math.floor(TRIM_WINDOW * f_low / (4 * f_ref))
    high = math.floor(TRIM_WINDOW * f_high / (4 * f_ref))
    extremes = [trim.code_out(trim.code_real(high - low + step, 1000, trim_p=constant))
                for step in (3, -3)]
    assert extremes[0] < extremes[1]
    assert (spread[0], spread[-1]) == tuple(extremes)


def test_reference_register():
    assert trim.reference_register(244e6) == 976
    assert trim.reference_register(256e6) == 1024
    with pytest.raises(ValueError):
        trim.reference_register(0.0)


def test_trim_constant_inverts_the_formula():
    icp_kvco = 300e-6 * 110e6
    constant = trim.trim_constant(icp_kvco, 18.3e-6 / 1.8, 0.334)
    # with that constant, a loop of exactly that gain counts back to it
    vdd, f_ref = 1.8, 250e6
    kvco = 110e6
    dc = TRIM_WINDOW * kvco * 0.334 * vdd / (4 * f_ref)
    code = trim.code_real(dc, 1000, trim_p=constant)
    icp = 18.3e-6 * (code + TRIM_BASE)
    assert icp * kvco == pytest.approx(icp_kvco, rel=1e-9)


# ----------------------------------------------------------------------------
# Trim through the loop equations on measured corner figures
# ----------------------------------------------------------------------------

# Typed from the model bench at tt, ss and ff (make params on the present
# circuit, schematic with the bank extracted), with the detector and pump at
# code 8 and vctrl free on the filter from 0.85 V, and the step gains of code
# 8 at 0.5, 0.85 and 1.2 V. Tuning in MHz at the eleven vctrl points below;
# pump currents in uA, the mean of up and down at every DAC code at 0.85 V,
# then at code 8 over vctrl 0.4, 0.625, 0.85, 1.075 and 1.3 V; step gains in
# MHz/V.
TUNING_POINTS = (0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 1.0, 1.1, 1.2, 1.3)
PUMP_POINTS = (0.4, 0.625, 0.85, 1.075, 1.3)
CORNERS = {
    "tt": {
        "vdd_v": 1.8,
        "var_c_lo_f": 1.24471e-12,
        "var_c_mid_f": 8.6482e-13,
        "var_c_hi_f": 5.24618e-13,
        "lpf_r_ohm": 11981.3,
        "lpf_c1_f": 4.00125e-11,
        "lpf_c2_f": 1.31335e-12,
        "pre_frac0": 0.30556,
        "pre_frac3": 0.63953,
        "pfd_gain": 0.922802,
        "tuning": {
            0: (4325.00, 4337.92, 4351.69, 4366.14, 4380.75, 4388.03,
                4395.36, 4410.37, 4425.91, 4441.36, 4455.80),
            8: (3876.23, 3886.00, 3896.18, 3907.09, 3918.41, 3923.98,
                3929.44, 3940.27, 3951.38, 3962.95, 3974.34),
            16: (3530.57, 3537.92, 3545.70, 3554.14, 3563.01, 3567.36,
                 3571.56, 3579.52, 3587.44, 3596.11, 3605.34),
        },
        "pump_ua": (165.42, 183.78, 202.14, 220.50, 238.85, 257.20, 275.54, 293.88,
                    312.22, 330.56, 348.89, 367.22, 385.55, 403.87, 422.19, 440.51),
        "pump_vctrl_ua": (311.13, 311.89, 312.22, 312.22, 312.00),
        "step_mhz_per_v": {0.5: 99.12, 0.85: 108.09, 1.2: 115.00},
    },
    "ss": {
        "vdd_v": 1.71,
        "var_c_lo_f": 1.26962e-12,
        "var_c_mid_f": 8.65009e-13,
        "var_c_hi_f": 5.29574e-13,
        "lpf_r_ohm": 14112.8,
        "lpf_c1_f": 4.48946e-11,
        "lpf_c2_f": 1.4743e-12,
        "pre_frac0": 0.308674,
        "pre_frac3": 0.63832,
        "pfd_gain": 0.874481,
        "tuning": {
            0: (4147.82, 4160.41, 4173.82, 4187.77, 4201.95, 4209.07,
                4216.25, 4230.63, 4244.85, 4258.46, 4270.87),
            8: (3686.23, 3695.56, 3705.42, 3715.84, 3726.50, 3731.78,
                3736.97, 3747.14, 3757.26, 3767.38, 3777.00),
            16: (3340.86, 3347.81, 3355.19, 3363.03, 3371.09, 3375.06,
                 3378.92, 3386.29, 3393.58, 3401.17, 3408.62),
        },
        "pump_ua": (133.86, 148.72, 163.57, 178.43, 193.28, 208.13, 222.98, 237.83,
                    252.67, 267.51, 282.35, 297.19, 312.03, 326.86, 341.69, 356.52),
        "pump_vctrl_ua": (251.83, 252.47, 252.67, 252.64, 251.99),
        "step_mhz_per_v": {0.5: 95.25, 0.85: 103.27, 1.2: 99.00},
    },
    "ff": {
        "vdd_v": 1.89,
        "var_c_lo_f": 1.23361e-12,
        "var_c_mid_f": 8.7648e-13,
        "var_c_hi_f": 5.33921e-13,
        "lpf_r_ohm": 10110.1,
        "lpf_c1_f": 3.53877e-11,
        "lpf_c2_f": 1.16113e-12,
        "pre_frac0": 0.301698,
        "pre_frac3": 0.639789,
        "pfd_gain": 0.955676,
        "tuning": {
            0: (4496.96, 4509.66, 4523.49, 4537.95, 4552.61, 4559.83,
                4567.08, 4582.02, 4597.98, 4614.56, 4630.61),
            8: (4069.14, 4079.03, 4089.35, 4100.23, 4111.72, 4117.45,
                4123.08, 4134.25, 4145.80, 4158.23, 4170.73),
            16: (3733.42, 3741.22, 3749.14, 3757.68, 3767.05, 3771.74,
                 3776.28, 3784.89, 3793.53, 3802.90, 3812.89),
        },
        "pump_ua": (205.53, 228.33, 251.13, 273.93, 296.72, 319.50, 342.29, 365.06,
                    387.83, 410.60, 433.36, 456.11, 478.86, 501.61, 524.35, 547.09),
        "pump_vctrl_ua": (386.36, 387.33, 387.83, 387.87, 387.43),
        "step_mhz_per_v": {0.5: 100.56, 0.85: 110.73, 1.2: 122.23},
    },
}


BANDWIDTH_WINDOW = (4.0e6, 6.0e6)
PEAKING_LIMIT = 1.5


def corner_model(corner):
    figures = CORNERS[corner]
    values = {name: value for name, value in figures.items()
              if name not in ("tuning", "pump_ua", "pump_vctrl_ua", "step_mhz_per_v")}
    tuning = {(code, vctrl): freq * 1e6 for code, freqs in figures["tuning"].items()
              for vctrl, freq in zip(TUNING_POINTS, freqs)}
    values.update(fit.oscillator(tuning))
    curve = fit.MeasuredCurve(tuning, values)
    means = np.array(figures["pump_ua"]) * 1e-6
    factor = fit.vctrl_factor(PUMP_POINTS, figures["pump_vctrl_ua"], figures["pump_vctrl_ua"])
    steps = [{"code": 8, "vctrl": vctrl, "gain": gain * 1e6}
             for vctrl, gain in figures["step_mhz_per_v"].items()]
    return values, curve, means, factor, fit.step_ratio(curve, steps)


def outside(records):
    """Points whose bandwidth or peaking misses the rows."""
    return [record for record in records
            if not BANDWIDTH_WINDOW[0] <= record["bandwidth"] <= BANDWIDTH_WINDOW[1]
            or record["peaking"] > PEAKING_LIMIT]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_gain_count_trim_holds_the_rows(corner):
    values, curve, means, factor, ratio = corner_model(corner)
    records = fit.loop_points(values, means, factor, curve=curve, gain_ratio=ratio)
    points = {(record["code"], record["offset"]) for record in records}
    assert len(points) == 17 * len(fit.BAND_OFFSETS)
    misses = outside(records)
    assert not misses, [(m["code"], m["offset"], m["pump"], round(m["bandwidth"] / 1e6, 3),
                         round(m["peaking"], 3)) for m in misses[:5]]


# Listed miss: with the step gains and the pump measured on a moving vctrl,
# the trim from frequency alone also holds tt and ff, and both trims miss ss.
@pytest.mark.xfail(strict=True, reason="listed miss")
def test_trim_from_frequency_alone_misses():
    def frequency_alone(curve):
        def codes(code, f_low, f_high, f_ref):
            return [loopdyn.pump_code_out(curve.centre(code), PUMP_NOMINAL_FREQUENCY,
                                          PUMP_NOMINAL, PUMP_BASE, PUMP_UNIT)]
        return codes

    misses = []
    for corner in ("tt", "ff"):
        values, curve, means, factor, ratio = corner_model(corner)
        misses += outside(fit.loop_points(values, means, factor, curve=curve, gain_ratio=ratio,
                                          pump_codes=frequency_alone(curve)))
    assert misses


def test_trim_constant_leaves_the_most_room_to_the_rows():
    # TRIM_P is the constant, on a grid of 20000, that leaves the most room
    # to the bandwidth and peaking rows over every code, band point and trim
    # outcome at all three corners: the least of bw_min/4 MHz, 6 MHz/bw_max
    # and 1.5 dB/peaking.
    models = [corner_model(corner) for corner in CORNERS]

    def room(trim_p):
        worst = math.inf
        for values, curve, means, factor, ratio in models:
            low, high, peak = fit.worst(fit.loop_points(values, means, factor, trim_p=trim_p,
                                                        curve=curve, gain_ratio=ratio))
            worst = min(worst, low["bandwidth"] / BANDWIDTH_WINDOW[0],
                        BANDWIDTH_WINDOW[1] / high["bandwidth"], PEAKING_LIMIT / peak["peaking"])
        return worst

    grid = [TRIM_P + step * TRIM_P_STEP for step in range(-4, 5)]
    rooms = [room(trim_p) for trim_p in grid]
    assert grid[rooms.index(max(rooms))] == TRIM_P
    assert max(rooms) > 1.0
