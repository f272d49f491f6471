# ----------------------------------------------------------------------------
# test_blocks.py    block measurements of the model bench
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from sim import blocks

VDD = 1.8


def square(time, period, delay, vdd=VDD, edge=20e-12):
    """Square wave rising at delay + k*period, with linear edges."""
    phase = np.mod(time - delay, period)
    high = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * high


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def test_moved_temperature_goes_inward():
    assert blocks.moved_temperature(27) == 47
    assert blocks.moved_temperature(105) == 85
    assert blocks.moved_temperature(-20) == 0


def test_decks_feed_every_biased_block_from_a_bias_cell():
    tuning = blocks.tuning_deck("h.spice", "n.spice", 0.85)
    assert tuning.count(" bias\n") == len(blocks.TUNING_CODES)
    assert "set num_threads=1" in tuning
    pump = blocks.pump_deck("h.spice", "n.spice")
    assert pump.count(" bias\n") == 2
    assert "isrc" not in pump.lower() and "\ni" not in pump.lower()


def test_detector_deck_at_the_loop_point_with_the_ip_fb_load():
    deck = blocks.pfd_deck("h.spice", "n.spice", 0.0, code=5, vctrl=1.0306)
    assert "vctl vctrl 0 1.0306" in deck
    codes = ("rc0", "rc1", "rc2", "rc3")
    bits = [line.split()[2] for line in deck.splitlines() if line.startswith(codes)]
    assert bits == ["vdd", "0", "vdd", "0"]
    fb_caps = [line.split()[3] for line in deck.splitlines()
               if line.startswith("c") and line.split()[1:3] == ["fb", "0"]]
    assert sorted(fb_caps) == ["5f", "5f"]


def test_detector_deck_with_a_load_leaves_vctrl_free_on_the_filter():
    deck = blocks.pfd_deck("h.spice", "n.spice", 0.0, code=3, vctrl=0.5725, load=0.9e-12)
    lines = deck.splitlines()
    assert "vctl vcp vctrl 0" in lines and "xlpf vctrl vz 0 lpf" in lines
    assert not any(line.startswith("vctl vctrl 0") for line in lines)
    assert any(line.startswith("cvar vctrl 0 9e-13") for line in lines)
    assert ".ic v(vctrl)=0.5725 v(vz)=0.5725" in lines
    assert any(" ibc vcp vz pd vdd 0 cp" in line for line in lines)


def test_drift_deck_moves_and_reads_its_temperature():
    deck = blocks.tuning_deck("h.spice", "n.spice", 0.85, codes=(8,), temp=85.0, chain=False)
    assert ".temp 85" in deck
    assert "temper" in deck and "deck_temp_c" in deck
    assert deck.index(".include h.spice") < deck.index(".temp 85")


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------

def test_tank_frequency_known_sine():
    time = np.linspace(0, 10e-9, 20001)
    diff = 0.5 * np.sin(2 * math.pi * 4.1e9 * time)
    assert blocks.tank_frequency(time, diff, 2e-9) == pytest.approx(4.1e9, rel=1e-4)


def test_tank_frequency_dead_oscillator_fails():
    time = np.linspace(0, 10e-9, 2001)
    with pytest.raises(blocks.MeasurementFailed):
        blocks.tank_frequency(time, 0.01 * np.sin(2 * math.pi * 4e9 * time), 2e-9)


def _stepped_pair(gain, step=blocks.GAIN_STEP, f0=4.0e9, stop=75e-9):
    """Tanks that part at GAIN_STEP_AT by +-gain*step, with a common slow drift."""
    time = np.arange(0, stop, 2e-12)
    moved = np.where(time > blocks.GAIN_STEP_AT, gain * step, 0.0)
    drift = 5e6 * (1 - np.exp(-time / 60e-9))
    phases = [2 * math.pi * np.cumsum(f0 + drift + sign * moved) * 2e-12 for sign in (1, -1)]
    return time, 0.5 * np.sin(phases[0]), 0.5 * np.sin(phases[1])


