"""Placement of a cell's footprints with an OR-Tools CP-SAT model.

Each device becomes a footprint in its band, whose y position is fixed by the template's
tracks. The model chooses each footprint's x on the 5 nm grid, the column of the pin
pairs and the cell width. The halves of every device pair are mirror images about one
vertical axis, which runs between the two Metal2 tracks of the pin pairs, and devices with
no partner are centred on it. Footprints may not overlap once they are grown by the
rule table's spacing between their layers. The objective is the width in sites first,
then the spread of each net's terminals.

A slice (weft_latch_ms) puts its pin pairs on fixed edge ports instead, and its feeds on
stubs at their edge, keeps a routing channel between the Metal1 of any two devices, and
may mirror each device on its own so that its gate pad faces its pin.
"""

import time
from dataclasses import dataclass

from ortools.sat.python import cp_model

from weft import template
from weft.layout import footprint as fp
from weft.rules import default as default_rules

GRID = 5
SEED = 1
WORKERS = 1
# deterministic time, in the solver's own units, so a cell comes out the same everywhere
DETERMINISTIC_LIMIT = 20.0

BAND_TRACK = {"tail": 3, "switch": 6, "stack": 10, "cross": 13, "load": 9, "upper": 14}
PIN_TRACKS = ((7, 8), (12, 13))
# Metal2 track of the true pin of a pin pair on an edge port, counted in from that edge
EDGE_COLUMN = {"left": 1, "right": 2}


class SolverError(Exception):
    pass


def spacing_table(rules):
    """Least distance between shapes of two footprints, by layer pair."""
    same = {
        "Activ": "Act.b", "GatPoly": "Gat.b", "Cont": "Cnt.b", "Metal1": "M1.b",
        "pSD": "pSD.b", "SalBlock": "Sal.b", "EXTBlock": "EXTB.b", "NWell": "NW.b",
    }
    cross = {
        ("GatPoly", "Activ"): "Gat.d",
        ("pSD", "Activ"): "pSD.d",
        ("pSD", "GatPoly"): "pSD.j",
        ("EXTBlock", "pSD"): "EXTB.c",
        ("SalBlock", "Activ"): "Sal.d",
        ("SalBlock", "GatPoly"): "Sal.d",
        ("SalBlock", "Cont"): "Sal.e",
        ("NWell", "Activ"): "NW.d",
        # no kit rule; keeps every rppd body over the substrate that its bn terminal names
        ("NWell", "PolyRes"): "NW.d",
        # a via pad that a pin reserves keeps M1.b from other Metal1
        ("Metal1", fp.RESERVED): "M1.b",
    }
    table = {}
    for layer, rule in same.items():
        table[(layer, layer)] = fp.nm(rules[rule])
    for (first, second), rule in cross.items():
        value = fp.nm(rules[rule])
        table[(first, second)] = max(table.get((first, second), 0), value)
        table[(second, first)] = max(table.get((second, first), 0), value)
    return table


def channel_width(rules):
    """Metal1 distance between two footprints that leaves room for one wire between them."""
    return 2 * fp.nm(rules["M1.b"]) + fp.nm(template.M1_WIRE)


