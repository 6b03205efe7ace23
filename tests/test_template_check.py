"""The template check, on the library and on cells drawn a little past each limit."""

import dataclasses
from pathlib import Path

import klayout.db as kdb
import pytest

from weft.cells import CELLS
from weft.circuit import Pin
from weft.checks.template_check import TemplateError, check_gds, check_lef, check_library
from weft.layout.gds import Drawing

ROOT = Path(__file__).resolve().parent.parent
FILL = CELLS["weft_fill_1"]


def fill(tmp_path, name="weft_fill_1", sites=1, height=7.56, rail=0.60, vbn=0.84,
         well=None, stray_psd=False, site_width=0.48, pin_at=None):
    """A fill cell drawn from scratch, with one value of the template changed."""
    drawing = Drawing(name)
    width = sites * site_width
    drawing.box("prBoundary", 0, 0, width, height)
    drawing.pin("VSS", "Metal1", (0, -rail / 2, width, rail / 2))
    drawing.pin("VDD", "Metal1", (0, height - rail / 2, width, height + rail / 2))
    drawing.pin("VBN", "Metal1", (0, vbn - 0.1, width, vbn + 0.1))
    drawing.box("Activ", 0, -0.15, width, 0.15)
    drawing.box("pSD", -0.03, -0.3, width + 0.03, 0.3)
    for site in range(sites):
        x = (site + 0.5) * site_width
        drawing.box("Cont", x - 0.08, -0.08, x + 0.08, 0.08)
    if well is not None:
        drawing.box("NWell", well, 3.0, width - well, 6.0)
    if stray_psd:
        drawing.box("pSD", 0.1, 2.0, 0.4, 2.4)
    if pin_at is not None:
        drawing.pin("Y", "Metal1", (pin_at - 0.105, 4.935, pin_at + 0.105, 5.565))
    return drawing.write(tmp_path / f"{name}.gds")


def test_library_is_clean(library, tmp_path):
    for name, built in library.items():
        path = built.drawing.write(tmp_path / f"{name}.gds")
        assert check_gds(CELLS[name], path) == [], name
    lef = (ROOT / "lef" / "weft.lef").read_text()
    for cell in CELLS.values():
        assert check_lef(cell, lef) == [], cell.name


def test_drawn_fill_is_clean(tmp_path):
    assert check_gds(FILL, fill(tmp_path)) == []


@pytest.mark.parametrize("change, words", [
    ({"vbn": 0.845}, "VBN pin"),
    ({"vbn": 0.0}, "VBN pin"),
    ({"rail": 0.59}, "VSS pin"),
    ({"height": 7.565}, "height"),
    ({"site_width": 0.485}, "whole number"),
    ({"stray_psd": True}, "pSD"),
])
def test_one_step_past_the_template(tmp_path, change, words):
    findings = check_gds(FILL, fill(tmp_path, **change))
    assert any(words in finding for finding in findings), findings


def test_nwell_in_a_cell_without_pmos(tmp_path):
    # design review D4: NWell is a fault in weft_buf_1 and allowed in weft_bias
    cell = dataclasses.replace(FILL, name="weft_buf_1")
    findings = check_gds(cell, fill(tmp_path, name="weft_buf_1", sites=4, well=0.62))
    assert any("NWell in a cell with no PMOS" in finding for finding in findings)


def test_nwell_in_a_pmos_cell(tmp_path):
    cell = dataclasses.replace(FILL, name="weft_bias")
    assert check_gds(cell, fill(tmp_path, name="weft_bias", sites=4, well=0.62)) == []
    findings = check_gds(cell, fill(tmp_path, name="weft_bias", sites=4, well=0.615))
    assert any("side edge" in finding for finding in findings)


def test_single_pin_on_a_metal2_track(tmp_path):
    cell = dataclasses.replace(FILL, name="weft_fill_4", pins=[*FILL.pins, Pin("Y", "OUTPUT")])
    assert check_gds(cell, fill(tmp_path, name="weft_fill_4", sites=4, pin_at=0.96)) == []
    findings = check_gds(cell, fill(tmp_path, name="weft_fill_4", sites=4, pin_at=0.965))
    assert any("not on a Metal2 track" in finding for finding in findings), findings


def test_short_complement_pin(library, tmp_path):
    drawing = library["weft_buf_1"].drawing
    path = drawing.write(tmp_path / "weft_buf_1.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell("weft_buf_1")
    index = layout.find_layer(8, 2)
    label = [shape for shape in top.shapes(layout.find_layer(8, 25)).each()
             if shape.text.string == "A_N"][0]
    point = kdb.Point(label.text.x, label.text.y)
    for shape in list(top.shapes(index).each()):
        if shape.polygon.inside(point) or shape.bbox().contains(point):
            box = shape.bbox()
            top.shapes(index).erase(shape)
            top.shapes(index).insert(kdb.Box(box.left, box.bottom, box.right, box.top - 420))
    layout.write(str(path))
    findings = check_gds(CELLS["weft_buf_1"], path)
    assert any("does not reach one track past A" in finding for finding in findings), findings


def test_missing_and_garbled_gds(tmp_path):
    with pytest.raises(TemplateError, match="missing"):
        check_gds(FILL, tmp_path / "weft_fill_1.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\xff\xff not a stream")
    with pytest.raises(TemplateError, match="cannot be read"):
        check_gds(FILL, garbled)


def test_gds_without_the_cell(tmp_path):
    path = fill(tmp_path, name="weft_fill_2")
    with pytest.raises(TemplateError, match="no cell weft_fill_1"):
        check_gds(FILL, path)


LEF = """MACRO weft_fill_1
  CLASS CORE SPACER ;
  SIZE {size} ;
  SYMMETRY {symmetry} ;
  SITE WeftSite ;
  PIN VDD
  END VDD
  PIN VSS
  END VSS
  PIN VBN
  END VBN
END weft_fill_1
"""


def test_lef_limits():
    assert check_lef(FILL, LEF.format(size="0.48 BY 7.56", symmetry="X")) == []
    assert check_lef(FILL, LEF.format(size="0.48 BY 7.565", symmetry="X"))
    assert check_lef(FILL, LEF.format(size="0.485 BY 7.56", symmetry="X"))
    assert check_lef(FILL, LEF.format(size="0.48 BY 7.56", symmetry="X Y"))


def test_garbled_lef():
    with pytest.raises(TemplateError, match="no SIZE"):
        check_lef(FILL, LEF.replace("  SIZE {size} ;\n", "").format(symmetry="X"))
    with pytest.raises(TemplateError, match="no macro"):
        check_lef(FILL, "VERSION 5.8 ;\n")


def test_missing_lef(tmp_path):
    with pytest.raises(TemplateError, match="missing"):
        check_library([FILL], tmp_path, tmp_path / "weft.lef")
