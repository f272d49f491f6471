# ----------------------------------------------------------------------------
# test_trim.py    pump trim through the loop equations
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import fit, loopdyn, trim
from model.constants import (GAIN_WINDOW, PUMP_BASE, PUMP_NOMINAL, PUMP_NOMINAL_FREQUENCY,
                             PUMP_UNIT, TRIM_BASE, TRIM_P)

CENTRE_BANDWIDTH = 4.9e6
TRIM_P_TOLERANCE = 0.03


# ----------------------------------------------------------------------------
# Arithmetic of the logic
# ----------------------------------------------------------------------------

def test_count_on_target_is_four_windows():
    assert trim.count(16 * 250e6, 250e6, window=256) == 1024
    assert trim.count(16 * 250e6, 250e6) == 4 * GAIN_WINDOW


def test_count_phase_and_slip():
    f_ref = 250e6
    f = 4e9 + 0.3 * 4 * f_ref / GAIN_WINDOW        # 0.3 LSB above an integer count
    assert trim.count(f, f_ref) == 4096
    assert trim.count(f, f_ref, phase=0.8) == 4097
    assert trim.count(f, f_ref, slip=-1) == 4095
    assert trim.count(f, f_ref, phase=0.8, slip=1) == 4098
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
    f_ref, constant = 250e6, 900000
    f_low, f_high = 3.95e9, 4.00e9
    spread = trim.code_spread(f_low, f_high, f_ref, constant)
    ideal = trim.trim(f_low, f_high, f_ref, trim_p=constant)
    assert spread[0] <= ideal <= spread[-1]
    assert spread == list(range(spread[0], spread[-1] + 1))

    # each count is floor(x) - 1 .. floor(x) + 2, so dc moves by 3 LSB either way
    low = math.floor(GAIN_WINDOW * f_low / (4 * f_ref))
    high = math.floor(GAIN_WINDOW * f_high / (4 * f_ref))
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
    dc = GAIN_WINDOW * kvco * 0.334 * vdd / (4 * f_ref)
    code = trim.code_real(dc, 1000, trim_p=constant)
    icp = 18.3e-6 * (code + TRIM_BASE)
    assert icp * kvco == pytest.approx(icp_kvco, rel=1e-9)


# ----------------------------------------------------------------------------
# Trim through the loop equations on measured corner figures
# ----------------------------------------------------------------------------

