"""The template check: every GDS and LEF of the library against the cell template.

The expected values are the specification's own, written here apart from weft.template,
so a change of the generator's template shows up as a finding instead of moving the
check with it. A cell's GDS is read flattened, its LEF macro from the library LEF, and
every finding names the cell and what was found. An input that cannot be read fails.

    python3 -m weft.checks.template_check      checks build/gds and lef/weft.lef
"""

import re
import sys
from pathlib import Path

import klayout.db as kdb

from weft.layout.gds import read_cell
from weft.rules import default as default_rules

ROOT = Path(__file__).resolve().parents[2]

# the template, in nm
SITE = 480
HEIGHT = 7560
TRACK = 420
RAIL_WIDTH = 600
VBN_CENTRE = 840
VBN_WIDTH = 200
NWELL_INSET = 620
PMOS_CELLS = ("weft_bias", "weft_m2c", "weft_c2m", "weft_dff_dyn")
SITE_NAME = "WeftSite"


class TemplateError(Exception):
    pass


def _read(path, name):
    return read_cell(path, name, TemplateError)


def _region(layout, top, rules, layer):
    number, datatype = rules.layer(layer)
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    region = kdb.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def _labels(layout, top, rules):
    number, datatype = rules.layer("Metal1_text")
    index = layout.find_layer(number, datatype)
    labels = {}
    if index is None:
        return labels
    for shape in top.begin_shapes_rec(index).each():
        if shape.shape().is_text():
            text = shape.shape().text.transformed(shape.trans())
            labels.setdefault(text.string, []).append(kdb.Point(text.x, text.y))
    return labels


def _pin_shape(pins, points):
    """The merged pin polygons that hold any of the label points."""
    found = kdb.Region()
    for polygon in pins.each():
        if any(polygon.inside(point) or polygon.bbox().contains(point) for point in points):
            found.insert(polygon)
    return found


