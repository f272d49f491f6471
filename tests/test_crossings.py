# ----------------------------------------------------------------------------
# test_crossings.py    crossing headers, deck output and block targets
# ----------------------------------------------------------------------------

import math
import os

import pytest

from crossings import blocks, headers, output, report, run
from crossings.output import Figures, OutputError

KIT = "/kit/combined"
HIGH = f"""* ss
.param mismatch_factor=1
.include {KIT}/continuous/parameters_fet_ss.spice
.include {KIT}/continuous/parameters_res_high.spice
.include {KIT}/continuous/parameters_cap_high.spice
.include {KIT}/continuous/models_resistors.spice
.include {KIT}/corners/ss.spice
.include {KIT}/rescap/res_high__cap_high.spice
.include {KIT}/rescap/res_high__cap_high__lin.spice
.temp 105
.param vdd=1.71
"""


# ----------------------------------------------------------------------------
# Header swap
# ----------------------------------------------------------------------------

def test_swap_moves_every_passive_line():
    swapped = headers.swap_passives(HIGH, "low", "ss with res and cap low", check_files=False)
    assert swapped.splitlines()[0] == "* ss with res and cap low"
    assert f"{KIT}/continuous/parameters_res_low.spice" in swapped
    assert f"{KIT}/continuous/parameters_cap_low.spice" in swapped
    assert f"{KIT}/rescap/res_low__cap_low.spice" in swapped
    assert f"{KIT}/rescap/res_low__cap_low__lin.spice" in swapped
    assert "high" not in swapped
    assert "parameters_fet_ss" in swapped and ".temp 105" in swapped
    assert headers.passives(swapped) == ("low", "low")


def test_swap_back_restores_the_header():
    low = headers.swap_passives(HIGH, "low", "ss", check_files=False)
    assert headers.swap_passives(low, "high", "ss", check_files=False) == HIGH


def test_swap_from_the_same_corner_fails():
    with pytest.raises(headers.HeaderError):
        headers.swap_passives(HIGH, "high", "ss", check_files=False)


def test_swap_from_typical_fails():
    typical = HIGH.replace("_high", "_nom").replace("res_high__cap_high", "res_typical__cap_typical")
    with pytest.raises(headers.HeaderError):
        headers.swap_passives(typical, "low", "tt", check_files=False)


def test_swap_of_a_header_without_passives_fails():
    bare = "\n".join(line for line in HIGH.splitlines() if "res" not in line and "cap" not in line)
    with pytest.raises(headers.HeaderError):
        headers.swap_passives(bare, "low", "ss", check_files=False)


def test_swap_with_a_missing_lin_file_fails():
    short = "\n".join(line for line in HIGH.splitlines() if "__lin" not in line)
    with pytest.raises(headers.HeaderError):
        headers.swap_passives(short, "low", "ss", check_files=False)


def test_swap_to_an_unknown_corner_fails():
    with pytest.raises(headers.HeaderError):
        headers.swap_passives(HIGH, "nom", "ss", check_files=False)


def test_swap_checks_that_the_files_exist():
    with pytest.raises(headers.HeaderError):
        headers.swap_passives(HIGH, "low", "ss")


def test_header_taken_from_a_run_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(HIGH + ".include cells.spice\nvdd vdd 0 {vdd}\n.end\n")
    assert run.deck_header(str(deck)) == HIGH
    deck.write_text(HIGH + "vdd vdd 0 {vdd}\n.end\n")
    with pytest.raises(run.RunFailed):
        run.deck_header(str(deck))


def test_temperature_of_a_header():
    assert headers.temperature(".lib x tt\n.temp -20\n.param vdd=1.71\n") == -20
    assert headers.temperature(".TEMP 105\n") == 105
    for text in (".param vdd=1.71\n", ".temp 27\n.temp 105\n", ".temp hot\n"):
        with pytest.raises(headers.HeaderError):
            headers.temperature(text)


# ----------------------------------------------------------------------------
# Deck output
# ----------------------------------------------------------------------------

LOG = """Circuit: refclk
tr1                 =  1.204120e-08
vmax                =  1.710000e+00 at=  1.230000e-09
up_w                =  1.100000e-10 targ=  3.110000e-09 trig=  3.000000e-09
vctrl 0.4 ibias 100u early_v = 0.5 late_v = 0.7 idd_ma = 3.2
lagging_pulse_ps(-1000) = 95.5
broken = nan
amp_mv 800 ratio 1.0 ok 1
"""