def test_step_gain_known_answer():
    time, raised, lowered = _stepped_pair(105e6)
    gain = blocks.step_gain(time, raised, lowered, 2 * blocks.GAIN_STEP)
    assert gain == pytest.approx(105e6, rel=0.01)
    doubled = blocks.step_gain(*_stepped_pair(210e6), 2 * blocks.GAIN_STEP)
    assert doubled == pytest.approx(2 * gain, rel=0.01)


def test_step_gain_swapped_or_short_or_unmoved_fails():
    time, raised, lowered = _stepped_pair(105e6)
    with pytest.raises(blocks.MeasurementFailed):
        blocks.step_gain(time, lowered, raised, 2 * blocks.GAIN_STEP)
    with pytest.raises(blocks.MeasurementFailed):
        blocks.step_gain(time, raised, lowered, 0.0)
    short = time < 50e-9
    with pytest.raises(blocks.MeasurementFailed):
        blocks.step_gain(time[short], raised[short], lowered[short], 2 * blocks.GAIN_STEP)
    with pytest.raises(blocks.MeasurementFailed):
        blocks.step_gain(time, raised, 0.01 * lowered, 2 * blocks.GAIN_STEP)


def test_step_gain_deck_moves_the_two_oscillators_apart():
    deck = blocks.step_gain_deck("h.spice", "n.spice", 0.5725, 6)
    sources = {line.split()[0]: line for line in deck.splitlines() if line.startswith("vctl")}
    assert sources["vctlu"].endswith(f"{0.5725 + blocks.GAIN_STEP:.5f})")
    assert sources["vctld"].endswith(f"{0.5725 - blocks.GAIN_STEP:.5f})")
    bits = [line.split()[2] for line in deck.splitlines() if line.startswith("rbu_")]
    assert bits == ["vdd"] * 6 + ["0"] * 10
    assert deck.count(" osc\n") == 2 and "set num_threads=1" in deck


def test_stage_delay_from_the_right_edge():
    time = np.linspace(0, 20e-9, 200001)
    clock = square(time, 1e-9, 0.3e-9)
    output = square(time, 2e-9, 0.3e-9 + 120e-12)
    assert blocks.stage_delay(time, clock, output, VDD / 2, VDD / 2) == pytest.approx(
        120e-12, abs=2e-12)
    # triggered on the falling edge of the clock instead
    falling = square(time, 2e-9, 0.8e-9 + 80e-12)
    assert blocks.stage_delay(time, clock, falling, VDD / 2, VDD / 2, "fall") == pytest.approx(
        80e-12, abs=2e-12)


def test_ramp_capacitance_known_charge():
    time = np.linspace(0, 30e-9, 30001)
    ripple = 1e-4 * np.sin(2 * math.pi * 4e9 * time)
    held = ripple + 1e-5 * np.exp(-time / 3e-9)
    ramp = np.where((time > 10e-9) & (time < 12e-9), 0.05 / 2e-9, 0.0)
    ramped = held - 0.7e-12 * ramp      # charge drawn from the source
    value = blocks.ramp_capacitance(time, held, ramped, 0.05, 10e-9, 22e-9)
    assert value == pytest.approx(0.7e-12, rel=0.01)
    # the opposite sign of current gives a negative capacitance, not a positive one
    assert blocks.ramp_capacitance(time, held, held + 0.7e-12 * ramp, 0.05, 10e-9,
                                   22e-9) == pytest.approx(-0.7e-12, rel=0.01)


def test_ramp_capacitance_bad_window_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(blocks.MeasurementFailed):
        blocks.ramp_capacitance(time, time * 0, time * 0, 0.05, 5e-9, 20e-9)
    with pytest.raises(blocks.MeasurementFailed):
        blocks.ramp_capacitance(time, time * 0, time * 0, 0.0, 5e-9, 9e-9)


def test_exponential_fit_recovers_both_signs():
    time = np.linspace(0, 200e-9, 40)
    for offset in (-20e6, 7e6):
        value = 3.9e9 + offset * np.exp(-time / 35e-9)
        final, fitted, tau = blocks.exponential_fit(time, value)
        assert final == pytest.approx(3.9e9, abs=1e4)
        assert fitted == pytest.approx(offset, rel=0.02)
        assert tau == pytest.approx(35e-9, rel=0.02)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_decay_start_skips_the_growth_window_of_the_other_side(sign):
    # a growth window at -0.4 MHz, then a decay from +0.3 MHz (and mirrored)
    decay = 0.3e6 * np.exp(-np.arange(30) / 6.0)
    freqs = 4.0e9 + sign * np.concatenate([[-0.4e6], decay])
    assert blocks.decay_start(freqs) == 1
    late = 4.0e9 + sign * np.concatenate([[0.1e6, 0.2e6], decay * 2])
    assert blocks.decay_start(late) == 2


