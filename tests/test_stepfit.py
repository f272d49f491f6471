# ----------------------------------------------------------------------------
# test_stepfit.py    loop gain and settling from step trajectories
# ----------------------------------------------------------------------------

import math
import os

import numpy as np
import pytest

from model import fit, loopdyn, params, stepfit
from sim import blocks, looprun

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LOOP = {"icp": 220e-6, "r": 12e3, "c1": 40e-12, "c2": 2.2e-12, "kvco": 113e6, "n": 16,
        "kpd": 1.03, "f_ref": 250e6}
PERIOD = 1.0 / LOOP["f_ref"]
STEP_TIME = 14.0e-9


# ----------------------------------------------------------------------------
# Reference trajectories
# ----------------------------------------------------------------------------

def simulate(loop, gain, edges, first, offset=0.0, substeps=400):
    """Error of each edge of the sampled loop, integrated by RK4 between the
    pump's kicks, for an error `first` at the first edge and a static offset."""
    r, c1, c2 = loop["r"], loop["c1"], loop["c2"]
    drift = loop["kvco"] / (loop["n"] * loop["f_ref"])

    def slope(state):
        v1, v2, _ = state
        return np.array([(v2 - v1) / (r * c1), (v1 - v2) / (r * c2), -drift * v2])

    state = np.array([0.0, 0.0, first])
    dt = PERIOD / substeps
    errors = []
    for _ in range(edges):
        errors.append(state[2])
        state[1] += gain * loop["kpd"] * loop["icp"] * (state[2] - offset) / c2
        for _ in range(substeps):
            k1 = slope(state)
            k2 = slope(state + 0.5 * dt * k1)
            k3 = slope(state + 0.5 * dt * k2)
            k4 = slope(state + dt * k3)
            state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return np.array(errors)


def trajectory(errors, before=3):
    """Edge times and errors with `before` locked edges ahead of the step."""
    times = STEP_TIME + (np.arange(-before, errors.size) + 0.5) * PERIOD
    return times, np.concatenate([np.zeros(before), errors])


@pytest.fixture(scope="module")
def reference():
    return simulate(LOOP, 0.7, stepfit.FIT_EDGES, -100e-12, offset=5e-12)


# ----------------------------------------------------------------------------
# Sampled loop
# ----------------------------------------------------------------------------

def test_unit_response_matches_an_integrated_loop():
    expected = simulate(LOOP, 0.7, 40, 1.0)
    assert stepfit.unit_response(LOOP, 0.7, 40) == pytest.approx(expected, abs=1e-6)


def test_unit_response_tends_to_the_continuous_loop_at_a_fast_reference():
    fast = dict(LOOP, f_ref=25e9)
    t = np.arange(0, 400) / fast["f_ref"]
    sampled = stepfit.unit_response(fast, 1.0, t.size)
    continuous = loopdyn.phase_step(t, 1.0, LOOP["kpd"] * LOOP["icp"], LOOP["r"], LOOP["c1"],
                                    LOOP["c2"], LOOP["kvco"], LOOP["n"])
    assert sampled == pytest.approx(continuous, abs=0.01)


def test_bandwidth_is_the_loop_equations_with_the_sampling_delay():
    expected = loopdyn.bandwidth(1.4 * LOOP["icp"], LOOP["r"], LOOP["c1"], LOOP["c2"],
                                 LOOP["kvco"], LOOP["n"], kpd=LOOP["kpd"], delay=2e-9)
    assert stepfit.bandwidth(LOOP, 1.4) == pytest.approx(expected, rel=1e-9)
    assert stepfit.bandwidth(LOOP, 1.4) > 1.3 * stepfit.bandwidth(LOOP, 0.7)


# ----------------------------------------------------------------------------
# Fit of the gain factor
# ----------------------------------------------------------------------------

def test_known_gain_is_fitted_back(reference):
    result = stepfit.fit_step(reference, LOOP)
    assert result["gain"] == pytest.approx(0.7, rel=0.02)
    assert result["offset"] == pytest.approx(5e-12, abs=0.2e-12)
    assert result["bandwidth"] == pytest.approx(stepfit.bandwidth(LOOP, 0.7), rel=0.02)


