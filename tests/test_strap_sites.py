"""The VBN strap sites of the wide cells (weft.checks.strap_sites), on the built library and
on small cells drawn here with one shape just inside or just outside each spacing."""

from pathlib import Path

import klayout.db as kdb
import pytest

from weft import template
from weft.cells.dynamic import STRAP_SITES
from weft.checks import strap_sites
from weft.checks.strap_sites import StrapSiteError, read_wide_cells, site_problems
from weft.rules import default as default_rules

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "strap_sites"

SITES = 20
SITE = 10
XC = SITE * 0.48
YC = template.vbn_y()


def test_the_flow_list_is_the_cells_own():
    assert read_wide_cells() == {"weft_dff_dyn": list(STRAP_SITES)}
    first, second = STRAP_SITES
    assert second - first == 120


def test_built_flop_keeps_its_strap_sites_clear():
    gds = ROOT / "build" / "gds" / "weft_dff_dyn.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; make library writes it")
    assert site_problems(gds, "weft_dff_dyn", STRAP_SITES) == []


def draw(folder, shapes=(), rail=True):
    """A cell of SITES sites with its VBN track and the given (layer, box in um) shapes."""
    rules = default_rules()
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    width = SITES * 0.48

    def box(layer, x1, y1, x2, y2):
        index = layout.layer(*layer)
        top.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))

    box(rules.layer("prBoundary"), 0, 0, width, template.ROW_HEIGHT)
    half = template.VBN_WIDTH / 2
    if rail:
        box(rules.layer("Metal1"), 0, YC - half, width, YC + half)
    else:
        box(rules.layer("Metal1"), 0, YC - half, XC - 0.5, YC + half)
        box(rules.layer("Metal1"), XC + 0.5, YC - half, width, YC + half)
    for layer, shape in shapes:
        number = strap_sites.UPPER_LAYERS.get(layer) or rules.layer(layer)
        box(number, *shape)
    path = Path(folder) / "cell.gds"
    layout.write(str(path))
    return path


def problems(tmp_path, shapes=(), rail=True):
    return site_problems(draw(tmp_path, shapes, rail), "cell", [SITE])


def test_a_clear_site_passes(tmp_path):
    assert problems(tmp_path) == []


# Metal2: the stack's widest Metal2 pad, Via2_YX_s's, is 0.105 um either side of the site,
# and M2.b is 0.21 um
@pytest.mark.parametrize("gap, clear", [(0.21, True), (0.205, False)])
def test_metal2_beside_the_stack(tmp_path, gap, clear):
    left = XC + 0.105 + gap
    found = problems(tmp_path, [("Metal2", (left, 0.5, left + 0.2, 6.5))])
    assert (found == []) == clear, found


@pytest.mark.parametrize("gap, clear", [(0.21, True), (0.205, False)])
def test_metal2_on_the_other_side(tmp_path, gap, clear):
    right = XC - 0.105 - gap
    found = problems(tmp_path, [("Metal2", (right - 0.2, 0.5, right, 6.5))])
    assert (found == []) == clear, found


# Metal1 of another net above the pad, which reaches 0.105 um above the track's centre,
# with M1.b of 0.18 um
@pytest.mark.parametrize("gap, clear", [(0.18, True), (0.175, False)])
def test_metal1_of_another_net_above_the_pad(tmp_path, gap, clear):
    bottom = YC + 0.105 + gap
    found = problems(tmp_path, [("Metal1", (XC - 0.3, bottom, XC + 0.3, bottom + 0.2))])
    assert (found == []) == clear, found


def test_metal1_that_joins_the_track_is_the_track(tmp_path):
    # a gate strap of VBN that leaves the track upwards beside the pad
    assert problems(tmp_path, [("Metal1", (XC + 0.2, YC, XC + 0.4, YC + 1.0))]) == []


def test_a_gap_in_the_track_fails(tmp_path):
    found = problems(tmp_path, rail=False)
    assert len(found) == 1 and "does not run under" in found[0]


@pytest.mark.parametrize("layer", ["Metal3", "Metal4"])
def test_upper_metal_under_the_strap_fails(tmp_path, layer):
    found = problems(tmp_path, [(layer, (XC - 0.1, 6.0, XC + 0.1, 6.4))])
    assert len(found) == 1 and layer in found[0]


@pytest.mark.parametrize("layer", ["Metal3", "Metal4"])
def test_upper_metal_clear_of_the_strap_passes(tmp_path, layer):
    # the strap is 0.2 um either side of the site, and Metal(n=2-5) spacing 0.21 um
    left = XC + 0.2 + 0.21
    assert problems(tmp_path, [(layer, (left, 6.0, left + 0.2, 6.4))]) == []


def test_a_site_outside_the_cell_raises(tmp_path):
    with pytest.raises(StrapSiteError, match="outside"):
        site_problems(draw(tmp_path), "cell", [SITES + 1])


def test_a_missing_gds_raises(tmp_path):
    with pytest.raises(StrapSiteError, match="missing"):
        site_problems(tmp_path / "none.gds", "cell", [SITE])


@pytest.mark.parametrize("case, message", [
    ("garbled.tcl", "cannot read"),
    ("empty.tcl", "empty"),
    ("unset.tcl", "no 'set weft_wide_cells"),
    ("missing.tcl", "No such file"),
])
def test_a_list_that_cannot_be_read_raises(case, message):
    with pytest.raises(StrapSiteError, match=message):
        read_wide_cells(CASES / case)


def test_the_command_fails_on_a_blocked_site(tmp_path, capsys):
    gds = tmp_path / "gds"
    gds.mkdir()
    draw(gds, [("Metal2", (XC - 0.1, 0.5, XC + 0.1, 6.5))]).rename(gds / "cell.gds")
    listing = tmp_path / "wide_cells.tcl"
    listing.write_text(f"set weft_wide_cells {{\n  cell {{{SITE}}}\n}}\n")
    assert strap_sites.main(["--list", str(listing), "--gds", str(gds)]) == 1
    assert "fail cell site 10" in capsys.readouterr().out


def test_the_command_passes_a_clear_site(tmp_path, capsys):
    gds = tmp_path / "gds"
    gds.mkdir()
    draw(gds)
    listing = tmp_path / "wide_cells.tcl"
    listing.write_text(f"set weft_wide_cells {{\n  cell {{{SITE}}}\n}}\n")
    assert strap_sites.main(["--list", str(listing), "--gds", str(gds)]) == 0
    assert "pass cell" in capsys.readouterr().out
