# ----------------------------------------------------------------------------
# test_hdl.py    simulator builds, runs and output parsing
# ----------------------------------------------------------------------------

import os

import pytest

from model import params
from sim import hdl

PROBE = os.path.join(os.path.dirname(__file__), "cases", "hdl_probe.sv")

# Typical-corner figures of the block notes, not a fit
DEVELOPMENT = dict(
    vdd_v=1.8, temp_c=27.0, f_ref_hz=250e6,
    osc_f0_hz=4.4097e9, osc_ratio=0.0334062, osc_vmid_v=0.85,
    osc_k1_hz_per_v=156.76e6, osc_k2_hz_per_v2=2.5e6, osc_tc_ppm_per_c=-40.0,
    osc_start_hz=-7e6, osc_start_tau_s=60e-9, osc_start_delay_s=10e-9,
    var_c_lo_f=0.7e-12, var_c_mid_f=0.6e-12, var_c_hi_f=0.5e-12,
    lpf_r_ohm=12e3, lpf_c1_f=40e-12, lpf_c2_f=1.3e-12,
    cp_i0_a=165e-6, cp_iu_a=18.33e-6, cp_mismatch=0.0, cp_mismatch_per_v=0.012,
    pre_frac0=0.354, pre_frac1=0.431, pre_frac2=0.508, pre_frac3=0.585, pre_tau_s=16e-9,
    pfd_gain=1.0, pfd_offset_s=5e-12, pfd_reset_s=100e-12, ld_window_s=100e-12,
    div_delay_s=350e-12, ref_delay_s=100e-12, bias_start_s=25e-9,
)
LOCK_VCTRL = 0.6416         # code 6 at 4.000 GHz


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_parse_known_output():
    result = hdl.parse("noise\nFAIL case=a check=x t=3\nCASE name=a failures=1 relock_us=0.8\n"
                       "CASE name=b failures=0\nwidth = 1.5e-3\n")
    assert result.cases == {"a": {"failures": 1, "relock_us": 0.8}, "b": {"failures": 0}}
    assert result.failures == [{"case": "a", "check": "x", "t": "3"}]
    assert result.figures == {"width": 1.5e-3}


@pytest.mark.parametrize("text", [
    "CASE name=a failures=x",
    "CASE name=a",
    "CASE failures=0",
    "CASE name=a failures=0 relock_us",
    "CASE name=a failures=0 relock_us=-1",
    "CASE name=a failures=1.5\nFAIL case=a check=x",
    "CASE name=a failures=0\nCASE name=a failures=0",
    "FAIL case=a",
    "FAIL case=a check=x\nCASE name=a failures=0",
    "FAIL case=b check=x\nCASE name=a failures=0",
    "width = 1.5 ps",
    "width = abc",
    "width = 1\nwidth = 2",
])
def test_parse_garbled_fails(text):
    with pytest.raises(hdl.HdlError):
        hdl.parse(text)


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(hdl.shutil, "which", lambda name: None)
    with pytest.raises(hdl.HdlError, match="not installed"):
        hdl.build("icarus", [PROBE], "hdl_probe", str(tmp_path))


def test_missing_source_and_simulator_fail(tmp_path):
    with pytest.raises(hdl.HdlError, match="missing source"):
        hdl.build("icarus", [str(tmp_path / "none.sv")], "x", str(tmp_path))
    with pytest.raises(hdl.HdlError, match="unknown simulator"):
        hdl.build("xsim", [PROBE], "hdl_probe", str(tmp_path))