def test_parse_reads_figures_and_contexts():
    figures = output.parse(LOG)
    assert figures.one("tr1") == pytest.approx(1.20412e-8)
    assert figures.one("vmax") == pytest.approx(1.71)
    assert figures.one("up_w") == pytest.approx(1.1e-10)
    assert figures.one("late_v", "vctrl 0.4 ibias 100u") == pytest.approx(0.7)
    assert figures.one("lagging_pulse_ps(-1000)") == pytest.approx(95.5)
    assert not figures.all("at") and not figures.all("targ") and not figures.all("ratio")
    assert figures.contexts("tr1") == ["measure"] and figures.contexts("lagging_pulse_ps(-1000)") == [""]


def test_measure_and_echo_of_one_name_kept_apart():
    figures = output.parse("c2_pf               =  1.474376e-12\nc2_pf = 1.47438\n")
    assert figures.one("c2_pf", "") == pytest.approx(1.47438)
    assert figures.one("c2_pf", "measure") == pytest.approx(1.474376e-12)
    with pytest.raises(OutputError):
        figures.one("c2_pf")


def test_missing_repeated_and_nan_figures_fail():
    figures = output.parse(LOG + "tr1 = 2e-8\n")
    with pytest.raises(OutputError):
        figures.one("tr1")
    with pytest.raises(OutputError):
        figures.one("absent")
    with pytest.raises(OutputError):
        figures.one("broken")


def test_fatal_lines_found():
    assert output.fatal_lines("Error: unknown subckt: x1 a b bias\nok = 1\n")
    assert output.fatal_lines("doAnalyses: TRAN:  Timestep too small\n")
    assert not output.fatal_lines("tr1 = 1e-9\n")


def test_localise_makes_includes_absolute(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "x.sp").write_text(".subckt x a\n.ends\n")
    benches = tmp_path / "benches" / "blocks"
    benches.mkdir(parents=True)
    deck = benches / "d.sp"
    deck.write_text("title\n.include hdr.spice\n.include ../../circuits/x.sp\n.end\n")
    text = run.localise(str(deck))
    assert f".include {tmp_path / 'circuits' / 'x.sp'}" in text
    assert ".include hdr.spice" in text
    copied = run.localise(str(deck), str(tmp_path / "run"))
    assert f".include {tmp_path / 'run' / 'cells' / 'x.sp'}" in copied
    assert (tmp_path / "run" / "cells" / "x.sp").read_text() == ".subckt x a\n.ends\n"
    deck.write_text("title\n.include hdr.spice\n.include ../../circuits/y.sp\n.end\n")
    with pytest.raises(run.RunFailed):
        run.localise(str(deck))
    deck.write_text("title\n.include ../../circuits/x.sp\n.end\n")
    with pytest.raises(run.RunFailed):
        run.localise(str(deck))


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

def test_worst_picks_the_farthest_in_both_orders():
    assert blocks.worst([49.0, 53.5, 50.2], 50.0) == 53.5
    assert blocks.worst([53.5, 49.0, 50.2], 50.0) == 53.5
    assert blocks.worst([-4.0, 2.0], 0.0) == -4.0
    assert blocks.worst([2.0, -4.0], 0.0) == -4.0
    with pytest.raises(OutputError):
        blocks.worst([], 0.0)


def startup_log(points):
    return "\n".join(f"vctrl {vctrl} ibias {current} early_v = 0.3 late_v = {late}"
                     for vctrl, current, late in points)


def test_least_starting_current():
    points = [("0.4", "100u", 0.9), ("0.4", "40u", 0.6), ("0.4", "20u", 0.01),
              ("1.3", "100u", 0.8), ("1.3", "40u", 0.02), ("1.3", "20u", 0.01)]
    assert blocks.least_starting(output.parse(startup_log(points))) == 100.0
    assert blocks.least_starting(output.parse(startup_log(points[::-1]))) == 100.0
    points[4] = ("1.3", "40u", 0.5)
    assert blocks.least_starting(output.parse(startup_log(points))) == 40.0


def test_least_starting_dead_and_incomplete():
    dead = [("0.4", "100u", 0.01), ("0.4", "40u", 0.01), ("1.3", "100u", 0.9)]
    assert math.isinf(blocks.least_starting(output.parse(startup_log(dead))))
    with pytest.raises(OutputError):
        blocks.least_starting(output.parse(startup_log([("0.4", "100u", 0.9)])))


