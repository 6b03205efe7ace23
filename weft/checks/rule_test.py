"""Rule test: every rule of rules/sg13g2.toml against the kit's own DRC deck.

For each rule we draw one structure just inside the rule and one just past it by one grid
step, into inside.gds and past.gds, and run the kit's run_drc.py on both with its extra
rules. The inside file must come back clean, and every past structure must be flagged by its
own rule, except that a rule the table marks as unchecked must stay unflagged. A control on
every layer of the table shows that the deck read the layer where we drew it.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import klayout.db as kdb

from weft import KIT
from weft.rules import RuleError, Rules

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "rule_test.txt"
WORK = ROOT / "build" / "rule_test"
COMMAND = "python3 -m weft.checks.rule_test"

# layers we draw that the table has no entry for, from the kit's DRC layer definitions
EXTRA_LAYERS = {"RES": (24, 0)}

# The density deck judges the coverage of a whole chip, which a file of test structures
# never meets, and none of its rules is in the table.
DECK_OPTIONS = ["--mp=1", "--density_thr=1", "--no_density"]

# slots in nm
PITCH = 8000
COLUMNS = 10
MARGIN = 1000

TOP = "rule_test"

# cut sizes of the structures around each tested dimension
CONTACT = 160
VIA = 190


class RuleTestError(Exception):
    pass


def run_drc_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleTestError("PDK_ROOT is not set, so the kit's run_drc.py cannot be found")
    path = Path(root) / KIT / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not path.is_file():
        raise RuleTestError(f"{path} is missing")
    return path


# drawing

class Canvas:
    """One structure's shapes, placed at an origin in the top cell, in nm."""

    def __init__(self, cell, layers, origin):
        self.cell = cell
        self.layers = layers
        self.x, self.y = origin
        self.bbox = kdb.Box()
        self.labels = {}

    def _index(self, layer):
        try:
            number, datatype = self.layers[layer]
        except KeyError:
            raise RuleTestError(f"layer {layer} has no GDS number") from None
        return self.cell.layout().layer(number, datatype)

    def box(self, layer, x1, y1, x2, y2):
        shape = kdb.Box(self.x + x1, self.y + y1, self.x + x2, self.y + y2)
        self.cell.shapes(self._index(layer)).insert(shape)
        self.bbox += shape

    def text(self, layer, string, x, y):
        self.cell.shapes(self._index(layer)).insert(kdb.Text(string, self.x + x, self.y + y))
        self.bbox += kdb.Box(self.x + x - 100, self.y + y - 100, self.x + x + 100, self.y + y + 100)
        self.labels[layer] = self.labels.get(layer, 0) + 1


def ptap(c, x, y):
    c.box("Activ", x, y, x + 500, y + 500)
    c.box("pSD", x - 100, y - 100, x + 600, y + 600)


def nmos(c, x, y, length=130, left=300, right=300, top=180, bottom=180, width=500):
    c.box("Activ", x, y, x + left + length + right, y + width)
    c.box("GatPoly", x + left, y - bottom, x + left + length, y + width + top)


def contact(c, x, y, left=50, right=50, bottom=50, top=140):
    """A Cont with its Metal1, which is long enough for M1.d."""
    c.box("Cont", x, y, x + CONTACT, y + CONTACT)
    c.box("Metal1", x - left, y - bottom, x + CONTACT + right, y + CONTACT + top)


def ntap(c, x, y):
    """An NWell tie, with the Cont that LU.a needs before it counts the tie."""
    c.box("Activ", x, y, x + 500, y + 500)
    contact(c, x + 170, y + 170, top=50, right=100, left=100)


def via(c, x, y, size=VIA, m1=(50, 50, 50, 260), m2=(50, 50, 50, 360)):
    """A Via1 with Metal1 and Metal2 enclosures (left, right, bottom, top)."""
    c.box("Via1", x, y, x + size, y + size)
    left, right, bottom, top = m1
    c.box("Metal1", x - left, y - bottom, x + size + right, y + size + top)
    left, right, bottom, top = m2
    c.box("Metal2", x - left, y - bottom, x + size + right, y + size + top)


def rppd(c, width=500, body=1000, psd=180, extblock=180, salblock=200, bottom_contact=200):
    """A complete rppd with its bottom head at y = 0 (GatPoly, heads, SalBlock, pSD, EXTBlock)."""
    bottom = 70
    sal_low = bottom + CONTACT + bottom_contact
    sal_high = sal_low + body
    top = sal_high + salblock
    height = top + CONTACT + 70
    c.box("GatPoly", 0, 0, width, height)
    c.box("PolyRes", 0, sal_low, width, sal_high)
    c.box("SalBlock", -200, sal_low, width + 200, sal_high)
    c.box("pSD", -psd, -180, width + 180, height + 180)
    c.box("EXTBlock", -extblock, -180, width + 180, height + 180)
    for y in (bottom, top):
        c.box("Cont", 170, y, 170 + CONTACT, y + CONTACT)
        c.box("Metal1", 70, y - 50, 430, y + CONTACT + 50)


