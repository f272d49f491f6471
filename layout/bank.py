#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bank.py    Layout of the switched MIM bank
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "bank.sp"
GDS     = ROOT / "build" / "layout" / "bank.gds"
TOP     = "bank"

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "rpm":     (86, 20),
    "capm":    (89, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met4": (71, 5)}

# ----------------------------------------------------------------------------
# Fixed devices and floor plan (um)
# ----------------------------------------------------------------------------

RES_W     = 0.35     # res_high_po body
RES_L     = 40.0
RES_HEAD  = 2.08     # contact head, poly end to body
NMOS_W    = 0.42     # code inverter
PMOS_W    = 0.84
GATE_L    = 0.15

# Magic keeps via2 0.1 um from capm, so each plate reaches 0.9 um into the
# switch gap to take the switch's vias beside its capm.
PLATE     = 0.14     # met3 around capm
TAB       = 0.90     # plate tab into the switch gap
LANE      = 2.50     # plate to plate, holds a unit's resistors and the next code line
GAP       = 5.50     # capm to capm across the switch gap
SWITCH_X  = 0.80     # switch diffusion from the capm's left edge
OUTER     = 0.31     # outer and inner source/drain strips
INNER     = 0.33
RES_C_Y   = 1.80     # resistor bottoms above the c-side capm
RES_A_Y   = 4.10
CODE_X    = 2.05     # code line in its lane
RAIL_Y    = 0.30     # gap substrate tap above the c-side capm
TOP_SPACE = 1.00     # resistor tops to the inverter band
BUS_W     = 1.00     # met4 bus strap between units

GRID = 0.005


# ----------------------------------------------------------------------------
# Netlist sizes
# ----------------------------------------------------------------------------

class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Sizes:
    units:     int
    mim_w:     float
    mim_l:     float
    switch_w:  float
    switch_nf: int
    switch_l:  float

    @property
    def finger(self):
        return self.switch_w / self.switch_nf


MIM_MODEL    = "sky130_fd_pr__cap_mim_m3_1"
SWITCH_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
NUMBER       = re.compile(r"^[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?$")
PARAMETER    = re.compile(r"^\w+=[^=\s]+$")


def _subckt_lines(text, name):
    joined = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    inside, body = False, []
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(words)
    raise NetlistError(f"no complete subcircuit {name}")


def _value(device, params, key):
    if key not in params:
        raise NetlistError(f"{device} has no {key}")
    if not NUMBER.match(params[key]):
        raise NetlistError(f"{device} has a garbled {key}={params[key]}")
    value = float(params[key])
    if value <= 0:
        raise NetlistError(f"{device} has {key}={params[key]}")
    return value


def _devices(body, model):
    found = {}
    for words in body:
        if model not in words:
            continue
        words_after = words[words.index(model) + 1:]
        if not all(PARAMETER.match(word) for word in words_after):
            raise NetlistError(f"{words[0]} has a garbled parameter list")
        found[words[0]] = dict(word.split("=", 1) for word in words_after)
    return found


def read_sizes(path=NETLIST):
    """The unit count, MIM size and switch size of the bank subcircuit in path."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    body = _subckt_lines(path.read_text(), TOP)

    mims, switches = _devices(body, MIM_MODEL), _devices(body, SWITCH_MODEL)
    if not switches:
        raise NetlistError(f"no {SWITCH_MODEL} switch in {path}")
    if len(mims) != 2 * len(switches):
        raise NetlistError(f"{len(mims)} MIMs for {len(switches)} switches in {path}")

    mim_sizes = set()
    for device, params in mims.items():
        if "m" in params and _value(device, params, "m") != 1:
            raise NetlistError(f"{device} has m={params['m']}")
        mim_sizes.add((_value(device, params, "w"), _value(device, params, "l")))
    switch_sizes = set()
    for device, params in switches.items():
        nf = _value(device, params, "nf") if "nf" in params else 1.0
        if nf != int(nf):
            raise NetlistError(f"{device} has nf={params['nf']}")
        switch_sizes.add((_value(device, params, "w"), int(nf), _value(device, params, "l")))
    if len(mim_sizes) != 1:
        raise NetlistError(f"MIMs of unequal size: {sorted(mim_sizes)}")
    if len(switch_sizes) != 1:
        raise NetlistError(f"switches of unequal size: {sorted(switch_sizes)}")

    (mim_w, mim_l), = mim_sizes
    (switch_w, switch_nf, switch_l), = switch_sizes
    return Sizes(len(switches), mim_w, mim_l, switch_w, switch_nf, switch_l)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def snap(value):
    return int(round(value / GRID)) * int(round(GRID * 1000))


class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(TOP)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.label_index = {name: self.layout.layer(*pair) for name, pair in LABELS.items()}

    def box(self, layer, x0, y0, x1, y1):
        shape = db.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.index[layer]).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.label_index[layer]).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def merge(self):
        for index in self.index.values():
            shapes = self.cell.shapes(index)
            region = db.Region(shapes).merged()
            shapes.clear()
            shapes.insert(region)


def steps(start, stop, size, pitch):
    """Cut positions (lower edges) from start to stop, centred in the span."""
    count = int((stop - start - size) / pitch + 1e-9) + 1
    if count < 1:
        return []
    used = (count - 1) * pitch + size
    first = start + (stop - start - used) / 2
    return [first + index * pitch for index in range(count)]


# contacts and vias
def mcon(canvas, x, y):
    canvas.square("mcon", x, y, 0.17)
    canvas.square("met1", x, y, 0.29)


def via1(canvas, x, y):
    canvas.square("via1", x, y, 0.15)
    canvas.square("met1", x, y, 0.32)
    canvas.square("met2", x, y, 0.32)


def via2(canvas, x, y):
    canvas.square("via2", x, y, 0.20)
    canvas.square("met2", x, y, 0.37)


def tap_rail(canvas, x0, x1, y, implant):
    canvas.box("tap", x0, y, x1, y + 0.30)
    canvas.box(implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.425)
    canvas.box("li", x0 + 0.02, y + 0.065, x1 - 0.02, y + 0.235)
    canvas.box("met1", x0, y - 0.02, x1, y + 0.32)
    for x in steps(x0 + 0.12, x1 - 0.12, 0.17, 0.34):
        canvas.box("licon", x, y + 0.065, x + 0.17, y + 0.235)
    for x in steps(x0 + 0.12, x1 - 0.12, 0.17, 0.36):
        canvas.box("mcon", x, y + 0.065, x + 0.17, y + 0.235)


def mim(canvas, x, y, sizes, tab_up):
    w, l = sizes.mim_w, sizes.mim_l
    canvas.box("capm", x, y, x + w, y + l)
    bottom = y - (PLATE if tab_up else TAB)
    top = y + l + (TAB if tab_up else PLATE)
    canvas.box("met3", x - PLATE, bottom, x + w + PLATE, top)
    canvas.box("met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    for cx in steps(x + 0.34, x + w - 0.34, 0.2, 0.4):
        for cy in steps(y + 0.34, y + l - 0.34, 0.2, 0.4):
            canvas.box("via3", cx, cy, cx + 0.2, cy + 0.2)


def resistor(canvas, x, y):
    """A straight res_high_po from (x, y) upwards; returns the top."""
    length = RES_L + 2 * RES_HEAD
    canvas.box("poly", x, y, x + RES_W, y + length)
    canvas.box("polyres", x, y + RES_HEAD, x + RES_W, y + RES_HEAD + RES_L)
    for head in (y, y + length - RES_HEAD - 0.08):
        canvas.box("licon", x + 0.08, head + 0.08, x + 0.27, head + 2.08)
        canvas.box("li", x, head, x + RES_W, head + 2.16)
        canvas.box("met1", x + 0.05, head + 0.03, x + 0.30, head + 2.135)
        for cy in steps(head + 0.08, head + 2.08, 0.17, 0.36):
            canvas.box("mcon", x + 0.09, cy, x + 0.26, cy + 0.17)
    return y + length


# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    sizes: Sizes

    @property
    def pitch(self):
        return self.sizes.mim_w + 2 * PLATE + LANE

    @property
    def a_row(self):
        return self.sizes.mim_l + GAP

    @property
    def left(self):
        return -PLATE - LANE

    @property
    def right(self):
        return (self.sizes.units - 1) * self.pitch + self.sizes.mim_w + PLATE + 2.0

    @property
    def band(self):
        return self.sizes.mim_l + RES_A_Y + RES_L + 2 * RES_HEAD + TOP_SPACE

    @property
    def top(self):
        return self.band + 4.2

    def column(self, unit):
        return unit * self.pitch

    def lane(self, unit):
        return self.column(unit) + self.sizes.mim_w + PLATE


def check_plan(sizes):
    if sizes.finger + SWITCH_X + 0.13 > sizes.mim_w + PLATE + 0.40 - 0.48:
        raise NetlistError(f"a switch finger of {sizes.finger:g} um does not fit beside a {sizes.mim_w:g} um MIM")
    if sizes.mim_w < 3.0 or sizes.mim_l < 3.0:
        raise NetlistError(f"a MIM of {sizes.mim_w:g} x {sizes.mim_l:g} um leaves no room for the switch's combs")


# switch between the two plates of a unit
def switch(canvas, plan, unit):
    sizes = plan.sizes
    finger, gate = sizes.finger, sizes.switch_l
    x0 = plan.column(unit) + SWITCH_X
    x1 = x0 + finger
    y0 = sizes.mim_l + 1.50

    strips, gates, y = [], [], y0
    for index in range(sizes.switch_nf + 1):
        width = OUTER if index in (0, sizes.switch_nf) else INNER
        strips.append((y, y + width, "c" if index % 2 == 0 else "a"))
        y += width
        if index < sizes.switch_nf:
            gates.append((y, y + gate))
            y += gate
    y1 = y

    # diffusion and implants
    canvas.box("diff", x0, y0, x1, y1)
    canvas.box("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    canvas.box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    # gates, joined by a poly bar on the left
    bar0, bar1 = x0 - 0.60, x0 - 0.25
    for bottom, top in gates:
        canvas.box("poly", bar0, bottom, x1 + 0.13, top)
    canvas.box("poly", bar0, gates[0][0], bar1, gates[-1][1])
    cuts = steps(gates[0][0] + 0.08, gates[-1][1] - 0.08, 0.17, 0.34)
    for cy in cuts:
        canvas.box("licon", bar0 + 0.09, cy, bar0 + 0.26, cy + 0.17)
    canvas.box("npc", bar0 - 0.01, cuts[0] - 0.10, bar1 + 0.01, cuts[-1] + 0.27)
    canvas.box("li", bar0 + 0.09, cuts[0] - 0.08, bar0 + 0.26, cuts[-1] + 0.25)
    gate_y = (gates[0][0] + gates[-1][1]) / 2
    mcon(canvas, bar0 + 0.175, gate_y)

    # code line to the gate bar
    code = plan.column(unit) - PLATE - LANE + CODE_X
    canvas.box("met1", code, gate_y - 0.145, bar0 + 0.32, gate_y + 0.145)

    # source and drain strips
    comb_a, comb_c = x0 + finger / 3, x0 + 2 * finger / 3
    for bottom, top, net in strips:
        middle = (bottom + top) / 2
        for cx in steps(x0 + 0.06, x1 - 0.06, 0.17, 0.34):
            canvas.box("licon", cx, middle - 0.085, cx + 0.17, middle + 0.085)
        cuts = steps(x0 + 0.06, x1 - 0.06, 0.17, 0.36)
        for cx in cuts:
            canvas.box("mcon", cx, middle - 0.085, cx + 0.17, middle + 0.085)
        canvas.box("li", x0 - 0.02, middle - 0.085, x1 + 0.02, middle + 0.085)
        canvas.box("met1", cuts[0] - 0.07, middle - 0.115, cuts[-1] + 0.24, middle + 0.115)
        via1(canvas, comb_a if net == "a" else comb_c, middle)

    # combs up to the a-side plate and down to the c-side plate
    a_middles = [(b + t) / 2 for b, t, net in strips if net == "a"]
    c_middles = [(b + t) / 2 for b, t, net in strips if net == "c"]
    a_plate = plan.a_row
    canvas.box("met2", comb_a - 0.2, a_middles[0] - 0.16, comb_a + 0.2, a_plate - 0.05)
    via2(canvas, comb_a, a_plate - 0.25)
    via2(canvas, comb_a, a_plate - 0.65)
    c_plate = sizes.mim_l
    canvas.box("met2", comb_c - 0.2, c_plate + 0.05, comb_c + 0.2, c_middles[-1] + 0.16)
    via2(canvas, comb_c, c_plate + 0.25)
    via2(canvas, comb_c, c_plate + 0.65)
    return comb_a, comb_c, gate_y


# the unit's two bias resistors in its lane, and their ties to the inner nodes
def resistors(canvas, plan, unit, comb_a, comb_c):
    lane = plan.lane(unit)
    res_a, res_c = lane + 0.40, lane + 1.20
    bottom_a, bottom_c = plan.sizes.mim_l + RES_A_Y, plan.sizes.mim_l + RES_C_Y
    top_a = resistor(canvas, res_a, bottom_a)
    top_c = resistor(canvas, res_c, bottom_c)

    # The pair shares its rpm, psdm and npc, which apart would break their
    # own spacing rules.
    for bottom, top in ((bottom_a, top_a), (bottom_c, top_c)):
        canvas.box("rpm", lane + 0.20, bottom - 0.20, lane + 1.75, top + 0.20)
        canvas.box("psdm", lane + 0.29, bottom - 0.11, lane + 1.66, top + 0.11)
        canvas.box("npc", lane + 0.305, bottom - 0.095, lane + 1.645, top + 0.095)

    # inner nodes
    tie_c = bottom_c + 0.30
    canvas.box("met2", comb_c - 0.2, tie_c - 0.2, res_c + 0.335, tie_c + 0.2)
    via1(canvas, res_c + 0.175, tie_c)
    tie_a = bottom_a + 0.30
    canvas.box("met2", comb_a - 0.2, tie_a - 0.2, res_a + 0.335, tie_a + 0.2)
    via1(canvas, res_a + 0.175, tie_a)

    # inverted code end, both tops joined
    join = top_a - 0.15
    canvas.box("met1", res_c + 0.05, top_c - 2.16, res_c + 0.30, join + 0.15)
    canvas.box("met1", res_a + 0.05, join - 0.15, res_c + 0.30, join + 0.15)
    via1(canvas, res_a + 0.175, join)
    return res_a + 0.175, join


# code inverter above the unit's column
def inverter(canvas, plan, unit, bb_x, bb_y):
    band = plan.band
    x = plan.column(unit) + plan.sizes.mim_w / 2 - 0.365
    n0, n1 = band + 0.70, band + 0.70 + NMOS_W
    p0, p1 = band + 2.12, band + 2.12 + PMOS_W

    canvas.box("diff", x, n0, x + 0.73, n1)
    canvas.box("diff", x, p0, x + 0.73, p1)
    canvas.box("nsdm", x - 0.125, n0 - 0.125, x + 0.855, n1 + 0.125)
    canvas.box("psdm", x - 0.125, p0 - 0.125, x + 0.855, p1 + 0.125)

    # gate and its contact
    canvas.box("poly", x + 0.29, n0 - 0.13, x + 0.29 + GATE_L, p1 + 0.13)
    pad = band + 1.62
    canvas.box("poly", x - 0.20, pad - 0.135, x + 0.29 + GATE_L, pad + 0.135)
    canvas.box("licon", x - 0.12, pad - 0.085, x + 0.05, pad + 0.085)
    canvas.box("npc", x - 0.22, pad - 0.185, x + 0.15, pad + 0.185)
    canvas.box("li", x - 0.20, pad - 0.165, x + 0.13, pad + 0.165)
    canvas.box("mcon", x - 0.12, pad - 0.085, x + 0.05, pad + 0.085)
    code = plan.column(unit) - PLATE - LANE + CODE_X
    canvas.box("met1", code, pad - 0.145, x + 0.11, pad + 0.145)
    via1(canvas, code + 0.15, pad)

    # sources to the rails
    n_cut = [(n0 + n1) / 2 - 0.085]
    p_cut = steps(p0 + 0.08, p1 - 0.08, 0.17, 0.34)
    for cy in n_cut + p_cut:
        canvas.box("licon", x + 0.06, cy, x + 0.23, cy + 0.17)
        canvas.box("licon", x + 0.50, cy, x + 0.67, cy + 0.17)
    for cy in n_cut + steps(p0 + 0.08, p1 - 0.08, 0.17, 0.36):
        canvas.box("mcon", x + 0.50, cy, x + 0.67, cy + 0.17)
    canvas.box("li", x + 0.06, band + 0.065, x + 0.23, n_cut[0] + 0.25)
    canvas.box("li", x + 0.06, p_cut[0] - 0.08, x + 0.23, band + 3.635)

    # drains, out to the resistor tops
    canvas.box("li", x + 0.50, n_cut[0] - 0.08, x + 0.67, n_cut[0] + 0.25)
    canvas.box("li", x + 0.50, p_cut[0] - 0.08, x + 0.67, p_cut[-1] + 0.25)
    canvas.box("met1", x + 0.44, n_cut[0] - 0.06, x + 0.73, p_cut[-1] + 0.23)
    drain_y = (n0 + n1) / 2
    via1(canvas, x + 0.585, drain_y)
    canvas.box("met2", x + 0.385, drain_y - 0.2, bb_x + 0.2, drain_y + 0.2)
    canvas.box("met2", bb_x - 0.2, bb_y - 0.16, bb_x + 0.2, drain_y + 0.2)


def code_line(canvas, plan, unit, gate_y):
    code = plan.column(unit) - PLATE - LANE + CODE_X
    turn = plan.band - 0.60
    canvas.box("met1", code, gate_y - 0.145, code + 0.30, turn + 0.16)
    via1(canvas, code + 0.15, turn)
    canvas.box("met2", code, turn - 0.16, code + 0.30, plan.top)
    canvas.label("met2", f"b{unit}", code + 0.15, plan.top - 0.20)


def draw(sizes):
    check_plan(sizes)
    plan = Plan(sizes)
    canvas = Canvas()
    left, right = plan.left, plan.right

    for unit in range(sizes.units):
        x = plan.column(unit)
        mim(canvas, x, 0.0, sizes, tab_up=True)
        mim(canvas, x, plan.a_row, sizes, tab_up=False)
        comb_a, comb_c, gate_y = switch(canvas, plan, unit)
        bb_x, bb_y = resistors(canvas, plan, unit, comb_a, comb_c)
        inverter(canvas, plan, unit, bb_x, bb_y)
        code_line(canvas, plan, unit, gate_y)

    # tank buses
    for name, row in (("tn", 0.0), ("tp", plan.a_row)):
        middle = row + sizes.mim_l / 2
        canvas.box("met4", left, middle - BUS_W / 2, right, middle + BUS_W / 2)
        canvas.label("met4", name, left + 0.5, middle)

    # substrate taps, n-well and its tap
    gap_rail = sizes.mim_l + RAIL_Y
    tap_rail(canvas, left, right, gap_rail, "psdm")
    tap_rail(canvas, left, right, plan.band, "psdm")
    tap_rail(canvas, left, right, plan.band + 3.40, "nsdm")
    canvas.box("nwell", left - 0.18, plan.band + 1.94, right + 0.18, plan.band + 3.88)
    canvas.label("met1", "vss", left + 0.5, plan.band + 0.15)
    canvas.label("met1", "vpb", left + 0.5, plan.band + 3.55)

    # gap rail to the band's rail
    strap = left + 0.50
    via1(canvas, strap, gap_rail + 0.15)
    via1(canvas, strap, plan.band + 0.15)
    canvas.box("met2", strap - 0.2, gap_rail - 0.01, strap + 0.2, plan.band + 0.31)

    canvas.merge()
    return canvas.layout


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the bank of circuits/bank.sp into a GDS file.")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--out", default=str(GDS))
    args = parser.parse_args(argv)

    sizes = read_sizes(args.netlist)
    layout = draw(sizes)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(out), options)
    box = layout.top_cell().dbbox()
    print(f"{out}: {sizes.units} units, MIM {sizes.mim_w:g} x {sizes.mim_l:g} um, "
          f"switch {sizes.switch_w:g}/{sizes.switch_l:g} um nf={sizes.switch_nf}, "
          f"cell {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as problem:
        sys.exit(f"bank.py: {problem}")