def check_gds(cell, path, rules=None):
    """Findings of one cell's GDS, as a list of strings."""
    rules = rules or default_rules()
    name = cell.name
    layout, top = _read(path, name)
    findings = []

    boundary = _region(layout, top, rules, "prBoundary")
    if boundary.count() != 1 or not boundary[0].is_box():
        raise TemplateError(f"{name}: needs one prBoundary rectangle, has {boundary.count()}")
    box = boundary.bbox()
    width = box.width()
    if (box.left, box.bottom) != (0, 0):
        findings.append(f"{name}: boundary starts at ({box.left}, {box.bottom}) nm, not at 0")
    if box.height() != HEIGHT:
        findings.append(f"{name}: height {box.height()} nm, the row is {HEIGHT} nm")
    if width % SITE:
        findings.append(f"{name}: width {width} nm is no whole number of {SITE} nm sites")

    metal = _region(layout, top, rules, "Metal1")
    pins = _region(layout, top, rules, "Metal1_pin")
    labels = _labels(layout, top, rules)

    # rails and the bias track: the pin shape of each is exactly the template's box
    expected = {
        "VSS": kdb.Box(0, -RAIL_WIDTH // 2, width, RAIL_WIDTH // 2),
        "VDD": kdb.Box(0, HEIGHT - RAIL_WIDTH // 2, width, HEIGHT + RAIL_WIDTH // 2),
        "VBN": kdb.Box(0, VBN_CENTRE - VBN_WIDTH // 2, width, VBN_CENTRE + VBN_WIDTH // 2),
    }
    for net, want in expected.items():
        if net not in labels:
            findings.append(f"{name}: no {net} label")
            continue
        shape = _pin_shape(pins, labels[net])
        if shape.count() != 1 or not shape[0].is_box() or shape.bbox() != want:
            findings.append(f"{name}: {net} pin is {shape.bbox()}, the template's is {want}")
        elif not (kdb.Region(want) - metal).is_empty():
            findings.append(f"{name}: {net} pin is not all Metal1")

    # ptap1 strip under VSS, edge to edge, with a contact in every site
    activ = _region(layout, top, rules, "Activ")
    implant = _region(layout, top, rules, "pSD")
    band = kdb.Region(kdb.Box(0, -RAIL_WIDTH // 2, width, RAIL_WIDTH // 2))
    strip = activ & implant & band
    if strip.is_empty() or strip.bbox().left != 0 or strip.bbox().right != width:
        findings.append(f"{name}: the ptap1 strip does not run from edge to edge")
    contacts = _region(layout, top, rules, "Cont") & strip
    for site in range(width // SITE):
        window = kdb.Region(kdb.Box(site * SITE, -RAIL_WIDTH // 2, (site + 1) * SITE,
                                    RAIL_WIDTH // 2))
        if (contacts & window).is_empty():
            findings.append(f"{name}: site {site} has no contact in the ptap1 strip")
            break

    # pin pairs on adjacent Metal2 tracks, the complement one track longer at each end
    ports = set(cell.ports)
    for true, complement in cell.net_pairs:
        if true not in ports or complement not in ports:
            continue
        shapes = {}
        for net in (true, complement):
            shape = _pin_shape(pins, labels.get(net, []))
            if shape.count() != 1 or not shape[0].is_box():
                findings.append(f"{name}: pin {net} is not one Metal1 bar")
                break
            shapes[net] = shape.bbox()
        else:
            a, b = shapes[true], shapes[complement]
            centre_a, centre_b = a.center().x, b.center().x
            if centre_a % SITE or centre_b - centre_a != SITE:
                findings.append(f"{name}: {true} at x {centre_a} nm and {complement} at "
                                f"{centre_b} nm are not on Metal2 tracks k and k + 1")
            if b.bottom != a.bottom - TRACK or b.top != a.top + TRACK:
                findings.append(f"{name}: {complement} does not reach one track past {true} "
                                f"at both ends")

    # a pin with no complement: one Metal1 bar on a Metal2 track
    paired = {net for pair in cell.net_pairs for net in pair}
    for pin in cell.signal_pins():
        if pin.name in paired:
            continue
        shape = _pin_shape(pins, labels.get(pin.name, []))
        if shape.count() != 1 or not shape[0].is_box():
            findings.append(f"{name}: pin {pin.name} is not one Metal1 bar")
        elif shape.bbox().center().x % SITE:
            findings.append(f"{name}: {pin.name} at x {shape.bbox().center().x} nm is not "
                            f"on a Metal2 track")

    # NWell only in the cells with a PMOS, kept inside both side edges
    well = _region(layout, top, rules, "NWell")
    if not well.is_empty():
        if name not in PMOS_CELLS:
            findings.append(f"{name}: NWell in a cell with no PMOS")
        else:
            inner = kdb.Region(kdb.Box(NWELL_INSET, -10 * HEIGHT, width - NWELL_INSET, 10 * HEIGHT))
            if not (well - inner).is_empty():
                findings.append(f"{name}: NWell comes within {NWELL_INSET} nm of a side edge")

    # pSD over the ptap1 strip, an rppd or PMOS diffusion, and nowhere else
    bodies = _region(layout, top, rules, "PolyRes")
    pmos = activ & well
    for polygon in implant.each():
        piece = kdb.Region(polygon)
        if not (piece & strip).is_empty() or not (piece & bodies).is_empty():
            continue
        if not (piece & pmos).is_empty():
            continue
        findings.append(f"{name}: pSD at {polygon.bbox()} covers no ptap1, rppd or PMOS")
    return findings


def lef_macros(text):
    macros = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1\s*$", text, re.S | re.M):
        macros[name] = body
    return macros


def check_lef(cell, text):
    """Findings of one cell's LEF macro."""
    name = cell.name
    body = lef_macros(text).get(name)
    if body is None:
        raise TemplateError(f"{name}: the LEF has no macro {name}")
    findings = []
    size = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", body, re.M)
    if not size:
        raise TemplateError(f"{name}: the LEF macro has no SIZE")
    width, height = (round(float(value) * 1000) for value in size.groups())
    if height != HEIGHT:
        findings.append(f"{name}: LEF height {height} nm, the row is {HEIGHT} nm")
    if width % SITE:
        findings.append(f"{name}: LEF width {width} nm is no whole number of sites")
    if not re.search(rf"^\s*SITE {SITE_NAME} ;", body, re.M):
        findings.append(f"{name}: LEF macro is not on {SITE_NAME}")
    symmetry = re.search(r"^\s*SYMMETRY ([^;]*);", body, re.M)
    if not symmetry or symmetry.group(1).split() != ["X"]:
        findings.append(f"{name}: LEF symmetry is not X alone")
    for pin in cell.pins:
        if not re.search(rf"^\s*PIN {re.escape(pin.name)}\s*$", body, re.M):
            findings.append(f"{name}: LEF has no pin {pin.name}")
    return findings


def check_library(cells, gds_dir, lef_path, rules=None):
    lef_path = Path(lef_path)
    if not lef_path.is_file():
        raise TemplateError(f"{lef_path} is missing")
    text = lef_path.read_text()
    findings = []
    for cell in cells:
        findings += check_gds(cell, Path(gds_dir) / f"{cell.name}.gds", rules)
        findings += check_lef(cell, text)
    return findings


def main():
    from weft.cells import CELLS

    try:
        findings = check_library(CELLS.values(), ROOT / "build" / "gds", ROOT / "lef" / "weft.lef")
    except TemplateError as error:
        print(f"template check: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(f"template check: {finding}")
    print(f"template check: {len(CELLS)} cells, {len(findings)} findings")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
