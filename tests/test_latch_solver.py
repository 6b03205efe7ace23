"""Placement and routing of weft_latch_ms, the first cell with two switching levels."""

import pytest

from weft import template
from weft.cells import CELLS
from weft.layout import footprint as fp
from weft.layout.place import channel_width
from weft.layout.route import _bridged, components
from weft.rules import default as default_rules

from test_solver import loose_pieces

NAME = "weft_latch_ms"


@pytest.fixture(scope="module")
def built(library):
    return library[NAME]


def test_latch_routes_within_the_target(built):
    assert built.place_status == "OPTIMAL"
    assert built.route_seconds + built.place_seconds < 60


def test_bands(built):
    """The clock pair under the input pair, the cross-coupled pair above that."""
    tracks = {}
    for placed in built.placement.items:
        _, terminals = placed.shapes()
        for net, kind, box in terminals:
            if kind == "strip":
                tracks.setdefault(placed.footprint.name, []).append((box[1] + box[3]) // 2)
    lowest = {name: min(ys) for name, ys in tracks.items()}
    assert lowest["tail"] < lowest["clock"] == lowest["clock_n"]
    assert lowest["clock"] < lowest["in"] == lowest["in_n"]
    assert lowest["in"] < lowest["hold"] == lowest["hold_n"]


def test_footprints_leave_a_channel(built):
    """Metal1 of two devices side by side is a routing channel apart, unless both pieces
    are of one net."""
    least = channel_width(default_rules())
    boxes = []
    for number, placed in enumerate(built.placement.items):
        if placed.footprint.kind == "pins":
            continue
        shapes, _ = placed.shapes()
        boxes += [(number, shape[1:5], shape[5]) for shape in shapes if shape[0] == "Metal1"]
    for first, a, net_a in boxes:
        for second, b, net_b in boxes:
            if net_a is not None and net_a == net_b:
                continue
            if first < second and a[1] < b[3] and b[1] < a[3]:
                assert max(b[0] - a[2], a[0] - b[2]) >= least


def test_pieces_connected(built):
    loose_pieces(built.placement, built.routing)


def test_through_track_holds_no_routing(built):
    half = fp.nm(template.M1_WIRE) // 2
    space = fp.nm(default_rules()["M1.b"])
    for track in CELLS[NAME].through_tracks:
        y = fp.track(track)
        for net, pieces in built.routing.wires.items():
            for layer, _, box in pieces:
                if layer == "Metal1":
                    assert box[1] >= y + half + space or box[3] <= y - half - space, net


@pytest.mark.xfail(strict=True, reason=(
    "miss:solver:latch-pair-layers in signoff/pending: the latch's pairs sit on edge ports "
    "and are routed a net at a time, with nothing that balances the layers of Q and Q_N"))
def test_cross_coupled_nets_see_the_same_layers(built):
    """Design review D6 on the latch: where Q and Q_N cross, one takes Metal1 and the
    other Metal2, and the two nets use the same Metal2 length and number of vias."""
    wires = built.routing.wires
    metal2 = {net: sum(box[3] - box[1] for layer, kind, box in wires[net]
                       if layer == "Metal2" and kind == "wire") for net in ("Q", "Q_N")}
    vias = {net: sum(1 for layer, _, _ in wires[net] if layer == "Via1") for net in ("Q", "Q_N")}
    assert metal2["Q"] and metal2["Q_N"]
    assert metal2["Q"] == metal2["Q_N"]
    assert vias["Q"] == vias["Q_N"]


# shapes of one net that the drawing bridges belong to one terminal group

def test_a_gap_narrower_than_the_spacing_is_bridged():
    a, b = (0, 0, 100, 200), (279, 0, 400, 200)
    assert _bridged(a, b, 180) and _bridged(b, a, 180)
    assert len(components([("X", a), ("X", b)], 180)) == 1


def test_a_gap_of_the_spacing_is_not_bridged():
    a, b = (0, 0, 100, 200), (280, 0, 400, 200)
    assert not _bridged(a, b, 180) and not _bridged(b, a, 180)
    assert len(components([("X", a), ("X", b)], 180)) == 2


def test_shapes_only_diagonal_are_not_bridged():
    a, b = (0, 0, 100, 100), (150, 150, 300, 300)
    assert not _bridged(a, b, 180)
    assert len(components([("X", a), ("Y", (120, 0, 200, 100))], 180)) == 2
