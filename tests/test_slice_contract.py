"""The slice contract check on the drawn latch, and on copies with one thing broken."""

import klayout.db as kdb
import pytest

from weft import template
from weft.checks.slice_contract import ContractError, check, describe, expected_feeds, main
from weft.rules import default as default_rules

from conftest import ROOT

NAME = "weft_latch_ms"
GDS = ROOT / "build" / "gds" / f"{NAME}.gds"
SPACE = int(round(default_rules()["M1.b"] * 1000))
HALF = int(round(template.M1_WIRE * 1000)) // 2
TRACK = 4


def read_layout(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; make library writes it")
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture
def drawn():
    return read_layout(GDS)


def write(layout, tmp_path):
    path = tmp_path / f"{NAME}.gds"
    layout.write(str(path))
    return path


def add_metal(layout, box):
    layout.cell(NAME).shapes(layout.layer(8, 0)).insert(kdb.Box(*box))


def test_drawn_latch_keeps_its_contract():
    assert check(GDS, NAME) == []
    assert main(["--gds", str(GDS.parent)]) == 0


def test_the_latch_is_a_slice():
    from weft.cells import get
    cell = get(NAME)
    assert TRACK in cell.through_tracks
    assert {pair for pair in cell.edge_ports} == {("D", "D_N"), ("CK", "CK_N"), ("Q", "Q_N")}


def test_metal_at_the_spacing_from_a_through_track_passes(drawn, tmp_path):
    y = int(round(template.track_y(TRACK) * 1000))
    # a short piece of Metal1 exactly M1.b above the track's wire, clear of other metal
    add_metal(drawn, (300, y + HALF + SPACE, 500, y + HALF + SPACE + 210))
    assert check(write(drawn, tmp_path), NAME) == []


def test_metal_just_inside_the_spacing_fails(drawn, tmp_path):
    y = int(round(template.track_y(TRACK) * 1000))
    add_metal(drawn, (300, y + HALF + SPACE - 5, 500, y + HALF + SPACE + 205))
    findings = check(write(drawn, tmp_path), NAME)
    assert len(findings) == 1 and "through-track 4" in findings[0]


def test_a_wire_on_the_through_track_fails(drawn, tmp_path):
    y = int(round(template.track_y(TRACK) * 1000))
    add_metal(drawn, (1000, y - HALF, 3000, y + HALF))
    assert any("through-track 4" in finding for finding in check(write(drawn, tmp_path), NAME))
    assert main(["--gds", str(tmp_path)]) == 1


def test_a_pin_moved_one_track_fails(drawn, tmp_path):
    top = drawn.cell(NAME)
    pitch = int(round(template.M2_PITCH * 1000))
    for layer in ((8, 0), (8, 2)):
        shapes = top.shapes(drawn.layer(*layer))
        for shape in list(shapes.each()):
            box = shape.box
            if box is not None and box.left == 480 - HALF and box.right == 480 + HALF \
                    and box.bottom < 3570 < box.top:
                shape.box = box.moved(pitch * 2, 0) if layer == (8, 2) else box
    for text in top.shapes(drawn.layer(8, 25)).each():
        if text.text_string == "CK":
            text.text = kdb.Text("CK", kdb.Trans(480 + 2 * pitch, 3570))
    findings = check(write(drawn, tmp_path), NAME)
    assert any("pin CK is" in finding for finding in findings)


def test_a_label_on_no_pin_shape_cannot_be_read(drawn, tmp_path):
    drawn.cell(NAME).shapes(drawn.layer(8, 25)).insert(kdb.Text("Q", kdb.Trans(5000, 5000)))
    with pytest.raises(ContractError, match="label Q lies on 0"):
        check(write(drawn, tmp_path), NAME)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ContractError, match="missing"):
        check(tmp_path / "none.gds", NAME)
    assert main(["--gds", str(tmp_path)]) == 2


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / f"{NAME}.gds"
    path.write_text("not a layout\n")
    with pytest.raises(ContractError, match="cannot be read"):
        check(path, NAME)


def test_a_cell_with_no_edge_ports_is_no_slice():
    with pytest.raises(ContractError, match="no slice"):
        check(GDS, "weft_buf_1")


SLICE = "weft_latch_ms_slice"
SLICE_GDS = ROOT / "build" / "slices" / f"{SLICE}.gds"


@pytest.fixture
def slice_drawn():
    return read_layout(SLICE_GDS)


def cut_metal(layout, name, box):
    shapes = layout.cell(name).shapes(layout.layer(8, 0))
    metal = kdb.Region(shapes) - kdb.Region(kdb.Box(*box))
    shapes.clear()
    shapes.insert(metal)


def feed_stub():
    layout = read_layout(SLICE_GDS)
    width = layout.cell(SLICE).bbox_per_layer(layout.layer(189, 0)).width()
    sites = width // int(round(template.SITE_WIDTH * 1000))
    return expected_feeds(describe(SLICE), sites, default_rules())["CK_N"]


def test_drawn_flop_slice_keeps_its_contract():
    assert check(SLICE_GDS, SLICE) == []


def test_the_flop_slice_feeds_ck_n_to_its_right_edge():
    x1, _, x2, _ = feed_stub()
    layout = read_layout(SLICE_GDS)
    assert x2 < layout.cell(SLICE).bbox_per_layer(layout.layer(189, 0)).right
    assert x2 - x1 > int(round(template.M2_PITCH * 1000)) // 2


def test_a_feed_cut_one_grid_step_short_fails(slice_drawn, tmp_path):
    x1, y1, x2, y2 = feed_stub()
    cut_metal(slice_drawn, SLICE, (x2 - 5, y1 - 100, x2 + 100, y2 + 100))
    path = tmp_path / f"{SLICE}.gds"
    slice_drawn.write(str(path))
    findings = check(path, SLICE)
    assert len(findings) == 1 and "feed CK_N" in findings[0]


def test_metal_past_the_feed_end_passes(slice_drawn, tmp_path):
    x1, y1, x2, y2 = feed_stub()
    cut_metal(slice_drawn, SLICE, (x2, y1 - 100, x2 + 100, y2 + 100))
    path = tmp_path / f"{SLICE}.gds"
    slice_drawn.write(str(path))
    assert check(path, SLICE) == []
