"""The slice contract of a cell that larger cells are composed of (weft_latch_ms).

A composed flop routes only the nets between its slices, so every slice must offer its pin
pairs on fixed edge ports, leave its Metal1 through-tracks free from edge to edge and carry
each feed to its edge. The check reads the drawn GDS: each pin's Metal1_pin shape must be
the bar that the contract puts on its Metal2 track and Metal1 tracks, no Metal1 may come
within M1.b of a through-track's wire, and Metal1 must cover each feed's stub. Any finding,
or a file or pin that cannot be read, fails.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from weft import template
from weft.cells import CELLS, get
from weft.cells.latch import latch_slice
from weft.layout.gds import read_cell
from weft.layout.place import EDGE_COLUMN, channel_width, edge_margins, spacing_table
from weft.rules import default as default_rules

ROOT = Path(__file__).resolve().parents[2]
GDS_DIR = ROOT / "build" / "gds"
SLICE_DIR = ROOT / "build" / "slices"
# the library's latch, and the latch as weft_dff_ms is composed of it (build/slices)
SLICES = ("weft_latch_ms", "weft_latch_ms_slice")


def describe(name):
    """The description of a slice, which is a library cell or a slice of one."""
    if name == "weft_latch_ms_slice":
        return latch_slice()
    return get(name)


class ContractError(Exception):
    pass


def nm(value):
    return int(round(value * 1000))


def expected_bars(cell, sites):
    """{pin: (x1, y1, x2, y2)} in nm of every pin bar that the contract fixes."""
    bars = {}
    for (true, complement), (edge, low) in cell.edge_ports.items():
        column = EDGE_COLUMN[edge] if edge == "left" else sites - EDGE_COLUMN[edge]
        pair = template.PinPair(true, complement, column, low, low + 1)
        for name, box in pair.boxes().items():
            bars[name] = tuple(nm(value) for value in box)
    return bars


def check(gds, name, rules=None):
    """The findings of one slice's drawn layout against its contract."""
    rules = rules or default_rules()
    cell = describe(name)
    if not cell.edge_ports:
        raise ContractError(f"{name} has no edge ports, so it is no slice")
    layout, top = read_cell(gds, name, ContractError)
    boundary = kdb.Region(top.begin_shapes_rec(layout.layer(189, 0))).bbox()
    width = boundary.width()
    if boundary.empty() or width % nm(template.SITE_WIDTH):
        raise ContractError(f"{name}: no prBoundary a whole number of sites wide")
    sites = width // nm(template.SITE_WIDTH)

    pins = {}
    labels = top.shapes(layout.layer(8, 25))
    shapes = kdb.Region(top.begin_shapes_rec(layout.layer(8, 2)))
    for text in labels.each():
        if not text.is_text():
            continue
        point = text.text.trans.disp.to_p()
        hits = [polygon.bbox() for polygon in shapes.each() if polygon.bbox().contains(point)]
        if len(hits) != 1:
            raise ContractError(f"{name}: label {text.text_string} lies on {len(hits)} "
                                "Metal1 pin shapes, not one")
        pins[text.text_string] = hits[0]

    findings = []
    for pin, (x1, y1, x2, y2) in expected_bars(cell, sites).items():
        if pin not in pins:
            findings.append(f"{name}: pin {pin} is not drawn")
            continue
        box = pins[pin]
        if (box.left, box.bottom, box.right, box.top) != (x1, y1, x2, y2):
            findings.append(f"{name}: pin {pin} is {box}, where the contract puts it at "
                            f"({x1},{y1};{x2},{y2})")

    metal = kdb.Region(top.begin_shapes_rec(layout.layer(8, 0))).merged()
    space = nm(rules["M1.b"])
    half = nm(template.M1_WIRE) // 2
    for track in cell.through_tracks:
        y = nm(template.track_y(track))
        keep = kdb.Region(kdb.Box(0, y - half - space + 1, width, y + half + space - 1))
        taken = metal & keep
        for polygon in taken.each():
            findings.append(f"{name}: Metal1 at {polygon.bbox()} lies within M1.b of "
                            f"through-track {track}")

    for net, box in expected_feeds(cell, sites, rules).items():
        stub = kdb.Region(kdb.Box(*box))
        if not (stub - metal).is_empty():
            findings.append(f"{name}: feed {net} does not reach its edge on ({box[0]},"
                            f"{box[1]};{box[2]},{box[3]})")
    return findings


def expected_feeds(cell, sites, rules):
    """{net: (x1, y1, x2, y2)} in nm of the stub that each feed leaves at its edge."""
    table = spacing_table(rules)
    if cell.channels:
        table[("Metal1", "Metal1")] = channel_width(rules)
    margin = edge_margins(table)["Metal1"]
    site = nm(template.SITE_WIDTH)
    half = nm(template.M1_WIRE) // 2
    feeds = {}
    for net, edge, track in cell.feeds():
        y = nm(template.track_y(track))
        if edge == "left":
            feeds[net] = (margin, y - half, site + half, y + half)
        else:
            feeds[net] = ((sites - 1) * site - half, y - half, sites * site - margin, y + half)
    return feeds


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold each slice to its port contract.")
    parser.add_argument("--gds", default=str(GDS_DIR))
    parser.add_argument("--slices", default=str(SLICE_DIR))
    args = parser.parse_args(argv)
    findings = []
    try:
        for name in SLICES:
            folder = args.gds if name in CELLS else args.slices
            findings += check(Path(folder) / f"{name}.gds", name)
    except ContractError as error:
        print(f"slice contract: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(f"slice contract: {finding}")
    print(f"slice contract: {len(SLICES)} slices, {len(findings)} findings")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