def rsil(c):
    """A complete rsil, GatPoly under RES and EXTBlock with a contacted head at each end."""
    c.box("GatPoly", 0, 0, 500, 2100)
    c.box("RES", 0, 350, 500, 1750)
    c.box("EXTBlock", -180, -180, 800, 2280)
    for y in (70, 1870):
        c.box("Cont", 170, y, 170 + CONTACT, y + CONTACT)
        c.box("Metal1", 70, y - 50, 430, y + CONTACT + 50)


# one structure a rule, drawn with d, the dimension under test in nm

def nw_a(c, d):
    c.box("NWell", 0, 0, d, 3000)


def nw_b(c, d):
    # a notch in one NWell, so both sides are the same net
    c.box("NWell", 0, 0, 1000, 3000)
    c.box("NWell", 1000 + d, 0, 2000 + d, 3000)
    c.box("NWell", 0, 0, 2000 + d, 1000)


def nw_c(c, d):
    c.box("NWell", 0, 0, 3000, 1500)
    c.box("Activ", d, 500, d + 500, 1000)
    c.box("pSD", d - 180, 320, d + 680, 1180)
    ntap(c, 2000, 500)


def nw_d(c, d):
    c.box("NWell", 0, 0, 1500, 1500)
    c.box("Activ", 1500 + d, 500, 2000 + d, 1000)
    ptap(c, 3000 + d, 500)


def nw_e(c, d):
    c.box("NWell", 0, 0, 1500, 1500)
    c.box("Activ", d, 500, d + 500, 1000)


def nw_f(c, d):
    c.box("NWell", 0, 0, 1500, 1500)
    ptap(c, 1500 + d, 500)


def act_a(c, d):
    c.box("Activ", 0, 0, d, 1000)
    ptap(c, 1500, 250)


def act_b(c, d):
    c.box("Activ", 0, 0, 500, 500)
    c.box("Activ", 500 + d, 0, 1000 + d, 500)
    ptap(c, 2500, 0)


def act_c(c, d):
    nmos(c, 0, 0, left=d)
    ptap(c, 2000, 0)


def act_d(c, d):
    c.box("Activ", 0, 0, 200, d)
    ptap(c, 1500, 0)


def gat_a1(c, d):
    nmos(c, 0, 0, length=d)
    ptap(c, 2000, 0)


def gat_b(c, d):
    c.box("GatPoly", 0, 0, 200, 600)
    c.box("GatPoly", 200 + d, 0, 400 + d, 600)


def gat_c(c, d):
    nmos(c, 0, 0, top=d)
    ptap(c, 2000, 0)


def gat_d(c, d):
    c.box("Activ", 0, 0, 500, 500)
    c.box("GatPoly", 500 + d, 0, 700 + d, 600)
    ptap(c, 2500, 0)


def gat_e(c, d):
    c.box("GatPoly", 0, 0, 150, d)


def psd_a(c, d):
    c.box("pSD", 0, 0, d, 1000)


def psd_b(c, d):
    c.box("pSD", 0, 0, 600, 600)
    c.box("pSD", 600 + d, 0, 1200 + d, 600)


def psd_c(c, d):
    c.box("NWell", 0, 0, 3000, 1600)
    c.box("Activ", 700, 500, 1200, 1000)
    c.box("pSD", 700 - d, 300, 1400, 1200)
    ntap(c, 2200, 500)


def psd_d1(c, d):
    c.box("NWell", 0, 0, 3000, 1500)
    c.box("Activ", 500, 500, 1000, 1000)
    c.box("pSD", 300, 300, 1200, 1200)
    ntap(c, 1200 + d, 500)


def psd_i(c, d):
    # a PFET whose pSD reaches d past the gate at the top
    c.box("NWell", 0, 0, 3200, 2000)
    nmos(c, 700, 700)
    c.box("pSD", 520, 400, 1610, 1200 + d)
    ntap(c, 2300, 700)


def psd_c1(c, d):
    c.box("Activ", 0, 0, 500, 500)
    c.box("pSD", -d, -100, 600, 600)


def psd_d(c, d):
    ptap(c, 0, 0)
    c.box("Activ", 600 + d, 0, 1100 + d, 500)


def psd_j(c, d):
    nmos(c, 0, 0)
    c.box("pSD", -300, 500 + d, 1030, 1000 + d)
    ptap(c, 2000, 0)


