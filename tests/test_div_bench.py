# ----------------------------------------------------------------------------
# test_div_bench.py    divider bench measures on known waveforms
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "div.sp")
FULL = 0.15           # bench amplitude per side, V

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def stub(ratio2=2, ratio4=4, level=1.0, low_db=None, high_db=None, missing=False):
    """Sources in place of the divider: div2 and div4 square waves at fin over
    their ratios, alive only while amp stays within low_db (below 4 GHz) or
    high_db (above) of the bench amplitude."""
    def threshold(db):
        return 0.0 if db is None else FULL * 10 ** (-(db + 0.5) / 20)
    alive = f"(amp >= (fin < 4e9 ? {threshold(low_db)} : {threshold(high_db)}))"
    lines = [".param vdd=1.8 fin=4e9 amp=0.15",
             "vdd  vdd  0  {vdd}",
             "bdiv2 div2 0 v = {vdd}*(0.45 + %g*0.5*tanh(20*sin(2*pi*{fin}/%g*time))*{%s})"
             % (level, ratio2, alive)]
    if not missing:
        lines.append("bdiv4 div4 0 v = {vdd}*(0.45 + 0.5*tanh(20*sin(2*pi*{fin}/%g*time))*{%s})"
                     % (ratio4, alive))
    return "\n".join(lines)


def run_bench(tmp_path, **kwargs):
    """(fails, margin_db) printed by the bench's own control section, None if absent."""
    text = open(BENCH).read()
    control = text[text.index(".control"):]
    deck = "div bench measures on known waveforms\n" + stub(**kwargs) + "\n" + control
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for name in ("fails", "margin_db"):
        found = re.findall(rf"^{name} = (\S+)", result.stdout, re.M)
        figures[name] = float(found[-1]) if found else None
    return figures["fails"], figures["margin_db"]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_clean_division_passes_with_full_margin(tmp_path):
    assert run_bench(tmp_path) == (0, 8)


def test_margin_is_the_lower_end(tmp_path):
    assert run_bench(tmp_path, low_db=3, high_db=6) == (0, 3)
    assert run_bench(tmp_path, low_db=6, high_db=3) == (0, 3)


def test_divide_by_three_fails_everywhere(tmp_path):
    fails, margin = run_bench(tmp_path, ratio2=3)
    assert fails == 8
    assert margin == 0


def test_next_stage_at_half_fails(tmp_path):
    fails, _ = run_bench(tmp_path, ratio4=2)
    assert fails == 8


def test_half_swing_fails(tmp_path):
    fails, _ = run_bench(tmp_path, level=0.5)
    assert fails == 8


# ----------------------------------------------------------------------------
# Missing input
# ----------------------------------------------------------------------------

def test_missing_next_stage_is_never_a_pass(tmp_path):
    assert run_bench(tmp_path, missing=True) == (8, 0)
