"""The via pads that pin pairs reserve on the end tracks of their complement bars: the
footprint, the placement's spacing, the router's rule and the cells built with it."""

import pytest
from ortools.sat.python import cp_model

from weft import template
from weft.cells import CELLS
from weft.layout import build as build_module
from weft.layout import footprint as fp
from weft.layout import route as route_module
from weft.layout.place import SolverError, required_gap, spacing_table
from weft.layout.route import Grid, distance, fixed_shapes, reserved_pads
from weft.rules import default as default_rules

RULES = default_rules()
SPACE = fp.nm(RULES["M1.b"])
HALF = fp.nm(template.M1_WIRE) // 2
# half the long side of a Via1 Metal1 pad: V1.a / 2 + V1.c1
ENDCAP = 145
PAIR = template.PinPair("A", "A_N", 0, 7, 8)


def reserved(footprint):
    return [shape for shape in footprint.shapes if shape[0] == fp.RESERVED]


def test_pin_pair_reserves_the_wide_pad_on_both_end_tracks():
    footprint = fp.pin_pair(PAIR, RULES)
    assert reserved(footprint) == [
        (fp.RESERVED, 480 - ENDCAP, fp.track(6) - HALF, 480 + ENDCAP, fp.track(6) + HALF, "A_N"),
        (fp.RESERVED, 480 - ENDCAP, fp.track(9) - HALF, 480 + ENDCAP, fp.track(9) + HALF, "A_N"),
    ]
    # the reserved pads are not drawn and set no extent
    assert footprint.extent() == (-HALF, fp.track(6) - HALF, 480 + HALF, fp.track(9) + HALF)


def block_at(y1, y2, net="S"):
    footprint = fp.Footprint("block", "test")
    footprint.add("Metal1", 0, y1, 1000, y2, net)
    return footprint


@pytest.mark.parametrize("track, widening", [(6, ENDCAP - HALF), (9, ENDCAP - HALF), (7, 0)])
def test_placement_keeps_m1b_from_the_reserved_pad(track, widening):
    # Metal1 of another net right of the complement bar: beside an end track the gap
    # grows by the pad's reach past the bar, beside a middle track it does not
    table = spacing_table(RULES)
    pins = fp.pin_pair(PAIR, RULES)
    bare = fp.Footprint(pins.name, pins.kind)
    bare.shapes = [shape for shape in pins.shapes if shape[0] != fp.RESERVED]
    y = fp.track(track)
    block = block_at(y - HALF, y + HALF)
    with_pad = required_gap(pins, block, table)
    assert with_pad - required_gap(bare, block, table) == widening
    # the gap leaves exactly M1.b from the pad, or from the bar
    assert with_pad == 480 + HALF + widening + SPACE


def test_placement_ignores_the_pad_for_its_own_net():
    pins = fp.pin_pair(PAIR, RULES)
    y = fp.track(6)
    own = block_at(y - HALF, y + HALF, net="A_N")
    assert required_gap(pins, own, spacing_table(RULES)) is None


# the router's rule, on a grid with one extra column placed just past or just inside M1.b

def grid_with_column(x):
    return Grid(20 * 480, 10 * 480, [x], RULES)


def node_at(grid, x, y):
    return grid.node1[(x, y)]


@pytest.mark.parametrize("offset, near", [(HALF + ENDCAP + SPACE, False),
                                          (HALF + ENDCAP + SPACE - 5, True)])
def test_grid_objects_near_the_wide_pad(offset, near):
    centre, y = 4 * 480, fp.track(6)
    grid = grid_with_column(centre + offset)
    wide = (centre - ENDCAP, y - HALF, centre + ENDCAP, y + HALF)
    (pad,) = reserved_pads([("A_N", wide)], [], grid, RULES)
    assert (node_at(grid, centre + offset, y) in pad.near_wide) is near
    # a node one track past the bar's lower end, straight below it, is clear of the
    # wide pad (0.21 um away) but not of the tall one (0.17 um)
    below = node_at(grid, centre, fp.track(5))
    assert below not in pad.near_wide
    assert below in pad.near_tall


