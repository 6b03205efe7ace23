"""Cell size on every view: the prBoundary and the LEF SIZE, one row high and whole sites wide."""

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from weft import template
from weft.cells import CELLS
from weft.rules import default

from conftest import written_gds

ROOT = Path(__file__).resolve().parent.parent


def boundary(drawing):
    layer = drawing.layer("prBoundary")
    boxes = [shape.dbbox() for shape in drawing.top.shapes(layer).each()]
    assert len(boxes) == 1
    return boxes[0]


@pytest.fixture(scope="module")
def built(library):
    return library


@pytest.mark.parametrize("name", sorted(CELLS))
def test_boundary_is_one_row_of_whole_sites(name):
    layout = written_gds(name)
    index = layout.find_layer(*default().layer("prBoundary"))
    boxes = [shape.dbbox() for shape in layout.top_cell().shapes(index).each()]
    assert len(boxes) == 1
    box = boxes[0]
    assert (box.left, box.bottom) == (0, 0)
    assert box.height() == pytest.approx(template.ROW_HEIGHT, abs=1e-6)
    sites = template.sites_for(box.width())
    assert box.width() == pytest.approx(template.cell_width(sites), abs=1e-6)


def test_rails_reach_past_the_boundary(built):
    # the signoff height figure reads this bounding box, not the row
    drawing = built["weft_buf_1"].drawing
    bbox = drawing.top.dbbox()
    assert bbox.height() == pytest.approx(template.ROW_HEIGHT + template.RAIL_WIDTH, abs=1e-6)


def lef_sizes(text):
    sizes = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1", text, re.S | re.M):
        match = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", body, re.M)
        assert match, f"{name} has no SIZE"
        sizes[name] = (float(match.group(1)), float(match.group(2)))
    return sizes


def test_committed_lef_size():
    sizes = lef_sizes((ROOT / "lef" / "weft.lef").read_text())
    assert set(sizes) == set(CELLS)
    for name, (width, height) in sizes.items():
        assert height == template.ROW_HEIGHT, name
        assert template.cell_width(template.sites_for(width)) == pytest.approx(width), name


def test_lef_size_reader_fails_on_a_macro_without_size():
    with pytest.raises(AssertionError):
        lef_sizes("MACRO weft_buf_1\n  CLASS CORE ;\nEND weft_buf_1\n")


def test_gds_layers_are_the_kit_numbers(built, tmp_path):
    path = built["weft_fill_1"].drawing.write(tmp_path / "weft_fill_1.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    found = {(info.layer, info.datatype) for info in layout.layer_infos()}
    rules = default()
    for name in ("Activ", "pSD", "Cont", "Metal1", "Metal1_pin", "prBoundary"):
        assert rules.layer(name) in found