def test_oscillator_margin_is_supply_over_least():
    runs = {"osc_start_margin": output.parse(startup_log([("0.4", "40u", 0.9), ("0.4", "20u", 0.0),
                                                     ("1.3", "40u", 0.9), ("1.3", "20u", 0.0)])),
            "bias_startup": output.parse("ib_vco_ua = 100\n")}
    checks = {item.figure: item for item in blocks.judge_oscillator(runs)}
    assert checks["start_margin"].value == pytest.approx(2.5) and checks["start_margin"].ok
    runs["bias_startup"] = output.parse("ib_vco_ua = 60\n")
    checks = {item.figure: item for item in blocks.judge_oscillator(runs)}
    assert checks["start_margin"].value == pytest.approx(1.5) and not checks["start_margin"].ok


def pump_log(mismatch):
    lines = []
    for code in blocks.PUMP_CODES:
        high, low = mismatch.get(code, (0.01, -0.01))
        lines += [f"mmax_{code} = {high} at= 1.3", f"mmin_{code} = {low} at= 0.4",
                  f"iu_{code} = 1.65e-4", f"id_{code} = 1.60e-4"]
    return output.parse("\n".join(lines))


def test_pump_mismatch_worst_of_either_sign():
    checks = blocks.judge_cp({"cp_currents": pump_log({6: (0.02, -0.07)})})
    assert checks[0].value == pytest.approx(-7.0) and not checks[0].ok
    checks = blocks.judge_cp({"cp_currents": pump_log({15: (0.06, -0.01)})})
    assert checks[0].value == pytest.approx(6.0) and not checks[0].ok
    checks = blocks.judge_cp({"cp_currents": pump_log({})})
    assert checks[0].ok and checks[1].value == pytest.approx(162.5)


def test_pump_without_a_code_fails():
    figures = output.parse("mmax_0 = 0.01\nmmin_0 = -0.01\n")
    with pytest.raises(OutputError):
        blocks.judge_cp({"cp_currents": figures})


def test_detector_gain_and_pulses():
    text = "pulse_min_ps = 95\npulse_max_ps = 120\nkpd = 1.04\noffset_ps = 3\n"
    checks = {item.figure: item for item in blocks.judge_pfd({"pfd": output.parse(text)})}
    assert checks["gain_error_pct"].value == pytest.approx(4.0) and checks["gain_error_pct"].ok
    doubled = output.parse(text.replace("kpd = 1.04", "kpd = 2.08"))
    checks = {item.figure: item for item in blocks.judge_pfd({"pfd": doubled})}
    assert checks["gain_error_pct"].value == pytest.approx(108.0) and not checks["gain_error_pct"].ok
    swapped = output.parse(text.replace("kpd = 1.04", "kpd = -1.04"))
    assert not {item.figure: item for item in blocks.judge_pfd({"pfd": swapped})}["gain_error_pct"].ok
    short = output.parse(text.replace("pulse_min_ps = 95", "pulse_min_ps = 60"))
    assert not {item.figure: item for item in blocks.judge_pfd({"pfd": short})}["pulse_min_ps"].ok
    with pytest.raises(OutputError):
        blocks.judge_pfd({"pfd": output.parse(text.replace("kpd = 1.04\n", ""))})


def test_divider_fails_on_any_missed_frequency():
    checks = blocks.judge_div2_cml({"div": output.parse("fails = 0\nmargin_db = 4\n")})
    assert checks[0].ok
    checks = blocks.judge_div2_cml({"div": output.parse("fails = 1\nmargin_db = 4\n")})
    assert not checks[0].ok
    with pytest.raises(OutputError):
        blocks.judge_div2_cml({"div": output.parse("margin_db = 4\n")})