# Typed from the model bench at tt (signoff sim, commit 5c74305, schematic)
# and from the same step measurements run alone at ss and ff (sim/blocks.py
# measure_step decks on the corner headers, outside the bench, schematic),
# with the detector and pump at code 8 and vctrl free on the filter from
# 0.85 V, and the step gains of code 8 at 0.5, 0.85 and 1.2 V. Tuning in MHz
# at vctrl 0.4, 0.625, 0.85, 1.075 and 1.3 V; pump currents in uA, the mean
# of up and down at every DAC code at 0.85 V, then at code 8 over the same
# vctrl points; step gains in MHz/V.
TUNING_POINTS = (0.4, 0.625, 0.85, 1.075, 1.3)
CORNERS = {
    "tt": {
        "vdd_v": 1.8,
        "var_c_lo_f": 1.03061e-12,
        "var_c_mid_f": 6.96418e-13,
        "var_c_hi_f": 3.89449e-13,
        "lpf_r_ohm": 11981.3,
        "lpf_c1_f": 4.00125e-11,
        "lpf_c2_f": 1.31335e-12,
        "pre_frac0": 0.30556,
        "pre_frac3": 0.63953,
        "pfd_gain": 0.91752,
        "tuning": {
            0: (4341.09, 4373.84, 4406.75, 4442.89, 4473.56),
            8: (3875.85, 3900.26, 3923.52, 3950.59, 3973.93),
            16: (3523.00, 3541.20, 3558.36, 3578.74, 3596.66),
        },
        "pump_ua": (165.42, 183.78, 202.14, 220.50, 238.85, 257.20, 275.54, 293.88, 312.22, 330.56, 348.89, 367.22, 385.55, 403.87, 422.19, 440.51),
        "pump_vctrl_ua": (311.13, 311.89, 312.22, 312.22, 312.00),
        "step_mhz_per_v": {0.5: 107.25, 0.85: 107.19, 1.2: 94.73},
    },
    "ss": {
        "vdd_v": 1.71,
        "var_c_lo_f": 1.04411e-12,
        "var_c_mid_f": 6.92997e-13,
        "var_c_hi_f": 4.15825e-13,
        "lpf_r_ohm": 14112.8,
        "lpf_c1_f": 4.48946e-11,
        "lpf_c2_f": 1.4743e-12,
        "pre_frac0": 0.308674,
        "pre_frac3": 0.63832,
        "pfd_gain": 0.867214,
        "tuning": {
            0: (4134.77, 4164.58, 4195.43, 4225.51, 4248.74),
            8: (3682.95, 3705.41, 3727.45, 3750.43, 3768.10),
            16: (3336.31, 3353.29, 3369.48, 3387.13, 3400.63),
        },
        "pump_ua": (133.85, 148.71, 163.56, 178.42, 193.27, 208.12, 222.96, 237.81, 252.65, 267.49, 282.33, 297.16, 312.00, 326.83, 341.65, 356.48),
        "pump_vctrl_ua": (251.82, 252.45, 252.65, 252.60, 251.93),
        "step_mhz_per_v": {0.5: 98.19, 0.85: 100.52, 1.2: 74.60},
    },
    "ff": {
        "vdd_v": 1.89,
        "var_c_lo_f": 1.02068e-12,
        "var_c_mid_f": 7.14816e-13,
        "var_c_hi_f": 4.18134e-13,
        "lpf_r_ohm": 10110.1,
        "lpf_c1_f": 3.53877e-11,
        "lpf_c2_f": 1.16113e-12,
        "pre_frac0": 0.301693,
        "pre_frac3": 0.639778,
        "pfd_gain": 0.953862,
        "tuning": {
            0: (4510.85, 4543.90, 4579.38, 4617.95, 4653.16),
            8: (4068.74, 4094.73, 4120.68, 4150.04, 4178.02),
            16: (3727.29, 3748.29, 3767.91, 3790.77, 3813.73),
        },
        "pump_ua": (205.55, 228.36, 251.17, 273.97, 296.77, 319.57, 342.36, 365.14, 387.92, 410.70, 433.47, 456.24, 479.00, 501.76, 524.52, 547.27),
        "pump_vctrl_ua": (386.31, 387.35, 387.92, 388.05, 387.78),
        "step_mhz_per_v": {0.5: 114.81, 0.85: 111.45, 1.2: 113.07},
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
    factor = fit.vctrl_factor(TUNING_POINTS, figures["pump_vctrl_ua"], figures["pump_vctrl_ua"])
    steps = [{"code": 8, "vctrl": vctrl, "gain": gain * 1e6}
             for vctrl, gain in figures["step_mhz_per_v"].items()]
    return values, curve, means, factor, fit.step_ratio(curve, steps)


def outside(records):
    """Points whose bandwidth or peaking misses the rows."""
    return [record for record in records
            if not BANDWIDTH_WINDOW[0] <= record["bandwidth"] <= BANDWIDTH_WINDOW[1]
            or record["peaking"] > PEAKING_LIMIT]


# Listed misses: on the spline curves with the settled counts, the varactor's
# ripple takes the greatest bandwidth over 6 MHz at ff and tt (local gain
# above the counted secant near 1 V), and at ss the least stays near 3.6 MHz.
@pytest.mark.parametrize("corner", [
    pytest.param("ff", marks=pytest.mark.xfail(strict=True, reason="listed miss")),
    pytest.param("ss", marks=pytest.mark.xfail(strict=True, reason="listed miss")),
    pytest.param("tt", marks=pytest.mark.xfail(strict=True, reason="listed miss"))])
def test_gain_count_trim_holds_the_rows(corner):
    values, curve, means, factor, ratio = corner_model(corner)
    records = fit.loop_points(values, means, factor, curve=curve, gain_ratio=ratio)
    assert len({(record["code"], record["offset"]) for record in records}) == 17 * len(fit.BAND_OFFSETS)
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


# Listed miss: on the spline curves the typed tt figures centre at about
# 1008000, 9 % below TRIM_P, because the ripple's peaks raise the greatest
# bandwidth at tt to over 6 MHz.
@pytest.mark.xfail(strict=True, reason="listed miss")
def test_trim_constant_from_the_typical_corner():
    # TRIM_P puts the geometric mean of the least and greatest bandwidth at
    # tt, over every code, band point and trim outcome, on CENTRE_BANDWIDTH.
    # The DAC's steps make the centre move in jumps, so the constant is the
    # least one whose centre reaches CENTRE_BANDWIDTH within the tolerance.
    values, curve, means, factor, ratio = corner_model("tt")

    def centre(trim_p):
        low, high, _ = fit.worst(fit.loop_points(values, means, factor, trim_p=trim_p,
                                                 curve=curve, gain_ratio=ratio))
        return math.sqrt(low["bandwidth"] * high["bandwidth"])

    low_p, high_p = 0.5 * TRIM_P, 1.5 * TRIM_P
    assert centre(low_p) < CENTRE_BANDWIDTH < centre(high_p)
    for _ in range(30):
        middle = 0.5 * (low_p + high_p)
        if centre(middle) >= CENTRE_BANDWIDTH * (1 - TRIM_P_TOLERANCE):
            high_p = middle
        else:
            low_p = middle
    assert TRIM_P == pytest.approx(high_p, rel=TRIM_P_TOLERANCE)
    assert abs(centre(TRIM_P) / CENTRE_BANDWIDTH - 1) <= TRIM_P_TOLERANCE