def test_decay_start_refuses_short_flat_or_garbled_records():
    for freqs in (np.full(6, 4e9), np.full(20, 4e9), np.array([4e9] * 19 + [float("nan")])):
        with pytest.raises(blocks.MeasurementFailed):
            blocks.decay_start(freqs)


def test_exponential_fit_needs_samples():
    with pytest.raises(blocks.MeasurementFailed):
        blocks.exponential_fit(np.array([0.0, 1.0]), np.array([1.0, 2.0]))


def test_windowed_frequency_follows_a_chirp():
    time = np.linspace(0, 60e-9, 600001)
    f_start, rate = 3.9e9, 1e15           # +1 MHz a ns
    diff = np.sin(2 * math.pi * (f_start * time + 0.5 * rate * time ** 2))
    centres, freqs = blocks.windowed_frequency(time, diff, 0.0, 5e-9)
    assert np.allclose(freqs, f_start + rate * centres, rtol=2e-5)


def test_swing_delay_of_growing_tank():
    time = np.linspace(0, 40e-9, 400001)
    envelope = np.clip((time - 5e-9) / 10e-9, 0, 1)
    diff = 0.6 * envelope * np.sin(2 * math.pi * 4e9 * time)
    delay = blocks.swing_delay(time, diff, 5e-9)
    assert delay == pytest.approx(9e-9, abs=0.3e-9)


def test_rise_time_to_both_directions():
    time = np.linspace(0, 100e-9, 10001)
    rising = 1.0 - np.exp(-np.clip(time - 10e-9, 0, None) / 20e-9)
    assert blocks.rise_time_to(time, rising, 10e-9, 1 - math.exp(-1)) == pytest.approx(
        20e-9, rel=0.02)
    falling = 1.0 - rising
    assert blocks.rise_time_to(time, falling, 10e-9, 0.9) == pytest.approx(
        20e-9 * math.log(10), rel=0.05)
    with pytest.raises(blocks.MeasurementFailed):
        blocks.rise_time_to(time, np.ones_like(time), 10e-9, 0.9)


# ----------------------------------------------------------------------------
# Detector and pump
# ----------------------------------------------------------------------------

def test_charge_per_cycle_known_pulses():
    time = np.linspace(0, 40e-9, 400001)
    ref = square(time, 4e-9, 2e-9)
    pulse = (np.mod(time - 2e-9, 4e-9) < 30e-12).astype(float)
    current = 300e-6 * pulse
    charge = blocks.charge_per_cycle(time, current, ref, VDD, cycles=3)
    assert charge == pytest.approx(300e-6 * 30e-12, rel=0.02)
    assert blocks.charge_per_cycle(time, -current, ref, VDD, cycles=3) < 0


def test_charge_per_cycle_short_record_fails():
    time = np.linspace(0, 6e-9, 6001)
    with pytest.raises(blocks.MeasurementFailed):
        blocks.charge_per_cycle(time, time * 0, square(time, 4e-9, 1e-9), VDD, cycles=3)


def test_mean_phase_sign():
    time = np.linspace(0, 40e-9, 400001)
    ref = square(time, 4e-9, 2e-9)
    late = square(time, 4e-9, 2e-9 + 25e-12)
    early = square(time, 4e-9, 2e-9 - 40e-12)
    assert blocks.mean_phase(time, ref, late, VDD, 5e-9) == pytest.approx(25e-12, abs=1e-12)
    assert blocks.mean_phase(time, ref, early, VDD, 5e-9) == pytest.approx(-40e-12, abs=1e-12)


def test_pulse_width_known():
    time = np.linspace(0, 20e-9, 200001)
    pulse = VDD * (np.mod(time - 1e-9, 4e-9) < 150e-12)
    assert blocks.pulse_width(time, pulse, VDD, 0.0) == pytest.approx(150e-12, abs=2e-12)


