"""The parts of composition: slice nets, feeds, fixed upper metal and the box buckets."""

import dataclasses

import pytest

from weft import template
from weft.cells import get
from weft.cells.latch import SLICE_FEEDS, latch, latch_slice
from weft.circuit import Slice
from weft.layout import footprint as fp
from weft.layout.place import SolverError, channel_width, edge_margins, place, spacing_table
from weft.rules import default as default_rules
from weft.layout.route import _Buckets, _joined_above

SITE = fp.nm(template.SITE_WIDTH)
HALF = fp.nm(template.M1_WIRE) // 2


def test_a_slice_renames_its_own_nets_and_keeps_the_supplies():
    part = Slice("master", latch(), {"Q": "M"})
    assert part.net("Q") == "M"
    assert part.net("SD") == "master_SD"
    assert part.net("VBN") == "VBN" and part.net("VSS") == "VSS"
    assert part.net(None) is None


def test_the_flop_slice_is_the_latch_with_a_feed():
    library, unit = latch(), latch_slice()
    assert unit.devices == library.devices
    assert unit.edge_ports == library.edge_ports
    assert unit.edge_feeds == SLICE_FEEDS and not library.edge_feeds


def test_the_flop_devices_are_both_latches():
    flop = get("weft_dff_ms")
    names = [device.name for device in flop.devices]
    assert len(names) == 2 * len(latch().devices) == len(set(names))
    clocks = {device.name: device.nets["g"] for device in flop.devices
              if device.name.endswith(("_clock", "_clock_n"))}
    assert clocks == {"master_clock": "CLK_N", "master_clock_n": "CLK",
                      "slave_clock": "CLK", "slave_clock_n": "CLK_N"}


@pytest.fixture(scope="module")
def fed():
    return place(latch_slice())


def feed_box(placement, net):
    for placed in placement.items:
        _, terminals = placed.shapes()
        for owner, kind, box in terminals:
            if kind == "feed" and owner == net:
                return box
    raise AssertionError(f"no feed of {net}")


def test_a_right_feed_runs_from_the_last_track_to_the_margin(fed):
    x1, y1, x2, y2 = feed_box(fed, "CK_N")
    width = fed.sites * SITE
    track = fp.track(SLICE_FEEDS["CK_N"][1])
    assert (x1, y1, y2) == ((fed.sites - 1) * SITE - HALF, track - HALF, track + HALF)
    # the latch keeps half a routing channel from its edges
    table = spacing_table(default_rules())
    table[("Metal1", "Metal1")] = channel_width(default_rules())
    assert width - x2 == edge_margins(table)["Metal1"]


def test_a_left_feed_runs_from_the_margin_to_the_first_track():
    cell = dataclasses.replace(latch_slice(), edge_feeds={"CK": ("left", 6)})
    cell.channels = False
    placement = place(cell)
    x1, _, x2, _ = feed_box(placement, "CK")
    assert x2 == SITE + HALF
    assert x1 == edge_margins(spacing_table(default_rules()))["Metal1"]


def test_a_feed_on_no_edge_fails():
    cell = dataclasses.replace(latch_slice(), edge_feeds={"CK_N": ("top", 6)})
    with pytest.raises(SolverError, match="feed CK_N has no edge top"):
        place(cell)


def test_groups_joined_by_fixed_vias_and_metal2_merge():
    groups = [("A", [(0, 0, 100, 100)]), ("A", [(1000, 0, 1100, 100)]), ("B", [(2000, 0, 2100, 100)])]
    above = [("Via1", "A", (10, 10, 90, 90)), ("Metal2", "A", (0, 0, 1100, 100)),
             ("Via1", "A", (1010, 10, 1090, 90))]
    merged = _joined_above(groups, above)
    assert sorted((net, len(boxes)) for net, boxes in merged) == [("A", 2), ("B", 1)]


def test_metal2_of_another_net_joins_nothing():
    groups = [("A", [(0, 0, 100, 100)]), ("A", [(1000, 0, 1100, 100)])]
    above = [("Via1", "B", (10, 10, 90, 90)), ("Metal2", "B", (0, 0, 1100, 100)),
             ("Via1", "B", (1010, 10, 1090, 90))]
    assert len(_joined_above(groups, above)) == 2


def test_a_via_at_one_end_only_joins_nothing():
    groups = [("A", [(0, 0, 100, 100)]), ("A", [(1000, 0, 1100, 100)])]
    above = [("Via1", "A", (10, 10, 90, 90)), ("Metal2", "A", (0, 0, 1100, 100))]
    assert len(_joined_above(groups, above)) == 2


def test_no_upper_metal_leaves_the_groups():
    groups = [("A", [(0, 0, 100, 100)]), ("A", [(1000, 0, 1100, 100)])]
    assert _joined_above(groups, []) is groups


@pytest.mark.parametrize("gap, found", [(299, True), (300, True), (300 + 2 * _Buckets.SIZE, False)])
def test_buckets_find_every_box_within_reach(gap, found):
    """A query may return boxes a little beyond its reach, never one within it left out,
    and none two buckets beyond it."""
    buckets = _Buckets([("near", (5000 + gap, 0, 5100 + gap, 100))])
    assert bool(buckets.near((4000, 0, 5000, 100), 300)) == found


def test_buckets_return_boxes_in_the_order_given():
    entries = [(name, (x, 0, x + 100, 100)) for name, x in (("b", 3000), ("a", 100), ("c", 1500))]
    buckets = _Buckets(entries)
    assert [name for name, _ in buckets.near((0, 0, 4000, 100), 0)] == ["b", "a", "c"]
    reversed_entries = list(reversed(entries))
    assert [name for name, _ in _Buckets(reversed_entries).near((0, 0, 4000, 100), 0)] == \
        ["c", "a", "b"]
