# ----------------------------------------------------------------------------
# test_pfd_bench.py    detector bench measures on known waveforms
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "pfd.sp")
SLOPE = 0.3e-15 / 1e-12        # charge per phase of the stub, C/s

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def stub(up_width=116e-12, dn_width=96e-12, small_gain=1.0, feedback=True):
    """Sources in place of refclk, div2_tspc, pfd and cp. fb is the phase edge
    of the clock (60 ps ramp, timed at its middle), gated until 0.9 ns after
    the ramp starts, so the stub pump charge of each cycle is
    SLOPE * (phase + 1.13 ns), times small_gain in the five cycles of the small
    span, and the charge zero is at -1130 ps."""
    text = open(BENCH).read()
    params = [line for line in text.splitlines() if line.startswith((".param", ".func"))]
    clock = text[text.index("vcs   cs"):text.index("rcs   cs")]
    conductance = SLOPE / 1.8
    lines = params + [".param vdd=1.8", "vdd vdd 0 {vdd}", clock,
                      "vrs ref 0 pulse(0 {vdd} {t0} {edge} {edge} {per/2-edge} {per})",
                      "vgate gate 0 pulse(0 1 {t0+0.5*edge+off-0.5n} 1p 1p 1.4n {per})",
                      "vspan span 0 pwl(0 0 {t0+3*per-1.5n} 0 {t0+3*per-1.499n} 1 "
                      "{t0+8*per-1.5n} 1 {t0+8*per-1.499n} 0)",
                      f"vup up 0 pulse(0 {{vdd}} {{t0+300p}} 20p 20p {up_width:g} {{per}})",
                      f"vdn dn 0 pulse(0 {{vdd}} {{t0+300p}} 20p 20p {dn_width:g} {{per}})",
                      "vmeas x 0 0",
                      f"bi 0 x i = {conductance:g}*(v(ref) - v(fb))*(1 + {small_gain - 1:g}*v(span))"]
    if feedback:
        lines.append("bfb fb 0 v = v(cs)*(v(gate) > 0.5 ? 1 : 0)")
    return "\n".join(lines)


def run_bench(tmp_path, **kwargs):
    """Figures printed by the bench's own control section, and ngspice's exit code."""
    text = open(BENCH).read()
    control = text[text.index(".control"):]
    deck = tmp_path / "run.sp"
    deck.write_text("pfd bench stub\n" + stub(**kwargs) + "\n" + control)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", done.stdout, re.M):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    return figures, done.returncode


def test_linear_stub_gives_unit_gain_and_known_offset(tmp_path):
    figures, _ = run_bench(tmp_path)
    assert figures["kpd"] == pytest.approx(1.0, abs=0.01)
    assert figures["offset_ps"] == pytest.approx(-1130, abs=5)
    assert figures["slope_small_ua"] == pytest.approx(SLOPE * 1e6, rel=0.02)


def test_doubled_small_span_gives_gain_of_two(tmp_path):
    figures, _ = run_bench(tmp_path, small_gain=2.0)
    assert figures["kpd"] == pytest.approx(2.0, abs=0.02)


@pytest.mark.parametrize("up_width, dn_width", [(116e-12, 96e-12), (96e-12, 116e-12)])
def test_pulse_widths_in_either_order(tmp_path, up_width, dn_width):
    figures, _ = run_bench(tmp_path, up_width=up_width, dn_width=dn_width)
    assert figures["pulse_min_ps"] == pytest.approx(100, abs=1)
    assert figures["pulse_max_ps"] == pytest.approx(120, abs=1)


def test_missing_feedback_fails(tmp_path):
    figures, code = run_bench(tmp_path, feedback=False)
    assert "kpd" not in figures
    assert code != 0
