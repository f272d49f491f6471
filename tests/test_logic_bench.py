# ----------------------------------------------------------------------------
# test_logic_bench.py    netlist check and case accounting of the logic bench
# ----------------------------------------------------------------------------

import importlib.util
import os
import stat
import threading
import time

import pytest

from model import params
from sim import hdl

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# ----------------------------------------------------------------------------
# refclk ports
# ----------------------------------------------------------------------------

def test_ports_with_continuation_and_parameters(tmp_path):
    netlist = write(tmp_path, "n.sp", "* title\n.SUBCKT refclk refin ref\n+ vdd vss w=2\nm1 a b c d n\n.ends\n")
    assert logic_bench.subckt_ports(netlist, "refclk") == ["refin", "ref", "vdd", "vss"]
    assert logic_bench.refclk_failures(netlist) == 0


def test_power_down_pin_fails(tmp_path):
    netlist = write(tmp_path, "n.sp", ".subckt refclk refin ref pd vdd vss\n.ends\n")
    assert logic_bench.refclk_failures(netlist) == 1


def test_swapped_ports_fail(tmp_path):
    netlist = write(tmp_path, "n.sp", ".subckt refclk ref refin vdd vss\n.ends\n")
    assert logic_bench.refclk_failures(netlist) == 1


def test_missing_subcircuit_raises(tmp_path):
    netlist = write(tmp_path, "n.sp", ".subckt refclk_x refin ref vdd vss\n.ends\n")
    with pytest.raises(ValueError):
        logic_bench.subckt_ports(netlist, "refclk")


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(OSError):
        logic_bench.subckt_ports(str(tmp_path / "none.sp"), "refclk")


# ----------------------------------------------------------------------------
# Case accounting, with a script standing in for a simulator
# ----------------------------------------------------------------------------

def fake_program(tmp_path, output, status=0):
    script = tmp_path / "sim.sh"
    script.write_text("#!/bin/sh\ncat <<'END'\n" + output + "END\nexit %d\n" % status)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return hdl.Build("icarus", "tb_logic", [str(script)], str(tmp_path))


def test_counted_failures(tmp_path):
    program = fake_program(tmp_path, "FAIL case=dead check=a\nFAIL case=dead check=b\n"
                                     "CASE name=dead failures=2\n")
    count, summary = logic_bench.case_run(program, "p.txt", "dead", logic_bench.Slots(1))
    assert count == 2
    assert summary["failures"] == 2


def test_a_listed_miss_is_counted_apart(capsys):
    listed = {("moved", "ff")}
    assert logic_bench.tally("moved", "ff", 2, listed) == (0, 2)
    assert logic_bench.tally("moved", "tt", 2, listed) == (2, 0)
    assert logic_bench.tally("dead", "ff", 1, listed) == (1, 0)
    assert capsys.readouterr().out == ""


def test_a_listed_miss_that_passes_fails_the_bench(capsys):
    assert logic_bench.tally("moved", "ff", 0, {("moved", "ff")}) == (1, 0)
    assert "listed_miss_passed" in capsys.readouterr().out
    assert logic_bench.tally("moved", "ff", 0, set()) == (0, 0)


def test_listed_misses_name_known_cases_and_corners():
    for case, corner in logic_bench.LISTED_MISSES:
        assert case in logic_bench.CASES
        assert corner in logic_bench.CORNERS


def test_clean_case_with_figures(tmp_path):
    program = fake_program(tmp_path, "CASE name=chain failures=0 relock_us=0.7500 coldstart_us=51.2\n")
    count, summary = logic_bench.case_run(program, "p.txt", "chain", logic_bench.Slots(1))
    assert count == 0
    assert summary["relock_us"] == pytest.approx(0.75)
    assert summary["coldstart_us"] == pytest.approx(51.2)


@pytest.mark.parametrize("output, status", [
    ("", 0),                                        # no summary
    ("CASE name=stuck failures=0\n", 0),            # another case's summary
    ("CASE name=dead failures=0\n", 1),             # crash after a summary
    ("CASE name=dead failures=x\n", 0),             # garbled count
    ("FAIL case=dead check=a\nCASE name=dead failures=0\n", 0),   # count disagrees
])
def test_run_that_cannot_finish_counts_one(tmp_path, output, status):
    program = fake_program(tmp_path, output, status)
    count, summary = logic_bench.case_run(program, "p.txt", "dead", logic_bench.Slots(1))
    assert count == 1
    assert summary == {}


# ----------------------------------------------------------------------------
# Slots
# ----------------------------------------------------------------------------

def test_slots_are_granted_in_order():
    slots = logic_bench.Slots(2)
    slots.take(2)
    order = []

    def job(name, count):
        slots.take(count)
        order.append(name)
        slots.give(count)

    threads = []
    for name, count in (("long", 1), ("build", 2), ("short", 1)):
        thread = threading.Thread(target=job, args=(name, count))
        thread.start()
        threads.append(thread)
        time.sleep(0.05)
    slots.give(2)
    for thread in threads:
        thread.join(5)
    assert order == ["long", "build", "short"]