@pytest.mark.parametrize("gap, offered", [(SPACE, True), (SPACE - 5, False)])
def test_tall_pad_offered_only_clear_of_fixed_metal(gap, offered):
    centre, y = 4 * 480, fp.track(6)
    grid = grid_with_column(centre)
    wide = (centre - ENDCAP, y - HALF, centre + ENDCAP, y + HALF)
    # fixed Metal1 of another net below the bar's end, gap from the tall pad
    below = (centre - 500, y - ENDCAP - gap - 210, centre + 500, y - ENDCAP - gap)
    (pad,) = reserved_pads([("A_N", wide)], [("S", [below])], grid, RULES)
    assert (pad.tall is not None) is offered
    # the same metal of the pad's own net takes nothing away
    (own,) = reserved_pads([("A_N", wide)], [("A_N", [below])], grid, RULES)
    assert own.tall is not None


# the cells as built: no Metal1 of another net within M1.b of a kept pad

def kept_pad_clearances(built):
    placement, routing = built.placement, built.routing
    width = placement.sites * fp.nm(template.SITE_WIDTH)
    metal1 = [(net, box) for net, box in fixed_shapes(placement, width, RULES)]
    metal1 += [(net, box) for net, pieces in routing.wires.items()
               for layer, _, box in pieces if layer == "Metal1"]
    return {(net, pad): min(distance(pad, box) for owner, box in metal1 if owner != net)
            for net, pad in routing.reserved}


@pytest.mark.parametrize("name", ["weft_buf_1", "weft_latch_ms"])
def test_built_cells_keep_their_pads_clear(library, name):
    built = library[name]
    complements = [pair[1] for pair in CELLS[name].net_pairs]
    clearances = kept_pad_clearances(built)
    # two ends a complement bar
    assert sorted(net for net, _ in clearances) == sorted(complements * 2)
    short = {key: value for key, value in clearances.items() if value < SPACE}
    assert short == {}


# the narrow first pass, and the build's widths

def infeasible_when_narrow():
    model = cp_model.CpModel()
    near = model.NewBoolVar("near")
    far = model.NewBoolVar("far")
    model.Add(far == 1)
    model.Minimize(2 * near + far)
    return model, far


def test_width_given_up_when_the_first_pass_finds_nothing():
    model, far = infeasible_when_narrow()
    with pytest.raises(SolverError, match="toy model's first pass ended INFEASIBLE"):
        route_module._two_passes(model, [far], "toy", last_width=False)
    model, far = infeasible_when_narrow()
    solver, name, _ = route_module._two_passes(model, [far], "toy", last_width=True)
    assert name == "OPTIMAL" and solver.Value(far) == 1


def test_build_grows_a_site_at_a_time(monkeypatch):
    calls = []
    real = build_module.route

    def route(cell, placement, rules, last_width):
        calls.append((placement.sites, last_width))
        if len(calls) < 3:
            raise SolverError(f"{cell.name}: no routing at {placement.sites}")
        return real(cell, placement, rules, last_width)

    monkeypatch.setattr(build_module, "route", route)
    built = build_module.build(CELLS["weft_tap"])
    least = built.least_sites
    assert calls == [(least, False), (least + 1, False), (least + 2, False)]
    assert built.sites == least + 2


def test_build_stops_after_the_last_width(monkeypatch):
    calls = []

    def route(cell, placement, rules, last_width):
        calls.append(last_width)
        raise SolverError(f"{cell.name}: no routing at {placement.sites}")

    monkeypatch.setattr(build_module, "route", route)
    with pytest.raises(SolverError, match="no routing at"):
        build_module.build(CELLS["weft_tap"])
    assert calls == [False] * build_module.WIDER_TRIES + [True]