# ----------------------------------------------------------------------------
# Runs of a bench of known output
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module", params=hdl.SIMULATORS)
def probe(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("probe_" + request.param)
    return hdl.build(request.param, [PROBE], "hdl_probe", str(folder))


@pytest.mark.parametrize("simulator", hdl.SIMULATORS)
def test_build_in_a_relative_folder(simulator, tmp_path, monkeypatch):
    # make logic-outside passes a folder relative to the project; the build
    # runs in that folder and must not look for it inside itself
    monkeypatch.chdir(tmp_path)
    program = hdl.build(simulator, [os.path.relpath(PROBE, tmp_path)], "hdl_probe",
                        os.path.join("build", "relative"))
    assert os.path.isabs(program.folder)
    result = hdl.run(program, ["mode=good"], cases=["alpha", "beta"])
    assert result.cases["alpha"]["failures"] == 1


def test_run_good(probe):
    result = hdl.run(probe, ["mode=good"], cases=["alpha", "beta"], figures=["unknown_outputs"])
    assert result.cases["alpha"] == {"failures": 1, "relock_us": 0.75}
    assert result.figures["largest_error_ps"] == -25.0


@pytest.mark.parametrize("mode, message", [
    ("garbled", "garbled"),
    ("silent", "no summary"),
    ("fatal", "exited with"),
])
def test_run_bad_output_fails(probe, mode, message):
    with pytest.raises(hdl.HdlError, match=message):
        hdl.run(probe, [f"mode={mode}"])


def test_run_missing_case_fails(probe):
    with pytest.raises(hdl.HdlError, match="no summary for gamma"):
        hdl.run(probe, ["mode=good"], cases=["alpha", "gamma"])


def test_run_time_out_fails(probe):
    with pytest.raises(hdl.HdlError, match="timed out"):
        hdl.run(probe, ["mode=hang"], timeout=3)


# ----------------------------------------------------------------------------
# Plant in both simulators
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def plant(tmp_path_factory):
    folder = tmp_path_factory.mktemp("plant")
    path = str(folder / "dev.txt")
    params.write(path, DEVELOPMENT, "tests/test_hdl.py")
    builds = {name: hdl.build_step(name, str(folder / name)) for name in hdl.SIMULATORS}
    return path, builds


def test_simulators_agree_on_fb_edges(plant):
    path, builds = plant
    edges = {name: hdl.fb_edges(program, path, bank=6, vctrl=0.6, stop_ns=2000.0)
             for name, program in builds.items()}
    icarus, verilator = edges["icarus"], edges["verilator"]
    assert len(icarus) == len(verilator) > 490
    assert max(abs(a - b) for a, b in zip(icarus, verilator)) < 1e-12

    # the law and the gain at code 6 and 0.6 V
    law = DEVELOPMENT["osc_f0_hz"] / (1 + 6 * DEVELOPMENT["osc_ratio"]) ** 0.5
    offset = 0.6 - DEVELOPMENT["osc_vmid_v"]
    tuning = DEVELOPMENT["osc_k1_hz_per_v"] * offset + DEVELOPMENT["osc_k2_hz_per_v2"] * offset ** 2
    expected = law + tuning * (law / DEVELOPMENT["osc_f0_hz"]) ** 3
    period = (icarus[-1] - icarus[0]) / (len(icarus) - 1)
    assert 16 / period == pytest.approx(expected, rel=1e-6)


def test_step_trajectory(plant):
    path, builds = plant
    times, errors = hdl.phase_step(builds["verilator"], path, bank=6, icp=5, vctrl=LOCK_VCTRL,
                                   f_ref=250e6, stop_ns=1000.0, step_ps=100.0, step_ns=20.0)
    stepped = [error for time, error in zip(times, errors) if time > 20e-9]
    assert abs(errors[0]) < 1e-12
    assert stepped[0] == pytest.approx(-100e-12, abs=2e-12)
    assert abs(errors[-1] - DEVELOPMENT["pfd_offset_s"]) < 3e-12
    assert len(times) == pytest.approx(250, abs=2)


def test_step_takes_numpy_numbers(plant, tmp_path):
    # the loop bench hands over numpy scalars, whose repr the simulators
    # would read as no value
    import numpy as np
    path, builds = plant
    times, errors = hdl.phase_step(builds["icarus"], path, bank=np.int64(6), icp=np.int64(5),
                                   vctrl=np.float64(LOCK_VCTRL), f_ref=np.float64(250e6),
                                   stop_ns=np.float64(1000.0), step_ps=np.float64(100.0),
                                   step_ns=np.float64(20.0), ref_start_ns=np.float64(6.0),
                                   folder=str(tmp_path))
    stepped = [error for time, error in zip(times, errors) if time > 20e-9]
    assert times[0] == pytest.approx(6.0e-9, abs=0.5e-9)
    assert stepped[0] == pytest.approx(-100e-12, abs=2e-12)


def test_simulators_agree_on_closed_loop(plant, tmp_path):
    path, builds = plant
    runs = {}
    for name, program in builds.items():
        folder = tmp_path / name
        folder.mkdir()
        runs[name] = hdl.phase_step(program, path, bank=6, icp=5, vctrl=LOCK_VCTRL, f_ref=250e6,
                                    stop_ns=1000.0, folder=str(folder))
    assert runs["icarus"] == runs["verilator"]
    assert len(runs["icarus"][0]) == pytest.approx(250, abs=2)


def test_step_needs_params(plant, tmp_path):
    _, builds = plant
    with pytest.raises(hdl.HdlError):
        hdl.phase_step(builds["icarus"], str(tmp_path / "none.txt"), bank=6, icp=5,
                       vctrl=LOCK_VCTRL, f_ref=250e6, stop_ns=100.0)


@pytest.mark.parametrize("change", ["missing file", "unknown", "missing", "garbled"])
def test_plant_reader_refuses_bad_file(plant, tmp_path, change):
    _, builds = plant
    text = params.format_text(DEVELOPMENT, "tests/test_hdl.py")
    if change == "unknown":
        text += "osc_gain 1e8\n"
    elif change == "missing":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("cp_iu_a"))
    elif change == "garbled":
        text = text.replace("lpf_r_ohm            12000.0", "lpf_r_ohm 12kohm")
    path = tmp_path / "bad.txt"
    if change != "missing file":
        path.write_text(text)
    with pytest.raises(hdl.HdlError, match="params"):
        hdl.phase_step(builds["icarus"], str(path), bank=6, icp=5, vctrl=LOCK_VCTRL,
                       f_ref=250e6, stop_ns=100.0)


def test_divider_powered_up_under_hold(plant, tmp_path):
    # Hold clears the TSPC stages even when they power up under it, so only
    # the CML stage (bit 0) of the start state moves the first fb edge.
    path, builds = plant

    def edges(start):
        return hdl.fb_edges(builds["icarus"], path, bank=6, vctrl=0.6, stop_ns=200.0,
                            folder=str(tmp_path), start_state=start)

    cleared = edges(0)
    for start in (14, 62):
        assert edges(start) == cleared
    period = cleared[1] - cleared[0]
    shifted = edges(1)
    assert abs(shifted[0] - cleared[0]) == pytest.approx(period / 16, rel=0.02)
