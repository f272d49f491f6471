# ----------------------------------------------------------------------------
# test_looprun.py    timing and presets of the transistor loop run
# ----------------------------------------------------------------------------

import math
import os

import numpy as np
import pytest

from model.constants import TRIM_BASE, TRIM_P
from sim import loopdeck, looprun


# ----------------------------------------------------------------------------
# Step and stop
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("f_ref", [244e6, 250e6, 256e6])
def test_step_falls_midway_between_reference_edges(f_ref):
    period_ns = 1e9 / f_ref
    step_ns, stop_ns = looprun.step_timing(4.137, f_ref)
    cycles = (step_ns - 4.137) / period_ns
    assert cycles == pytest.approx(looprun.STEP_CYCLES - 0.5)
    edges = 4.137 + period_ns * np.arange(200)
    assert np.count_nonzero(edges < step_ns) == looprun.STEP_CYCLES


@pytest.mark.parametrize("f_ref", [244e6, 256e6])
def test_window_starts_after_settling(f_ref):
    period_ns = 1e9 / f_ref
    step_ns, stop_ns = looprun.step_timing(4.0, f_ref)
    edges = 4.0 + period_ns * np.arange(int(stop_ns / period_ns) + 2)
    inside = edges[edges <= stop_ns - 0.5 * period_ns]
    window = inside[-loopdeck.LAST_CYCLES:]
    assert window[0] >= step_ns + looprun.SETTLE_NS
    assert window[0] < step_ns + looprun.SETTLE_NS + 2 * period_ns
    assert stop_ns < 500.0
    assert stop_ns == round(stop_ns)


# ----------------------------------------------------------------------------
# Tuning curve
# ----------------------------------------------------------------------------

def test_curve_slope_of_a_parabola():
    curve = {v: 3.9e9 + 120e6 * (v - 0.4) - 20e6 * (v - 0.4) ** 2 for v in (0.4, 0.85, 1.3)}
    assert looprun.curve_slope(curve, 0.4) == pytest.approx(120e6)
    assert looprun.curve_slope(curve, 1.0) == pytest.approx(120e6 - 40e6 * 0.6)


def test_curve_slope_refuses_a_falling_curve():
    curve = {0.4: 4.0e9, 0.85: 3.95e9, 1.3: 3.9e9}
    with pytest.raises(ValueError):
        looprun.curve_slope(curve, 0.85)


# ----------------------------------------------------------------------------
# Pump trim from the gain levels
# ----------------------------------------------------------------------------

LEVELS = (0.3, 0.4, 0.5, 0.7)      # precharge levels over vdd


def test_trimmed_pump_known_answer():
    # code 11 at ff, 250 MHz: counts floor(2048 f / 1 GHz) of 8096 and 8226
    code, real = looprun.trimmed_pump(3.9536e9, 4.0170e9, 250e6)
    assert real == pytest.approx(TRIM_P / (130 * 1000) - TRIM_BASE)
    assert code == math.floor(real + 0.5)


def test_trimmed_pump_follows_the_gain_and_the_reference():
    _, real = looprun.trimmed_pump(3.9536e9, 4.0170e9, 250e6)
    _, doubled = looprun.trimmed_pump(3.9536e9 - 31.7e6, 4.0170e9 + 31.7e6, 250e6)
    assert doubled + TRIM_BASE == pytest.approx((real + TRIM_BASE) / 2, rel=0.02)
    # At 244 MHz (register 976) the same frequencies count 8296 and 8429.
    # The count and the register scale together, so the code barely moves.
    _, slow = looprun.trimmed_pump(3.9536e9, 4.0170e9, 244e6)
    assert slow == pytest.approx(TRIM_P / (133 * 976) - TRIM_BASE)
    assert slow + TRIM_BASE == pytest.approx(real + TRIM_BASE, rel=0.02)


def test_trimmed_pump_refuses_swapped_or_equal_levels():
    with pytest.raises(ValueError):
        looprun.trimmed_pump(4.0170e9, 3.9536e9, 250e6)
    with pytest.raises(ValueError):
        looprun.trimmed_pump(4.0e9, 4.0e9, 250e6)


class Calls(list):
    """Runs as (folder, vctrl, codes), with the (nice, weight) of each in pools."""


def fake_oscillator(monkeypatch, gain=100e6):
    """Settling runs on a straight tuning curve; records every run as
    (folder, vctrl, code)."""
    calls, decks, pools = Calls(), {}, []

    def settle_deck(header, netlists, code, vctrl):
        return (code, vctrl)

    def run(deck, folder, name, expect=(), nice=None, weight=1):
        decks[os.path.join(folder, "settle.data")] = deck
        calls.append((folder, deck[1], (deck[0],)))
        pools.append((nice, weight))

    def settled_levels(path):
        code, vctrl = decks[path]
        return 3.9e9 + gain * vctrl, 0.0, {}, 0.9

    monkeypatch.setattr(looprun.loopdeck, "settle_deck", settle_deck)
    monkeypatch.setattr(looprun.spice, "run", run)
    monkeypatch.setattr(looprun.loopdeck, "settled_levels", settled_levels)
    calls.pools = pools
    return calls


