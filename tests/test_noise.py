# ----------------------------------------------------------------------------
# test_noise.py    noise budget arithmetic against known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import noise
from sim import noisedecks

BOLTZMANN = 1.380649e-23
LOOP = (300e-6, 8e3, 60e-12, 2e-12, 110e6, 16)
CARRIER = 4e9


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def test_white_spectrum_integrates_to_its_level_times_band():
    f = noise.grid()
    assert noise.integrate(f, np.full_like(f, 3e-12)) == pytest.approx(3e-12 * (100e6 - 10e3),
                                                                       rel=1e-9)


def test_power_laws_integrate_exactly():
    f = noise.grid(points_per_decade=5)
    low, high = noise.BAND
    assert noise.integrate(f, 1e-3 / f ** 2) == pytest.approx(1e-3 * (1 / low - 1 / high),
                                                            rel=1e-9)
    assert noise.integrate(f, 2e-9 / f) == pytest.approx(2e-9 * math.log(high / low), rel=1e-9)


def test_jitter_of_a_known_spectrum():
    # L = -120 dBc/Hz flat over 10 kHz to 100 MHz at 4 GHz
    f = noise.grid()
    psd = np.full_like(f, 2e-12)
    expected = math.sqrt(2e-12 * (100e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert noise.jitter(f, psd, CARRIER) == pytest.approx(expected, rel=1e-9)
    assert noise.jitter(f, 4 * psd, CARRIER) == pytest.approx(2 * expected, rel=1e-9)


def test_band_outside_the_spectrum_fails():
    f = np.logspace(5, 8, 31)
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, np.ones_like(f))


def test_non_finite_or_negative_spectrum_fails():
    f = noise.grid()
    psd = np.ones_like(f)
    psd[3] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.jitter(f, psd, CARRIER)
    psd[3] = -1
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, psd)


def test_ssb_is_half_the_phase_spectrum():
    assert noise.ssb_dbc(np.array([2e-12]))[0] == pytest.approx(-120.0)


# ----------------------------------------------------------------------------
# Flicker
# ----------------------------------------------------------------------------

def test_flicker_fit_finds_white_level_and_corner():
    f = np.logspace(3, 9, 61)
    white, corner = noise.flicker_fit(f, 4e-24 * (1 + 250e3 / f))
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert corner == pytest.approx(250e3, rel=1e-6)


def test_pure_white_has_no_corner():
    f = np.logspace(3, 9, 61)
    assert noise.flicker_fit(f, np.full_like(f, 1e-22))[1] == pytest.approx(0.0, abs=1e-3)


