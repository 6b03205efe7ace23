"""Metal that the drawing adds after routing: bridges, corner fills, notch fills and widened
pieces, and the wires the router refuses beside fixed shapes."""

import pytest

from weft.layout.build import _bridges, _corner_fills, _notch_fills, _widened
from weft.layout.route import Item, _narrow_bridge, _runs_beside, distance

SPACE = 180
WIDTH = 160
AREA = 90000


def test_corner_fill_joins_a_diagonal_near_miss_in_both_orders():
    strip = (0, 0, 1000, 275)
    pad = (1055, 420, 1345, 630)
    for boxes in ([strip, pad], [pad, strip]):
        fills = _corner_fills(boxes, SPACE, WIDTH)
        assert len(fills) == 1
        x1, y1, x2, y2 = fills[0]
        assert (y1, y2) == (275, 420)
        assert x2 - x1 >= WIDTH
        assert x1 < 1000 and x2 > 1055


def test_corner_fill_leaves_boxes_a_spacing_apart():
    # corners exactly one spacing apart, and one step closer
    assert _corner_fills([(0, 0, 100, 100), (208, 244, 300, 400)], SPACE, WIDTH) == []
    assert _corner_fills([(0, 0, 100, 100), (207, 244, 300, 400)], SPACE, WIDTH) != []


def test_corner_fill_ignores_boxes_that_bridges_join():
    # side by side on one track: a bridge, not a corner fill
    boxes = [(0, 0, 100, 210), (200, 0, 300, 210)]
    assert _corner_fills(boxes, SPACE, WIDTH) == []
    assert _bridges(boxes, SPACE) == [(100, 0, 200, 210)]


def test_small_piece_is_widened_to_the_least_area():
    piece = (1000, 0, 1290, 210)
    boxes = _widened([piece], [], AREA, SPACE)
    assert len(boxes) == 1
    x1, y1, x2, y2 = boxes[0]
    assert (x2 - x1) * (y2 - y1) >= AREA
    assert (y1, y2) == (0, 210)


def test_widening_takes_the_side_away_from_other_metal_in_both_orders():
    piece = (1000, 0, 1290, 210)
    left_neighbour = (500, 0, 800, 210)
    right_neighbour = (1490, 0, 1800, 210)
    (grown,) = _widened([piece], [left_neighbour], AREA, SPACE)
    assert grown[0] == piece[0] and distance(grown, left_neighbour) >= SPACE
    (grown,) = _widened([piece], [right_neighbour], AREA, SPACE)
    assert grown[2] == piece[2] and distance(grown, right_neighbour) >= SPACE


def test_a_piece_hemmed_in_on_both_sides_is_left_for_drc():
    piece = (1000, 0, 1290, 210)
    assert _widened([piece], [(500, 0, 800, 210), (1490, 0, 1800, 210)], AREA, SPACE) == []


def test_a_piece_just_at_the_least_area_is_kept():
    assert _widened([(0, 0, 430, 210)], [], AREA, SPACE) == []
    assert _widened([(0, 0, 425, 210)], [], AREA, SPACE) != []


def test_notch_between_two_pieces_of_one_net_is_filled():
    # a strip and a wire one step under the spacing above it, joined at one end
    strip = (0, 0, 1000, 275)
    wire = (0, 420, 1000, 630)
    post = (0, 0, 210, 630)
    fills = _notch_fills([strip, wire, post], [], SPACE, WIDTH)
    assert fills
    assert any(box[1] <= 275 and box[3] >= 420 and box[2] > 900 for box in fills)
    assert all(value % 5 == 0 for box in fills for value in box)


def test_notch_fill_keeps_the_spacing_to_other_nets():
    strip = (0, 0, 1000, 275)
    wire = (0, 420, 1000, 630)
    post = (0, 0, 210, 630)
    other = (500, 300, 1000, 400)
    for box in _notch_fills([strip, wire, post], [other], SPACE, WIDTH):
        assert distance(box, other) >= SPACE


def test_clean_metal_gets_no_notch_fill():
    assert _notch_fills([(0, 0, 1000, 210), (0, 420, 1000, 630)], [], SPACE, WIDTH) == []


def test_wire_running_beside_a_fixed_shape_is_refused():
    strip = (0, 0, 1000, 275)
    # one step under M1.b above the strip, exactly M1.b above it, and touching it
    assert _runs_beside(Item("Metal1", "wire", (0, 454, 480, 664)), [strip], SPACE)
    assert not _runs_beside(Item("Metal1", "wire", (0, 455, 480, 665)), [strip], SPACE)
    assert not _runs_beside(Item("Metal1", "wire", (0, 200, 480, 410)), [strip], SPACE)
    # a vertical wire beside a pin bar, and a node, which is never refused
    bar = (0, 0, 210, 1000)
    assert _runs_beside(Item("Metal1", "wire", (300, 0, 510, 500)), [bar], SPACE)
    assert not _runs_beside(Item("Metal1", "node", (300, 0, 510, 210)), [bar], SPACE)


@pytest.mark.parametrize("x1, refused", [(845, True), (840, False)])
def test_node_facing_a_fixed_shape_over_less_than_the_width_is_refused(x1, refused):
    # a node 0.145 above the end of a strip that ends at x = 1000: facing it over 0.155,
    # one step under M1.a, or over 0.16
    strip = (0, 0, 1000, 275)
    node = Item("Metal1", "node", (x1, 420, x1 + 210, 630))
    assert _narrow_bridge(node, [strip], SPACE, WIDTH) is refused


@pytest.mark.parametrize("box, refused", [
    # beside a pin bar, facing it over 0.155 and 0.16 of its height
    ((300, 845, 510, 1055), True),
    ((300, 840, 510, 1050), False),
    # facing it over 0.155 but a whole M1.b away, and touching it
    ((390, 845, 600, 1055), False),
    ((210, 845, 420, 1055), False),
])
def test_node_beside_a_bar_end(box, refused):
    bar = (0, 0, 210, 1000)
    assert _narrow_bridge(Item("Metal1", "node", box), [bar], SPACE, WIDTH) is refused


def test_a_wire_is_left_to_the_rule_for_wires():
    strip = (0, 0, 1000, 275)
    assert not _narrow_bridge(Item("Metal1", "wire", (845, 420, 1055, 630)), [strip], SPACE, WIDTH)