def psd_k(c, d):
    c.box("pSD", 0, 0, 500, d)


def psd_m(c, d):
    rsil(c)
    c.box("pSD", 500 + d, 0, 1100 + d, 2100)


def psd_n(c, d):
    rppd(c, psd=d)


def extb_a(c, d):
    c.box("EXTBlock", 0, 0, d, 1000)


def extb_b(c, d):
    c.box("EXTBlock", 0, 0, 600, 600)
    c.box("EXTBlock", 600 + d, 0, 1200 + d, 600)


def extb_c(c, d):
    c.box("EXTBlock", 0, 0, 600, 600)
    c.box("pSD", 600 + d, 0, 1200 + d, 600)


def sal_a(c, d):
    c.box("SalBlock", 0, 0, d, 1000)


def sal_b(c, d):
    c.box("SalBlock", 0, 0, 600, 600)
    c.box("SalBlock", 600 + d, 0, 1200 + d, 600)


def sal_c(c, d):
    c.box("GatPoly", 0, 0, 500, 500)
    c.box("SalBlock", -d, -300, 800, 800)


def sal_d_gatpoly(c, d):
    c.box("SalBlock", 0, 0, 600, 600)
    c.box("GatPoly", 600 + d, 0, 800 + d, 600)


def sal_d_activ(c, d):
    c.box("SalBlock", 0, 0, 600, 600)
    ptap(c, 600 + d, 0)


def sal_e(c, d):
    c.box("GatPoly", 0, 0, 500, 1400)
    c.box("SalBlock", -200, 800, 700, 1700)
    contact(c, 170, 800 - d - CONTACT, left=100, right=100, top=50)


def cnt_a(c, d):
    c.box("GatPoly", 0, 0, 600, 600)
    c.box("Cont", 220, 220, 220 + d, 220 + d)
    c.box("Metal1", 120, 120, 480, 480)


def cnt_b(c, d):
    c.box("GatPoly", 0, 0, 560 + d, 400)
    c.box("Cont", 120, 120, 280, 280)
    c.box("Cont", 280 + d, 120, 440 + d, 280)
    c.box("Metal1", 50, 50, 510 + d, 350)


def cnt_c(c, d):
    c.box("Activ", 0, 0, 600, 400)
    c.box("pSD", -100, -100, 700, 500)
    contact(c, d, 120, right=150, top=50)


def cnt_d(c, d):
    c.box("GatPoly", 0, 0, 500, 400)
    contact(c, d, 120, right=150, top=50)


def cnt_e(c, d):
    nmos(c, 0, 0, length=300, top=d + CONTACT + 70)
    contact(c, 370, 500 + d)
    ptap(c, 2000, 0)


def cnt_f(c, d):
    nmos(c, 0, 0, left=70 + CONTACT + d)
    contact(c, 70, 170)
    ptap(c, 2000, 0)


def cnt_g2(c, d):
    # an abutted tie: pSD covers the left half of the Activ only
    c.box("Activ", 0, 0, 1200, 500)
    c.box("pSD", -200, -200, 600, 700)
    contact(c, 600 - d - CONTACT, 170)


def m1_a(c, d):
    c.box("Metal1", 0, 0, d, 1000)


def m1_b(c, d):
    c.box("Metal1", 0, 0, 300, 500)
    c.box("Metal1", 300 + d, 0, 600 + d, 500)


def m1_c(c, d):
    c.box("GatPoly", 0, 0, 500, 500)
    contact(c, 170, 170, left=d, right=200, top=50)


def m1_c1(c, d):
    c.box("GatPoly", 0, 0, 500, 500)
    contact(c, 170, 170, left=0, right=200, bottom=d, top=50)


def m1_d(c, d):
    c.box("Metal1", 0, 0, 180, d)


def m1_e(c, d):
    c.box("Metal1", 0, 0, 500, 2000)
    c.box("Metal1", 500 + d, 0, 700 + d, 2000)


def m2_a(c, d):
    c.box("Metal2", 0, 0, d, 1000)


def m2_b(c, d):
    c.box("Metal2", 0, 0, 300, 600)
    c.box("Metal2", 300 + d, 0, 600 + d, 600)


def m2_c(c, d):
    via(c, 0, 0, m2=(d, 50, 50, 360))


def m2_c1(c, d):
    via(c, 0, 0, m2=(5, 50, d, 360))


def m2_d(c, d):
    c.box("Metal2", 0, 0, 240, d)


def v1_a(c, d):
    via(c, 0, 0, size=d)


def v1_b(c, d):
    c.box("Via1", 0, 0, VIA, VIA)
    c.box("Via1", VIA + d, 0, 2 * VIA + d, VIA)
    c.box("Metal1", -50, -50, 2 * VIA + d + 50, VIA + 110)
    c.box("Metal2", -50, -50, 2 * VIA + d + 50, VIA + 210)