def test_level_frequencies_simulate_the_code_at_each_level(monkeypatch, tmp_path):
    calls = fake_oscillator(monkeypatch)
    found = looprun.level_frequencies("h", ["n"], str(tmp_path), 11, LEVELS, 1.89)
    assert sorted(found) == [0, 3]
    assert found[0] == pytest.approx((0.3 * 1.89, 3.9e9 + 100e6 * 0.3 * 1.89))
    assert found[3] == pytest.approx((0.7 * 1.89, 3.9e9 + 100e6 * 0.7 * 1.89))
    assert sorted(vctrl for _, vctrl, _ in calls) == pytest.approx([0.567, 1.323])
    assert {codes for _, _, codes in calls} == {(11,)}
    assert len({folder for folder, _, _ in calls}) == 2
    # ahead of the whole-loop run, in its own pool, one slot a deck
    assert calls.pools == [(looprun.spice.FOREGROUND, 1)] * 2


def test_level_frequencies_and_trim_known_answer(monkeypatch, tmp_path):
    fake_oscillator(monkeypatch, gain=100e6)
    found = looprun.level_frequencies("h", ["n"], str(tmp_path), 11, LEVELS, 1.89)
    code, real = looprun.trimmed_pump(found[0][1], found[3][1], 250e6)
    # 3.9567 and 4.0323 GHz count 8103 and 8258
    assert real == pytest.approx(TRIM_P / (155 * 1000) - TRIM_BASE)
    assert code == math.floor(real + 0.5)


def test_level_frequencies_with_levels_falling_fail_in_the_trim(monkeypatch, tmp_path):
    fake_oscillator(monkeypatch)
    found = looprun.level_frequencies("h", ["n"], str(tmp_path), 11, LEVELS[::-1], 1.89)
    with pytest.raises(ValueError):
        looprun.trimmed_pump(found[0][1], found[3][1], 250e6)


@pytest.mark.parametrize("fractions", [(0.3, 0.4, 0.5), (0.3, 0.4, 0.5, float("nan")),
                                       (0.0, 0.4, 0.5, 0.7), (0.3, 0.4, 0.5, 1.2)])
def test_level_frequencies_refuse_missing_or_garbled_levels(monkeypatch, tmp_path, fractions):
    calls = fake_oscillator(monkeypatch)
    with pytest.raises(ValueError):
        looprun.level_frequencies("h", ["n"], str(tmp_path), 11, fractions, 1.89)
    assert calls == []


# ----------------------------------------------------------------------------
# Model on the same step (the plant replaced by a stand-in)
# ----------------------------------------------------------------------------

def test_model_step_runs_the_same_presets(tmp_path, monkeypatch):
    calls = {}
    f_ref = 256e6
    period = 1 / f_ref

    def build_step(simulator, folder):
        calls["build"] = (simulator, folder)
        return "program"

    def phase_step(program, params_path, bank, icp, vctrl, f, stop_ns, **options):
        calls["step"] = dict(params=params_path, bank=bank, icp=icp, vctrl=vctrl, f=f,
                             stop_ns=stop_ns, **options)
        times = 4.2e-9 + period * np.arange(int(stop_ns * 1e-9 / period) - 1)
        return list(times), list(np.zeros_like(times))

    monkeypatch.setattr(looprun.hdl, "build_step", build_step)
    monkeypatch.setattr(looprun.hdl, "phase_step", phase_step)
    monkeypatch.setattr(looprun, "plant_preset", lambda path, preset, f: (0.9871, -1.5e6))
    preset = {"code": 2, "pump": 11, "vctrl": 1.0157}
    step_ns, stop_ns = looprun.step_timing(4.135, f_ref)
    (times, errors, step_time), plant = looprun.model_step("p.txt", str(tmp_path / "m"), f_ref,
                                                           preset, 4.135, step_ns, stop_ns)
    step = calls["step"]
    assert calls["build"][0] == "icarus"
    # the same bank and pump codes, and vctrl and vz where the plant meets the target
    assert (step["bank"], step["icp"], step["vctrl"], step["vz"]) == (2, 11, 0.9871, 0.9871)
    assert plant == {"model_preset_vctrl_v": 0.9871, "model_preset_offset_mhz": -1.5}
    assert step["step_ns"] == step_ns and step["ref_start_ns"] == 4.135
    assert step["step_ps"] == looprun.STEP_PS and step["warm"] is True
    assert step["stop_ns"] > stop_ns + 1e9 / f_ref
    assert step_time == pytest.approx(4.2e-9 + (looprun.STEP_CYCLES - 0.5) * period)
    assert np.count_nonzero(times < step_time) == looprun.STEP_CYCLES