def test_twice_the_gain_gives_twice_the_factor(reference):
    double = simulate(LOOP, 1.4, stepfit.FIT_EDGES, -100e-12, offset=5e-12)
    once = stepfit.fit_step(reference, LOOP)["gain"]
    twice = stepfit.fit_step(double, LOOP)["gain"]
    assert twice == pytest.approx(1.4, rel=0.02)
    assert twice / once == pytest.approx(2.0, rel=0.02)


def test_a_step_of_the_opposite_sign_gives_the_same_factor(reference):
    # The loop equations are linear, so the sign of the step cannot matter.
    opposite = simulate(LOOP, 0.7, stepfit.FIT_EDGES, 100e-12, offset=5e-12)
    assert stepfit.fit_step(opposite, LOOP)["gain"] == pytest.approx(
        stepfit.fit_step(reference, LOOP)["gain"], rel=1e-3)


def test_the_step_need_not_start_from_rest():
    # The loop still moving from an earlier 20 ps error when the step comes
    settled = simulate(LOOP, 0.7, stepfit.FIT_EDGES + 3, 20e-12)
    moving = settled[3:] + simulate(LOOP, 0.7, stepfit.FIT_EDGES, -100e-12)
    assert stepfit.fit_step(moving, LOOP)["gain"] == pytest.approx(0.7, rel=0.05)


@pytest.mark.parametrize("seed", range(1, 11))
def test_three_ps_of_noise_moves_the_factor_less_than_seven_percent(reference, seed):
    noisy = reference + np.random.default_rng(seed).normal(0.0, 3e-12, reference.size)
    assert stepfit.fit_step(noisy, LOOP)["gain"] == pytest.approx(0.7, rel=0.07)


def test_wrong_loop_figures_move_the_factor(reference):
    # The factor is the loop's gain over the figures it is given.
    slow = dict(LOOP, icp=0.5 * LOOP["icp"])
    assert stepfit.fit_step(reference, slow)["gain"] == pytest.approx(1.4, rel=0.02)


def test_a_trajectory_that_never_recovers_fails():
    with pytest.raises(stepfit.StepFitFailed):
        stepfit.fit_step(np.full(stepfit.FIT_EDGES, -100e-12), LOOP)


def test_noise_alone_fails():
    noise = np.random.default_rng(3).normal(0.0, 5e-12, stepfit.FIT_EDGES)
    with pytest.raises(stepfit.StepFitFailed):
        stepfit.fit_step(noise, LOOP)


def test_a_trajectory_the_equations_cannot_follow_fails(reference):
    ringing = reference + 15e-12 * np.sin(np.arange(reference.size) * 0.9)
    with pytest.raises(stepfit.StepFitFailed, match="miss"):
        stepfit.fit_step(ringing, LOOP)


def test_too_few_edges_fail(reference):
    with pytest.raises(stepfit.StepFitFailed):
        stepfit.fit_step(reference[:stepfit.FIT_EDGES - 1], LOOP)


# ----------------------------------------------------------------------------
# Edges after the step
# ----------------------------------------------------------------------------

def test_step_errors_start_at_the_first_edge_after_the_step(reference):
    times, errors = trajectory(reference)
    assert stepfit.step_errors(times, errors, STEP_TIME) == pytest.approx(reference)


def test_step_errors_refuse_a_short_run(reference):
    times, errors = trajectory(reference[:30])
    with pytest.raises(stepfit.StepFitFailed):
        stepfit.step_errors(times, errors, STEP_TIME)


def test_step_errors_refuse_a_missing_edge(reference):
    times, errors = trajectory(reference)
    keep = np.arange(times.size) != 20
    with pytest.raises(stepfit.StepFitFailed):
        stepfit.step_errors(times[keep], errors[keep], STEP_TIME, edges=50)


def test_step_errors_refuse_a_non_finite_error(reference):
    times, errors = trajectory(reference)
    errors[10] = math.nan
    with pytest.raises(stepfit.StepFitFailed):
        stepfit.step_errors(times, errors, STEP_TIME)


# ----------------------------------------------------------------------------
# Trajectory files
# ----------------------------------------------------------------------------