def test_linear_slope():
    assert blocks.linear_slope([0, 1, 2], [1, 3, 5]) == pytest.approx((2.0, 1.0))
    with pytest.raises(blocks.MeasurementFailed):
        blocks.linear_slope([1, 1], [1, 2])


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

def admittance(f, r, c1, c2):
    w = 2 * math.pi * f
    return 1j * w * c2 + 1 / (r + 1 / (1j * w * c1))


def test_filter_values_recovers_the_network():
    values = (12e3, 40e-12, 1.3e-12)
    frequencies = blocks.LPF_FREQUENCIES
    result = blocks.filter_values(frequencies, [admittance(f, *values) for f in frequencies])
    assert result == pytest.approx(values, rel=1e-6)
    # C1 and C2 swapped give another answer
    swapped = blocks.filter_values(frequencies, [admittance(f, 12e3, 1.3e-12, 40e-12)
                                                 for f in frequencies])
    assert swapped[1] != pytest.approx(values[1], rel=0.1)


def test_filter_values_garbled_fails():
    with pytest.raises(blocks.MeasurementFailed):
        blocks.filter_values(blocks.LPF_FREQUENCIES, [1e-3, 1e-3, 1e-3])


def test_zero_crossing_interpolates_between_bracketing_runs():
    runs = [{"phase": p, "charge": 3e-4 * (p - 6e-12)} for p in (20e-12, -10e-12, 0.0, 10e-12)]
    zero, bracketed = blocks.zero_crossing(runs)
    assert bracketed and zero == pytest.approx(6e-12, rel=1e-6)


def test_zero_crossing_extrapolates_without_bracket():
    runs = [{"phase": p, "charge": 2e-4 * (p - 80e-12)} for p in (-20e-12, 0.0, 20e-12)]
    zero, bracketed = blocks.zero_crossing(runs)
    assert not bracketed and zero == pytest.approx(80e-12, rel=1e-6)
    falling = [{"phase": p, "charge": -2e-4 * (p - 80e-12)} for p in (-20e-12, 0.0, 20e-12)]
    with pytest.raises(blocks.MeasurementFailed):
        blocks.zero_crossing(falling)


def _charge_runs(zero, shift, phases):
    """Runs of a detector whose charge crosses zero at `zero`, measured
    phases `shift` from the requested ones."""
    return [{"requested": p, "phase": p + shift, "charge": 2e-4 * (p + shift - zero)}
            for p in phases]


def test_refine_detector_adds_runs_when_the_bracket_has_two_near(monkeypatch):
    zero, shift = 3e-12, 30e-12
    asked = []

    def fake(header, netlist, folder, phase, vdd, point):
        asked.append((phase, point))
        return _charge_runs(zero, shift, [phase])[0]

    monkeypatch.setattr(blocks, "_pfd_charge", fake)
    first = _charge_runs(zero, shift, blocks.KPD_PHASES)
    assert sum(abs(run["phase"] - zero) <= blocks.KPD_SPAN for run in first) == 2
    near = blocks.refine_detector("h", "n", "f", VDD, first, point=(4, 1.03))
    assert len(asked) == len(blocks.REFINE_STEPS)
    assert all(point == (4, 1.03) for _, point in asked)
    assert len(near) >= 3
    assert all(abs(run["phase"] - zero) <= blocks.KPD_SPAN for run in near)


def test_refine_detector_keeps_runs_that_suffice(monkeypatch):
    monkeypatch.setattr(blocks, "_pfd_charge", lambda *args: pytest.fail("no run was needed"))
    first = _charge_runs(5e-12, 0.0, blocks.KPD_PHASES)
    near = blocks.refine_detector("h", "n", "f", VDD, first)
    assert len(near) == 4


def test_refine_detector_fails_without_a_zero(monkeypatch):
    def positive(phase):
        return {"requested": phase, "phase": phase,
                "charge": 1e-15 * (2 + math.tanh(phase / 30e-12))}

    monkeypatch.setattr(blocks, "_pfd_charge",
                        lambda header, netlist, folder, phase, vdd, point: positive(phase))
    with pytest.raises(blocks.MeasurementFailed):
        blocks.refine_detector("h", "n", "f", VDD, [positive(p) for p in blocks.KPD_PHASES])


