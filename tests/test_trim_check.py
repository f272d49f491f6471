# ----------------------------------------------------------------------------
# test_trim_check.py    the pump trim check's judgement and inputs
# ----------------------------------------------------------------------------

import importlib.util
import os

import numpy as np
import pytest

from model import fit, params
from sim import blocks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("trim_check",
                                              os.path.join(ROOT, "benches", "trim_check.py"))
trim_check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_check)


def tt_set():
    return params.read(os.path.join(ROOT, "model", "params", "tt.txt"))


def law_pump(values, scale_up=1.0, scale_dn=1.0):
    """Pump currents on the set's own DAC law, flat over vctrl, sides scaled."""
    means = values["cp_i0_a"] + values["cp_iu_a"] * np.arange(blocks.DAC_CODES)
    flat = np.full(len(blocks.PUMP_POINTS), means[blocks.PUMP_CODE])
    return {"up": scale_up * means, "dn": scale_dn * means,
            "up_vctrl": scale_up * flat, "dn_vctrl": scale_dn * flat}


def test_window_is_the_specifications():
    assert trim_check.window() == (4.0, 6.0)


def test_window_without_its_rows_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "peaking"\nfigure = "model.peaking_db"\nmax = 1.5\n')
    with pytest.raises(trim_check.TrimCheckFailed):
        trim_check.window(str(limits))


def test_the_sets_own_pump_passes_with_its_known_bandwidth():
    values = tt_set()
    figures, misses = trim_check.judge(values, law_pump(values), (4.0, 6.0))
    assert misses == []
    # The same loop points through the fit directly: the judgement adds nothing.
    means = fit.pump_means(law_pump(values))
    low, high, _ = fit.worst(fit.loop_points(values, means, lambda v: 1.0))
    assert figures["bw_min_mhz"] == pytest.approx(low["bandwidth"] / 1e6)
    assert figures["bw_max_mhz"] == pytest.approx(high["bandwidth"] / 1e6)
    assert 4.0 < figures["bw_min_mhz"] < figures["bw_max_mhz"] < 6.0


def test_half_the_pump_misses_low_and_twice_misses_high():
    values = tt_set()
    _, low = trim_check.judge(values, law_pump(values, 0.5, 0.5), (4.0, 6.0))
    _, high = trim_check.judge(values, law_pump(values, 2.0, 2.0), (4.0, 6.0))
    assert len(low) == 1 and "below 4.0 MHz" in low[0]
    assert len(high) == 1 and "above 6.0 MHz" in high[0]


def test_a_weak_up_side_alone_is_caught():
    # the fault's shape: one side of the pump weak, the other as drawn
    values = tt_set()
    _, misses = trim_check.judge(values, law_pump(values, scale_up=0.4), (4.0, 6.0))
    assert any("below" in miss for miss in misses)


def test_a_garbled_pump_sweep_fails():
    values = tt_set()
    pump = law_pump(values)
    pump["dn_vctrl"] = pump["dn_vctrl"][:2]
    with pytest.raises(fit.FitFailed):
        trim_check.judge(values, pump, (4.0, 6.0))


def test_a_corner_it_is_not_meant_for_fails(tmp_path):
    with pytest.raises(trim_check.TrimCheckFailed):
        trim_check.corner_header("ss", str(tmp_path))