def write_csv(path, rows, header="t_ns,phase_error_ps,vctrl_v"):
    path.write_text(header + "\n" + "".join(row + "\n" for row in rows))
    return str(path)


def test_lock_trajectory_is_read_in_seconds(tmp_path):
    path = write_csv(tmp_path / "lock.csv", ["4.4650,-0.910,0.57995", "8.4656,7.282,0.57981"])
    times, errors = stepfit.read_lock_trajectory(path)
    assert times == pytest.approx([4.4650e-9, 8.4656e-9])
    assert errors == pytest.approx([-0.910e-12, 7.282e-12])


@pytest.mark.parametrize("rows,header", [
    (["4.4650,-0.910,0.57995", "8.4656,x,0.57981"], "t_ns,phase_error_ps,vctrl_v"),
    (["4.4650,-0.910,0.57995", "8.4656,7.282"], "t_ns,phase_error_ps,vctrl_v"),
    (["4.4650,-0.910,0.57995", "8.4656,7.282,0.57981"], "t_ps,phase_error_ps,vctrl_v"),
    (["4.4650,-0.910,0.57995", "8.4656,nan,0.57981"], "t_ns,phase_error_ps,vctrl_v"),
    (["4.4650,-0.910,0.57995"], "t_ns,phase_error_ps,vctrl_v"),
    ([], ""),
])
def test_garbled_lock_trajectory_fails(tmp_path, rows, header):
    path = write_csv(tmp_path / "lock.csv", rows, header)
    with pytest.raises(stepfit.StepFitFailed):
        stepfit.read_lock_trajectory(path)


def test_missing_lock_trajectory_fails(tmp_path):
    with pytest.raises(stepfit.StepFitFailed):
        stepfit.read_lock_trajectory(str(tmp_path / "none.csv"))


# ----------------------------------------------------------------------------
# Loop figures from a parameter set
# ----------------------------------------------------------------------------

@pytest.fixture()
def values():
    return params.read(os.path.join(ROOT, "model", "params", "tt.txt"))


def test_loop_figures_take_the_pump_code_and_the_varactor(values):
    figures = stepfit.loop_figures(values, 6, 3, 0.85)
    assert figures["icp"] == pytest.approx(values["cp_i0_a"] + 3 * values["cp_iu_a"])
    assert figures["c2"] == pytest.approx(values["lpf_c2_f"] + values["var_c_mid_f"])
    assert figures["kpd"] == values["pfd_gain"]
    assert figures["n"] == 16


def test_a_missing_parameter_fails(values):
    del values["pfd_gain"]
    with pytest.raises(stepfit.StepFitFailed):
        stepfit.loop_figures(values, 6, 3, 0.85)


def test_codes_out_of_range_fail(values):
    with pytest.raises(stepfit.StepFitFailed):
        stepfit.loop_figures(values, 6, 16, 0.85)


def write_params(tmp_path, values, drop=None):
    path = tmp_path / "params.txt"
    text = params.format_text(values, "tests/test_stepfit.py")
    if drop:
        text = "".join(line + "\n" for line in text.splitlines() if not line.startswith(drop))
    path.write_text(text)
    return str(path)


def loop_trajectory(values, gain, code=6, pump=3, vctrl=0.6):
    figures = stepfit.loop_figures(values, code, pump, vctrl)
    times, errors = trajectory(simulate(figures, gain, 70, -100e-12, offset=3e-12, substeps=100))
    return times, errors, STEP_TIME


def block_data(values, gain=1.0, step=1.0):
    """Measurements that follow the parameter set's law, with the tuning
    gain scaled by `gain`, step gains of `step` times the curve's, and a
    pump without vctrl dependence."""
    tuning = {}
    for code in blocks.TUNING_CODES:
        centre = fit.frequency(values, code, values["osc_vmid_v"])
        for vctrl in blocks.TUNING_POINTS:
            tuning[code, vctrl] = centre + gain * (fit.frequency(values, code, vctrl) - centre)
    curve = fit.MeasuredCurve(tuning, values)
    steps = [{"code": 8, "vctrl": vctrl, "gain": step * curve.gain(8, vctrl)}
             for vctrl in (0.5, 0.85, 1.2)]
    currents = values["cp_i0_a"] + values["cp_iu_a"] * np.arange(16)
    flat = np.full(len(blocks.PUMP_POINTS), 300e-6)
    return {"tuning": tuning, "step_gain": steps,
            "pump": {"up": currents, "dn": currents, "up_vctrl": flat, "dn_vctrl": flat}}