# ----------------------------------------------------------------------------
# Which decks a measurement runs
# ----------------------------------------------------------------------------

def _fake_decks(monkeypatch, ran):
    """Every deck of the measurements as a fake that records its name."""
    def record(name, value):
        def fake(*args):
            ran.append(name)
            return value(*args) if callable(value) else value
        return fake

    tuning = {"freq": {code: 4e9 - 1e7 * code for code in blocks.TUNING_CODES}, "div_delay": 4e-10}
    monkeypatch.setattr(blocks, "_tuning", record("tuning", tuning))
    monkeypatch.setattr(blocks, "_varactor", record("varactor", 0.7e-12))
    monkeypatch.setattr(blocks, "_pfd_charge", record(
        "kpd", lambda header, netlist, folder, phase, vdd, point: _charge_runs(5e-12, 0.0, [phase])[0]))
    monkeypatch.setattr(blocks, "_pump", record("pump", {"up": [1.0], "dn": [1.0]}))
    monkeypatch.setattr(blocks, "_precharge", record("precharge", {"fractions": [0.3]}))
    monkeypatch.setattr(blocks, "_lpf", record("lpf", (12e3, 40e-12, 1.3e-12)))
    monkeypatch.setattr(blocks, "_drift", record("drift", 4e9))
    monkeypatch.setattr(blocks, "_startup", record("startup", {}))
    monkeypatch.setattr(blocks, "_pfd_window", record(
        "ld", lambda header, netlist, folder, phase, vdd: {"phase": phase, "dirty": False}))
    monkeypatch.setattr(blocks, "_bias_start", record("bias", 2e-8))
    monkeypatch.setattr(blocks, "_step_gain", record(
        "step_gain", lambda header, netlist, folder, code, vctrl:
        {"code": code, "vctrl": vctrl, "gain": 1.05e8}))


def test_measure_step_runs_only_what_a_warm_step_reads(monkeypatch):
    ran = []
    _fake_decks(monkeypatch, ran)
    points = []
    monkeypatch.setattr(blocks, "_pfd_charge", lambda header, netlist, folder, phase, vdd, point:
                        points.append(point) or _charge_runs(5e-12, 0.0, [phase])[0])
    data = blocks.measure_step("h", "n", "f", VDD, (4, 1.03), precharge={"fractions": [0.3]},
                               oscillator=(2, 1.03))
    assert not {"drift", "startup", "ld", "bias", "precharge"} & set(ran)
    assert ran.count("tuning") == len(blocks.TUNING_POINTS)
    assert ran.count("varactor") == len(blocks.VARACTOR_POINTS)
    assert ran.count("step_gain") == 1
    assert [(step["code"], step["vctrl"]) for step in data["step_gain"]] == [(2, 1.03)]
    assert points and all(point[:2] == (4, 1.03) for point in points)
    assert all(point[2] == pytest.approx(0.7e-12) for point in points)
    assert set(data) == {"tuning", "div_delay", "step_gain", "varactor", "pump", "kpd",
                         "precharge", "lpf"}
    assert len(data["tuning"]) == len(blocks.TUNING_POINTS) * len(blocks.TUNING_CODES)


def test_measure_all_adds_the_rest(monkeypatch):
    ran = []
    _fake_decks(monkeypatch, ran)
    data = blocks.measure_all("h", "n", "f", 27.0, VDD)
    assert ran.count("ld") == len(blocks.LD_PHASES) and ran.count("drift") == 2
    assert {"startup", "bias", "precharge"} <= set(ran)
    assert set(data) == {"tuning", "div_delay", "step_gain", "varactor", "pump", "kpd",
                         "precharge", "lpf", "drift", "startup", "ld", "bias_start"}
    assert [(step["code"], step["vctrl"]) for step in data["step_gain"]] == [
        (blocks.VARACTOR_CODE, vctrl) for vctrl in blocks.GAIN_POINTS]
    assert ran.count("step_gain") == len(blocks.GAIN_POINTS)
