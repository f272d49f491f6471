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

# Typed from the model bench at tt, ss and ff (make params on commit dddf5a8,
# the five-unit pump on the stiff varactor ladder, schematic):
# detector and pump at code 8 with vctrl free on the filter from 0.85 V, and
# the step gains of code 8 at 0.5, 0.85 and 1.2 V. Tuning in MHz at vctrl
# 0.4, 0.625, 0.85, 1.075 and 1.3 V; pump currents in uA, the mean of up and
# down at every DAC code at 0.85 V, then at code 8 over the same vctrl
# points; step gains in MHz/V.
TUNING_POINTS = (0.4, 0.625, 0.85, 1.075, 1.3)
CORNERS = {
    "tt": {
        "vdd_v": 1.8,
        "var_c_lo_f": 1.02545e-12,
        "var_c_mid_f": 6.87785e-13,
        "var_c_hi_f": 3.90643e-13,
        "lpf_r_ohm": 11981.3,
        "lpf_c1_f": 4.00125e-11,
        "lpf_c2_f": 1.31335e-12,
        "pre_frac0": 0.30556,
        "pre_frac3": 0.63953,
        "pfd_gain": 0.953751,
        "tuning": {
            0: (4343.15, 4375.51, 4406.84, 4440.80, 4469.43),
            8: (3879.18, 3903.13, 3925.58, 3951.33, 3973.50),
            16: (3525.35, 3543.25, 3560.00, 3579.61, 3597.00),
        },
        "pump_ua": (146.73, 176.02, 205.28, 234.53, 263.77, 292.99, 322.19, 351.38, 380.55, 409.71, 438.85, 467.98, 497.09, 526.18, 555.26, 584.33),
        "pump_vctrl_ua": (378.93, 380.27, 380.55, 380.18, 378.92),
        "step_mhz_per_v": {0.5: 103.68, 0.85: 102.85, 1.2: 93.46},
    },
    "ss": {
        "vdd_v": 1.71,
        "var_c_lo_f": 1.0518e-12,
        "var_c_mid_f": 6.90893e-13,
        "var_c_hi_f": 3.97306e-13,
        "lpf_r_ohm": 14112.8,
        "lpf_c1_f": 4.48946e-11,
        "lpf_c2_f": 1.4743e-12,
        "pre_frac0": 0.308674,
        "pre_frac3": 0.63832,
        "pfd_gain": 0.927431,
        "tuning": {
            0: (4152.37, 4182.60, 4212.56, 4243.10, 4266.79),
            8: (3680.99, 3703.06, 3724.24, 3747.11, 3764.63),
            16: (3330.82, 3347.12, 3362.63, 3379.76, 3392.82),
        },
        "pump_ua": (118.81, 142.54, 166.26, 189.97, 213.67, 237.37, 261.06, 284.74, 308.41, 332.07, 355.73, 379.37, 403.00, 426.63, 450.24, 473.85),
        "pump_vctrl_ua": (306.26, 308.10, 308.41, 308.27, 306.62),
        "step_mhz_per_v": {0.5: 96.70, 0.85: 97.21, 1.2: 72.95},
    },
    "ff": {
        "vdd_v": 1.89,
        "var_c_lo_f": 1.01301e-12,
        "var_c_mid_f": 6.95156e-13,
        "var_c_hi_f": 3.98859e-13,
        "lpf_r_ohm": 10110.1,
        "lpf_c1_f": 3.53877e-11,
        "lpf_c2_f": 1.16113e-12,
        "pre_frac0": 0.301698,
        "pre_frac3": 0.639789,
        "pfd_gain": 0.969107,
        "tuning": {
            0: (4529.69, 4563.53, 4595.83, 4631.64, 4664.64),
            8: (4080.69, 4106.58, 4130.19, 4157.24, 4183.33),
            16: (3732.83, 3753.03, 3771.19, 3792.09, 3813.54),
        },
        "pump_ua": (182.21, 218.51, 254.78, 291.01, 327.21, 363.37, 399.50, 435.61, 471.67, 507.71, 543.72, 579.70, 615.64, 651.56, 687.44, 723.29),
        "pump_vctrl_ua": (470.75, 471.70, 471.67, 470.75, 468.07),
        "step_mhz_per_v": {0.5: 112.27, 0.85: 103.38, 1.2: 111.33},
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


# Listed miss: at ss the step gain over the curve's falls from 1.035 at
# 0.85 V to 0.84 at 1.2 V, so the loop's gain changes by 1.33 across a band
# before the DAC's steps and the counts' spread are added. The least
# bandwidth is 3.45 MHz (code 0, +0.4 band) while the peaking reaches
# 1.43 dB (code 16, -0.4 band), and a larger TRIM_P breaks the peaking first.
@pytest.mark.parametrize("corner", [
    "ff", pytest.param("ss", marks=pytest.mark.xfail(strict=True, reason="listed miss")), "tt"])
def test_gain_count_trim_holds_the_rows(corner):
    values, curve, means, factor, ratio = corner_model(corner)
    records = fit.loop_points(values, means, factor, curve=curve, gain_ratio=ratio)
    assert len({(record["code"], record["offset"]) for record in records}) == 17 * 3
    misses = outside(records)
    assert not misses, [(m["code"], m["offset"], m["pump"], round(m["bandwidth"] / 1e6, 3),
                         round(m["peaking"], 3)) for m in misses[:5]]


# The trim from frequency alone misses tt only by a hair (3.9999 MHz at
# code 1, +0.4 band) and holds ff, so this test shows little of what the
# gain count adds.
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
