"""The placement options that the stages of weft_dff_dyn use: the side of a pair's first
device, the room kept beside edge ports, and several feeds of one net."""

import pytest

from weft.cells import dynamic
from weft.circuit import Cell
from weft.layout import footprint as fp
from weft.layout.place import place


def placed(cell):
    placement = place(cell)
    found = {}
    for item in placement.items:
        shapes, _ = item.shapes()
        x1 = min(shape[1] for shape in shapes)
        x2 = max(shape[3] for shape in shapes)
        found[item.footprint.name] = (x1, x2)
    return placement, found


@pytest.fixture(scope="module")
def master():
    return placed(dynamic.stage_slice("master"))


def test_first_devices_take_their_sides(master):
    placement, found = master
    assert found["cut_n"][1] <= placement.axis <= found["cut"][0]
    assert found["comp_n"][1] <= placement.axis <= found["comp"][0]
    assert found["in"][1] <= placement.axis <= found["in_n"][0]


def test_the_other_side_turns_a_pair_over():
    cell = dynamic.stage_slice("master")
    cell.pair_sides = dict(cell.pair_sides, cut_n="right")
    placement, found = placed(cell)
    assert found["cut"][1] <= placement.axis <= found["cut_n"][0]


def test_no_device_in_the_room_beside_the_ports(master):
    _, found = master
    devices = {device.name for device in dynamic.stage_slice("master").devices}
    clearance = fp.nm(dynamic.PORT_CLEARANCE)
    nearest = min(found[name][0] for name in devices)
    assert nearest >= clearance


def test_feeds_of_one_net_at_several_places(master):
    cell = dynamic.stage_slice("master")
    assert ("CK_N", "left", dynamic.CK_N_TRACK) in cell.feeds()
    assert ("CK_N", "right", dynamic.CK_TRACK) in cell.feeds()
    _, found = master
    assert sum(name.startswith("feed CK_N") for name in found) == 2


def test_a_feed_given_as_one_place():
    cell = Cell("one", [], edge_feeds={"A": ("left", 4)})
    assert cell.feeds() == [("A", "left", 4)]
