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
# Worst code
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("codes", [(16, 8, 0), (0, 8, 16)])
def test_worst_code_in_either_order(codes):
    need = {0: 12e-6, 8: 25e-6, 16: 41e-6}
    least, code = osc_start.worst_code(lambda c, i: i >= need[c], codes=codes)
    assert code == 16
    assert 41e-6 <= least <= 41e-6 * 1.02


def test_worst_code_not_first():
    need = {16: 30e-6, 15: 60e-6, 14: 10e-6}
    least, code = osc_start.worst_code(lambda c, i: i >= need[c], codes=(16, 15, 14))
    assert code == 15
    assert 60e-6 <= least <= 60e-6 * 1.02


def test_worst_code_dead_code():
    least, code = osc_start.worst_code(lambda c, i: c != 8 and i >= 20e-6, codes=(16, 8, 0))
    assert code == 8 and least == math.inf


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
