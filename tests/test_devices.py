"""Drawn device sizes and the ptap1 strip, measured from the written GDS."""

import klayout.db as kdb
import pytest

from weft import template
from weft.cells import CELLS
from weft.circuit import Device
from weft.layout import footprint as fp
from weft.rules import default as default_rules

from conftest import written_gds

GRID = 5


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def region(layout, layer):
    """Merged shapes of a named layer; empty when the GDS holds no such layer."""
    number, datatype = default_rules().layer(layer)
    index = layout.find_layer(number, datatype)
    top = layout.top_cell()
    if index is None:
        return kdb.Region()
    shapes = kdb.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def boxes(shapes):
    return sorted((box.left, box.bottom, box.right, box.top)
                  for box in (polygon.bbox() for polygon in shapes.each()))


@pytest.fixture(scope="module")
def layouts():
    """Every cell as make library wrote it, with its width in sites, by name."""
    out = {}
    for name, cell in CELLS.items():
        layout = written_gds(name)
        boundary = region(layout, "prBoundary").bbox()
        out[name] = (cell, boundary.width() // fp.nm(template.SITE_WIDTH), layout)
    return out


@pytest.mark.parametrize("name", ["weft_buf_1", "weft_tap"])
def test_gate_sizes(layouts, name):
    cell, _, layout = layouts[name]
    gates = region(layout, "Activ") & region(layout, "GatPoly")
    gates.merge()
    devices = [device for device in cell.devices if device.kind == "nmos"]
    assert devices
    assert gates.count() == sum(device.fingers for device in devices)
    for polygon in gates.each():
        assert polygon.is_box(), f"{name}: gate {polygon} is not a rectangle"

    # the footprint draws W along x and L along y
    drawn = sorted((x2 - x1, y2 - y1) for x1, y1, x2, y2 in boxes(gates))
    wanted = sorted((fp.nm(device.width), fp.nm(device.length))
                    for device in devices for _ in range(device.fingers))
    assert drawn == wanted


def test_rppd_bodies(layouts):
    cell, _, layout = layouts["weft_buf_1"]
    loads = [device for device in cell.devices if device.kind == "rppd"]
    assert len(loads) == 2
    bodies = region(layout, "PolyRes")
    assert bodies.count() == sum(device.segments for device in loads) == 6

    # both loads share one size, so every body must match it
    sizes = {(fp.nm(device.width),
              round(fp.rppd_segment_length(device) * 1000 / GRID) * GRID)
             for device in loads}
    assert len(sizes) == 1
    width, length = sizes.pop()
    for x1, y1, x2, y2 in boxes(bodies):
        assert (x2 - x1, y2 - y1) == (width, length)

    for layer in ("SalBlock", "EXTBlock", "pSD"):
        outside = bodies - region(layout, layer)
        assert outside.is_empty(), f"PolyRes outside {layer}: {outside}"


@pytest.mark.parametrize("name", ["weft_buf_1", "weft_tap"])
def test_no_nsd(layouts, name):
    assert default_rules().layer("nSD") == (7, 0)
    assert region(layouts[name][2], "nSD").is_empty()


def test_segment_arithmetic():
    load = Device("r", "rppd", {"plus": "VDD", "minus": "X"}, "load",
                  width=0.5, segments=3, resistance=4000.0)
    # two heads of 35 ohm um / w a segment, then 260 ohm per square
    assert fp.rppd_segment_length(load) == pytest.approx((4000 - 6 * 70) * 0.5 / 260 / 3)
    assert round(fp.rppd_segment_length(load), 3) == 2.295

    short = Device("r", "rppd", {"plus": "VDD", "minus": "X"}, "load",
                   width=0.5, segments=3, resistance=400.0)
    with pytest.raises(ValueError, match="below the heads"):
        fp.rppd_segment_length(short)

    floating = Device("r", "rppd", {"plus": "X", "minus": "VSS"}, "load",
                      width=0.5, segments=3, resistance=4000.0)
    with pytest.raises(ValueError, match="hangs from VDD"):
        fp.rppd(floating, 9)


def test_even_rppd_ends_at_the_bottom():
    device = Device("r", "rppd", {"plus": "REF", "minus": "VSS"}, "load",
                    width=0.5, segments=4, resistance=4 * 1333.0)
    footprint = fp.rppd(device, 9)
    heads = {net: box for net, kind, box in footprint.terminals if kind == "head"}
    assert sorted(heads) == ["REF", "VSS"]
    bottom = fp.track(9)
    for box in heads.values():
        assert box[1] < bottom < box[3]
    assert heads["REF"][0] < heads["VSS"][0]

    # nothing of the resistor reaches the VDD rail
    rail = fp.nm(template.ROW_HEIGHT - template.RAIL_WIDTH / 2)
    assert max(y2 for layer, _, _, _, y2, _ in footprint.shapes if layer == "Metal1") < rail


def _box(shapes, layer):
    return [kdb.Box(x1, y1, x2, y2) for name, x1, y1, x2, y2, _ in shapes if name == layer]


def test_pmos_wells_and_implant():
    rules = default_rules()
    device = Device("p", "pmos", {"d": "MIR", "g": "MIR", "s": "VDD", "b": "VDD"}, "upper",
                    width=2.0, length=0.5)
    footprint = fp.pmos(device, 14, rules)
    shapes = footprint.shapes
    actives = sorted(_box(shapes, "Activ"), key=lambda box: box.width())
    tie, channel = actives
    assert channel.width() == fp.nm(2.0)
    well = kdb.Region(_box(shapes, "NWell"))
    implant = kdb.Region(_box(shapes, "pSD"))
    gate = (kdb.Region(channel) & kdb.Region(_box(shapes, "GatPoly"))).bbox()
    assert gate.height() == fp.nm(0.5)

    # P+ channel and gate under pSD, the tie outside it
    assert (kdb.Region(channel.enlarged(fp.nm(rules["pSD.c"]))) - implant).is_empty()
    assert (kdb.Region(gate.enlarged(fp.nm(rules["pSD.i"]), 0)) - implant).is_empty()
    assert (kdb.Region(tie.enlarged(fp.nm(rules["pSD.d1"]))) & implant).is_empty()

    # both diffusions inside the well, which keeps half of NW.b from the top edge, so the
    # wells of two cells in rows that share the VDD rail stay NW.b apart
    assert (kdb.Region(channel.enlarged(fp.nm(rules["NW.c"]))) - well).is_empty()
    assert (kdb.Region(tie.enlarged(fp.nm(rules["NW.e"]))) - well).is_empty()
    assert 2 * (fp.nm(template.ROW_HEIGHT) - well.bbox().top) >= fp.nm(rules["NW.b"])

    # the source reaches the VDD rail
    rail = fp.nm(template.ROW_HEIGHT - template.RAIL_WIDTH / 2)
    assert any(net == "VDD" and y2 > rail for layer, _, _, _, y2, net in shapes if layer == "Metal1")


def test_pmos_well_too_near_the_top_edge_fails():
    device = Device("p", "pmos", {"d": "MIR", "g": "MIR", "s": "VDD", "b": "VDD"}, "upper",
                    width=2.0, length=0.5)
    # one track higher, the well would reach 7.64 um, past 7.56 - 0.31
    with pytest.raises(ValueError, match="half of NW.b"):
        fp.pmos(device, 15)


def test_pmos_source_must_be_vdd():
    device = Device("p", "pmos", {"d": "VDD", "g": "X", "s": "Y", "b": "VDD"}, "upper",
                    width=2.0, length=0.5)
    with pytest.raises(ValueError, match="source and bulk on VDD"):
        fp.pmos(device, 14)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_ptap_strip(layouts, name):
    _, sites, layout = layouts[name]
    width = sites * fp.nm(template.SITE_WIDTH)
    assert boxes(region(layout, "prBoundary")) == [(0, 0, width, fp.nm(template.ROW_HEIGHT))]

    strips = [box for box in boxes(region(layout, "Activ")) if box[1] < 0 < box[3]]
    assert len(strips) == 1
    x1, y1, x2, y2 = strips[0]
    assert (x1, x2) == (0, width)
    assert y1 == -y2

    strip = kdb.Region(kdb.Box(x1, y1, x2, y2))
    assert (strip - region(layout, "pSD")).is_empty()

    contacts = region(layout, "Cont").interacting(strip)
    assert (contacts - strip).is_empty()
    centres = [((a + c) // 2, (b + d) // 2) for a, b, c, d in boxes(contacts)]
    site = fp.nm(template.SITE_WIDTH)
    assert centres == [(site * index + site // 2, 0) for index in range(sites)]