def v1_c(c, d):
    via(c, 0, 0, m1=(d, 50, 50, 260))


def v1_c1(c, d):
    via(c, 0, 0, m1=(10, 50, d, 260))


def rppd_a(c, d):
    rppd(c, width=d)


def rppd_b(c, d):
    rppd(c, psd=d)


def rppd_c(c, d):
    rppd(c, bottom_contact=d)


def rppd_d(c, d):
    rppd(c, extblock=d)


def rppd_e(c, d):
    rppd(c, body=d)


@dataclass(frozen=True)
class Case:
    """One structure of a rule. A min or max case is drawn at the rule's value, and an area
    case as a rectangle of a fixed side and the length that gives the rule's area."""

    rule: str
    draw: Callable
    kind: str = "min"
    side: int = 0
    variant: str = ""

    @property
    def name(self):
        return f"{self.rule} ({self.variant})" if self.variant else self.rule


CASES = [
    Case("NW.a", nw_a), Case("NW.b", nw_b), Case("NW.c", nw_c), Case("NW.d", nw_d),
    Case("NW.e", nw_e), Case("NW.f", nw_f),
    Case("Act.a", act_a), Case("Act.b", act_b), Case("Act.c", act_c),
    Case("Act.d", act_d, "area", 200),
    Case("Gat.a1", gat_a1), Case("Gat.b", gat_b), Case("Gat.c", gat_c), Case("Gat.d", gat_d),
    Case("Gat.e", gat_e, "area", 150),
    Case("pSD.a", psd_a), Case("pSD.b", psd_b), Case("pSD.c", psd_c), Case("pSD.d1", psd_d1),
    Case("pSD.i", psd_i), Case("pSD.c1", psd_c1), Case("pSD.d", psd_d), Case("pSD.j", psd_j),
    Case("pSD.k", psd_k, "area", 500), Case("pSD.m", psd_m), Case("pSD.n", psd_n),
    Case("EXTB.a", extb_a), Case("EXTB.b", extb_b), Case("EXTB.c", extb_c),
    Case("Sal.a", sal_a), Case("Sal.b", sal_b), Case("Sal.c", sal_c),
    Case("Sal.d", sal_d_gatpoly, variant="GatPoly"), Case("Sal.d", sal_d_activ, variant="Activ"),
    Case("Sal.e", sal_e),
    Case("Cnt.a", cnt_a, variant="min"), Case("Cnt.a", cnt_a, "max", variant="max"),
    Case("Cnt.b", cnt_b), Case("Cnt.c", cnt_c), Case("Cnt.d", cnt_d), Case("Cnt.e", cnt_e),
    Case("Cnt.f", cnt_f), Case("Cnt.g2", cnt_g2),
    Case("M1.a", m1_a), Case("M1.b", m1_b), Case("M1.c", m1_c), Case("M1.c1", m1_c1),
    Case("M1.d", m1_d, "area", 180), Case("M1.e", m1_e),
    Case("M2.a", m2_a), Case("M2.b", m2_b), Case("M2.c", m2_c), Case("M2.c1", m2_c1),
    Case("M2.d", m2_d, "area", 240),
    Case("V1.a", v1_a, variant="min"), Case("V1.a", v1_a, "max", variant="max"),
    Case("V1.b", v1_b), Case("V1.c", v1_c), Case("V1.c1", v1_c1),
    Case("Rppd.a", rppd_a), Case("Rppd.b", rppd_b),
    Case("Rppd.c", rppd_c, variant="min"), Case("Rppd.c", rppd_c, "max", variant="max"),
    Case("Rppd.d", rppd_d), Case("Rppd.e", rppd_e),
]


# controls: a legal shape on every layer of the table, and one that the deck must flag

def width_control(layer, width, tie=False):
    """A strip at the layer's minimum width, a table rule's name or the kit's value in nm."""
    def draw(c, past, rules):
        drawn = nm(rules[width]) if isinstance(width, str) else width
        c.box(layer, 0, 0, drawn - (5 if past else 0), 1000)
        if tie:
            ptap(c, 1500, 250)
    return draw


def square_control(layer, rule):
    def draw(c, past, rules):
        c.box("GatPoly" if layer == "Cont" else "Metal2", 0, 0, 600, 600)
        c.box("Metal1", 0, 0, 600, 600)
        side = nm(rules[rule]) - (5 if past else 0)
        c.box(layer, 200, 200, 200 + side, 200 + side)
    return draw


def pin_control(layer, drawing, tie=False):
    def draw(c, past, rules):
        c.box(drawing, 0, 0, 500, 600)
        if tie:
            c.box("pSD", -100, -100, 600, 700)
        c.box(layer, 100, 100, 500 + (5 if past else 0), 500)
    return draw