@pytest.mark.parametrize("gain", [1.0, 1.1])
def test_model_bandwidth_follows_the_measured_gain(values, gain):
    figures = stepfit.loop_figures(values, 6, 3, 0.6)
    model = looprun.model_bandwidth(values, block_data(values, gain), 6, 3, 0.6)
    assert model == pytest.approx(stepfit.bandwidth(figures, gain), rel=1e-6)


@pytest.mark.parametrize("step", [0.8, 1.25])
def test_model_bandwidth_takes_the_step_gain(values, step):
    figures = stepfit.loop_figures(values, 6, 3, 0.6)
    model = looprun.model_bandwidth(values, block_data(values, step=step), 6, 3, 0.6)
    assert model == pytest.approx(stepfit.bandwidth(figures, step), rel=1e-6)


def test_model_bandwidth_refuses_missing_step_gains(values):
    data = block_data(values)
    del data["step_gain"]
    with pytest.raises(ValueError):
        looprun.model_bandwidth(values, data, 6, 3, 0.6)


def test_model_bandwidth_refuses_garbled_measurements(values):
    data = block_data(values)
    del data["pump"]["up_vctrl"]
    with pytest.raises(ValueError):
        looprun.model_bandwidth(values, data, 6, 3, 0.6)


def test_bench_figures_of_a_known_loop(tmp_path, values):
    path = write_params(tmp_path, values)
    preset = {"code": 6, "pump": 3, "vctrl": 0.6}
    measured = loop_trajectory(values, 0.7)
    predicted = loop_trajectory(values, 1.0, vctrl=0.65)
    figures = looprun.bandwidth_figures(path, preset, measured, predicted, 0.65,
                                        block_data(values, 1.05))
    model = stepfit.bandwidth(stepfit.loop_figures(values, 6, 3, 0.6), 1.05)
    loop = stepfit.bandwidth(stepfit.loop_figures(values, 6, 3, 0.6), 0.7)
    assert figures["loop_gain_factor"] == pytest.approx(0.7, rel=0.02)
    assert figures["plant_gain_factor"] == pytest.approx(1.0, rel=0.02)
    assert figures["model_bw_mhz"] == pytest.approx(model / 1e6, rel=1e-6)
    assert figures["loop_bw_mhz"] == pytest.approx(loop / 1e6, rel=0.02)
    assert figures["bw_agreement_pct"] == pytest.approx(100 * (model - loop) / loop, abs=1.0)


def test_bench_prints_nothing_without_a_parameter(tmp_path, values):
    path = write_params(tmp_path, values, drop="pfd_gain")
    preset = {"code": 6, "pump": 3, "vctrl": 0.6}
    data = block_data(values)
    assert looprun.bandwidth_figures(path, preset, loop_trajectory(values, 0.7), data=data) == {}
    assert looprun.bandwidth_figures(None, preset, loop_trajectory(values, 0.7), data=data) == {}


def test_bench_prints_no_agreement_without_measurements(tmp_path, values):
    path = write_params(tmp_path, values)
    figures = looprun.bandwidth_figures(path, {"code": 6, "pump": 3, "vctrl": 0.6},
                                        loop_trajectory(values, 0.7))
    assert "loop_bw_mhz" in figures
    assert "model_bw_mhz" not in figures and "bw_agreement_pct" not in figures


def test_bench_prints_no_loop_bandwidth_from_a_short_run(tmp_path, values):
    path = write_params(tmp_path, values)
    times, errors, step_time = loop_trajectory(values, 0.7)
    figures = looprun.bandwidth_figures(path, {"code": 6, "pump": 3, "vctrl": 0.6},
                                        (times[:40], errors[:40], step_time),
                                        data=block_data(values))
    assert "model_bw_mhz" in figures
    assert "loop_bw_mhz" not in figures and "bw_agreement_pct" not in figures
    assert "loop_gain_factor" not in figures and "plant_gain_factor" not in figures


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def decay(amplitude, tau, edges=120, offset=0.0):
    times = STEP_TIME + (np.arange(edges) + 0.5) * PERIOD
    return times, offset + amplitude * np.exp(-(times - STEP_TIME) / tau)


