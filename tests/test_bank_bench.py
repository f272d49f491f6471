# ----------------------------------------------------------------------------
# test_bank_bench.py    bank bench netlist checks and band figures
# ----------------------------------------------------------------------------

import importlib.util
import math
import os
import subprocess
import sys

import pytest

from sim import oscdeck, spice, stress

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("bank_bench",
                                              os.path.join(ROOT, "benches", "bank.py"))
bank = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bank)

PORTS = " ".join(bank.BANK_PORTS)
BANK_TEXT = f"""* extracted bank
.subckt bank {PORTS}
c0 tp tn 10f
.ends bank
"""
CORE_TEXT = """.subckt vco tp tn vctrl ibias pd vdd vss
r0 tp tn 1k
.ends vco
"""


def write_tree(tmp_path, bank_text, extra=None):
    """A bank netlist beside a copy of the project's circuits, with `extra` added."""
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    for cell in bank.BEFORE_BANK + bank.AFTER_BANK + (bank.PARENT,):
        text = open(os.path.join(ROOT, "circuits", cell + ".sp")).read()
        if extra and cell in extra:
            text += extra[cell]
        (circuits / (cell + ".sp")).write_text(text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(bank_text)
    return netlist


@pytest.fixture
def tree(tmp_path, monkeypatch):
    def make(bank_text, extra=None):
        netlist = write_tree(tmp_path, bank_text, extra)
        monkeypatch.setattr(bank, "ROOT", str(tmp_path))
        out = tmp_path / "run"
        out.mkdir()
        return str(netlist), str(out)
    return make


# ----------------------------------------------------------------------------
# Netlist sources
# ----------------------------------------------------------------------------

def test_project_circuits_pass():
    texts = {}
    for cell in bank.BEFORE_BANK + bank.AFTER_BANK + (bank.PARENT,):
        texts[cell] = open(os.path.join(ROOT, "circuits", cell + ".sp")).read()
    bank.check_sources(BANK_TEXT, texts)


def test_combined_netlist_order(tree):
    netlist, out = tree(BANK_TEXT)
    path = bank.cell_netlist(netlist, out)
    includes = [line.split()[1] for line in open(path) if line.startswith(".include")]
    names = [os.path.basename(include) for include in includes]
    # the bank's own file second, as in the vco bench's netlist, and osc left to the deck
    assert names == ["vco.sp", "cells.spice", "coil.sp", "div2_cml.sp", "div2_tspc.sp",
                     "bias.sp", "drv.sp"]
    assert includes[1] == netlist
    assert all(os.path.isabs(include) for include in includes)


@pytest.mark.parametrize("text", [
    "",
    ".subckt bunk tp tn\nc0 tp tn 10f\n.ends\n",
    CORE_TEXT,
])
def test_netlist_without_bank_fails(tree, text):
    netlist, out = tree(text)
    with pytest.raises(stress.NetlistError, match="no subcircuit bank"):
        bank.cell_netlist(netlist, out)


@pytest.mark.parametrize("cell", ["vco", "drv", "osc"])
def test_circuit_defining_bank_fails(tree, cell):
    netlist, out = tree(BANK_TEXT, {cell: f"\n.subckt bank {PORTS}\n.ends\n"})
    with pytest.raises(stress.NetlistError, match=f"{cell}.sp defines subcircuit bank"):
        bank.cell_netlist(netlist, out)


def test_bank_netlist_with_a_project_cell_fails(tree):
    netlist, out = tree(BANK_TEXT + CORE_TEXT)
    with pytest.raises(stress.NetlistError, match="both define vco"):
        bank.cell_netlist(netlist, out)


@pytest.mark.parametrize("ports", [
    bank.BANK_PORTS[:-1],
    bank.BANK_PORTS[:-2] + ("vss", "vpb"),
    ("tn", "tp") + bank.BANK_PORTS[2:],
    bank.BANK_PORTS + ("vsubs",),
])
def test_bank_with_other_ports_fails(tree, ports):
    netlist, out = tree(f".subckt bank {' '.join(ports)}\nc0 tp tn 10f\n.ends\n")
    with pytest.raises(stress.NetlistError, match="expected"):
        bank.cell_netlist(netlist, out)


def test_continued_port_list_passes(tree):
    ports = bank.BANK_PORTS
    text = (f".SUBCKT BANK {' '.join(ports[:10]).upper()}\n+ {' '.join(ports[10:])}\n"
            "c0 tp tn 10f\n.ENDS\n")
    netlist, out = tree(text)
    assert os.path.exists(bank.cell_netlist(netlist, out))


@pytest.mark.parametrize("text", [
    f".subckt bank {PORTS}\nc0 tp tn 10f\n",
    f".subckt bank {PORTS}\n.subckt unit a b\n.ends\n.ends\n",
    f"+ {PORTS}\n.subckt bank {PORTS}\n.ends\n",
    f".subckt bank {PORTS}\n.ends\n.subckt bank {PORTS}\n.ends\n",
    ".ends\n",
])
def test_garbled_netlist_fails(tree, text):
    netlist, out = tree(text)
    with pytest.raises(stress.NetlistError):
        bank.cell_netlist(netlist, out)


def test_missing_netlist_fails(tree, tmp_path):
    _, out = tree(BANK_TEXT)
    with pytest.raises(OSError):
        bank.cell_netlist(str(tmp_path / "absent.spice"), out)


# ----------------------------------------------------------------------------
# Band figures at the two edges
# ----------------------------------------------------------------------------

def test_figures_from_edge_table():
    # 4.00-4.10 and 3.94-4.04 share 40 of 100 MHz, 3.94-4.04 and 3.90-3.96 share 20 of 60
    low, high = bank.EDGES
    table = {low: [4.00, 3.94, 3.90], high: [4.10, 4.04, 3.96]}
    figures = bank.vco.band_figures(table)
    assert figures["overlap_min_pct"] == pytest.approx(100 * 0.02 / 0.06)
    assert figures["cover_low_ghz"] == pytest.approx(3.90)
    assert figures["cover_high_ghz"] == pytest.approx(4.10)
    swapped = bank.vco.band_figures({low: table[high], high: table[low]})
    assert swapped == pytest.approx(figures)


def test_edge_table_csv(tmp_path):
    low, high = bank.EDGES
    table = {high: [4.1 - 0.01 * code for code in bank.vco.CODES],
             low: [4.0 - 0.01 * code for code in bank.vco.CODES]}
    path = tmp_path / "bank_table.csv"
    bank.vco.write_table(str(path), table)
    lines = path.read_text().splitlines()
    assert lines[0] == "code,f_ghz_vctrl_0.40,f_ghz_vctrl_1.30"
    assert lines[1] == "0,4.000000,4.100000" and lines[17] == "16,3.840000,3.940000"
    assert len(lines) == 18


def test_non_finite_figure_fails(capsys):
    assert bank.vco.print_figures({"overlap_min_pct": float("nan")}, "bank.py") == 1
    assert capsys.readouterr().out == ""
    assert bank.vco.print_figures({"overlap_min_pct": 45.2}, "bank.py") == 0
    assert capsys.readouterr().out == "overlap_min_pct = 45.2000\n"


# ----------------------------------------------------------------------------
# Bench run on stand-in decks
# ----------------------------------------------------------------------------

def law_frequency(vctrl, code):
    return 4.4 / math.sqrt(1 + 0.032 * code) * (1 + 0.02 * (vctrl - 0.85))


@pytest.fixture
def bench(tree, tmp_path, monkeypatch):
    """Bench environment and a stand-in for the deck runs, recording each call."""
    def make(bank_text=BANK_TEXT, frequency=law_frequency):
        netlist, out = tree(bank_text)
        for key, value in (("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                           ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", out),
                           ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_TEMP", "27")):
            monkeypatch.setenv(key, value)
        calls = []

        def simulate(header, cells, folder, vctrl, codes):
            calls.append((cells, vctrl, tuple(codes)))
            return vctrl, codes, [frequency(vctrl, code) for code in codes]
        monkeypatch.setattr(oscdeck, "simulate", simulate)
        return out, calls
    return make


def test_bench_runs_the_edge_decks(bench, capsys):
    out, calls = bench()
    assert bank.main() == 0
    cells = os.path.join(out, "oscillator_cells.spice")
    groups = bank.vco.GROUPS
    assert sorted(calls) == sorted((cells, v, tuple(g)) for v in (0.4, 1.3) for g in groups)
    figures = spice.parse_figures(capsys.readouterr().out)
    assert set(figures) == {"overlap_min_pct", "cover_low_ghz", "cover_high_ghz", "bench_cpu_s"}
    assert figures["cover_high_ghz"] == pytest.approx(law_frequency(1.3, 0), abs=1e-4)
    assert figures["cover_low_ghz"] == pytest.approx(law_frequency(0.4, 16), abs=1e-4)
    assert os.path.exists(os.path.join(out, "bank_table.csv"))


def test_bench_stops_on_a_failed_deck(bench):
    def failing(vctrl, code):
        if vctrl == 1.3 and code == 12:
            raise spice.SimulationFailed("ngspice exit 1")
        return law_frequency(vctrl, code)
    bench(frequency=failing)
    with pytest.raises(spice.SimulationFailed):
        bank.main()


def test_bench_stops_on_a_missing_frequency(bench):
    bench(frequency=lambda vctrl, code: math.nan if code == 3 else law_frequency(vctrl, code))
    with pytest.raises(ValueError, match="non-finite"):
        bank.main()


def test_bench_simulates_nothing_without_the_bank(bench):
    _, calls = bench(bank_text=CORE_TEXT)
    with pytest.raises(stress.NetlistError):
        bank.main()
    assert calls == []


def test_script_exits_non_zero_without_the_bank(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE_TEXT)
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"),
                       SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27")
    script = os.path.join(ROOT, "benches", "bank.py")
    result = subprocess.run([sys.executable, script], env=environment, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no subcircuit bank" in result.stderr and result.stdout == ""
    del environment["SIGNOFF_NETLIST"]
    result = subprocess.run([sys.executable, script], env=environment, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
