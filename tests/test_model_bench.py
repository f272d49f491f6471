# ----------------------------------------------------------------------------
# test_model_bench.py    command line of the model and loop benches
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "model.py")
SPEC = importlib.util.spec_from_file_location("model_bench", SCRIPT)
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)


@pytest.mark.parametrize("text, hertz", [("250", 250e6), ("244", 244e6), ("256", 256e6),
                                         ("251.25", 251.25e6), (" 250.0 ", 250e6)])
def test_reference_in_mhz(text, hertz):
    assert model_bench.arguments(["--loop", "--reference", text]).reference == hertz


def test_reference_is_none_by_default():
    args = model_bench.arguments(["--loop"])
    assert args.loop and args.reference is None


def loop_main(monkeypatch, corner, argv):
    """main() with the bench's environment and the loop run stood in for;
    gives the reference that reached the loop run."""
    seen = {}

    def run(header, netlist, folder, f_ref, temp, generator, code=None):
        seen.update(f_ref=f_ref, generator=generator, code=code)
        return {"reference_mhz": f_ref / 1e6}

    monkeypatch.setattr(model_bench.spice, "bench_environment",
                        lambda: ("h.spice", "n.spice", "/tmp/run", corner, -20.0))
    monkeypatch.setattr(model_bench.looprun, "run", run)
    assert model_bench.main(argv) == 0
    return seen


def test_loop_runs_at_the_given_reference(monkeypatch, capsys):
    seen = loop_main(monkeypatch, "ff", ["--loop", "--reference", "250"])
    assert seen["f_ref"] == 250e6
    assert "reference 250 MHz" in seen["generator"]
    assert "reference_mhz = 250.0000" in capsys.readouterr().out


@pytest.mark.parametrize("corner, hertz", [("tt", 250e6), ("ss", 256e6), ("ff", 244e6)])
def test_loop_runs_at_the_corner_s_lock_reference_by_default(monkeypatch, corner, hertz):
    assert loop_main(monkeypatch, corner, ["--loop"])["f_ref"] == hertz


def refused(argv, word):
    """The script run with argv outside a sign-off run fails, names word on
    stderr and prints no figure."""
    done = subprocess.run([sys.executable, SCRIPT] + argv, capture_output=True, text=True,
                          cwd=ROOT, env={key: value for key, value in os.environ.items()
                                         if not key.startswith("SIGNOFF_")})
    assert done.returncode != 0
    assert word in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("argv", [
    ["--loop", "--reference", "fast"], ["--loop", "--reference", ""],
    ["--loop", "--reference", "nan"], ["--loop", "--reference", "inf"],
    ["--loop", "--reference", "243.75"], ["--loop", "--reference", "256.25"],
    ["--loop", "--reference", "-250"], ["--loop", "--reference", "250e6"],
    ["--loop", "--reference", "250.1"], ["--loop", "--reference"],
    ["--reference", "250"]])
def test_a_garbled_or_outside_reference_fails(argv):
    refused(argv, "reference")


def test_loop_runs_on_the_given_bank_code(monkeypatch):
    assert loop_main(monkeypatch, "ff", ["--loop", "--reference", "250", "--code", "11"])["code"] == 11
    assert loop_main(monkeypatch, "ff", ["--loop", "--code", "0"])["code"] == 0
    assert loop_main(monkeypatch, "ff", ["--loop"])["code"] is None


@pytest.mark.parametrize("argv", [
    ["--loop", "--code", "17"], ["--loop", "--code", "-1"], ["--loop", "--code", "11.5"],
    ["--loop", "--code", "eleven"], ["--loop", "--code"], ["--code", "11"]])
def test_a_garbled_or_outside_bank_code_fails(argv):
    refused(argv, "code")