@pytest.mark.parametrize("amplitude", [-300e-12, 300e-12])
def test_settling_of_an_exponential(amplitude):
    times, errors = decay(amplitude, 40e-9)
    exact = 40e-9 * math.log(300 / 20)
    settle = stepfit.settling_time(times, errors, STEP_TIME)
    assert exact <= settle < exact + PERIOD


def test_settling_counts_from_the_last_exit():
    times, errors = decay(-100e-12, 20e-9)
    late = times - STEP_TIME > 100e-9
    errors[np.nonzero(late)[0][:3]] = 25e-12
    settle = stepfit.settling_time(times, errors, STEP_TIME)
    assert 100e-9 + 3 * PERIOD <= settle < 100e-9 + 4 * PERIOD


def test_an_offset_outside_the_band_never_settles():
    times, errors = decay(-100e-12, 20e-9, offset=21e-12)
    with pytest.raises(stepfit.StepFitFailed, match="does not stay"):
        stepfit.settling_time(times, errors, STEP_TIME)


def test_settling_needs_the_band_held_to_the_end_of_the_run():
    times, errors = decay(-300e-12, 40e-9, edges=40)
    with pytest.raises(stepfit.StepFitFailed):
        stepfit.settling_time(times, errors, STEP_TIME)


def test_settling_refuses_a_missing_edge():
    times, errors = decay(-100e-12, 20e-9)
    keep = np.arange(times.size) != 60
    with pytest.raises(stepfit.StepFitFailed, match="one a period"):
        stepfit.settling_time(times[keep], errors[keep], STEP_TIME)


def test_settling_refuses_a_non_finite_error():
    times, errors = decay(-100e-12, 20e-9)
    errors[50] = math.inf
    with pytest.raises(stepfit.StepFitFailed):
        stepfit.settling_time(times, errors, STEP_TIME)


# ----------------------------------------------------------------------------
# Lock point of the settling runs
# ----------------------------------------------------------------------------

def test_model_lock_point_is_the_code_centred_on_the_target(values):
    f_ref = 250e6
    values["osc_f0_hz"] = 16 * f_ref * math.sqrt(1 + 5 * values["osc_ratio"])
    code, pump, vctrl = looprun.model_lock_point(values, f_ref)
    assert code == 5
    assert vctrl == pytest.approx(values["osc_vmid_v"], abs=1e-6)
    assert 0 <= pump <= 15


def test_model_lock_point_moves_with_the_target(values):
    low = looprun.model_lock_point(values, 244e6)[0]
    high = looprun.model_lock_point(values, 256e6)[0]
    assert low > high


# ----------------------------------------------------------------------------
# Settling runs of the plant in Icarus
# ----------------------------------------------------------------------------

TT_PARAMS = os.path.join(ROOT, "model", "params", "tt.txt")


def test_settling_grows_with_the_step(tmp_path):
    figures = looprun.settle_figures(TT_PARAMS, str(tmp_path), 250e6)
    times = [figures[f"settle_{int(step)}ps_ns"] for step in looprun.SETTLE_STEPS_PS]
    assert 0 < times[0] < times[1] < times[2] < looprun.SETTLE_STOP_NS
    assert figures["settle_bank_code"] == looprun.model_lock_point(params.read(TT_PARAMS),
                                                                   250e6)[0]


def test_a_step_that_does_not_settle_in_the_run_is_left_out(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(looprun, "SETTLE_STOP_NS", 200.0)
    figures = looprun.settle_figures(TT_PARAMS, str(tmp_path), 250e6)
    assert "settle_300ps_ns" not in figures
    assert "settle_300ps_ns" in capsys.readouterr().err


def test_settling_needs_a_parameter_file(tmp_path):
    assert looprun.settle_figures(str(tmp_path / "none.txt"), str(tmp_path), 250e6) == {}
