"""weft_dff_ms composed of two latch slices, the solver's test case for composed cells."""

import dataclasses

import pytest

from weft import template
from weft.cells import CELLS
from weft.cells.latch import THROUGH_TRACKS
from weft.generate import solver_lines
from weft.layout import footprint as fp
from weft.layout.compose import SliceItem, compose
from weft.layout.place import SolverError
from weft.layout.route import route

NAME = "weft_dff_ms"
SITE = fp.nm(template.SITE_WIDTH)
HALF = fp.nm(template.M1_WIRE) // 2


@pytest.fixture(scope="module")
def built(library):
    return library[NAME]


def through_track_wires(routing, net, track):
    y = fp.track(track)
    return [box for layer, _, box in routing.wires.get(net, ())
            if layer == "Metal1" and box[1] == y - HALF and box[3] == y + HALF]


class Blocker:
    """Metal1 of a net of its own along a track, as a footprint that is placed already."""

    def __init__(self, track, x1, x2):
        y = fp.track(track)
        self.box = (x1, y - HALF, x2, y + HALF)

    def shapes(self):
        return [("Metal1", *self.box, "blocker")], []


def test_flop_routes_within_the_target(built):
    seconds = built.route_seconds + sum(part.place_seconds + part.route_seconds
                                        for part in built.parts)
    assert built.route_status in ("OPTIMAL", "FEASIBLE")
    assert seconds < 60


def test_one_slice_built_once_and_placed_twice(built):
    (part,) = built.parts
    items = built.placement.items
    assert [item.part.role for item in items] == ["master", "slave"]
    assert [item.offset for item in items] == [0, part.sites * SITE]
    assert built.sites == 2 * part.sites


def test_only_the_nets_between_the_slices_are_routed(built):
    assert set(built.routing.wires) == {"M", "M_N", "CLK", "CLK_N"}


def test_the_flop_pins_are_the_slices_bars(built):
    master, slave = built.placement.items
    pins = {(net, item.part.role) for item in (master, slave)
            for net, kind, _ in item.terminals if kind == "pin"}
    assert pins == {("D", "master"), ("D_N", "master"), ("CLK", "slave"), ("CLK_N", "slave"),
                    ("Q", "slave"), ("Q_N", "slave")}


def test_clk_n_crosses_the_master_on_its_through_track(built):
    (track,) = THROUGH_TRACKS
    wires = through_track_wires(built.routing, "CLK_N", track)
    master_width = built.parts[0].sites * SITE
    covered = sum(box[2] - box[0] for box in wires)
    assert covered > master_width // 2


def test_a_taken_through_track_leaves_no_routing(built):
    """Metal1 of another net across the master on its through-track, and the flop's
    routing must fail: nothing else carries CLK_N over the master."""
    (track,) = THROUGH_TRACKS
    blocked = dataclasses.replace(
        built.placement, items=[*built.placement.items, Blocker(track, 2000, 15000)])
    with pytest.raises(SolverError):
        route(CELLS[NAME], blocked)


def test_a_blocker_on_a_free_track_leaves_the_routing(built):
    """The same blocker on that track across the slave, where no net of the flop runs,
    leaves the routing."""
    (track,) = THROUGH_TRACKS
    blocked = dataclasses.replace(
        built.placement, items=[*built.placement.items, Blocker(track, 30000, 36000)])
    assert through_track_wires(route(CELLS[NAME], blocked), "CLK_N", track)


def test_a_cell_with_no_slices_cannot_be_composed():
    with pytest.raises(SolverError):
        compose(CELLS["weft_buf_1"])


def test_slice_items_rename_the_slices_own_nets(built):
    master, slave = built.placement.items
    assert isinstance(master, SliceItem)
    nets = {shape[-1] for shape in master.drawn} | {shape[-1] for shape in slave.drawn}
    assert {"master_SD", "slave_SD", "M", "M_N"} <= nets
    assert not {"SD", "SH", "S", "CK"} & nets


def test_generate_prints_the_slice_beside_the_flop(built):
    (part,) = built.parts
    lines, seconds = solver_lines(NAME, CELLS[NAME], built)
    assert lines[0].startswith(f"solver: {NAME}: slice weft_latch_ms_slice: {part.sites} sites")
    assert f"placement {part.place_status} in {part.place_seconds:.1f} s" in lines[0]
    assert lines[1] == (f"solver: {NAME}: {built.sites} sites of 2 slices, routing between "
                        f"them {built.route_status} in {built.route_seconds:.1f} s")
    assert seconds == pytest.approx(part.place_seconds + part.route_seconds
                                    + built.route_seconds)


@pytest.mark.parametrize("least, note", [(43, ""), (42, " (no routing found at 42)"),
                                         (41, " (no routing found at 41 or 42)")])
def test_a_grown_slice_names_the_widths_it_gave_up(built, least, note):
    (part,) = built.parts
    grown = dataclasses.replace(part, sites=43, least_sites=least)
    composed = dataclasses.replace(built, parts=[grown])
    lines, _ = solver_lines(NAME, CELLS[NAME], composed)
    assert lines[0].startswith(f"solver: {NAME}: slice weft_latch_ms_slice: 43 sites{note}, ")
