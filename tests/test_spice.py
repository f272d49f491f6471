# ----------------------------------------------------------------------------
# test_spice.py    ngspice batch runs
# ----------------------------------------------------------------------------

import pytest

from sim import spice

RC_DECK = """rc charge
v1 in 0 pwl(0 0 1n 1)
v2 ac 0 sin(0 1 1g)
r1 in out 1k
c1 out 0 1p
r2 ac 0 1k
.control
set num_threads=1
tran 10p {stop}
meas tran vend find v(out) at={stop}
.endc
.end
"""


def test_run_timed_gives_figures_and_the_run_s_own_cpu(tmp_path):
    short, short_cpu = spice.run_timed(RC_DECK.format(stop="20n"), str(tmp_path / "a"), "rc",
                                       ("vend",))
    assert short["vend"] == pytest.approx(1.0, abs=1e-3)
    long_figures, long_cpu = spice.run_timed(RC_DECK.format(stop="2u"), str(tmp_path / "b"),
                                             "rc", ("vend",))
    assert long_figures["vend"] == pytest.approx(1.0, abs=1e-3)
    assert 0 <= short_cpu < long_cpu


def test_run_timed_fails_on_a_missing_figure(tmp_path):
    with pytest.raises(spice.SimulationFailed):
        spice.run_timed(RC_DECK.format(stop="20n"), str(tmp_path), "rc", ("vmissing",))


def test_run_timed_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(spice.SimulationFailed):
        spice.run_timed("broken\nx1 a 0 nosuch\n.control\nset num_threads=1\ntran 1p 1n\n"
                        ".endc\n.end\n", str(tmp_path), "broken")


def test_block_decks_run_below_the_loop_run():
    assert spice.command("d.sp") == ["nice", "-n", str(spice.BACKGROUND), "ngspice", "-b", "d.sp"]
    assert spice.command("d.sp", spice.FOREGROUND) == ["ngspice", "-b", "d.sp"]
    assert spice.BACKGROUND > spice.FOREGROUND
    with pytest.raises(ValueError):
        spice.command("d.sp", -5)


def bench_variables(tmp_path, **changes):
    environ = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
               "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "ss",
               "SIGNOFF_TEMP": "-20"}
    environ.update(changes)
    return {key: value for key, value in environ.items() if value is not None}


def test_bench_environment_gives_paths_corner_and_temperature(tmp_path):
    header, netlist, folder, corner, temp = spice.bench_environment(bench_variables(tmp_path))
    assert header.endswith("h.spice") and header.startswith("/")
    assert netlist.endswith("n.spice")
    assert folder == str(tmp_path / "run") and (tmp_path / "run").is_dir()
    assert corner == "ss"
    assert temp == -20.0


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                  "SIGNOFF_CORNER", "SIGNOFF_TEMP"])
def test_bench_environment_fails_on_a_missing_variable(tmp_path, name):
    with pytest.raises(spice.BenchEnvironmentError, match=name):
        spice.bench_environment(bench_variables(tmp_path, **{name: None}))


@pytest.mark.parametrize("text", ["cold", "", "nan"])
def test_bench_environment_fails_on_a_garbled_temperature(tmp_path, text):
    with pytest.raises(spice.BenchEnvironmentError):
        spice.bench_environment(bench_variables(tmp_path, SIGNOFF_TEMP=text))
