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

# Typed from the runs of `make params` of commit b886e67 (model bench,
# benches/model.py, schematic view), made on the withdrawn detector revision,
# whose gain near zero was 1.03 to 1.10. The detector in use has about 2, which
# the trim cannot see, so the bandwidth rows stay open. Tuning in MHz at vctrl
# 0.4, 0.625, 0.85, 1.075 and 1.3 V; pump currents in uA, the mean of up and
# down at every DAC code at 0.85 V, then at code 8 over the same vctrl points.
TUNING_POINTS = (0.4, 0.625, 0.85, 1.075, 1.3)
CORNERS = {
    "tt": {
        "vdd_v": 1.8,
        "var_c_lo_f": 1.03062e-12,
        "var_c_mid_f": 6.96421e-13,
        "var_c_hi_f": 3.89446e-13,
        "lpf_r_ohm": 11981.3,
        "lpf_c1_f": 4.00125e-11,
        "lpf_c2_f": 1.31335e-12,
        "pre_frac0": 0.30556,
        "pre_frac3": 0.63953,
        "pfd_gain": 1.06252,
        "tuning": {
            0: (4341.07, 4373.83, 4406.74, 4442.87, 4473.54),
            8: (3875.84, 3900.26, 3923.51, 3950.58, 3973.92),
            16: (3523.00, 3541.20, 3558.35, 3578.74, 3596.65),
        },
        "pump_ua": (165.42, 183.78, 202.14, 220.50, 238.85, 257.20, 275.54, 293.88, 312.22, 330.56, 348.89, 367.22, 385.55, 403.87, 422.19, 440.51),
        "pump_vctrl_ua": (311.13, 311.89, 312.22, 312.22, 312.00),
    },
    "ss": {
        "vdd_v": 1.71,
        "var_c_lo_f": 1.05242e-12,
        "var_c_mid_f": 6.95152e-13,
        "var_c_hi_f": 3.969e-13,
        "lpf_r_ohm": 14112.8,
        "lpf_c1_f": 4.48946e-11,
        "lpf_c2_f": 1.4743e-12,
        "pre_frac0": 0.308674,
        "pre_frac3": 0.63832,
        "pfd_gain": 1.02615,
        "tuning": {
            0: (4149.98, 4180.45, 4211.33, 4243.07, 4267.67),
            8: (3679.35, 3701.64, 3723.26, 3746.75, 3764.64),
            16: (3329.96, 3346.41, 3362.14, 3379.61, 3392.82),
        },
        "pump_ua": (133.86, 148.72, 163.57, 178.43, 193.28, 208.13, 222.98, 237.83, 252.67, 267.51, 282.35, 297.19, 312.03, 326.86, 341.69, 356.52),
        "pump_vctrl_ua": (251.83, 252.47, 252.67, 252.64, 251.99),
    },
    "ff": {
        "vdd_v": 1.89,
        "var_c_lo_f": 1.02422e-12,
        "var_c_mid_f": 7.11111e-13,
        "var_c_hi_f": 4.0077e-13,
        "lpf_r_ohm": 10110.1,
        "lpf_c1_f": 3.53877e-11,
        "lpf_c2_f": 1.16113e-12,
        "pre_frac0": 0.301698,
        "pre_frac3": 0.639789,
        "pfd_gain": 1.09885,
        "tuning": {
            0: (4527.96, 4561.67, 4596.32, 4635.20, 4671.46),
            8: (4077.17, 4103.53, 4128.54, 4157.84, 4186.59),
            16: (3728.53, 3749.33, 3768.23, 3790.74, 3814.08),
        },
        "pump_ua": (205.53, 228.33, 251.13, 273.93, 296.72, 319.50, 342.29, 365.06, 387.83, 410.60, 433.36, 456.11, 478.86, 501.61, 524.35, 547.09),
        "pump_vctrl_ua": (386.36, 387.33, 387.83, 387.87, 387.43),
    },
}

BANDWIDTH_WINDOW = (4.0e6, 6.0e6)
PEAKING_LIMIT = 1.5


def corner_model(corner):
    figures = CORNERS[corner]
    values = {name: value for name, value in figures.items()
              if name not in ("tuning", "pump_ua", "pump_vctrl_ua")}
    tuning = {(code, vctrl): freq * 1e6 for code, freqs in figures["tuning"].items()
              for vctrl, freq in zip(TUNING_POINTS, freqs)}
    values.update(fit.oscillator(tuning))
    curve = fit.MeasuredCurve(tuning, values)
    means = np.array(figures["pump_ua"]) * 1e-6
    factor = fit.vctrl_factor(TUNING_POINTS, figures["pump_vctrl_ua"], figures["pump_vctrl_ua"])
    return values, curve, means, factor


def outside(records):
    """Points whose bandwidth or peaking misses the rows."""
    return [record for record in records
            if not BANDWIDTH_WINDOW[0] <= record["bandwidth"] <= BANDWIDTH_WINDOW[1]
            or record["peaking"] > PEAKING_LIMIT]


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_gain_count_trim_holds_the_rows(corner):
    values, curve, means, factor = corner_model(corner)
    records = fit.loop_points(values, means, factor, curve=curve)
    assert len({(record["code"], record["offset"]) for record in records}) == 17 * 3
    misses = outside(records)
    assert not misses, [(m["code"], m["offset"], m["pump"], round(m["bandwidth"] / 1e6, 3),
                         round(m["peaking"], 3)) for m in misses[:5]]


def test_trim_from_frequency_alone_misses():
    def frequency_alone(curve):
        def codes(code, f_low, f_high, f_ref):
            return [loopdyn.pump_code_out(curve.centre(code), PUMP_NOMINAL_FREQUENCY,
                                          PUMP_NOMINAL, PUMP_BASE, PUMP_UNIT)]
        return codes

    misses = []
    for corner in CORNERS:
        values, curve, means, factor = corner_model(corner)
        misses += outside(fit.loop_points(values, means, factor, curve=curve,
                                          pump_codes=frequency_alone(curve)))
    assert misses


def test_trim_constant_from_the_typical_corner():
    # Icp*Kvco that puts code 8 at its centre on CENTRE_BANDWIDTH at tt, with
    # the gain seen by the counts (the secant between the two levels) in
    # place of the gain at the centre
    values, curve, means, factor = corner_model("tt")
    vdd = values["vdd_v"]
    low, high = values["pre_frac0"] * vdd, values["pre_frac3"] * vdd
    secant = (curve.frequency(8, high) - curve.frequency(8, low)) / (high - low)
    local = curve.gain(8, fit.VMID)
    c2 = values["lpf_c2_f"] + fit.varactor(values, fit.VMID)
    delay = loopdyn.sampling_delay(curve.centre(8) / 16)

    def bandwidth(icp):
        return loopdyn.bandwidth(icp, values["lpf_r_ohm"], values["lpf_c1_f"], c2, local, 16,
                                 kpd=values["pfd_gain"], delay=delay) - CENTRE_BANDWIDTH

    icp = 300e-6
    low_icp, high_icp = 50e-6, 2e-3
    for _ in range(60):
        icp = math.sqrt(low_icp * high_icp)
        if bandwidth(icp) > 0:
            high_icp = icp
        else:
            low_icp = icp
    unit = np.polyfit(np.arange(16), means, 1)[0]
    derived = trim.trim_constant(icp * secant, unit / vdd, values["pre_frac3"] - values["pre_frac0"])
    assert TRIM_P == pytest.approx(derived, rel=TRIM_P_TOLERANCE)
