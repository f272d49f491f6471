# ----------------------------------------------------------------------------
# test_osc_start.py    start-margin search on known answers
# ----------------------------------------------------------------------------

import importlib.util
import math
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("osc_start", os.path.join(ROOT, "benches", "osc_start.py"))
osc_start = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(osc_start)


def threshold(least):
    return lambda current: current >= least


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("least", [3e-6, 37e-6, 150e-6])
def test_least_current_finds_threshold(least):
    found = osc_start.least_current(threshold(least))
    assert least <= found <= least * 1.02


def test_least_current_is_never_below_a_failing_current():
    found = osc_start.least_current(threshold(40e-6))
    assert found >= 40e-6
    assert found < 80e-6


def test_least_current_counts_steps():
    calls = []

    def starts(current):
        calls.append(current)
        return current >= 50e-6

    osc_start.least_current(starts, steps=5)
    assert len(calls) == 6


def test_nothing_starts_gives_inf():
    assert osc_start.least_current(lambda current: False) == math.inf


def test_bad_bounds_fail():
    with pytest.raises(osc_start.MarginError):
        osc_start.least_current(threshold(1e-5), low=1e-4, high=1e-5)


# ----------------------------------------------------------------------------
# Coarse stop and step count
# ----------------------------------------------------------------------------

def test_steps_for_full_range_is_eight():
    assert osc_start.steps_for(osc_start.LOW, osc_start.HIGH) == 8


def test_steps_for_narrow_bracket_is_fewer():
    assert osc_start.steps_for(60e-6, osc_start.HIGH) == 6


def test_steps_for_bad_bracket_fails():
    with pytest.raises(osc_start.MarginError):
        osc_start.steps_for(5e-5, 5e-5)


@pytest.mark.parametrize("least", [8e-6, 120e-6])
def test_coarse_stop_far_from_line(least):
    calls = []

    def starts(current):
        calls.append(current)
        return current >= least

    found = osc_start.least_current(starts, line=40e-6)
    assert least <= found <= least * osc_start.COARSE
    assert len(calls) == 8


def test_fine_search_near_line():
    calls = []

    def starts(current):
        calls.append(current)
        return current >= 41e-6

    found = osc_start.least_current(starts, line=40e-6)
    assert 41e-6 <= found <= 41e-6 * 1.02
    assert len(calls) == 9


# ----------------------------------------------------------------------------
# Worst point
# ----------------------------------------------------------------------------

def need_of(table):
    return lambda point, current: current >= table[point]


@pytest.mark.parametrize("points", [(16, 8, 0), (0, 8, 16)])
def test_worst_point_in_either_order(points):
    need = {0: 12e-6, 8: 25e-6, 16: 41e-6}
    least, point = osc_start.worst_point(need_of(need), points)
    assert point == 16
    assert 41e-6 <= least <= 41e-6 * 1.02


def test_worst_point_not_first():
    need = {16: 30e-6, 15: 60e-6, 14: 10e-6}
    least, point = osc_start.worst_point(need_of(need), (16, 15, 14))
    assert point == 15
    assert 60e-6 <= least <= 60e-6 * 1.02


def test_worst_point_dead_point():
    least, point = osc_start.worst_point(lambda p, i: p != 8 and i >= 20e-6, (16, 8, 0))
    assert point == 8 and least == math.inf


def test_worst_point_across_vctrl():
    need = {(0.4, 16): 65e-6, (0.4, 0): 20e-6, (1.3, 16): 50e-6, (1.3, 0): 70e-6}
    least, point = osc_start.worst_point(need_of(need), list(need))
    assert point == (1.3, 0)
    assert 70e-6 <= least <= 70e-6 * 1.02


def test_worst_point_costs_one_run_for_a_point_that_is_not_worse():
    need = {16: 65e-6, 15: 30e-6, 14: 64e-6}
    runs = []

    def starts(point, current):
        runs.append(point)
        return current >= need[point]

    osc_start.worst_point(starts, (16, 15, 14))
    assert runs.count(15) == 1 and runs.count(14) == 1


def test_worse_point_is_searched_from_the_worst_so_far():
    need = {16: 30e-6, 15: 90e-6}
    currents = []

    def starts(point, current):
        if point == 15:
            currents.append(current)
        return current >= need[point]

    osc_start.worst_point(starts, (16, 15))
    assert min(currents) >= 30e-6
    assert len(currents) == 1 + 1 + osc_start.steps_for(30e-6 * 1.02, osc_start.HIGH)


def test_worst_point_with_no_points_fails():
    with pytest.raises(osc_start.MarginError):
        osc_start.worst_point(need_of({}), ())


# ----------------------------------------------------------------------------
# Margin and run figures
# ----------------------------------------------------------------------------

def test_margin_ratio_and_direction():
    assert osc_start.margin(80e-6, 32e-6) == pytest.approx(2.5)
    assert osc_start.margin(32e-6, 80e-6) == pytest.approx(0.4)


@pytest.mark.parametrize("delivered", [0.0, -1e-6, math.nan])
def test_margin_refuses_bad_delivered(delivered):
    with pytest.raises(osc_start.MarginError):
        osc_start.margin(delivered, 30e-6)


def test_started_threshold():
    assert osc_start.started({"late_peak": 0.12})
    assert not osc_start.started({"late_peak": 0.05})


@pytest.mark.parametrize("figures", [{}, {"late_peak": math.nan}, {"early_peak": 0.5}])
def test_started_refuses_missing_peak(figures):
    with pytest.raises(osc_start.MarginError):
        osc_start.started(figures)


def test_start_deck_sets_current_and_code():
    deck = osc_start.start_deck("h.spice", "n.spice", 5, 0.4, 31.5e-6)
    assert "ibench vdd    ibias  3.15e-05" in deck
    assert deck.count("vdd 500") == 5
    assert deck.count(" 0 500") == 11
    assert "vctl   vctrl  0      0.4" in deck
