# ----------------------------------------------------------------------------
# test_results.py    README tables from a sign-off run
# ----------------------------------------------------------------------------

import importlib.util
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("results", os.path.join(ROOT, "doc", "results.py"))
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)

LOG = ("SIGNOFF OPEN swathclock (not signed off): 9 passed\n"
       "SIGNOFF OPEN bank (not signed off): 5 passed; open: spec\n"
       "ci commit: 0123456789abcdef\nci wall time: 1834 s\nci cpu time: 9876 s\n"
       "ci peak memory: 9.8 GB (sampled every 5 s)\n")

# report.json of the drawn bank, in the form of a sign-off run
BANK_REPORT = {
    "version": "1.6c", "name": "bank", "top": None, "verdict": "OPEN", "release": False,
    "not_run": [],
    "figures": {"bank.area_um2": 9456.798, "bank.wiring_fF": 534.73845},
    "checks": {
        "drc": {"status": "pass", "seconds": 4.6, "figures": {},
                "items": [{"name": "bank", "status": "pass", "text": "no violation"}]},
        "lvs": {"status": "pass", "seconds": 1.5,
                "figures": {"bank.area_um2": {"value": 9456.798, "recorded": True,
                                              "scale": None}},
                "items": [{"name": "bank", "status": "pass",
                           "text": "112 devices and 20 ports match"}]},
        "pex": {"status": "pass", "seconds": 1.4,
                "figures": {"bank.wiring_fF": {"value": 534.73845, "recorded": False,
                                               "scale": None}},
                "items": [{"name": "bank", "status": "pass",
                           "text": "534.7 fF and 0 resistors of wiring"}]},
        "spec": {"status": "open", "seconds": 1210.0, "figures": {},
                 "items": [{"name": "band_overlap_drawn", "status": "fail",
                            "text": "27.5 % (at least 30) at ss",
                            "pending": "the overlap at ss is short"},
                           {"name": "corners", "status": "pass", "text": "tt, ss, ff"}]},
        "faults": {"status": "pass", "seconds": 40.2, "figures": {},
                   "items": [{"name": "bank_gate_open", "status": "pass",
                              "text": "caught by lvs:bank: 69 nets in the layout, "
                                      "68 in the schematic"}]},
        "lef": {"status": "n/a", "seconds": 0.0, "figures": {}, "items": []},
    },
}