def test_filter_at_the_plan_values_gives_the_plan_loop():
    # plan: R 12 kOhm, C1 40 pF, C2 1.3 pF plus 0.6 pF of varactor: 5.1 MHz, 0.8 dB
    bandwidth, peaking = blocks.filter_loop(12e3, 40e-12, 1.9e-12, 0.0)
    assert bandwidth == pytest.approx(5.108, abs=0.02) and peaking == pytest.approx(0.805, abs=0.02)
    delayed, delayed_peaking = blocks.filter_loop(12e3, 40e-12, 1.9e-12, 2e-9)
    assert 1.02 < delayed / bandwidth < 1.08 and 0.0 < delayed_peaking - peaking < 0.35
    figures = output.parse("c2_pf               =  1.300000e-12\nr_kohm = 12\nc1_pf = 40\nc2_pf = 1.3\n")
    checks = {item.figure: item for item in blocks.judge_lpf({"lpf_values": figures})}
    assert checks["loop_bw_mhz"].value == pytest.approx(delayed)
    assert checks["loop_bw_mhz"].ok and checks["loop_peaking_db"].ok
    figures = output.parse("r_kohm = 12\nc1_pf = 40\nc2_pf = 5\n")
    checks = {item.figure: item for item in blocks.judge_lpf({"lpf_values": figures})}
    assert not checks["loop_peaking_db"].ok


def test_bias_limits():
    text = ("ib_vco_ua = 80\nib_cp_ua = 90\nib_div_ua = 85\nib_drv_ua = 70\n"
            "startup_after_ramp_ns = 40\nib_cp_in_pd_na = 0.5\nstartup_after_pd_ns = 30\n"
            "ib_cp_after_wake_ua = 90.5\n")
    assert all(item.ok for item in blocks.judge_bias({"bias_startup": output.parse(text)}))
    slow = text.replace("startup_after_pd_ns = 30", "startup_after_pd_ns = 130")
    assert not all(item.ok for item in blocks.judge_bias({"bias_startup": output.parse(slow)}))
    with pytest.raises(OutputError):
        blocks.judge_bias({"bias_startup": output.parse(text.replace("ib_drv_ua = 70\n", ""))})


def test_every_deck_exists():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    for source, deck in blocks.DECKS.items():
        assert os.path.isfile(os.path.join(root, deck)), deck


# ----------------------------------------------------------------------------
# Record of an earlier run
# ----------------------------------------------------------------------------

def _summary(name, value, commit):
    item = {"figure": "start_margin", "unit": "", "limit": ">= 2", "value": value, "ok": value >= 2}
    result = {"ok": item["ok"], "reason": None, "files": {"circuits/vco.sp": "0123abcd"},
              "checks": [item]}
    return {"crossings": {}, "blocks": {name: {"ss": result}},
            "tree_of": {name: {"commit": commit, "dirty": False}},
            "runs": [{"blocks": [name], "tree": {"commit": commit, "dirty": False},
                      "wall_s": 10, "cpu_s": 9}]}


def _record():
    first = report.render(_summary("bias", 3.0, "aaaaaaa"))
    second = report.render(_summary("oscillator", 1.5, "aaaaaaa"))
    # one record holding both blocks, as a whole run writes it
    rows, sections = report.read_record(second)
    return first.rstrip("\n") + "\n\n" + "\n".join(sections["oscillator"]) + "\n"


def test_merge_replaces_the_block_run_and_keeps_the_others():
    merged = report.merge(_record(), _summary("oscillator", 2.5, "bbbbbbb"),
                          ["oscillator", "bias"])
    rows, sections = report.read_record(merged)
    assert rows == [["bias", "aaaaaaa, clean", "10", "9"],
                    ["oscillator", "bbbbbbb, clean", "10", "9"]]
    assert list(sections) == ["oscillator", "bias"]
    assert sections["oscillator"][0] == "**oscillator**, tree bbbbbbb, clean"
    assert any("2.5" in line for line in sections["oscillator"])
    assert not any("1.5" in line for line in sections["oscillator"])
    assert sections["bias"][0] == "**bias**, tree aaaaaaa, clean"


def test_merge_of_a_new_block_adds_its_section():
    merged = report.merge(report.render(_summary("bias", 3.0, "aaaaaaa")),
                          _summary("oscillator", 2.5, "bbbbbbb"), ["oscillator", "bias"])
    _, sections = report.read_record(merged)
    assert list(sections) == ["oscillator", "bias"]


def test_garbled_records_fail():
    with pytest.raises(report.RecordError):
        report.read_record("no tables here\n")
    text = report.render(_summary("bias", 3.0, "aaaaaaa"))
    with pytest.raises(report.RecordError):
        report.read_record(text.replace("aaaaaaa, clean", "aaaaaaa"))
    with pytest.raises(report.RecordError):
        report.read_record(text.replace("**bias**, tree", "bias, tree"))
