# ----------------------------------------------------------------------------
# test_results.py    README tables from a sign-off run
# ----------------------------------------------------------------------------

import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("results", os.path.join(ROOT, "doc", "results.py"))
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)

LOG = ("SIGNOFF OPEN swathclock (not signed off): 9 passed\n"
       "ci commit: 0123456789abcdef\nci wall time: 1834 s\nci cpu time: 9876 s\n")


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
    report = {"checks": {"spec": {"items": [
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
        '[[spec]]\nname = "relock"\nfigure = "model.relock_us"\nmax = 1.0\nunit = "us"\n')
    log = tmp_path / "ci.log"
    log.write_text(LOG)
    return str(tmp_path / "run"), str(log), str(config)


def test_rows_and_corners(run):
    text = results.section(*run)
    assert "commit 0123456" in text and "1834 s of wall time" in text
    assert "9876 s of CPU time" in text
    assert "SIGNOFF OPEN swathclock (not signed off): 9 passed" in text
    assert "| lock | loop.phase_error_ps | at most 20 ps | 6.4 | 9.7 | 10.2 | schematic | met |" in text
    assert "| duty_cycle | drv.duty_pct | 47 to 53 | 49.4 to 50.4 |  |  | schematic | met |" in text
    assert "| relock | model.relock_us | at most 1.0 us |  |  |  |  | pending |" in text
    assert "| bank code predicted by the law |  | 3 |  |" in text


def test_corners_are_not_swapped(run):
    text = results.section(*run)
    row = next(line for line in text.splitlines() if line.startswith("| lock |"))
    cells = [part.strip() for part in row.split("|")]
    assert cells[4:7] == ["6.4", "9.7", "10.2"]


def test_log_without_verdict_fails(run, tmp_path):
    folder, _, config = run
    bad = tmp_path / "bad.log"
    bad.write_text("ci commit: 0123456\n")
    with pytest.raises(ValueError):
        results.section(folder, str(bad), config)


def test_missing_values_fail(run):
    folder, log, config = run
    os.remove(os.path.join(folder, "spec", "values.csv"))
    with pytest.raises(OSError):
        results.section(folder, log, config)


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