def edge_margins(table):
    """Distance each layer keeps from the cell's side edges, so that any two cells abut."""
    margins = {}
    for (first, second), value in table.items():
        if first == second:
            margins[first] = max(margins.get(first, 0), (value + 1) // 2)
    for (first, second), value in table.items():
        need = value - margins.get(first, 0) - margins.get(second, 0)
        if need > 0:
            margins[second] = margins.get(second, 0) + need
    margins["NWell"] = max(margins.get("NWell", 0), fp.nm(template.NWELL_INSET))
    return {layer: (value + GRID - 1) // GRID * GRID for layer, value in margins.items()}


@dataclass
class Placed:
    footprint: object
    x: int
    mirror: bool

    def shapes(self):
        return self.footprint.placed(self.x, self.mirror)


@dataclass
class Placement:
    cell: str
    sites: int
    axis: int
    pin_column: int
    items: list
    status: str
    seconds: float


def band_track(cell, band):
    return cell.band_tracks.get(band, BAND_TRACK[band])


def footprints(cell, rules):
    """Footprints of a cell's devices and pin pairs, with their pairing. A pin pair on an
    edge port is returned as (footprint, edge), one on the axis column as (footprint, None)."""
    by_name = {}
    for device in cell.devices:
        track = band_track(cell, device.band)
        if device.kind == "nmos":
            # a gate on VBN reaches down to the bias track; any other gate has a pad
            access = "legs" if device.nets["g"] == template.BIAS_PIN else "end"
            by_name[device.name] = fp.nmos(device, track, access, rules)
        elif device.kind == "pmos":
            by_name[device.name] = fp.pmos(device, track, rules)
        elif device.kind == "rppd":
            by_name[device.name] = fp.rppd(device, track, rules)
    pins = []
    singles = []
    ports = set(cell.ports)
    tracks = iter(PIN_TRACKS)
    paired = set()
    for true, complement in cell.net_pairs:
        if (true, complement) in cell.edge_ports:
            edge, low = cell.edge_ports[(true, complement)]
            if edge not in EDGE_COLUMN:
                raise SolverError(f"{cell.name}: pin pair {true} has no edge {edge}")
            pair = template.PinPair(true, complement, 0, low, low + 1)
            pins.append((fp.pin_pair(pair, rules), edge))
            paired |= {true, complement}
        elif true in ports and complement in ports:
            try:
                low, high = next(tracks)
            except StopIteration:
                raise SolverError(f"{cell.name}: more pin pairs than pin tracks") from None
            pair = template.PinPair(true, complement, 0, low, high)
            pins.append((fp.pin_pair(pair, rules), None))
            paired |= {true, complement}
    # a pin with no complement spans the tracks of a true pin, so that other nets can
    # still cross its column above and below it
    for pin in cell.signal_pins():
        if pin.name in paired:
            continue
        try:
            low, high = next(tracks)
        except StopIteration:
            raise SolverError(f"{cell.name}: more pins than pin tracks") from None
        singles.append(fp.single_pin(pin.name, low, high))
    return by_name, pins, singles


def required_gap(left, right, table, rules_table=None):
    """Least x distance from the left footprint's origin to the right one's, or None
    when no two of their shapes can interact. Shapes interact when they come closer in y
    than the rules' spacing (rules_table, by default the same table)."""
    rules_table = rules_table or table
    need = None
    for layer_a, ax1, ay1, ax2, ay2, net_a in left.shapes:
        for layer_b, bx1, by1, bx2, by2, net_b in right.shapes:
            space = table.get((layer_a, layer_b))
            if space is None:
                continue
            if net_a is not None and net_a == net_b:
                continue
            near = rules_table.get((layer_a, layer_b))
            if ay2 + near <= by1 or by2 + near <= ay1:
                continue
            gap = ax2 - bx1 + space
            need = gap if need is None else max(need, gap)
    return need


def place(cell, rules=None, max_sites=None, min_sites=None):
    rules = rules or default_rules()
    rules_table = spacing_table(rules)
    table = dict(rules_table)
    if cell.channels:
        table[("Metal1", "Metal1")] = channel_width(rules)
    margins = edge_margins(table)
    devices, pins, singles = footprints(cell, rules)
    paired = {}
    for left, right in cell.device_pairs:
        paired[left] = right
    partners = set(paired.values())

    model = cp_model.CpModel()
    site = fp.nm(template.SITE_WIDTH) // GRID
    # room for every footprint side by side, which no placement needs more than
    total = sum(f.extent()[2] - f.extent()[0]
                for f in [*devices.values(), *(pin for pin, _ in pins), *singles])
    limit = max_sites or max(64, 2 * total // fp.nm(template.SITE_WIDTH) + 8)
    sites = model.NewIntVar(min_sites or 1, limit, "sites")
    column = model.NewIntVar(1, limit - 2, "pin_column")
    # twice the axis, in grid units, on the half-site grid so that Metal2 tracks mirror
    # onto Metal2 tracks; with pin pairs it lies half way between columns k and k + 1
    half_sites = model.NewIntVar(1, 2 * limit, "axis_half_sites")
    axis2 = model.NewIntVar(0, 2 * limit * site, "axis2")
    model.Add(axis2 == site * half_sites)
    if any(edge is None for _, edge in pins):
        model.Add(half_sites == 2 * column + 1)

    # footprints as (footprint, mirror, x var) in grid units of their left extent
    items = []
    x_of = {}
    span = limit * site

    for name, footprint in devices.items():
        if name in partners:
            continue
        left, _, right, _ = footprint.extent()
        width = (right - left) // GRID
        x = model.NewIntVar(0, span, f"x_{name}")
        items.append((footprint, False, x))
        x_of[name] = x
        if name in paired:
            mate = devices[paired[name]]
            mate_x = model.NewIntVar(0, span, f"x_{paired[name]}")
            # mirror image about the axis
            model.Add(mate_x == axis2 - x - width)
            side = cell.pair_sides.get(name)
            if side == "left":
                model.Add(2 * x + width <= axis2)
            elif side == "right":
                model.Add(2 * x + width >= axis2)
            items.append((mate, True, mate_x))
            x_of[paired[name]] = mate_x
        elif cell.centred:
            # centred on the axis, to the nearest grid step
            model.Add(2 * x + width - axis2 <= 1)
            model.Add(axis2 - 2 * x - width <= 1)
        elif cell.free_orientation:
            items[-1] = (footprint, model.NewBoolVar(f"mirror_{name}"), x)

    half_bar = fp.nm(template.M1_WIRE) // 2 // GRID
    for footprint, edge in pins:
        x = model.NewIntVar(0, span, f"x_{footprint.name}")
        if edge is None:
            model.Add(x == column * site - half_bar)
        elif edge == "left":
            model.Add(x == EDGE_COLUMN[edge] * site - half_bar)
        else:
            model.Add(x == (sites - EDGE_COLUMN[edge]) * site - half_bar)
        items.append((footprint, False, x))
    # a feed from the Metal2 track next to its edge to the edge's Metal1 margin
    pitch = fp.nm(template.M2_PITCH)
    margin = margins.get("Metal1", 0)
    for net, edge, track in cell.feeds():
        if edge not in EDGE_COLUMN:
            raise SolverError(f"{cell.name}: feed {net} has no edge {edge}")
        footprint = fp.feed(net, track, pitch + half_bar * GRID - margin)
        if isinstance(cell.edge_feeds[net], list):
            footprint.name = f"{footprint.name} {edge} {track}"
        x = model.NewIntVar(0, span, f"x_{footprint.name}")
        if edge == "left":
            model.Add(x * GRID == margin)
        else:
            model.Add(x == (sites - 1) * site - half_bar)
        items.append((footprint, False, x))
    # a single pin takes any Metal2 track
    for footprint in singles:
        track = model.NewIntVar(1, limit - 1, f"column_{footprint.name}")
        x = model.NewIntVar(0, span, f"x_{footprint.name}")
        model.Add(x == track * site - half_bar)
        items.append((footprint, False, x))

    # cell edges, and the room a slice leaves beside its edge ports
    clear = {edge: fp.nm(width) for edge, width in cell.port_clearance.items()}
    for footprint, mirror, x in items:
        device = footprint.kind in ("nmos", "pmos", "rppd")
        for orientation, when in _orientations(mirror):
            oriented = _oriented(footprint, orientation)
            low = max(margins.get(layer, 0) - x1 for layer, x1, _, _, _, _ in oriented.shapes)
            high = max(x2 + margins.get(layer, 0) for layer, _, _, x2, _, _ in oriented.shapes)
            if device:
                low = max(low, clear.get("left", 0))
                high = max(high, oriented.extent()[2] + clear.get("right", 0))
            model.Add(x * GRID >= low).OnlyEnforceIf(when)
            model.Add(x * GRID + high <= sites * site * GRID).OnlyEnforceIf(when)

    # spacing between every two footprints that can interact, in each orientation
    for i, (first, first_mirror, first_x) in enumerate(items):
        for second, second_mirror, second_x in items[i + 1:]:
            order = None
            for first_way, first_when in _orientations(first_mirror):
                for second_way, second_when in _orientations(second_mirror):
                    a = _oriented(first, first_way)
                    b = _oriented(second, second_way)
                    ab = required_gap(a, b, table, rules_table)
                    ba = required_gap(b, a, table, rules_table)
                    if ab is None and ba is None:
                        continue
                    if order is None:
                        order = model.NewBoolVar(f"order_{first.name}_{second.name}")
                    model.Add(second_x * GRID >= first_x * GRID + ab).OnlyEnforceIf(
                        [order, *first_when, *second_when])
                    model.Add(first_x * GRID >= second_x * GRID + ba).OnlyEnforceIf(
                        [order.Not(), *first_when, *second_when])

    # spread of each net's terminals, as a second aim
    spread = []
    terminals = {}
    for footprint, mirror, x in items:
        ways = [_oriented(footprint, way).terminals for way, _ in _orientations(mirror)]
        for number, (net, _, (x1, _, x2, _)) in enumerate(ways[0]):
            offset = (x1 + x2) // 2 // GRID
            if len(ways) > 1:
                turned = ways[1][number][2]
                offset = offset + ((turned[0] + turned[2]) // 2 // GRID - offset) * mirror
            terminals.setdefault(net, []).append((x, offset))
    for net, points in terminals.items():
        if len(points) < 2:
            continue
        low = model.NewIntVar(0, span * 2, f"low_{net}")
        high = model.NewIntVar(0, span * 2, f"high_{net}")
        for x, offset in points:
            model.Add(low <= x + offset)
            model.Add(high >= x + offset)
        spread.append(high - low)
    model.Minimize(sites * 100000 + sum(spread))

    solver, name, seconds = solve(model, DETERMINISTIC_LIMIT, f"{cell.name}: placement")

    placed = [Placed(footprint, solver.Value(x) * GRID, bool(solver.Value(mirror)))
              for footprint, mirror, x in items]
    return Placement(cell.name, solver.Value(sites), solver.Value(axis2) * GRID // 2,
                     solver.Value(column), placed, name, seconds)


def run(model, limit, branching=None):
    """One worker, a fixed seed and a deterministic-time limit, so a cell comes out the
    same on every machine. Returns the solver, whether it found a solution, its status
    name and the process time."""
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = WORKERS
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = limit
    if branching is not None:
        solver.parameters.search_branching = branching
    start = time.process_time()
    status = solver.Solve(model)
    seconds = time.process_time() - start
    solved = status in (cp_model.OPTIMAL, cp_model.FEASIBLE)
    return solver, solved, solver.StatusName(status), seconds


def solve(model, limit, what, branching=None):
    """A model run to its limit; one that ends infeasible or unknown stops the build."""
    solver, solved, name, seconds = run(model, limit, branching)
    if not solved:
        raise SolverError(f"{what} model ended {name}")
    return solver, name, seconds


def _orientations(mirror):
    """(orientation, literals that select it) of a footprint whose mirror is fixed or a
    variable of the model."""
    if isinstance(mirror, bool):
        return [(mirror, [])]
    return [(False, [mirror.Not()]), (True, [mirror])]


def _oriented(footprint, mirror):
    """A copy of a footprint with its left extent at x = 0, mirrored if asked."""
    shapes, terminals = footprint.placed(0, mirror)
    copy = fp.Footprint(footprint.name, footprint.kind)
    copy.shapes = shapes
    copy.terminals = terminals
    return copy