def offgrid_control(layer, under=None):
    def draw(c, past, rules):
        if under:
            c.box(under, -100, -100, 600, 600)
        # one database unit off the 5 nm grid
        c.box(layer, 0, 0, 500 + (1 if past else 0), 500)
    return draw


def text_control(layer, drawing):
    def draw(c, past, rules):
        c.box(drawing, 0, 0, 500, 500)
        c.text(layer, "control", 250, 250)
    return draw


@dataclass(frozen=True)
class Control:
    """A control on one layer. category is the deck's rule that flags the past control, or
    None for a label layer, which the deck reads and counts but checks with no rule."""

    layer: str
    draw: Callable
    category: str | None
    count_name: str = ""


# Gat.a and nSDB.a are the kit's plain width rules of GatPoly and nSD:block, which the
# table does not hold
CONTROLS = [
    Control("Activ", width_control("Activ", "Act.a", tie=True), "Act.a"),
    Control("Activ_pin", pin_control("Activ_pin", "Activ", tie=True), "Pin.a"),
    Control("GatPoly", width_control("GatPoly", 130), "Gat.a"),
    Control("GatPoly_pin", pin_control("GatPoly_pin", "GatPoly"), "Pin.b"),
    Control("Cont", square_control("Cont", "Cnt.a"), "Cnt.a"),
    Control("nSD", offgrid_control("nSD"), "nsd_drw_Offgrid"),
    Control("nSD_block", width_control("nSD_block", 310), "nSDB.a"),
    Control("Metal1", width_control("Metal1", "M1.a"), "M1.a"),
    Control("Metal1_pin", pin_control("Metal1_pin", "Metal1"), "Pin.e"),
    Control("Metal1_text", text_control("Metal1_text", "Metal1"), None, "metal1_text"),
    Control("Metal2", width_control("Metal2", "M2.a"), "M2.a"),
    Control("Metal2_pin", pin_control("Metal2_pin", "Metal2"), "Pin.f_M2"),
    Control("Metal2_text", text_control("Metal2_text", "Metal2"), None, "metal2_text"),
    Control("pSD", width_control("pSD", "pSD.a"), "pSD.a"),
    Control("Via1", square_control("Via1", "V1.a"), "V1.a"),
    Control("SalBlock", width_control("SalBlock", "Sal.a"), "Sal.a"),
    Control("NWell", width_control("NWell", "NW.a"), "NW.a"),
    Control("EXTBlock", width_control("EXTBlock", "EXTB.a"), "EXTB.a"),
    Control("PolyRes", offgrid_control("PolyRes", under="GatPoly"), "polyres_drw_Offgrid"),
    Control("prBoundary", offgrid_control("prBoundary"), "prboundary_drw_Offgrid"),
]


# layout

def nm(value):
    return round(value * 1000)


def dimensions(case, rule, grid):
    """The dimension drawn for a case inside and past the rule, in nm."""
    step = nm(grid)
    if case.kind == "area":
        area = round(rule.value * 1e6)
        length, rest = divmod(area, case.side)
        if rest or length % step:
            raise RuleTestError(f"{case.name}: {rule.value} um2 is not {case.side} nm times a "
                                f"length on the grid")
        return length, length - step
    value = nm(rule.value)
    if case.kind == "min":
        return value, value - step
    if case.kind == "max":
        return value, value + step
    raise RuleTestError(f"{case.name}: unknown kind {case.kind}")


@dataclass
class Drawing:
    """Where each case and control sits, and the labels drawn on each layer."""

    regions: dict = field(default_factory=dict)
    labels: dict = field(default_factory=dict)


def draw(rules, cases, controls, past, path, layers=None, top=TOP):
    """Write inside.gds or past.gds and return where every structure sits."""
    layers = layers or {**rules.layers, **EXTRA_LAYERS}
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    drawing = Drawing()

    slots = [(case.name, case) for case in cases] + [(f"control {control.layer}", control)
                                                     for control in controls]
    for index, (name, item) in enumerate(slots):
        if name in drawing.regions:
            raise RuleTestError(f"{name} is drawn twice")
        row, column = divmod(index, COLUMNS)
        canvas = Canvas(cell, layers, (column * PITCH, -row * PITCH))
        if isinstance(item, Case):
            try:
                rule = rules.rules[item.rule]
            except KeyError:
                raise RuleTestError(f"{item.name} has no rule in {rules.path}") from None
            inside, outside = dimensions(item, rule, rules.grid)
            item.draw(canvas, outside if past else inside)
        else:
            item.draw(canvas, past, rules)
        if canvas.bbox.empty():
            raise RuleTestError(f"{name} draws nothing")
        if canvas.bbox.width() > PITCH - 2 * MARGIN or canvas.bbox.height() > PITCH - 2 * MARGIN:
            raise RuleTestError(f"{name} does not fit its {PITCH} nm slot")
        drawing.regions[name] = canvas.bbox.enlarged(MARGIN, MARGIN).to_dtype(layout.dbu)
        for layer, count in canvas.labels.items():
            drawing.labels[layer] = drawing.labels.get(layer, 0) + count

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return drawing