def test_model_step_compares_cycle_by_cycle_with_the_transistors(tmp_path, monkeypatch):
    f_ref = 250e6
    period = 1 / f_ref
    ref_start_ns = 4.135
    step_ns, stop_ns = looprun.step_timing(ref_start_ns, f_ref)

    def response(times, first):
        since = times - (first + looprun.STEP_CYCLES * period)
        return np.where(since >= -1e-12, -100e-12 * np.exp(-np.clip(since, 0, None) / 80e-9), 0.0)

    def phase_step(program, params_path, bank, icp, vctrl, f, stop, **options):
        times = 4.3e-9 + period * np.arange(int(stop * 1e-9 / period) - 1)
        return list(times), list(0.8 * response(times, 4.3e-9))

    monkeypatch.setattr(looprun.hdl, "build_step", lambda simulator, folder: None)
    monkeypatch.setattr(looprun.hdl, "phase_step", phase_step)
    monkeypatch.setattr(looprun, "plant_preset", lambda path, preset, f: (0.6, 0.0))
    predicted, _ = looprun.model_step("p.txt", str(tmp_path), f_ref,
                                      {"code": 6, "pump": 6, "vctrl": 0.6}, ref_start_ns,
                                      step_ns, stop_ns)
    edges = ref_start_ns * 1e-9 + 0.12e-9 + period * np.arange(int(stop_ns * f_ref * 1e-9) - 1)
    measured = (edges, response(edges, edges[0]), step_ns * 1e-9)
    error = looprun.measure.trajectory_error_pct(measured, predicted, 100e-12, period)
    assert error == pytest.approx(20.0)


def plant_values(f0):
    """Oscillator parameters of a plant whose code 0 runs at f0 at 0.85 V."""
    return {"osc_f0_hz": f0, "osc_ratio": 0.0334, "osc_vmid_v": 0.85,
            "osc_k1_hz_per_v": 150e6, "osc_k2_hz_per_v2": -2e6}


@pytest.mark.parametrize("f0, transistor_vctrl", [(4.4e9, 0.62), (4.4e9, 0.95), (4.41e9, 0.62)])
def test_plant_preset_meets_the_target(monkeypatch, f0, transistor_vctrl):
    values = plant_values(f0)
    monkeypatch.setattr(looprun.params, "read", lambda path: values)
    code, f_ref = 6, 250e6
    vctrl, offset = looprun.plant_preset("p.txt", {"code": code, "vctrl": transistor_vctrl}, f_ref)
    assert looprun.fit.frequency(values, code, vctrl) == pytest.approx(16 * f_ref, abs=1.0)
    # the offset is the plant's frequency at the transistors' vctrl less the target,
    # so a plant running fast there sits lower, and its offset is positive
    expected = looprun.fit.frequency(values, code, transistor_vctrl) - 16 * f_ref
    assert offset == pytest.approx(expected, abs=1.0)
    assert abs(offset) > 1e6
    assert (offset > 0) == (vctrl < transistor_vctrl)


def test_plant_preset_refuses_a_target_out_of_reach(monkeypatch):
    monkeypatch.setattr(looprun.params, "read", lambda path: plant_values(4.4e9))
    with pytest.raises(looprun.fit.FitFailed):
        looprun.plant_preset("p.txt", {"code": 0, "vctrl": 0.85}, 250e6)


# ----------------------------------------------------------------------------
# Settled error
# ----------------------------------------------------------------------------

def test_settled_error_takes_the_window_before_the_count():
    period = 4e-9
    times = 4e-9 + period * np.arange(120)
    errors = np.where(np.arange(120) < 3, 0.0, 5e-12)
    errors[80:] = 9e-12                             # past the transistor's span
    errors[50] = 37e-12                             # inside the window
    step_time = 4e-9 + 2.5 * period
    cycles = 77                                     # edges 3 .. 79
    found = looprun.settled_error((times, errors, step_time), cycles)
    assert found == pytest.approx((31 * 5e-12 + 37e-12) / 32)
    assert looprun.step_cycles((times, errors, step_time)).size == 117
    with pytest.raises(ValueError):
        looprun.settled_error((times, errors, step_time), 200)
    with pytest.raises(ValueError):
        looprun.settled_error((times, errors, step_time), 20)


def test_preset_decks_run_in_the_foreground_pool(monkeypatch, tmp_path):
    runs = []

    def run(deck, folder, name, expect=(), nice=None, weight=1):
        runs.append((name, nice, weight))

    monkeypatch.setattr(looprun.oscdeck.spice, "run", run)
    monkeypatch.setattr(looprun.oscdeck.spice, "read_wrdata",
                        lambda path, count: (np.zeros(2), [np.zeros(2)] * count))
    monkeypatch.setattr(looprun.oscdeck, "tank_frequency", lambda time, diff: 4.0e9)
    points = looprun.measure_oscillator("h", "n", str(tmp_path))
    assert sorted(points) == sorted((code, vctrl) for code in (0, 16)
                                    for vctrl in (looprun.presets.CENTRE, looprun.presets.UPPER))
    assert [(nice, weight) for _, nice, weight in runs] == [(looprun.spice.FOREGROUND, 1)] * 2
    # a block bench's deck of many oscillators stays in the background, two slots
    looprun.oscdeck.simulate("h", "n", str(tmp_path), 0.85, tuple(range(9)))
    assert runs[-1][1:] == (looprun.spice.BACKGROUND, looprun.spice.HEAVY)
