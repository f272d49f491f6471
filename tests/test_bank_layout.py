# ----------------------------------------------------------------------------
# test_bank_layout.py    bank layout script: sizes read and cell drawn
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("bank_layout", ROOT / "layout" / "bank.py")
bank_layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bank_layout)

PORTS = ["tp", "tn"] + [f"b{unit}" for unit in range(16)] + ["vpb", "vss"]


def unit_lines(unit, mim="w=6.85 l=6.85 m=1", switch="w=22 l=0.15 nf=4"):
    return (f"xc{unit}a tp a{unit} sky130_fd_pr__cap_mim_m3_1 {mim}\n"
            f"xc{unit}b tn c{unit} sky130_fd_pr__cap_mim_m3_1 {mim}\n"
            f"xs{unit} a{unit} b{unit} c{unit} vss sky130_fd_pr__nfet_01v8_lvt {switch}\n"
            f"+ ad=6.38 as=6.38\n"
            f"xr{unit}a a{unit} bb{unit} vss sky130_fd_pr__res_high_po w=0.35 l=40\n")


def netlist(tmp_path, units):
    path = tmp_path / "bank.sp"
    path.write_text("* test bank\n.subckt bank tp tn b0 b1 vpb vss\n" + "".join(units) + ".ends bank\n")
    return path


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_known_netlist_gives_known_sizes(tmp_path):
    path = netlist(tmp_path, [unit_lines(0), unit_lines(1)])
    assert bank_layout.read_sizes(path) == bank_layout.Sizes(2, 6.85, 6.85, 22.0, 4, 0.15)


def test_other_sizes_are_read_not_assumed(tmp_path):
    lines = [unit_lines(unit, mim="w=5.2 l=4.1", switch="w=12 l=0.18 nf=2") for unit in range(3)]
    sizes = bank_layout.read_sizes(netlist(tmp_path, lines))
    assert sizes == bank_layout.Sizes(3, 5.2, 4.1, 12.0, 2, 0.18)
    assert sizes.finger == pytest.approx(6.0)


def test_project_netlist():
    sizes = bank_layout.read_sizes(ROOT / "circuits" / "bank.sp")
    assert sizes == bank_layout.Sizes(16, 6.85, 6.85, 22.0, 4, 0.15)


def test_missing_file_raises(tmp_path):
    with pytest.raises(bank_layout.NetlistError, match="no netlist"):
        bank_layout.read_sizes(tmp_path / "absent.sp")


def test_missing_subcircuit_raises(tmp_path):
    path = tmp_path / "bank.sp"
    path.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(bank_layout.NetlistError, match="subcircuit"):
        bank_layout.read_sizes(path)


def test_missing_switch_raises(tmp_path):
    lines = [unit_lines(0), "".join(line + "\n" for line in unit_lines(1).splitlines() if "nfet" not in line and "ad=" not in line)]
    with pytest.raises(bank_layout.NetlistError, match="MIMs for"):
        bank_layout.read_sizes(netlist(tmp_path, lines))


def test_missing_mim_raises(tmp_path):
    lines = [unit_lines(0), "".join(line + "\n" for line in unit_lines(1).splitlines() if "xc1b" not in line)]
    with pytest.raises(bank_layout.NetlistError, match="3 MIMs for 2 switches"):
        bank_layout.read_sizes(netlist(tmp_path, lines))


@pytest.mark.parametrize("odd", [0, 1])
def test_unequal_mims_raise_in_both_orders(tmp_path, odd):
    lines = [unit_lines(unit, mim="w=6.9 l=6.85" if unit == odd else "w=6.85 l=6.85") for unit in range(2)]
    with pytest.raises(bank_layout.NetlistError, match="MIMs of unequal size"):
        bank_layout.read_sizes(netlist(tmp_path, lines))


@pytest.mark.parametrize("odd", [0, 1])
def test_unequal_switches_raise_in_both_orders(tmp_path, odd):
    lines = [unit_lines(unit, switch="w=20 l=0.15 nf=4" if unit == odd else "w=22 l=0.15 nf=4") for unit in range(2)]
    with pytest.raises(bank_layout.NetlistError, match="switches of unequal size"):
        bank_layout.read_sizes(netlist(tmp_path, lines))