def write_bank(folder):
    """A drawn bank's run folder: three corners of bench bank and its report."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "band_overlap_drawn,tt,45.2048,%,layout\n"
        "band_overlap_drawn,ss,27.5061,%,layout\n"
        "band_overlap_drawn,ff,51.2817,%,layout\n")
    for corner, start, stop, cpu in (("tt", 100.0, 400.0, 299.9),
                                     ("ss", 100.0, 420.0, 310.2),
                                     ("ff", 100.0, 390.0, 290.4)):
        (spec / "bank" / corner).mkdir(parents=True)
        log = spec / "bank" / corner / "command.log"
        log.with_name("command.log.cmd").write_text("bench\n")
        log.write_text(f"overlap_min_pct = 1\nbench_cpu_s = {cpu}\n")
        os.utime(log.with_name("command.log.cmd"), (start, start))
        os.utime(log, (stop, stop))
    (folder / "report.json").write_text(json.dumps(BANK_REPORT))


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "run" / "spec"
    (spec / "loop" / "ss").mkdir(parents=True)
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "power,tt,22.5,mW,schematic\n"
        "lock,tt,6.4,ps,schematic\nlock,ss,9.7,ps,schematic\nlock,ff,10.2,ps,schematic\n"
        "duty_cycle,tt sample 1,49.4,%,schematic\nduty_cycle,tt sample 2,50.4,%,schematic\n")
    (spec / "loop" / "ss" / "run.log.cmd").write_text("bench\n")
    (spec / "loop" / "ss" / "run.log").write_text("preset_code = 3\nphase_error_ps = 9.7\n"
                                                  "bench_cpu_s = 2100\n")
    os.utime(spec / "loop" / "ss" / "run.log.cmd", (1000.0, 1000.0))
    os.utime(spec / "loop" / "ss" / "run.log", (3500.0, 3500.0))
    report = {"name": "swathclock", "verdict": "OPEN", "checks": {"spec": {"status": "open", "items": [
        {"name": "power", "status": "pass"},
        {"name": "lock", "status": "pass"},
        {"name": "duty_cycle", "status": "pass"},
        {"name": "relock", "status": "fail", "pending": "not built"}]}}}
    (tmp_path / "run" / "report.json").write_text(json.dumps(report))
    config = tmp_path / "config.toml"
    config.write_text(
        '[[spec]]\nname = "power"\nfigure = "loop.power_mw"\nmax = 50\nunit = "mW"\n'
        '[[spec]]\nname = "lock"\nfigure = "loop.phase_error_ps"\nmax = 20\nunit = "ps"\n'
        '[[spec]]\nname = "duty_cycle"\nfigure = "drv.duty_pct"\nmin = 47\nmax = 53\n'
        '[[spec]]\nname = "relock"\nfigure = "model.relock_us"\nmax = 1.0\nunit = "us"\n'
        '[[cell]]\nname = "bank"\nlayout = "build/layout/bank.gds"\n')
    log = tmp_path / "ci.log"
    log.write_text(LOG)
    write_bank(tmp_path / "bank")
    bank_config = tmp_path / "bank.toml"
    bank_config.write_text('[[spec]]\nname = "band_overlap_drawn"\n'
                           'figure = "bank.overlap_min_pct"\nmin = 30\nunit = "%"\n')
    return (str(tmp_path / "run"), str(log), str(config), str(tmp_path / "bank"),
            str(bank_config))


def test_rows_and_corners(run):
    text = results.section(*run)
    assert "commit 0123456" in text and "1834 s of wall time" in text
    assert "9876 s of CPU time" in text
    assert "a peak of 9.8 GB of the machine's memory in use, sampled every 5 s" in text
    assert "SIGNOFF OPEN swathclock (not signed off): 9 passed\n" in text
    assert "SIGNOFF OPEN bank (not signed off): 5 passed; open: spec\n" in text
    assert "The bank is simulated from its extracted layout in every bench" in text
    assert "| lock | loop.phase_error_ps | at most 20 ps | 6.4 | 9.7 | 10.2 | schematic | met |" in text
    assert "| duty_cycle | drv.duty_pct | 47 to 53 | 49.4 to 50.4 |  |  | schematic | met |" in text
    assert "| relock | model.relock_us | at most 1.0 us |  |  |  |  | pending |" in text
    assert "| loop bench | tt | ss | ff | ff, 250 MHz (loop_mid) |" in text
    assert "| bank code predicted by the law |  | 3 |  |  |" in text


def test_corners_are_not_swapped(run):
    text = results.section(*run)
    row = next(line for line in text.splitlines() if line.startswith("| lock |"))
    cells = [part.strip() for part in row.split("|")]
    assert cells[4:7] == ["6.4", "9.7", "10.2"]


def test_log_without_verdict_fails(run, tmp_path):
    folder, _, config, bank, bank_config = run
    bad = tmp_path / "bad.log"
    bad.write_text("ci commit: 0123456\n")
    with pytest.raises(ValueError):
        results.section(folder, str(bad), config, bank, bank_config)


def test_missing_values_fail(run):
    folder, log, config, bank, bank_config = run
    os.remove(os.path.join(folder, "spec", "values.csv"))
    with pytest.raises(OSError):
        results.section(folder, log, config, bank, bank_config)


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    with pytest.raises(ValueError):
        results.replace(str(readme), "text")


def test_replace_keeps_the_rest(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"head\n{results.BEGIN}\nold\n{results.END}\ntail\n")
    body = results.replace(str(readme), f"{results.BEGIN}\nnew\n{results.END}")
    assert body == f"head\n{results.BEGIN}\nnew\n{results.END}\ntail\n"


def test_unfinished_run_from_bench_logs(tmp_path):
    spec = tmp_path / "run" / "spec"
    for folder, text in (("loop/tt", "phase_error_ps = 6.4\n"),
                         ("loop/ss", "phase_error_ps = 9.7\n"),
                         ("pfd/ss_temp_-20_vdd_1.71", "kpd = 2.26\n"),
                         ("pfd/ss", "kpd = 1.84\n")):
        (spec / folder).mkdir(parents=True)
        name = "command.log" if folder.startswith("loop") else "run.log"
        (spec / folder / name).write_text(text)
    config = tmp_path / "config.toml"
    config.write_text(
        '[[spec]]\nname = "lock"\nfigure = "loop.phase_error_ps"\nmax = 20\nunit = "ps"\n'
        '[[spec]]\nname = "gain"\nfigure = "pfd.kpd"\nmax = 1.05\n'
        '[[spec]]\nname = "gain_cold"\nfigure = "pfd.kpd"\nmax = 1.05\n'
        'at = {temp = -20, vdd = 1.71}\ncorners = ["ss"]\n')
    text = results.unfinished_section(str(tmp_path / "run"), str(config), "0123456")
    assert "had not finished" in text and "0123456" in text and "no verdict" in text
    assert "| lock | loop.phase_error_ps | at most 20 ps | 6.4 | 9.7 |  | schematic | no verdict yet |" in text
    assert "| gain | pfd.kpd | at most 1.05 |  | 1.84 |  | schematic | no verdict yet |" in text
    assert "| gain_cold | pfd.kpd | at most 1.05 |  | 2.26 |  |" in text


def test_unfinished_run_with_nothing_finished_fails(tmp_path):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "lock"\nfigure = "loop.phase_error_ps"\nmax = 20\n')
    with pytest.raises(ValueError):
        results.unfinished_section(str(tmp_path / "run"), str(config), "0123456")


def test_bench_times_known_runs(tmp_path):
    spec = tmp_path / "run" / "spec"
    for folder, start, stop, text in (("model/tt", 100.0, 700.0, "bench_cpu_s = 1300\n"),
                                      ("model/ss", 100.0, 900.0, "bench_cpu_s = 1500\n"),
                                      ("pfd/tt", 50.0, 80.0, "kpd = 1.02\n"),
                                      ("pfd/ss_temp_-20_vdd_1.71", 60.0, 100.0, "kpd = 1.03\n"),
                                      ("pfd/ss", 50.0, 70.0, "kpd = 1.01\n"),
                                      ("vco/ss", 0.0, 200.0, "bench_cpu_s = 300\n"),
                                      ("vco/tt", 0.0, 500.0, "cpu_s = 700\n")):
        (spec / folder).mkdir(parents=True)
        name = "run.log" if folder.startswith("pfd") else "command.log"
        (spec / folder / (name + ".cmd")).write_text("x\n")
        (spec / folder / name).write_text(text)
        os.utime(spec / folder / (name + ".cmd"), (start, start))
        os.utime(spec / folder / name, (stop, stop))
    times = results.bench_times(str(tmp_path / "run"))
    assert times["model", "tt"] == (1, 600.0, 600.0, 1300.0)
    assert times["model", "ss"] == (1, 800.0, 800.0, 1500.0)
    assert times["pfd", "ss"] == (2, 40.0, 60.0, None)
    assert times["vco", "tt"] == (1, 500.0, 500.0, 700.0)
    # corners in the order tt, ss, ff whatever the folders' order
    assert [key for key in times if key[0] == "model"] == [("model", "tt"), ("model", "ss")]
    lines = results.times_table(str(tmp_path / "run"))
    assert "| model | ss | 1 | 800 | 800 | 1500 |" in lines
    assert "| pfd | ss | 2 | 40 | 60 | not printed |" in lines


def test_bench_times_without_a_log_fail(tmp_path):
    (tmp_path / "run" / "spec" / "model" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        results.bench_times(str(tmp_path / "run"))


def test_bench_times_with_a_strange_folder_fail(tmp_path):
    folder = tmp_path / "run" / "spec" / "model" / "corner_x"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("bench_cpu_s = 1\n")
    (folder / "command.log.cmd").write_text("x\n")
    with pytest.raises(ValueError):
        results.bench_times(str(tmp_path / "run"))


def test_log_without_cpu_time_fails(tmp_path):
    log = tmp_path / "ci.log"
    log.write_text(LOG.replace("ci cpu time: 9876 s\n", ""))
    with pytest.raises(ValueError):
        results.read_log(str(log))


def test_settling_table_from_the_model_bench(run, tmp_path):
    model = tmp_path / "run" / "spec" / "model"
    for corner, times in (("ff", (70, 300, 420)), ("tt", (80, 190, 250))):
        (model / corner).mkdir(parents=True)
        (model / corner / "command.log.cmd").write_text("bench\n")
        (model / corner / "command.log").write_text(
            "".join(f"settle_{step}ps_ns = {value}\n" for step, value in zip((100, 200, 300), times)))
    text = results.section(*run)
    assert "| 200 ps step (ns) | 190 |  | 300 |" in text
    assert "| 300 ps step (ns) | 250 |  | 420 |" in text


# ----------------------------------------------------------------------------
# Drawn bank and peak memory
# ----------------------------------------------------------------------------

def bank_lines(run):
    text = results.section(*run)
    return [line for line in text.splitlines()
            if line.startswith(("| band_overlap_drawn |", "| drc |", "| lvs |", "| pex |",
                                "| fault "))]


def test_bank_table_known_answers(run):
    lines = bank_lines(run)
    assert lines[:7] == [
        "| band_overlap_drawn | tt | bank.overlap_min_pct | at least 30 % | 45.2 | layout | pending |",
        "| band_overlap_drawn | ss | bank.overlap_min_pct | at least 30 % | 27.51 | layout | pending |",
        "| band_overlap_drawn | ff | bank.overlap_min_pct | at least 30 % | 51.28 | layout | pending |",
        "| drc |  |  |  |  | layout | pass |",
        "| lvs |  | bank.area_um2 |  | 9457 | layout | pass |",
        "| pex |  | bank.wiring_fF |  | 534.7 | layout | pass |",
        "| fault bank_gate_open |  |  |  | caught by lvs |  | pass |"]


def test_bank_row_met_and_check_failed(run):
    folder = run[3]
    report = json.loads(json.dumps(BANK_REPORT))
    report["checks"]["spec"]["items"][0] = {"name": "band_overlap_drawn", "status": "pass"}
    report["checks"]["lvs"] = {"status": "fail", "seconds": 1.2, "figures": {},
                               "items": [{"name": "bank", "status": "fail", "text": "no match"}]}
    report["verdict"] = "FAIL"
    with open(os.path.join(folder, "report.json"), "w") as handle:
        json.dump(report, handle)
    with open(run[1], "w") as handle:
        handle.write(LOG.replace("SIGNOFF OPEN bank", "SIGNOFF FAIL bank"))
    lines = bank_lines(run)
    assert lines[0].endswith("| 45.2 | layout | met |")
    assert "| lvs |  | bank.area_um2 |  |  | layout | fail |" in lines


def test_missing_bank_folder_fails(run):
    folder, log, config, bank, bank_config = run
    os.rename(os.path.join(bank, "report.json"), os.path.join(bank, "moved.json"))
    with pytest.raises(OSError):
        results.section(folder, log, config, bank, bank_config)
    with pytest.raises(OSError):
        results.section(folder, log, config, bank + "_none", bank_config)


def garble(report, how):
    if how == "no lvs":
        del report["checks"]["lvs"]
    elif how == "no wiring":
        report["checks"]["pex"]["figures"] = {}
    elif how == "faults not run":
        report["not_run"] = ["faults"]
    elif how == "item without status":
        del report["checks"]["drc"]["items"][0]["status"]
    elif how == "no time":
        del report["checks"]["pex"]["seconds"]
    elif how == "no name":
        del report["name"]
    return report


@pytest.mark.parametrize("how, message", [
    ("not JSON", "not JSON"), ("no lvs", "no check lvs"), ("no wiring", "without figure"),
    ("faults not run", "faults was not run"), ("item without status", "no name or status"),
    ("no time", "pex has no time"), ("no name", "no name or verdict")])
def test_garbled_bank_report_fails(run, how, message):
    folder, log, config, bank, bank_config = run
    report = garble(json.loads(json.dumps(BANK_REPORT)), how)
    with open(os.path.join(bank, "report.json"), "w") as handle:
        handle.write('{"checks": {"drc": ' if how == "not JSON" else json.dumps(report))
    with pytest.raises(ValueError, match=message):
        results.section(folder, log, config, bank, bank_config)


@pytest.mark.parametrize("line", ["", "ci peak memory: the sampler stopped early\n",
                                  "ci peak memory until the failure: 9.8 GB (sampled every 5 s)\n",
                                  "ci peak memory: GB (sampled every 5 s)\n"])
def test_log_without_memory_fails(tmp_path, line):
    log = tmp_path / "ci.log"
    log.write_text(LOG.replace("ci peak memory: 9.8 GB (sampled every 5 s)\n", line))
    with pytest.raises(ValueError, match="peak memory"):
        results.read_log(str(log))


def test_memory_as_printed(tmp_path):
    log = tmp_path / "ci.log"
    log.write_text(LOG.replace("9.8 GB", "12.0 GB"))
    assert results.read_log(str(log))[4] == ("12.0", 5)


@pytest.mark.parametrize("change, message", [
    (("SIGNOFF OPEN bank (not signed off): 5 passed; open: spec\n", ""), "0 verdict lines of bank"),
    (("SIGNOFF OPEN bank", "SIGNOFF PASS bank"), "gives PASS, its report.json OPEN"),
    (("SIGNOFF OPEN swathclock", "SIGNOFF OPEN other"), "no given run folder"),
    (("ci commit", "SIGNOFF OPEN bank (not signed off): 4 passed\nci commit"),
     "2 verdict lines of bank")])
def test_verdicts_that_are_not_the_folders_fail(run, change, message):
    folder, log, config, bank, bank_config = run
    with open(log, "w") as handle:
        handle.write(LOG.replace(*change))
    with pytest.raises(ValueError, match=message):
        results.section(folder, log, config, bank, bank_config)


def test_verdict_without_parenthesis(run):
    folder, log, config, bank, bank_config = run
    report = json.loads(json.dumps(BANK_REPORT))
    report["verdict"] = "PASS"
    with open(os.path.join(bank, "report.json"), "w") as handle:
        json.dump(report, handle)
    with open(log, "w") as handle:
        handle.write(LOG.replace("SIGNOFF OPEN bank (not signed off): 5 passed; open: spec",
                                 "SIGNOFF PASS bank: 6 passed"))
    assert "\nSIGNOFF PASS bank: 6 passed\n" in results.section(*run)


def test_times_with_the_bank(run):
    folder, _, _, bank, _ = run
    report = results.read_report(os.path.join(bank, "report.json"), results.TIMED_CHECKS)
    lines = results.times_table(folder, bank, report)
    assert lines[2:] == ["| loop | ss | 1 | 2500 | 2500 | 2100 |",
                         "| bank | tt | 1 | 300 | 300 | 300 |",
                         "| bank | ss | 1 | 320 | 320 | 310 |",
                         "| bank | ff | 1 | 290 | 290 | 290 |",
                         "| drc | none | 1 | 5 | 5 | not printed |",
                         "| lvs | none | 1 | 2 | 2 | not printed |",
                         "| pex | none | 1 | 1 | 1 | not printed |",
                         "| faults | none | 1 | 40 | 40 | not printed |"]


def test_bench_in_both_folders_fails(run):
    folder, _, _, bank, _ = run
    os.rename(os.path.join(bank, "spec", "bank"), os.path.join(bank, "spec", "loop"))
    with pytest.raises(ValueError, match="in both run folders"):
        results.times_table(folder, bank)


def test_command_line_writes_the_section(run, tmp_path):
    folder, log, config, bank, bank_config = run
    readme = tmp_path / "README.md"
    readme.write_text(f"# head\n{results.BEGIN}\nold\n{results.END}\ntail\n")
    script = os.path.join(ROOT, "doc", "results.py")
    common = [sys.executable, script, folder, log, "--readme", str(readme), "--config", config,
              "--bank-config", bank_config]
    assert subprocess.run(common, capture_output=True).returncode != 0
    assert "old" in readme.read_text()
    done = subprocess.run(common + ["--bank", bank], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    body = readme.read_text()
    assert body.startswith("# head\n") and body.endswith("tail\n") and "\nold\n" not in body
    assert "| pex |  | bank.wiring_fF |  | 534.7 | layout | pass |" in body


def test_a_row_whose_bench_holds_a_drawn_cell_names_its_extraction():
    assert results.row_view(["schematic"], ["bank"]) == "schematic (bank extracted)"
    assert results.row_view(["schematic"], []) == "schematic"
    assert results.row_view([], ["bank"]) == ""


def test_the_benches_that_hold_the_drawn_bank():
    config = os.path.join(results.ROOT, "signoff", "swathclock.toml")
    cells = results.bench_cells(config)
    drawn = results.drawn_cells(config)
    assert "bank" in drawn
    holding = sorted(bench for bench, held in cells.items() if "bank" in held)
    assert holding == ["loop", "loop_mid", "model", "osc_start", "osc_stress", "vco"]
    assert "bank" not in cells["drv"] and "bank" not in cells["logic"]


# ----------------------------------------------------------------------------
# Loop at 250 MHz (bench loop_mid)
# ----------------------------------------------------------------------------

def write_loop(run, bench, corner, text, start=1000.0, stop=2000.0):
    folder = os.path.join(run, "spec", bench, corner)
    os.makedirs(folder)
    with open(os.path.join(folder, "command.log.cmd"), "w") as handle:
        handle.write("bench\n")
    with open(os.path.join(folder, "command.log"), "w") as handle:
        handle.write(text)
    os.utime(os.path.join(folder, "command.log.cmd"), (start, start))
    os.utime(os.path.join(folder, "command.log"), (stop, stop))


def loop_row(text, label):
    line = next(line for line in text.splitlines() if line.startswith(f"| {label} |"))
    return [part.strip() for part in line.split("|")[2:-1]]


def test_loop_mid_column_beside_the_loop_at_ff(run):
    folder = run[0]
    write_loop(folder, "loop", "ff", "reference_mhz = 244\npreset_code = 13\n"
                                     "loop_bw_mhz = 5.43\nbench_cpu_s = 1016\n")
    write_loop(folder, "loop_mid", "ff", "reference_mhz = 250\npreset_code = 11\n"
                                         "loop_bw_mhz = 6.36\nbench_cpu_s = 1000\n",
               stop=3000.0)
    text = results.section(*run)
    assert results.LOOP_TEXT in text
    assert loop_row(text, "loop bench") == ["tt", "ss", "ff", "ff, 250 MHz (loop_mid)"]
    assert loop_row(text, "reference (MHz)") == ["", "", "244", "250"]
    assert loop_row(text, "bank code predicted by the law") == ["", "3", "13", "11"]
    assert loop_row(text, "transistor loop bandwidth, fitted on its step (MHz)") == \
        ["", "", "5.43", "6.36"]


def test_loop_mid_missing_leaves_its_column_empty(run):
    folder = run[0]
    write_loop(folder, "loop", "ff", "preset_code = 13\n")
    text = results.section(*run)
    assert loop_row(text, "loop bench")[-1] == "ff, 250 MHz (loop_mid)"
    assert loop_row(text, "bank code predicted by the law") == ["", "3", "13", ""]


def test_loop_mid_at_another_corner_is_not_its_column(run):
    write_loop(run[0], "loop_mid", "tt", "preset_code = 6\n")
    text = results.section(*run)
    assert loop_row(text, "bank code predicted by the law") == ["", "3", "", ""]


def test_loop_mid_in_the_times_and_the_unfinished_tables(run):
    folder, _, config, _, _ = run
    write_loop(folder, "loop_mid", "ff", "preset_code = 11\nbench_cpu_s = 1000\n",
               stop=2800.0)
    lines = results.times_table(folder)
    assert lines[2:] == ["| loop | ss | 1 | 2500 | 2500 | 2100 |",
                         "| loop_mid | ff | 1 | 1800 | 1800 | 1000 |"]
    assert "loop_mid bench runs at ff alone" in results.section(*run)
    text = results.unfinished_section(folder, config, "0123456")
    assert loop_row(text, "bank code predicted by the law") == ["", "3", "", "11"]
