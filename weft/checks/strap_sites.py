"""VBN strap sites of the wide cells: where the block's VBN strap lands inside a cell.

A cell wider than the room between two tap columns of the block (weft_dff_dyn) carries
VBN strap sites of its own, at the site offsets that flow/wide_cells.tcl lists. At each
one, flow/vbn_straps.tcl puts a stack of Via1_XY_s, Via2_YX_s and Via3_XY on the cell's VBN
track under a Metal4 strap. A site is clear when the cell's VBN track runs under the stack's
Metal1 pad, no Metal1 of another net (one that does not touch the track) comes within M1.b
of that pad, no Metal2 within M2.b of the
stack's Metal2 pads, and the cell draws nothing on Metal3 or Metal4 within the same spacing
of the stack's Metal3 pads and of the strap, which runs over the whole row. The pads are
those of the kit's technology LEF for OpenROAD-flow-scripts.

`python3 -m weft.checks.strap_sites` checks every wide cell of the list against its GDS in
build/gds and prints one line a site; a site that is not clear, a cell or file that is
missing, or a list that cannot be read fails with exit status 1.
"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as kdb

from weft import template
from weft.layout.gds import read_cell
from weft.rules import RuleError
from weft.rules import default as default_rules

ROOT = Path(__file__).resolve().parents[2]
WIDE_CELLS = ROOT / "flow" / "wide_cells.tcl"
GDS_DIR = ROOT / "build" / "gds"

# pads in nm as (half width, half height) about the stack's centre, from the kit's
# technology LEF: Via1_XY_s, Via2_YX_s and Via3_XY
METAL1_PAD = (145, 105)
METAL2_PADS = ((100, 360), (105, 145))
METAL3_PADS = ((360, 100), (145, 105))
# the strap's half width, from flow/vbn_straps.tcl
STRAP_HALF = 200
# the kit's layer map, for the layers the rule table does not hold since no cell draws them
UPPER_LAYERS = {"Metal3": (30, 0), "Metal4": (50, 0)}
# Metal(n=2-5) spacing, which the rule table holds as M2.b
UPPER_SPACING_RULE = "M2.b"


class StrapSiteError(Exception):
    pass


def read_wide_cells(path=WIDE_CELLS):
    """{cell: [site offsets]} from the Tcl list; a missing file, a list that is not one
    cell name and a braced list of whole numbers a line, or an empty list raises."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StrapSiteError(f"{path}: {error.strerror}") from None
    found = re.search(r"^set weft_wide_cells \{\n(.*?)^\}", text, re.M | re.S)
    if not found:
        raise StrapSiteError(f"{path}: no 'set weft_wide_cells {{...}}'")
    cells = {}
    for line in found.group(1).splitlines():
        if not line.strip():
            continue
        entry = re.fullmatch(r"\s*(\w+) \{(\d+(?: \d+)*)\}\s*", line)
        if not entry:
            raise StrapSiteError(f"{path}: cannot read {line.strip()!r}")
        cells[entry.group(1)] = [int(value) for value in entry.group(2).split()]
    if not cells:
        raise StrapSiteError(f"{path}: the list is empty")
    return cells


def _window(xc, yc, half, grow):
    return kdb.Box(xc - half[0] - grow, yc - half[1] - grow, xc + half[0] + grow,
                   yc + half[1] + grow)


def _region(layout, top, layer):
    index = layout.find_layer(*layer)
    region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def site_problems(path, name, offsets, rules=None):
    """The reasons, one a site, why the cell's strap sites are not clear; empty when all are.
    A missing or unreadable GDS, or a site outside the cell, raises StrapSiteError."""
    rules = rules or default_rules()
    try:
        layout, top = read_cell(path, name, StrapSiteError)
        metal1 = _region(layout, top, rules.layer("Metal1"))
        metal2 = _region(layout, top, rules.layer("Metal2"))
        upper = {layer: _region(layout, top, number) for layer, number in UPPER_LAYERS.items()}
        spacing1 = round(rules["M1.b"] * 1000)
        spacing2 = round(rules["M2.b"] * 1000)
        spacing_upper = round(rules[UPPER_SPACING_RULE] * 1000)
        boundary = _region(layout, top, rules.layer("prBoundary"))
    except RuleError as error:
        raise StrapSiteError(str(error)) from None
    if boundary.is_empty():
        raise StrapSiteError(f"{name}: {path} has no prBoundary")
    width = boundary.bbox().width()
    site = round(template.SITE_WIDTH * 1000)
    yc = round(template.vbn_y() * 1000)
    rail = kdb.Box(0, yc - round(template.VBN_WIDTH * 500), width, yc + round(template.VBN_WIDTH * 500))
    # Metal1 of another net: whatever touches the VBN track is VBN
    others = metal1.not_interacting(kdb.Region(rail))
    problems = []
    for offset in offsets:
        xc = offset * site
        if not 0 < xc < width:
            raise StrapSiteError(f"{name}: strap site {offset} lies outside the cell's "
                                 f"{width // site} sites")
        where = f"{name} site {offset} (x = {xc / 1000:g} um)"
        pad = _window(xc, yc, METAL1_PAD, 0)
        if not (kdb.Region(pad & rail) - metal1).is_empty():
            problems.append(f"{where}: the VBN track does not run under the Metal1 pad")
        near = others & kdb.Region(_window(xc, yc, METAL1_PAD, spacing1))
        if not near.is_empty():
            problems.append(f"{where}: Metal1 within M1.b of the Metal1 pad at {near.bbox()}")
        for pad2 in METAL2_PADS:
            near = metal2 & kdb.Region(_window(xc, yc, pad2, spacing2))
            if not near.is_empty():
                problems.append(f"{where}: Metal2 within M2.b of the via stack at {near.bbox()}")
                break
        keep = kdb.Region(kdb.Box(xc - STRAP_HALF - spacing_upper, top.bbox().bottom,
                                  xc + STRAP_HALF + spacing_upper, top.bbox().top))
        for pad3 in METAL3_PADS:
            keep += kdb.Region(_window(xc, yc, pad3, spacing_upper))
        for layer, region in upper.items():
            near = region & keep
            if not near.is_empty():
                problems.append(f"{where}: {layer} under the strap or beside the via stack")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m weft.checks.strap_sites")
    parser.add_argument("--list", default=WIDE_CELLS, help="the Tcl list of wide cells")
    parser.add_argument("--gds", default=GDS_DIR, help="the folder of the cells' GDS")
    args = parser.parse_args(argv)
    try:
        cells = read_wide_cells(args.list)
        failed = False
        for name, offsets in cells.items():
            problems = site_problems(Path(args.gds) / f"{name}.gds", name, offsets)
            for problem in problems:
                print(f"fail {problem}")
            if not problems:
                print(f"pass {name}: strap sites {' '.join(map(str, offsets))} clear")
            failed = failed or bool(problems)
    except StrapSiteError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