@pytest.mark.parametrize("mim, switch", [
    ("w=6.8x5 l=6.85", "w=22 l=0.15 nf=4"),
    ("w=6.85", "w=22 l=0.15 nf=4"),
    ("w=6.85 l=-6.85", "w=22 l=0.15 nf=4"),
    ("w=6.85 l=6.85 m=2", "w=22 l=0.15 nf=4"),
    ("w=6.85 l=6.85", "w=22u l=0.15 nf=4"),
    ("w=6.85 l=6.85", "w=22 l=0.15 nf=2.5"),
    ("w=6.85 l=6.85", "w=22 l=0.15 nf=4 ="),
])
def test_garbled_size_raises(tmp_path, mim, switch):
    lines = [unit_lines(unit, mim=mim, switch=switch) for unit in range(2)]
    with pytest.raises(bank_layout.NetlistError):
        bank_layout.read_sizes(netlist(tmp_path, lines))


def test_garbled_netlist_fails_the_script(tmp_path):
    path = netlist(tmp_path, [unit_lines(0, mim="w=six l=6.85"), unit_lines(1)])
    with pytest.raises(bank_layout.NetlistError, match="garbled w"):
        bank_layout.main(["--netlist", str(path), "--out", str(tmp_path / "bank.gds")])
    assert not (tmp_path / "bank.gds").exists()


# ----------------------------------------------------------------------------
# Drawn cell
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn():
    sizes = bank_layout.read_sizes(ROOT / "circuits" / "bank.sp")
    return sizes, bank_layout.draw(sizes)


def shapes(layout, layer):
    cell = layout.cell(bank_layout.TOP)
    return [polygon.bbox() for polygon in db.Region(cell.shapes(layout.layer(*layer))).each()]


def test_top_cell_is_bank(drawn):
    _, layout = drawn
    assert [cell.name for cell in layout.top_cells()] == ["bank"]


def test_every_capm_is_the_netlist_size(drawn):
    sizes, layout = drawn
    boxes = shapes(layout, bank_layout.LAYERS["capm"])
    assert len(boxes) == 2 * sizes.units == 32
    for box in boxes:
        assert box.width() * layout.dbu == pytest.approx(sizes.mim_w, abs=1e-6)
        assert box.height() * layout.dbu == pytest.approx(sizes.mim_l, abs=1e-6)
    assert len({box.bottom for box in boxes}) == 2


def test_resized_netlist_redraws_the_units():
    sizes = bank_layout.Sizes(16, 6.0, 7.5, 18.0, 4, 0.15)
    boxes = shapes(bank_layout.draw(sizes), bank_layout.LAYERS["capm"])
    assert len(boxes) == 32
    assert {(box.width(), box.height()) for box in boxes} == {(6000, 7500)}


def test_switch_wider_than_its_mim_raises():
    with pytest.raises(bank_layout.NetlistError, match="does not fit"):
        bank_layout.draw(bank_layout.Sizes(16, 5.5, 7.0, 22.0, 4, 0.15))


def test_one_switch_a_unit(drawn):
    sizes, layout = drawn
    gates = db.Region(layout.cell("bank").shapes(layout.layer(*bank_layout.LAYERS["poly"]))) \
        & db.Region(layout.cell("bank").shapes(layout.layer(*bank_layout.LAYERS["diff"]))) \
        & db.Region(layout.cell("bank").shapes(layout.layer(*bank_layout.LAYERS["lvtn"])))
    assert gates.count() == sizes.units * sizes.switch_nf
    widths = {round(box.width() * layout.dbu, 3) for box in (polygon.bbox() for polygon in gates.each())}
    assert widths == {round(sizes.finger, 3)}


def test_every_port_labelled_once_on_metal(drawn):
    _, layout = drawn
    cell = layout.cell("bank")
    found = []
    for name, (number, purpose) in bank_layout.LABELS.items():
        metal = db.Region(cell.shapes(layout.layer(*bank_layout.LAYERS[name])))
        for shape in cell.shapes(layout.layer(number, purpose)).each(db.Shapes.STexts):
            point = shape.text.trans.disp
            assert metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count() == 1, shape.text.string
            found.append(shape.text.string)
    assert sorted(found) == sorted(PORTS)
