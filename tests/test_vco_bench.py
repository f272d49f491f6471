# ----------------------------------------------------------------------------
# test_vco_bench.py    oscillator bench measurements on known answers
# ----------------------------------------------------------------------------

import importlib.util
import math
import os

import numpy as np
import pytest

from sim import measure, oscdeck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("vco_bench", os.path.join(ROOT, "benches", "vco.py"))
vco = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vco)


def uneven_time(stop, step, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def law_table(f_top=4.45, ratio=0.032, half_band=0.012):
    """Table {vctrl: [GHz per code]} on the exact law, band +-half_band of centre."""
    centre = [f_top / math.sqrt(1 + k * ratio) for k in vco.CODES]
    return {0.4: [f * (1 - half_band) for f in centre],
            0.85: centre,
            1.3: [f * (1 + half_band) for f in centre]}


# ----------------------------------------------------------------------------
# Tank frequency
# ----------------------------------------------------------------------------

def test_frequency_of_growing_sine():
    f = 3.9e9
    time = uneven_time(13e-9, 4e-12)
    envelope = 1 - np.exp(-time / 1e-9)
    diff = envelope * np.sin(2 * np.pi * f * time + 0.3)
    assert oscdeck.tank_frequency(time, diff) == pytest.approx(f, rel=1e-4)


def test_frequency_ignores_start_up():
    # a different tone before settle must not move the answer
    time = uneven_time(13e-9, 4e-12)
    diff = np.where(time < oscdeck.SETTLE, np.sin(2 * np.pi * 2e9 * time),
                    np.sin(2 * np.pi * 4.4e9 * time))
    assert oscdeck.tank_frequency(time, diff) == pytest.approx(4.4e9, rel=1e-3)


def test_dead_oscillator_raises():
    time = uneven_time(13e-9, 4e-12)
    diff = 0.01 * np.sin(2 * np.pi * 4e9 * time)
    with pytest.raises(ValueError, match="did not start"):
        oscdeck.tank_frequency(time, diff)


@pytest.mark.parametrize("time, diff", [
    (np.linspace(0, 13e-9, 100), np.zeros(99)),
    (np.linspace(0, 13e-9, 100), np.full(100, np.nan)),
    (np.linspace(0, 5e-9, 100), np.sin(np.linspace(0, 60, 100))),
])
def test_garbled_waveform_raises(time, diff):
    with pytest.raises(ValueError):
        oscdeck.tank_frequency(time, diff)


# ----------------------------------------------------------------------------
# Bands and overlap
# ----------------------------------------------------------------------------

def test_bands_in_both_orders():
    rising = {0.4: [4.0, 3.9], 0.85: [4.05, 3.95], 1.3: [4.1, 4.0]}
    falling = {0.4: [4.1, 4.0], 0.85: [4.05, 3.95], 1.3: [4.0, 3.9]}
    expected = [[4.0, 4.1], [3.9, 4.0]]
    assert np.allclose(vco.bands(rising), expected)
    assert np.allclose(vco.bands(falling), expected)


def test_overlap_of_hand_made_bands():
    # 4.00-4.10 and 3.94-4.04 share 40 MHz of the narrower 100 MHz band
    table = {0.4: [4.00, 3.94, 3.90], 0.85: [4.05, 3.99, 3.93], 1.3: [4.10, 4.04, 3.96]}
    # the last pair shares 3.94-3.96 of the 60 MHz band: 20/60
    assert measure.band_overlap(vco.bands(table)) == pytest.approx(100 * 0.02 / 0.06)
    reversed_table = {0.4: table[1.3], 0.85: table[0.85], 1.3: table[0.4]}
    assert measure.band_overlap(vco.bands(reversed_table)) == pytest.approx(100 * 0.02 / 0.06)


def test_missing_frequency_raises():
    table = law_table()
    table[1.3][5] = math.nan
    with pytest.raises(ValueError):
        vco.bands(table)
    with pytest.raises(ValueError):
        vco.bands({0.4: [4.0, 3.9], 0.85: [4.0, 3.9], 1.3: [4.1]})


# ----------------------------------------------------------------------------
# Band margin and band search
# ----------------------------------------------------------------------------

def test_band_margin_known_values():
    assert vco.band_margin(4.05, 4.0, 4.1) == pytest.approx(50.0)
    assert vco.band_margin(4.02, 4.0, 4.1) == pytest.approx(20.0)
    assert vco.band_margin(4.09, 4.0, 4.1) == pytest.approx(10.0)
    assert vco.band_margin(3.99, 4.0, 4.1) == pytest.approx(-10.0)
    with pytest.raises(ValueError):
        vco.band_margin(4.05, 4.1, 4.0)
    with pytest.raises(ValueError):
        vco.band_margin(math.nan, 4.0, 4.1)


def test_law_margin_on_overlapping_bands():
    # Steps of about 1.6 % against bands of 2.4 %. The nearer code leaves the
    # target at most half a step off centre, so about (1.2 - 0.8)/2.4 = 17 %
    # inside, less a little for the count quantisation.
    worst, reference = vco.law_margin(law_table())
    assert 12.0 < worst < 30.0
    assert 0.244 <= reference <= 0.256


def test_law_margin_goes_negative_with_gaps():
    # bands of 0.6 % leave gaps between codes 1.5 % apart
    worst, _ = vco.law_margin(law_table(half_band=0.003))
    assert worst < 0


def test_law_margin_outside_the_bank():
    # whole bank above 4.096 GHz: the search fails and counts as -100 %
    worst, _ = vco.law_margin(law_table(f_top=5.5))
    assert worst == -100.0


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_includes_and_loads():
    text = oscdeck.deck("/h/tt.spice", "/n/cells.sp", 0.85, (0, 1, 2))
    assert ".include /h/tt.spice" in text and ".include /n/cells.sp" in text
    assert text.count(" osc\n") == 3 and text.count(" div2_cml\n") == 3
    assert text.count(" drv\n") == 3 and "{vdd}" in text
    # bias from the bias cell, never an ideal current source
    assert text.count(" bias\n") == 3
    assert not any(line.lower().startswith("i") for line in text.splitlines())
    # code 2 has units 0 and 1 in
    assert "rb2_1 b2_1 vdd" in text and "rb2_2 b2_2 0" in text
