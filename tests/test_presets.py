# ----------------------------------------------------------------------------
# test_presets.py    presets of the loop bench
# ----------------------------------------------------------------------------

import math

import pytest

from model import constants
from model import presets
from sim import measure


# tank whose varactor lowers C as vctrl rises
def tank(code, vctrl, c0=1.25e-12, cu=0.05e-12, dcdv=0.04e-12, inductance=1e-9):
    capacitance = c0 + code * cu - dcdv * (vctrl - presets.CENTRE)
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def points(**kwargs):
    return {(code, v): tank(code, v, **kwargs) for code in (0, 16) for v in (presets.CENTRE, presets.UPPER)}


def test_target_on_a_code_centre():
    target = tank(8, presets.CENTRE)
    preset = presets.presets(points(), target)
    assert preset["code"] == 8
    assert preset["f_code"] == pytest.approx(target, rel=1e-9)
    assert preset["vctrl"] == pytest.approx(presets.CENTRE, abs=1e-6)


def test_vctrl_moves_with_the_sign_of_the_offset():
    centre = tank(8, presets.CENTRE)
    gain = (tank(8, presets.UPPER) - centre) / (presets.UPPER - presets.CENTRE)
    above = presets.presets(points(), centre + 10e6)
    below = presets.presets(points(), centre - 10e6)
    assert above["code"] == below["code"] == 8
    assert above["vctrl"] == pytest.approx(presets.CENTRE + 10e6 / gain, abs=0.01)
    assert below["vctrl"] == pytest.approx(presets.CENTRE - 10e6 / gain, abs=0.01)


def test_a_given_code_replaces_the_nearest_and_moves_vctrl():
    # Halfway between the centres of codes 8 and 9, code 8 runs fast and
    # needs vctrl 0.25 V below the centre, code 9 the same above it.
    steep = points(dcdv=0.1e-12)
    target = 0.5 * (tank(8, presets.CENTRE, dcdv=0.1e-12) + tank(9, presets.CENTRE, dcdv=0.1e-12))
    fast = presets.presets(steep, target, code=8)
    slow = presets.presets(steep, target, code=9)
    assert (fast["code"], slow["code"]) == (8, 9)
    assert fast["vctrl"] == pytest.approx(presets.CENTRE - 0.25, abs=0.01)
    assert slow["vctrl"] == pytest.approx(presets.CENTRE + 0.25, abs=0.01)
    assert presets.presets(points(), tank(8, presets.CENTRE), code=8) == presets.presets(
        points(), tank(8, presets.CENTRE))
    for code in (-1, 17, 8.5, "8"):
        with pytest.raises(ValueError):
            presets.presets(points(), target, code=code)


def test_pump_code_follows_the_cube_law():
    low = presets.presets(points(), tank(14, presets.CENTRE))
    high = presets.presets(points(), tank(2, presets.CENTRE))
    # a lower band has less gain and takes more pump current
    assert low["pump"] > high["pump"]
    expected = (constants.PUMP_NOMINAL * (constants.PUMP_NOMINAL_FREQUENCY / low["f_code"]) ** 3
                - constants.PUMP_BASE) / constants.PUMP_UNIT
    assert low["pump"] == min(max(round(expected), 0), 15)


def test_refuses_a_dead_varactor():
    flat = points(dcdv=0.0)
    with pytest.raises(ValueError):
        presets.presets(flat, tank(8, presets.CENTRE, dcdv=0.0))


def test_refuses_missing_point():
    partial = points()
    del partial[16, presets.UPPER]
    with pytest.raises(KeyError):
        presets.presets(partial, tank(8, presets.CENTRE))


# tuning point
def test_tuning_point_on_a_known_parabola():
    curve = {v: 3.9e9 + 100e6 * v + 20e6 * v * v for v in (0.4, 0.85, 1.3)}
    target = 3.9e9 + 100e6 * 0.7 + 20e6 * 0.49
    assert measure.tuning_point(curve, target) == pytest.approx(0.7, abs=1e-6)


def test_tuning_point_clamps_outside_the_band():
    curve = {0.4: 3.95e9, 0.85: 4.0e9, 1.3: 4.05e9}
    assert measure.tuning_point(curve, 3.9e9) == 0.4
    assert measure.tuning_point(curve, 4.1e9) == 1.3


def test_tuning_point_refuses_a_falling_or_garbled_curve():
    with pytest.raises(ValueError):
        measure.tuning_point({0.4: 4.05e9, 0.85: 4.0e9, 1.3: 3.95e9}, 4.0e9)
    with pytest.raises(ValueError):
        measure.tuning_point({0.4: 3.95e9, 0.85: float("nan"), 1.3: 4.05e9}, 4.0e9)
