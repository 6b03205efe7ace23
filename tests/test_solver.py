"""Placement and routing of weft_buf_1: repeatable output, symmetry and solver time."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from weft import template
from weft.cells import CELLS
from weft.layout import footprint as fp
from weft.layout.build import build
from weft.layout.place import SolverError
from weft.layout import route as route_module
from weft.layout.route import AXIS_ZONE, components, fixed_shapes
from weft.rules import default as default_rules

ROOT = Path(__file__).resolve().parent.parent
CELL = CELLS["weft_buf_1"]
PITCH = fp.nm(template.M2_PITCH)


@pytest.fixture(scope="module", autouse=True)
def generate():
    """The generator run, started with the module so that it solves beside the tests."""
    process = subprocess.Popen(
        [sys.executable, "-m", "weft.generate", "weft_tap"],
        cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    yield process
    if process.poll() is None:
        process.kill()
    process.wait()
    process.stdout.close()
    process.stderr.close()


@pytest.fixture(scope="module")
def built(library):
    return library["weft_buf_1"]


@pytest.fixture(scope="module")
def routed(built):
    return built.placement, built.routing


SECOND_BUILD = """
import sys
from weft.cells import CELLS
from weft.layout.build import build
build(CELLS["weft_buf_1"]).drawing.write(sys.argv[1])
"""


def test_repeatable(built, tmp_path):
    # the second build runs in another process with another hash seed, so that no
    # ordering of a Python set can reach the models
    first = built.drawing.write(tmp_path / "first.gds")
    second = tmp_path / "second.gds"
    environment = dict(os.environ, PYTHONHASHSEED="7")
    subprocess.run([sys.executable, "-c", SECOND_BUILD, str(second)], cwd=ROOT,
                   env=environment, check=True, timeout=600)
    assert first.read_bytes() == second.read_bytes()


def test_too_narrow():
    with pytest.raises(SolverError) as error:
        build(CELL, max_sites=5)
    assert "weft_buf_1" in str(error.value)
    assert "INFEASIBLE" in str(error.value)


def edges(placed):
    left, _, right, _ = placed.footprint.extent()
    return placed.x, placed.x + right - left


def test_placement(routed):
    placement, _ = routed
    by_name = {placed.footprint.name: placed for placed in placement.items}
    axis = placement.axis

    partners = set()
    for first, second in CELL.device_pairs:
        partners.update((first, second))
        first_left, first_right = edges(by_name[first])
        second_left, second_right = edges(by_name[second])
        assert first_left + second_right == 2 * axis, (first, second)
        assert second_left + first_right == 2 * axis, (first, second)
        assert by_name[first].mirror != by_name[second].mirror

    single = [device.name for device in CELL.devices if device.name not in partners]
    assert single
    for name in single:
        left, right = edges(by_name[name])
        assert abs(left + right - 2 * axis) <= 2 * 5, name

    # pin bars on Metal2 tracks k and k + 1, measured from their placed terminals
    column = placement.pin_column
    assert 2 * axis == (2 * column + 1) * PITCH
    pins = {net: box for placed in placement.items if placed.footprint.kind == "pins"
            for net, _, box in placed.shapes()[1]}
    for true, complement in CELL.net_pairs:
        assert (pins[true][0] + pins[true][2]) // 2 == column * PITCH
        assert (pins[complement][0] + pins[complement][2]) // 2 == (column + 1) * PITCH


def mirrored(box, axis):
    x1, y1, x2, y2 = box
    return (2 * axis - x2, y1, 2 * axis - x1, y2)


def away(box, axis):
    return box[0] - axis > AXIS_ZONE or axis - box[2] > AXIS_ZONE


def mirror_misses(pieces, others, axis):
    """Pieces away from the axis whose mirror image the other net lacks.

    A Metal1 node at a Metal2 track is drawn narrow when no via lands on it, so a node
    whose mirror is found only at the same centre and height is listed with its width.
    """
    exact = set(others)
    centres = {((box[0] + box[2]) // 2, box[1], box[3]): box
               for layer, kind, box in others if layer == "Metal1" and kind == "node"}
    misses = []
    for layer, kind, box in pieces:
        if not away(box, axis):
            continue
        image = mirrored(box, axis)
        if (layer, kind, image) in exact:
            continue
        found = None
        if layer == "Metal1" and kind == "node":
            found = centres.get(((image[0] + image[2]) // 2, image[1], image[3]))
        misses.append((layer, kind, box, f"width differs from {found}" if found else "missing"))
    return misses


def metal2_length(pieces):
    return sum(max(x2 - x1, y2 - y1) for layer, kind, (x1, y1, x2, y2) in pieces
               if layer == "Metal2" and kind == "wire")


def via_count(pieces):
    return sum(1 for layer, _, _ in pieces if layer == "Via1")


@pytest.mark.parametrize("pair", CELL.net_pairs, ids=lambda pair: pair[0])
def test_pair_routing(routed, pair):
    placement, routing = routed
    axis = placement.axis
    true, complement = pair
    true_pieces = routing.wires.get(true, [])
    complement_pieces = routing.wires.get(complement, [])

    # A and A_N route nothing while the gate pads of in and in_n land on their pin
    # bars, so an unrouted net must already be a single piece of fixed metal
    width = placement.sites * fp.nm(template.SITE_WIDTH)
    groups = components(fixed_shapes(placement, width, default_rules()))
    for net, pieces in ((true, true_pieces), (complement, complement_pieces)):
        if not pieces:
            assert sum(1 for owner, _ in groups if owner == net) == 1, net

    assert mirror_misses(true_pieces, complement_pieces, axis) == []
    assert mirror_misses(complement_pieces, true_pieces, axis) == []
    assert metal2_length(true_pieces) == metal2_length(complement_pieces)
    assert via_count(true_pieces) == via_count(complement_pieces)


def test_output_crossing(routed):
    placement, routing = routed
    axis = placement.axis
    crossing = {}
    for net in ("Y", "Y_N"):
        crossing[net] = {(layer, (box[1] + box[3]) // 2)
                         for layer, _, box in routing.wires.get(net, [])
                         if box[0] < axis < box[2]}
        assert crossing[net], f"{net} does not cross the axis"

    # Metal2 runs only vertically, so no Metal2 piece can cross the axis. Found here:
    # both nets cross on Metal1, Y_N on track 11 (y 4.62 um) and Y on track 15 (y 6.30 um).
    layers = {net: {layer for layer, _ in spots} for net, spots in crossing.items()}
    heights = {net: {y for _, y in spots} for net, spots in crossing.items()}
    on_metal1 = layers["Y"] == layers["Y_N"] == {"Metal1"}
    assert layers["Y"] != layers["Y_N"] or (on_metal1 and not heights["Y"] & heights["Y_N"])


@pytest.mark.xfail(strict=True, reason=(
    "design review D6 asks that one net of a crossing pair take Metal1 and the other "
    "GatPoly or Metal2, but the routing grid has no GatPoly and only vertical Metal2, "
    "so Y and Y_N both cross the axis on Metal1"))
def test_crossing_layers(routed):
    placement, routing = routed
    layers = {net: {layer for layer, _, box in routing.wires.get(net, [])
                    if box[0] < placement.axis < box[2]}
              for net in ("Y", "Y_N")}
    assert layers["Y"] and layers["Y_N"]
    assert layers["Y"] != layers["Y_N"]


def joined(first, second, spacing):
    """Whether two routed or fixed shapes are one conductor in the drawing.

    Shapes of one net on one layer closer than the layer's spacing are bridged when the
    cell is drawn, and a via joins the metal it overlaps.
    """
    (layer_a, a), (layer_b, b) = first, second
    if layer_a == layer_b:
        if layer_a == "Via1":
            return False
        space = spacing[layer_a]
        rows = min(a[3], b[3]) - max(a[1], b[1])
        columns = min(a[2], b[2]) - max(a[0], b[0])
        gap_x = max(a[0] - b[2], b[0] - a[2])
        gap_y = max(a[1] - b[3], b[1] - a[3])
        return (rows >= 0 and gap_x < space) or (columns >= 0 and gap_y < space)
    if "Via1" in (layer_a, layer_b):
        return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]
    return False


def test_pieces_connected(routed):
    loose_pieces(*routed)


def loose_pieces(placement, routing):
    rules = default_rules()
    spacing = {"Metal1": fp.nm(rules["M1.b"]), "Metal2": fp.nm(rules["M2.b"])}
    width = placement.sites * fp.nm(template.SITE_WIDTH)
    fixed = fixed_shapes(placement, width, rules)

    for net, pieces in routing.wires.items():
        shapes = [("Metal1", box) for owner, box in fixed if owner == net]
        shapes += [(layer, box) for layer, _, box in pieces]
        reached = {0}
        frontier = [0]
        while frontier:
            index = frontier.pop()
            for other in range(len(shapes)):
                if other not in reached and joined(shapes[index], shapes[other], spacing):
                    reached.add(other)
                    frontier.append(other)
        loose = [shapes[index] for index in range(len(shapes)) if index not in reached]
        assert loose == [], f"{net}: routed pieces joined to none of its terminals"


def test_solver_time(generate):
    # the time is a printed figure; only its line is held here
    stdout, stderr = generate.communicate(timeout=300)
    assert generate.returncode == 0, stderr
    line = re.search(r"^solver: weft_tap: (\d+) sites, placement (\w+) in ([\d.]+) s, "
                     r"routing (\w+) in ([\d.]+) s$", stdout, re.MULTILINE)
    assert line, stdout
    assert line.group(2) in ("OPTIMAL", "FEASIBLE")
    assert line.group(4) in ("OPTIMAL", "FEASIBLE")


def test_buf_1_routing_optimal(built):
    assert built.route_status == "OPTIMAL"


def toy_model():
    """A near object that costs 2 and a far one that costs 1, of which one must be used."""
    model = cp_model.CpModel()
    near = model.NewBoolVar("near")
    far = model.NewBoolVar("far")
    model.AddBoolOr([near, far])
    model.Minimize(2 * near + far)
    return model, near, far


def test_whole_model_improves_on_narrow_pass():
    model, near, far = toy_model()
    solver, name, _ = route_module._two_passes(model, [far], "toy")
    assert name == "OPTIMAL"
    assert (solver.Value(near), solver.Value(far)) == (0, 1)
    # the narrow pass's routing, with far held unused, is the hint
    hint = dict(zip(model.Proto().solution_hint.vars, model.Proto().solution_hint.values))
    assert hint == {near.Index(): 1, far.Index(): 0}


def test_narrow_pass_unsolved():
    model, near, far = toy_model()
    model.Add(far == 1)
    solver, name, _ = route_module._two_passes(model, [far], "toy")
    assert name == "OPTIMAL"
    assert solver.Value(far) == 1
    assert not model.Proto().solution_hint.vars


def test_whole_model_unsolved_stops_build():
    model, near, far = toy_model()
    model.Add(near + far == 0)
    with pytest.raises(SolverError, match="toy model ended INFEASIBLE"):
        route_module._two_passes(model, [far], "toy")


# weft_bias has no differential pair, so the maze search routes it a net at a time
BIAS_BUILD = """
import sys
from weft.cells import CELLS
from weft.layout.build import build
build(CELLS["weft_bias"]).drawing.write(sys.argv[1])
"""


def test_bias_routed_net_by_net(library):
    built = library["weft_bias"]
    assert built.route_status == "MAZE"
    loose_pieces(built.placement, built.routing)
    assert set(built.routing.wires) >= {"VBN", "REP", "REF", "MIR", "AS", "RS"}


def test_bias_repeatable(library, tmp_path):
    first = library["weft_bias"].drawing.write(tmp_path / "first.gds")
    second = tmp_path / "second.gds"
    environment = dict(os.environ, PYTHONHASHSEED="11")
    subprocess.run([sys.executable, "-c", BIAS_BUILD, str(second)], cwd=ROOT,
                   env=environment, check=True, timeout=600)
    assert first.read_bytes() == second.read_bytes()


def test_maze_names_the_net_it_cannot_route(library, monkeypatch):
    placement = library["weft_bias"].placement
    monkeypatch.setattr(route_module, "_maze_pass",
                        lambda grid, groups, nodes_of, incident, order, free, cost: (order[-1], 1))
    with pytest.raises(SolverError, match=r"weft_bias: routing of \w+ found no path"):
        route_module.route(CELLS["weft_bias"], placement)