# ----------------------------------------------------------------------------
# Set variations
# ----------------------------------------------------------------------------

def committed_folder():
    return os.path.join(ROOT, "model", "params")


def test_variations_scale_only_their_keys(tmp_path):
    sets = logic_bench.write_variations(committed_folder(), str(tmp_path))
    assert len(sets) == len(logic_bench.VARIATIONS) * len(logic_bench.CORNERS)
    base = params.read(os.path.join(committed_folder(), "ss.txt"))
    low = params.read(sets["gain_low/ss"])
    high = params.read(sets["centre_high/ss"])
    assert low["osc_k1_hz_per_v"] == pytest.approx(0.9 * base["osc_k1_hz_per_v"], rel=1e-12)
    assert low["osc_k2_hz_per_v2"] == pytest.approx(0.9 * base["osc_k2_hz_per_v2"], rel=1e-12)
    assert low["osc_f0_hz"] == base["osc_f0_hz"]
    assert high["osc_f0_hz"] == pytest.approx(1.1 * base["osc_f0_hz"], rel=1e-12)
    assert high["osc_k1_hz_per_v"] == base["osc_k1_hz_per_v"]
    for name in params.NAMES:
        if name not in ("osc_k1_hz_per_v", "osc_k2_hz_per_v2", "osc_f0_hz"):
            assert low[name] == base[name] and high[name] == base[name]


def test_variation_names_its_generator(tmp_path):
    sets = logic_bench.write_variations(committed_folder(), str(tmp_path))
    with open(sets["gain_high/tt"]) as handle:
        first = handle.readline()
    assert first.startswith("# generated by benches/logic.py --vary from tt.txt")
    assert logic_bench.set_label(sets["gain_high/tt"]) == os.path.join("gain_high", "tt.txt")


def test_variation_of_missing_set_fails(tmp_path):
    folder = tmp_path / "sets"
    folder.mkdir()
    (folder / "tt.txt").write_text(open(os.path.join(committed_folder(), "tt.txt")).read())
    with pytest.raises(OSError):
        logic_bench.write_variations(str(folder), str(tmp_path / "out"))


def test_variation_of_garbled_set_fails(tmp_path):
    folder = tmp_path / "sets"
    folder.mkdir()
    for corner in logic_bench.CORNERS:
        text = open(os.path.join(committed_folder(), corner + ".txt")).read()
        (folder / (corner + ".txt")).write_text(text.replace("osc_k1_hz_per_v", "osc_k1 x", 1))
    with pytest.raises(params.ParamsError):
        logic_bench.write_variations(str(folder), str(tmp_path / "out"))


# ----------------------------------------------------------------------------
# Case list
# ----------------------------------------------------------------------------

def dispatched_cases():
    """Cases that tb_logic.sv runs by name, with whether +case=corner runs them."""
    import re
    with open(os.path.join(ROOT, "benches", "logic", "tb_logic.sv")) as handle:
        text = handle.read()
    cases = {name: flag == "1" for name, flag in
             re.findall(r'selected\(wanted, "(\w+)", 1\'b([01])\)', text)}
    cases.update({name: False for name in re.findall(r'wanted == "(\w+)"\)', text)})
    return cases


def test_every_case_is_dispatched_once():
    cases = dispatched_cases()
    named = logic_bench.CASES + logic_bench.EXTRA_CASES
    assert len(set(named)) == len(named)
    assert set(cases) == set(named)


def test_reference_write_cases_are_registered():
    for name in ("protocol", "restarts", "renewal", "searchcold", "searchloss", "wakewrite",
                 "moved", "shortstandby", "register", "halfcode"):
        assert name in logic_bench.CASES


def test_model_bench_runs_corner_cases_only():
    spec = importlib.util.spec_from_file_location("model_bench",
                                                  os.path.join(ROOT, "benches", "model.py"))
    model_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(model_bench)
    cases = dispatched_cases()
    assert {"shortstandby", "halfcode", "drift"} <= set(model_bench.LOGIC_CASES)
    for name in model_bench.LOGIC_CASES:
        assert cases[name], name


def test_stride_reaches_the_testbench(tmp_path):
    seen = tmp_path / "args"
    script = tmp_path / "sim.sh"
    script.write_text(f"#!/bin/sh\necho \"$@\" > {seen}\necho 'CASE name=renewal failures=0'\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    program = hdl.Build("icarus", "tb_logic", [str(script)], str(tmp_path))
    count, _ = logic_bench.case_run(program, "p.txt", "renewal", logic_bench.Slots(1), stride=1)
    assert count == 0
    assert "+stride=1" in seen.read_text().split()


def test_sweeps_run_under_one_simulator():
    runs = logic_bench.planned_runs(["renewal", "wakewrite"], ["icarus", "verilator"])
    assert runs == [("icarus", "wakewrite"), ("verilator", "renewal"), ("verilator", "wakewrite")]


def test_sweep_without_its_simulator_is_refused():
    with pytest.raises(ValueError):
        logic_bench.planned_runs(["searchcold"], ["icarus"])