# the kit's deck

@dataclass
class DeckRun:
    status: int
    report: Path
    log: Path
    seconds: float


def run_deck(gds, work, top=TOP, deck=None):
    """run_drc.py on one file in its own run folder. The exit status is returned, not judged."""
    deck = deck or run_drc_path()
    # the deck runs inside its run folder, so every path it is given must be absolute
    gds = Path(gds).resolve()
    run_dir = Path(work).resolve() / f"{gds.stem}_run"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    command = [sys.executable, str(deck), f"--path={gds}", f"--run_dir={run_dir}",
               f"--topcell={top}", *DECK_OPTIONS]
    start = time.monotonic()
    with open(run_dir / "run_drc.out", "w") as out:
        status = subprocess.run(command, cwd=run_dir, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start
    return DeckRun(status, run_dir / f"{gds.stem}_{top}_full.lyrdb",
                   run_dir / f"{gds.stem}_{top}_main.log", seconds)


# result database

@dataclass(frozen=True)
class Marker:
    category: str
    box: kdb.DBox


@dataclass
class Report:
    top: str
    categories: set
    markers: list


NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
POINT = rf"{NUMBER},{NUMBER}"
POINTS = rf"{POINT}(?:;{POINT})*"
EDGE = rf"\({POINT};{POINT}\)"
VALUE_FORMS = {
    "polygon": re.compile(rf"\({POINTS}(?:/{POINTS})*\)"),
    "edge-pair": re.compile(rf"{EDGE}[|/]{EDGE}"),
    "edge": re.compile(EDGE),
    "box": re.compile(EDGE),
}

TOP_ELEMENTS = ["description", "original-file", "generator", "top-cell", "tags", "categories",
                "cells", "items"]
ITEM_ELEMENTS = {"tags", "category", "cell", "visited", "multiplicity", "comment", "image",
                 "values"}


def _children(element, allowed, where):
    for child in element:
        if child.tag not in allowed:
            raise RuleTestError(f"{where}: unknown element <{child.tag}> in <{element.tag}>")
    return list(element)


def _one(element, tag, where):
    found = element.findall(tag)
    if len(found) != 1:
        raise RuleTestError(f"{where}: <{element.tag}> has {len(found)} <{tag}> elements, not 1")
    return found[0]


def _text(element):
    return (element.text or "").strip()


def _category_name(text, where):
    if len(text) >= 2 and text[0] == text[-1] == "'":
        text = text[1:-1]
    if not text or "'" in text:
        raise RuleTestError(f"{where}: category {text!r} cannot be read")
    return text


def _value_box(text, where):
    kind, _, shape = text.partition(": ")
    form = VALUE_FORMS.get(kind)
    if form is None or not form.fullmatch(shape):
        raise RuleTestError(f"{where}: value {text!r} is not a shape this check reads")
    numbers = [float(n) for n in re.findall(NUMBER, shape)]
    xs, ys = numbers[0::2], numbers[1::2]
    return kdb.DBox(min(xs), min(ys), max(xs), max(ys))


def read_report(path):
    """Categories and markers of a KLayout result database. Anything unexpected fails."""
    path = Path(path)
    if not path.is_file():
        raise RuleTestError(f"result database {path} is missing")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise RuleTestError(f"{path} does not parse: {error}") from None
    if root.tag != "report-database":
        raise RuleTestError(f"{path}: root element is <{root.tag}>, not <report-database>")
    tags = [child.tag for child in root]
    if tags != TOP_ELEMENTS:
        raise RuleTestError(f"{path}: sections {tags}, expected {TOP_ELEMENTS}")

    top = _text(root.find("top-cell"))
    if not top:
        raise RuleTestError(f"{path}: no top cell")
    if _children(root.find("tags"), set(), path):
        raise RuleTestError(f"{path}: tags are not expected")

    categories = set()
    for category in _children(root.find("categories"), {"category"}, path):
        _children(category, {"name", "description", "categories"}, path)
        name = _text(_one(category, "name", path))
        if not name:
            raise RuleTestError(f"{path}: a category has no name")
        if list(_one(category, "categories", path)):
            raise RuleTestError(f"{path}: category {name} has sub-categories")
        categories.add(name)

    for cell in _children(root.find("cells"), {"cell"}, path):
        _children(cell, {"name", "variant", "layout-name", "references"}, path)
        name = _text(_one(cell, "name", path))
        if name != top or _text(_one(cell, "variant", path)):
            raise RuleTestError(f"{path}: cell {name!r} is not the top cell {top!r}")
        if list(_one(cell, "references", path)):
            raise RuleTestError(f"{path}: cell {name} has references")

    markers = []
    for number, item in enumerate(_children(root.find("items"), {"item"}, path), 1):
        where = f"{path} item {number}"
        _children(item, ITEM_ELEMENTS, where)
        category = _category_name(_text(_one(item, "category", where)), where)
        if category not in categories:
            raise RuleTestError(f"{where}: category {category} is not declared")
        cell = _text(_one(item, "cell", where))
        if cell != top:
            raise RuleTestError(f"{where}: marker in cell {cell!r}, not the top cell {top!r}")
        values = _children(_one(item, "values", where), {"value"}, where)
        if not values:
            raise RuleTestError(f"{where}: marker has no value")
        for value in values:
            markers.append(Marker(category, _value_box(_text(value), where)))
    return Report(top, categories, markers)


def read_label_counts(path, names):
    """The deck's own count of each label layer, from the main deck's log."""
    path = Path(path)
    if not path.is_file():
        raise RuleTestError(f"deck log {path} is missing")
    counts = {}
    for line in path.read_text(errors="replace").splitlines():
        for name in names:
            found = re.search(rf": {name} has (\d+) polygons$", line)
            if found:
                counts[name] = int(found.group(1))
    missing = [name for name in names if name not in counts]
    if missing:
        raise RuleTestError(f"{path} gives no count of {', '.join(missing)}")
    return counts


# judgement

@dataclass
class Row:
    name: str
    value: str
    inside: str
    past: str
    verdict: str


@dataclass
class Outcome:
    rows: list = field(default_factory=list)
    controls: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def sort_markers(report, regions, where):
    """Categories found in each region. A marker in no region is a failure."""
    found = {name: set() for name in regions}
    strays = set()
    for marker in report.markers:
        owners = [name for name, region in regions.items() if region.contains(marker.box.p1)
                  and region.contains(marker.box.p2)]
        if len(owners) == 1:
            found[owners[0]].add(marker.category)
        else:
            strays.add(marker.category)
    return found, [f"{where}: {category} marker outside every structure" for category
                   in sorted(strays)]


def uncovered(rules, cases, controls):
    """Rules without a structure and layers without a control."""
    covered = {case.rule for case in cases}
    controlled = {control.layer for control in controls}
    return ([f"{name}: no structure draws this rule" for name in rules.rules
             if name not in covered]
            + [f"layer {name}: no control is drawn on it" for name in rules.layers
               if name not in controlled])


def value_text(case, rule):
    return f"{rule.value:g} {'um2' if case.kind == 'area' else 'um'}"


def judge(rules, cases, controls, regions, inside_status, inside, past, label_counts=None,
          labels=None):
    """Compare both result databases with what each structure must show."""
    outcome = Outcome()
    if inside_status != 0:
        outcome.failures.append(f"run_drc.py exited {inside_status} on the inside file")

    inside_found, strays = sort_markers(inside, regions, "inside")
    outcome.failures.extend(strays)
    past_found, strays = sort_markers(past, regions, "past")
    outcome.failures.extend(strays)

    for name, report in (("inside", inside), ("past", past)):
        missing = sorted({case.rule for case in cases if rules.rules[case.rule].checked}
                         - report.categories)
        if missing:
            outcome.failures.append(f"{name} report declares no category {', '.join(missing)}, "
                                    f"so the deck part that holds it did not run")

    for case in cases:
        rule = rules.rules[case.rule]
        flagged_inside = sorted(inside_found[case.name])
        flagged_past = past_found[case.name]
        others = sorted(flagged_past - {case.rule})
        inside_text = "clean" if not flagged_inside else "flagged by " + ", ".join(flagged_inside)
        if case.rule in flagged_past:
            past_text = "flagged by own rule"
            if others:
                past_text += " (also " + ", ".join(others) + ")"
        elif others:
            past_text = "flagged by other rules (" + ", ".join(others) + ")"
        else:
            past_text = "not flagged"

        problems = []
        if flagged_inside:
            problems.append(f"inside structure {inside_text}")
        if rule.checked and case.rule not in flagged_past:
            problems.append(f"past structure {past_text}")
        if not rule.checked and case.rule in flagged_past:
            problems.append("marked unchecked but its past structure is flagged by it")
        if problems:
            verdict = "FAIL"
            outcome.failures.extend(f"{case.name}: {problem}" for problem in problems)
        else:
            verdict = "pass" if rule.checked else "listed miss"
        outcome.rows.append(Row(case.name, value_text(case, rule), inside_text, past_text, verdict))

    for control in controls:
        name = f"control {control.layer}"
        flagged_inside = sorted(inside_found[name])
        problems = []
        if flagged_inside:
            problems.append("inside flagged by " + ", ".join(flagged_inside))
        if control.category:
            past_ok = control.category in past_found[name]
            past_text = control.category if past_ok else "not flagged"
            if not past_ok:
                problems.append(f"past not flagged by {control.category}")
        else:
            drawn = (labels or {}).get(control.layer, 0)
            counted = (label_counts or {}).get(control.count_name)
            past_text = f"{counted} label read by the deck, {drawn} drawn"
            if counted != drawn or drawn == 0:
                problems.append(f"the deck read {counted} labels where {drawn} were drawn")
        outcome.failures.extend(f"control {control.layer}: {problem}" for problem in problems)
        outcome.controls.append(Row(control.layer, "", "clean" if not flagged_inside else
                                    "flagged by " + ", ".join(flagged_inside), past_text,
                                    "FAIL" if problems else "pass"))
    return outcome


def check(rules, cases, controls, work, layers=None, deck=None):
    """Draw both files, run the deck on both and judge them."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    drawings = {}
    runs = {}
    for name in ("inside", "past"):
        gds = work / f"{name}.gds"
        drawings[name] = draw(rules, cases, controls, name == "past", gds, layers)
        runs[name] = run_deck(gds, work, deck=deck)
        print(f"time: run_drc.py on {name}.gds {runs[name].seconds:.1f} s "
              f"(exit {runs[name].status})")

    regions = {}
    for name, region in drawings["inside"].regions.items():
        regions[name] = region + drawings["past"].regions[name]
    names = list(regions)
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            if regions[first].overlaps(regions[second]):
                raise RuleTestError(f"{first} and {second} overlap")

    inside = read_report(runs["inside"].report)
    past = read_report(runs["past"].report)
    for report in (inside, past):
        if report.top != TOP:
            raise RuleTestError(f"a report names top cell {report.top!r}, not {TOP!r}")
    count_names = [control.count_name for control in controls if control.count_name]
    counts = read_label_counts(runs["past"].log, count_names) if count_names else {}
    outcome = judge(rules, cases, controls, regions, runs["inside"].status, inside, past,
                    counts, drawings["past"].labels)
    if runs["past"].status not in (0, 1):
        outcome.failures.append(f"run_drc.py exited {runs['past'].status} on the past file")
    return outcome, runs


# report

def table(header, rows):
    widths = [max(len(str(row[i])) for row in [header, *rows]) for i in range(len(header))]
    lines = []
    for row in [header, *rows]:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    return lines


def write_report(outcome, path, extra):
    lines = [f"# Generated by weft.checks.rule_test ({COMMAND}); do not edit.",
             f"# run_drc.py {' '.join(DECK_OPTIONS)}, extra rules enabled"
             + (f", drawing also {', '.join(extra)}" if extra else ""), ""]
    lines += table(("rule", "value", "inside", "past", "verdict"),
                   [(r.name, r.value, r.inside, r.past, r.verdict) for r in outcome.rows])
    lines += [""]
    lines += table(("control layer", "inside", "past", "verdict"),
                   [(r.name, r.inside, r.past, r.verdict) for r in outcome.controls])
    passed = sum(1 for row in outcome.rows if row.verdict == "pass")
    misses = sum(1 for row in outcome.rows if row.verdict == "listed miss")
    failed = len(outcome.rows) - passed - misses
    lines += ["", f"{len(outcome.rows)} structures: {passed} pass, {misses} listed misses, "
                  f"{failed} fail"]
    if outcome.failures:
        lines += ["", "failures:"] + [f"  {failure}" for failure in outcome.failures]
    else:
        lines += ["", "result: pass"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--work", type=Path, default=WORK)
    args = parser.parse_args(argv)

    try:
        rules = Rules()
        outcome, runs = check(rules, CASES, CONTROLS, args.work)
    except (RuleTestError, RuleError) as error:
        print(f"rule test: {error}", file=sys.stderr)
        return 1
    outcome.failures[:0] = uncovered(rules, CASES, CONTROLS)

    write_report(outcome, args.report, sorted(EXTRA_LAYERS))
    for failure in outcome.failures:
        print(f"rule test: {failure}", file=sys.stderr)
    print(f"rule test: {'pass' if outcome.passed else 'FAIL'}, report in {args.report}")
    return 0 if outcome.passed else 1


if __name__ == "__main__":
    sys.exit(main())
