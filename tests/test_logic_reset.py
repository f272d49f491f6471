# ----------------------------------------------------------------------------
# test_logic_reset.py    the reset test against a planted unknown output
# ----------------------------------------------------------------------------

import os
import re
import shutil

from sim import hdl

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def unknown_outputs(rtl_folder, build_folder):
    sources = sorted(os.path.join(rtl_folder, name) for name in os.listdir(rtl_folder))
    packages = [path for path in sources if path.endswith("_pkg.sv")]
    sources = packages + [path for path in sources if path not in packages]
    program = hdl.build("icarus", sources + hdl.bench_sources("tb_reset.sv"), "tb_reset",
                        build_folder)
    return hdl.run(program, figures=["unknown_outputs"]).figures["unknown_outputs"]


def test_committed_logic_has_no_unknown_output(tmp_path):
    assert unknown_outputs(os.path.join(ROOT, "rtl"), str(tmp_path / "build")) == 0


def test_unreset_flops_are_counted(tmp_path):
    # lock and the four pump code bits lose their reset value
    copy = tmp_path / "rtl"
    shutil.copytree(os.path.join(ROOT, "rtl"), copy)
    path = copy / "swathclock_logic.sv"
    text = path.read_text()
    text, found = re.subn(r"\n      lock    <= 1'b0;\n", "\n", text, count=1)
    assert found == 1
    text, found = re.subn(r"\n      icp     <= 4'\(SAFE_ICP\);\n", "\n", text, count=1)
    assert found == 1
    path.write_text(text)
    assert unknown_outputs(str(copy), str(tmp_path / "build")) == 5