def test_switched_source_scales_white_by_duty_and_flicker_by_its_square():
    f = np.logspace(3, 9, 61)
    psd = 1e-22 * (1 + 1e6 / f)
    out = noise.switched(f, psd, 0.05)
    assert out[-1] == pytest.approx(1e-22 * 0.05 * (1 + 0.05 * 1e6 / f[-1]), rel=1e-6)
    assert out[0] == pytest.approx(1e-22 * (0.05 + 0.0025 * 1e6 / f[0]), rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.switched(f, psd, 0.0)


# ----------------------------------------------------------------------------
# The loop's shaping
# ----------------------------------------------------------------------------

def test_white_reference_source_inside_the_band_is_multiplied_by_n():
    loop = noise.Loop(*LOOP)
    f = noise.grid(band=(10e3, 100e3))
    level = 1e-14
    out = noise.shaped(loop, f, np.full_like(f, level), "reference")
    expected = 16 * math.sqrt(level * 90e3) / (2 * math.pi * CARRIER)
    assert noise.jitter(f, out, CARRIER, (10e3, 100e3)) == pytest.approx(expected, rel=0.01)


def test_reference_source_falls_and_oscillator_source_passes_far_above_the_loop():
    loop = noise.Loop(*LOOP)
    f = np.array([1e3, 1e9])
    reference = noise.shaped(loop, f, np.ones(2), "reference")
    oscillator = noise.shaped(loop, f, np.ones(2), "oscillator")
    assert reference[0] == pytest.approx(256, rel=1e-3)
    assert reference[1] < 1e-2
    assert oscillator[0] < 1e-6
    assert oscillator[1] == pytest.approx(1.0, rel=1e-2)


def test_current_into_vctrl_is_referred_through_the_pump_gain():
    icp = LOOP[0]
    loop = noise.Loop(*LOOP, kpd=0.5)
    gain = noise.shaped(loop, np.array([1e3, 2e3]), np.ones(2), "current")[0]
    assert gain == pytest.approx((2 * math.pi * 16 / (0.5 * icp)) ** 2, rel=1e-3)


def test_unknown_shaping_fails():
    with pytest.raises(noise.NoiseError):
        noise.shaped(noise.Loop(*LOOP), np.array([1e3, 1e4]), np.ones(2), "pump")


def test_edge_jitter_comes_back_without_a_loop():
    sigma, f_ref = 100e-15, 256e6
    f = noise.grid(band=(1e3, f_ref / 2))
    psd = 16 ** 2 * noise.edge_phase(sigma, f_ref, f)
    total = noise.jitter(f, psd, 16 * f_ref, (1e3, f_ref / 2))
    assert total == pytest.approx(sigma, rel=1e-4)


def test_budget_adds_powers():
    f = noise.grid()
    figures = noise.budget(f, {"a": np.full_like(f, 1e-12), "b": np.full_like(f, 3e-12)},
                           CARRIER)
    assert figures["total"] == pytest.approx(2 * figures["a"], rel=1e-9)


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def synthetic_kicks(shift_of, count=24, period=250e-12, spacing=6, cycles=None):
    """Crossings of an unkicked and a kicked oscillator and the kick times."""
    cycles = cycles or count * spacing + 8
    reference = np.arange(cycles) * period + 1e-9
    kicks = reference[0] + (np.arange(count) * spacing + 2) * period \
        + (np.arange(count) / count) * period + 1e-15
    lag = np.zeros(cycles)
    for kick in kicks:
        theta = 2 * math.pi * ((kick - reference[0]) / period % 1.0)
        lag[reference > kick] -= shift_of(theta) * period / (2 * math.pi)
    return reference, reference + lag, kicks, period


def test_kick_shifts_recover_phase_and_sign():
    def shift_of(theta):
        return 1e-3 * math.cos(theta) + 2e-4
    reference, kicked, kicks, period = synthetic_kicks(shift_of)
    phases, shifts = noise.kick_shifts(reference, kicked, kicks, period)
    assert shifts == pytest.approx([shift_of(theta) for theta in phases], abs=1e-9)
    _, swapped = noise.kick_shifts(kicked, reference, kicks, period)
    assert np.sign(swapped[0]) == -np.sign(shifts[0])


def test_isf_rms_and_dc_of_a_known_function():
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    charge = 5e-15
    shifts = charge * (3e11 * np.sin(phases) + 1e11)
    h, rms, dc = noise.isf(phases, shifts, charge)
    assert dc == pytest.approx(1e11, rel=1e-6)
    assert rms == pytest.approx(math.sqrt(1e22 + 9e22 / 2), rel=1e-6)
    assert h(np.array([math.pi / 2]))[0] == pytest.approx(4e11, rel=1e-6)
    _, doubled, _ = noise.isf(phases, shifts, charge / 2)
    assert doubled == pytest.approx(2 * rms, rel=1e-9)


def test_isf_with_a_gap_in_the_cycle_fails():
    phases = np.linspace(0, math.pi, 24)
    with pytest.raises(noise.NoiseError):
        noise.isf(phases, np.ones(24) * 1e-17, 1e-15)


def test_tank_conversion_matches_hajimiri_and_lee():
    # Gamma_rms 0.5, q_max 1 pC, white 1e-22 A^2/Hz at 1 MHz: -125.0 dBc/Hz
    gamma_rms, q_max, current = 0.5, 1e-12, 1e-22
    h_rms = gamma_rms / q_max
    psd = noise.tank_phase(np.array([1e6]), h_rms ** 2 * current)
    offset = 2 * math.pi * 1e6
    expected = 10 * math.log10(gamma_rms ** 2 * current / (2 * q_max ** 2 * offset ** 2))
    assert noise.ssb_dbc(psd)[0] == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(-125.0, abs=0.05)


def test_flicker_rides_on_the_dc_term_alone():
    f = np.array([1e4, 1e5])
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    slow = np.tile(1e-20 / f, (3, 1))
    bias = np.array([0.0, 2.0, 4.0])
    odd, _, _ = noise.isf(phases, 1e-15 * 2e11 * np.cos(phases), 1e-15)
    offset, _, _ = noise.isf(phases, 1e-15 * (2e11 * np.cos(phases) + 1e11), 1e-15)
    assert np.all(noise.cycle_slow(odd, bias, slow) < 1e-6 * 1e22 * slow[0])
    carried = noise.cycle_slow(offset, bias, slow)
    assert carried == pytest.approx(1e22 * slow[0], rel=1e-6)
    psd = noise.tank_phase(f, 0.0, carried)
    assert psd[0] == pytest.approx(1e22 * 1e-24 / (2 * math.pi * 1e4) ** 2, rel=1e-6)


def test_cycle_mean_of_a_constant_source_is_the_mean_square():
    h, rms, _ = noise.isf(np.linspace(0, 2 * math.pi, 24, endpoint=False),
                          1e-15 * 2e11 * np.cos(np.linspace(0, 2 * math.pi, 24, endpoint=False)),
                          1e-15)
    mean = noise.cycle_mean(h, np.array([0.0, 2.0, 4.0]), np.full(3, 3e-23))
    assert mean == pytest.approx(rms ** 2 * 3e-23, rel=1e-3)


# ----------------------------------------------------------------------------
# .noise results
# ----------------------------------------------------------------------------

def write_table(path, rows):
    with open(path, "w") as handle:
        for frequency, output, source in rows:
            handle.write(f" {frequency:.6e}  {output:.6e}  {frequency:.6e}  {source:.6e}\n")


def test_noise_result_is_read_as_squared_densities(tmp_path):
    write_table(tmp_path / "tail.txt", [(1e3, 2.878894e-09, 5.757789e-12),
                                        (1e4, 2.878894e-09, 5.757789e-12)])
    f, output, source = noisedecks.read_tables(tmp_path, ["tail"])["tail"]
    assert f.tolist() == [1e3, 1e4]
    assert output[0] == pytest.approx(2.878894e-09 ** 2)
    assert source[0] == pytest.approx(4 * BOLTZMANN * 300.15 / 500, rel=1e-3)


def test_missing_or_garbled_noise_result_fails(tmp_path):
    write_table(tmp_path / "tail.txt", [(1e3, 1e-9, 1e-12), (1e4, 1e-9, 1e-12)])
    with pytest.raises(noisedecks.NoiseRunFailed):
        noisedecks.read_tables(tmp_path, ["tail", "gates"])
    write_table(tmp_path / "gates.txt", [(1e4, 1e-9, 1e-12), (1e3, 1e-9, 1e-12)])
    with pytest.raises(noisedecks.NoiseRunFailed):
        noisedecks.read_tables(tmp_path, ["gates"])
    (tmp_path / "pump.txt").write_text(" 1e3 nan 1e3 1e-12\n 1e4 1e-9 1e4 1e-12\n")
    with pytest.raises(noisedecks.NoiseRunFailed):
        noisedecks.read_tables(tmp_path, ["pump"])


# ----------------------------------------------------------------------------
# Sensitivities and edges
# ----------------------------------------------------------------------------

def sine(time, frequency):
    return 0.8 * np.sin(2 * math.pi * frequency * time)


def test_pushing_gives_each_sensitivity_with_its_sign():
    time = np.arange(0, 24e-9, 1e-12)
    base = 4.0e9
    moves = [-1.5e6, 0.4e6, 0.6e6, 0.8e6, 1.0e6, -1.8e6]   # tail, four segments, supply
    columns = [sine(time, base)] + [sine(time, base + move) for move in moves]
    for segment in range(4):
        columns += [np.full_like(time, 0.52 + 0.01 * (segment + 1)), np.full_like(time, 0.52)]
    push = noisedecks.pushing(time, columns)
    assert push["tail"] == pytest.approx(-1.5e6 / noisedecks.PUSH_TAIL, rel=1e-3)
    assert push["supply"] == pytest.approx(-1.8e6 / noisedecks.PUSH_SUPPLY, rel=1e-3)
    assert push["segments"][0] == pytest.approx(0.4e6 / 0.01, rel=1e-3)
    assert push["segments"][3] == pytest.approx(1.0e6 / 0.04, rel=1e-3)


def test_pushing_with_gates_that_did_not_move_fails():
    time = np.arange(0, 24e-9, 1e-12)
    columns = [sine(time, 4e9)] * 7 + [np.full_like(time, 0.5)] * 8
    with pytest.raises(noisedecks.NoiseRunFailed):
        noisedecks.pushing(time, columns)


def test_edge_noise_of_a_single_pole_node_is_current_over_the_transition():
    current, capacitance, vdd = 1e-23, 10e-15, 1.8
    slew = vdd / 20e-12
    f = np.logspace(3, 14, 221)
    pole = 1e6
    psd = current / (2 * math.pi * pole * capacitance) ** 2 / (1 + (f / pole) ** 2)
    expected = math.sqrt(current * 20e-12 / (2 * capacitance ** 2))
    assert noisedecks.edge_rms(f, psd, slew, vdd) == pytest.approx(expected, rel=0.01)
    assert noise.edge_sigma(expected, slew) == pytest.approx(expected * 20e-12 / vdd)


def test_edge_slew_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    ramp = np.clip((time - 0.4e-9) / 50e-12, 0, 1) * 1.8
    assert noisedecks.edge_slew(time, ramp, 1.8) == pytest.approx(1.8 / 50e-12, rel=1e-6)
    with pytest.raises(noisedecks.NoiseRunFailed):
        noisedecks.edge_slew(time, ramp, 1.8, edge="fall")


# ----------------------------------------------------------------------------
# Tank swing and quality
# ----------------------------------------------------------------------------

TANK_F0 = 4.1e9


def test_swing_is_the_differential_peak_of_a_sine():
    time = np.arange(0, 10e-9, 2e-12)
    wave = 0.6 * np.sin(2 * math.pi * TANK_F0 * time) + 0.05
    swing, frequency = noisedecks.settled_cycles(time, wave, 8e-9)
    assert swing == pytest.approx(0.6, rel=1e-3)
    assert frequency == pytest.approx(TANK_F0, rel=1e-4)
    flipped, _ = noisedecks.settled_cycles(time, -wave + 0.1, 8e-9)
    assert flipped == pytest.approx(0.6, rel=1e-3)


def test_swing_is_read_from_the_cycles_before_the_bound():
    time = np.arange(0, 10e-9, 2e-12)
    amplitude = np.where(time < 5e-9, 0.4, 0.8)
    wave = amplitude * np.sin(2 * math.pi * TANK_F0 * time)
    assert noisedecks.settled_cycles(time, wave, 4.9e-9)[0] == pytest.approx(0.4, rel=1e-3)
    assert noisedecks.settled_cycles(time, wave, 10e-9)[0] == pytest.approx(0.8, rel=1e-3)


def test_dead_short_or_garbled_oscillation_fails():
    time = np.arange(0, 10e-9, 2e-12)
    wave = np.sin(2 * math.pi * TANK_F0 * time)
    with pytest.raises(noisedecks.NoiseRunFailed):
        noisedecks.settled_cycles(time, 0.01 * wave, 8e-9)
    with pytest.raises(noisedecks.NoiseRunFailed):
        noisedecks.settled_cycles(time, wave, 0.8e-9)
    wave[100] = np.nan
    with pytest.raises(noisedecks.NoiseRunFailed):
        noisedecks.settled_cycles(time, wave, 8e-9)


def parallel_rc(f, resistance, capacitance):
    return 1 / resistance + 2j * math.pi * f * capacitance


def series_rl(f, resistance, inductance):
    return 1 / (resistance + 2j * math.pi * f * inductance)


def write_source_currents(path, f, bank, coil):
    """Source currents as passive_deck writes them: each part driven 1 V
    differentially, a source's current counted into its positive node."""
    currents = [-bank, bank, -coil, coil]
    with open(path, "w") as handle:
        for index, frequency in enumerate(f):
            words = []
            for current in currents:
                words += [f"{frequency:.8e}", f"{current[index].real:.8e}",
                          f"{frequency:.8e}", f"{current[index].imag:.8e}"]
            handle.write(" " + "  ".join(words) + "\n")


def test_parallel_rc_and_series_rl_give_their_own_q():
    f = np.array([0.99, 1.0, 1.01]) * TANK_F0
    omega = 2 * math.pi * TANK_F0
    bank = noise.admittance_at(f, parallel_rc(f, 2e3, 0.2e-12), TANK_F0)
    coil = noise.admittance_at(f, series_rl(f, 2.5, 1e-9), TANK_F0)
    quality = noise.tank_quality(TANK_F0, coil, bank)
    assert quality["bank_q"] == pytest.approx(omega * 2e3 * 0.2e-12, rel=1e-9)
    assert quality["bank_c"] == pytest.approx(0.2e-12, rel=1e-9)
    assert quality["coil_q"] == pytest.approx(omega * 1e-9 / 2.5, rel=1e-9)
    share = quality["bank_c"] / quality["tank_c"]
    expected = 1 / (1 / quality["coil_q"] + share / quality["bank_q"])
    assert quality["tank_q"] == pytest.approx(expected, rel=1e-9)
    assert quality["tank_q"] < quality["coil_q"]


def test_admittance_is_read_with_its_differential_scale_and_sign(tmp_path):
    f = np.array([0.99, 1.0, 1.01]) * TANK_F0
    path = tmp_path / "passive.txt"
    write_source_currents(path, f, parallel_rc(f, 2e3, 0.2e-12), series_rl(f, 2.5, 1e-9))
    read_f, bank, coil = noisedecks.read_admittances(path)
    quality = noise.tank_quality(TANK_F0, noise.admittance_at(read_f, coil, TANK_F0),
                                 noise.admittance_at(read_f, bank, TANK_F0))
    assert quality["bank_c"] == pytest.approx(0.2e-12, rel=1e-6)
    assert quality["bank_q"] == pytest.approx(2 * math.pi * TANK_F0 * 2e3 * 0.2e-12, rel=1e-6)
    assert quality["coil_q"] == pytest.approx(2 * math.pi * TANK_F0 * 1e-9 / 2.5, rel=1e-6)

    # currents of the opposite sign are a capacitor of negative loss
    write_source_currents(path, f, -parallel_rc(f, 2e3, 0.2e-12), series_rl(f, 2.5, 1e-9))
    read_f, bank, coil = noisedecks.read_admittances(path)
    with pytest.raises(noise.NoiseError):
        noise.tank_quality(TANK_F0, noise.admittance_at(read_f, coil, TANK_F0),
                           noise.admittance_at(read_f, bank, TANK_F0))


def test_missing_or_garbled_admittance_fails(tmp_path):
    with pytest.raises(noisedecks.NoiseRunFailed):
        noisedecks.read_admittances(tmp_path / "passive.txt")
    (tmp_path / "short.txt").write_text(" 4.1e9 1e-3 4.1e9 1e-2\n 4.2e9 1e-3 4.2e9 1e-2\n")
    with pytest.raises(noisedecks.NoiseRunFailed):
        noisedecks.read_admittances(tmp_path / "short.txt")
    f = np.array([0.99, 1.0, 1.01]) * TANK_F0
    bank = parallel_rc(f, 2e3, 0.2e-12)
    coil = series_rl(f, 2.5, 1e-9)
    with pytest.raises(noise.NoiseError):
        noise.admittance_at(f, bank, 1.1 * TANK_F0)
    bank[1] = complex(np.nan, 0)
    with pytest.raises(noise.NoiseError):
        noise.admittance_at(f, bank, TANK_F0)
    with pytest.raises(noise.NoiseError):
        noise.tank_quality(TANK_F0, noise.admittance_at(f, coil, TANK_F0),
                           noise.admittance_at(f, parallel_rc(f, 2e3, 2e-12), TANK_F0))
