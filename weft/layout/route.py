"""Routing of a placed cell with an OR-Tools CP-SAT model.

The grid has Metal1 nodes on the free horizontal tracks at every column, Metal2 nodes on
the Metal2 tracks, and Via1 between them. Columns are the Metal2 tracks and the centres of
the small terminals, mirrored about the cell's axis. Every object (node, wire piece, via)
holds at most one net, and two objects closer than their layer's spacing never hold two
different nets, so the result keeps M1.b, M2.b and the via rules by construction. Each net
is a flow from one of its terminals to all the others. The two nets of a differential pair
are mirror images outside a zone around the axis, hold no piece that floats, and use the
same Metal2 length and via count. A pair that must cross the axis therefore crosses inside
the zone, on two different Metal1 tracks, and comes out with the same layers on both nets.
Vias land on the free tracks, on the rails and on the VBN track, and each net keeps to the
columns round its terminals. Metal1 of other nets keeps M1.b from a via pad on each end
track of a complement pin bar, so that a block router can land a pin pair's copy there in
rows of both orientations.

A composed cell (weft_dff_ms) routes only the nets between its slices. The slices' own
wires stand as fixed shapes, their Metal2 and Via1 join the pieces of a net and keep other
nets at their layer's spacing, and no pair is mirrored.

A cell with no differential pair and many nets (weft_bias) is too large for one model
within the limit, so a cheapest-path search routes it a net at a time on the same grid and
under the same spacing rules, with the nets reordered when one finds no path. In a cell
with few nets and no pair to route (the converters), that search gives the model its
first solution.
"""

import heapq
import time
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from weft import template
from weft.layout import footprint as fp
from weft.layout.place import DETERMINISTIC_LIMIT, SolverError, channel_width, run, solve
from weft.rules import default as default_rules

M1_COST = 1
M2_COST = 4
VIA_COST = 60
AXIS_ZONE = 500
# a net may use the grid this far beyond its terminals, left and right
WINDOW_MARGIN = 2000
# a cell with no differential pair and at least this many nets is routed a net at a time
# by a maze search instead of the model
SEQUENTIAL_NETS = 6
# deterministic time of the narrow first pass and of the whole model after it
FIRST_PASS_LIMIT = DETERMINISTIC_LIMIT * 3 / 20
SECOND_PASS_LIMIT = DETERMINISTIC_LIMIT * 3 / 10


@dataclass(frozen=True)
class Item:
    layer: str
    kind: str
    box: tuple
    ends: tuple = ()

    @property
    def centre_x(self):
        return (self.box[0] + self.box[2]) // 2


@dataclass
class Routing:
    cell: str
    wires: dict = field(default_factory=dict)
    status: str = ""
    seconds: float = 0.0
    # (net, box) of the via pad kept clear on each reserved end
    reserved: list = field(default_factory=list)


def distance(a, b):
    """Least distance between two boxes, 0 where they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def _touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


class Grid:
    """Nodes, wire pieces and vias of one cell, with their rectangles in nm."""

    def __init__(self, width, axis, extra_columns, rules):
        self.rules = rules
        self.axis = axis
        pitch = fp.nm(template.M2_PITCH)
        self.m2_columns = [k * pitch for k in range(1, width // pitch)]
        columns = set(self.m2_columns)
        for x in extra_columns:
            columns.add(x)
            columns.add(2 * axis - x)
        self.columns = sorted(x for x in columns if 0 < x < width)
        self.rows = [fp.track(t) for t in template.free_tracks()]
        # Rail vias sit on the rail's centre line, on a Metal2 track. A via of the row
        # across the rail, or of a block's supply strap, on the same track is then the
        # same cut, and one on another track is a whole pitch away.
        self.rail_rows = {"VSS": 0, "VDD": fp.nm(template.ROW_HEIGHT)}
        # a via may also land on the VBN track, on a pad as wide as a rail's, unless the
        # track lies on a rail's row, where the rail keeps the row
        if fp.nm(template.vbn_y()) not in self.rail_rows.values():
            self.rail_rows[template.BIAS_PIN] = fp.nm(template.vbn_y())
        self.m2_rows = sorted([*self.rail_rows.values(), *self.rows])

        half = fp.nm(template.M1_WIRE) // 2
        half2 = fp.nm(template.M2_WIRE) // 2
        endcap = fp.nm(rules["V1.a"]) // 2 + fp.nm(rules["V1.c1"])
        endcap2 = fp.nm(rules["V1.a"]) // 2 + fp.nm(rules["M2.c1"])
        via = fp.nm(rules["V1.a"]) // 2

        self.items = []
        self.node1 = {}
        self.node2 = {}
        self.vias = {}
        m2 = set(self.m2_columns)

        def add(item):
            self.items.append(item)
            return len(self.items) - 1

        # a Metal1 node is one wire wide; the wider pad that Via1 needs is an item of its
        # own, so that a wire may pass a Metal2 track closer to other metal than a via may
        self.pad1 = {}
        for x in self.columns:
            for y in self.rows:
                self.node1[(x, y)] = add(Item("Metal1", "node", (x - half, y - half, x + half, y + half)))
                if x in m2:
                    self.pad1[(x, y)] = add(Item("Metal1", "pad", (x - endcap, y - half, x + endcap, y + half)))
        for x in self.m2_columns:
            for net, y in self.rail_rows.items():
                self.node1[(x, y)] = add(Item("Metal1", f"rail {net}", (x - endcap, y - half, x + endcap, y + half)))
            for y in self.m2_rows:
                self.node2[(x, y)] = add(Item("Metal2", "node", (x - half2, y - endcap2, x + half2, y + endcap2)))
                self.vias[(x, y)] = add(Item("Via1", "via", (x - via, y - via, x + via, y + via),
                                             ((x, y),)))

        self.edges = []
        for y in self.rows:
            for left, right in zip(self.columns, self.columns[1:]):
                index = add(Item("Metal1", "wire", (left, y - half, right, y + half),
                                 (self.node1[(left, y)], self.node1[(right, y)])))
                self.edges.append(index)
        for x in self.columns:
            for low, high in zip(self.rows, self.rows[1:]):
                index = add(Item("Metal1", "wire", (x - half, low, x + half, high),
                                 (self.node1[(x, low)], self.node1[(x, high)])))
                self.edges.append(index)
        for x in self.m2_columns:
            for low, high in zip(self.m2_rows, self.m2_rows[1:]):
                index = add(Item("Metal2", "wire", (x - half2, low, x + half2, high),
                                 (self.node2[(x, low)], self.node2[(x, high)])))
                self.edges.append(index)

        # each via joins its Metal1 and Metal2 nodes
        self.via_ends = {}
        self.via_pad = {}
        for key, index in self.vias.items():
            self.via_ends[index] = (self.node1[key], self.node2[key])
            if key in self.pad1:
                self.via_pad[index] = self.pad1[key]

        self.by_box = {(item.layer, item.kind, item.box): index
                       for index, item in enumerate(self.items)}

    def mirror(self, index):
        item = self.items[index]
        x1, y1, x2, y2 = item.box
        box = (2 * self.axis - x2, y1, 2 * self.axis - x1, y2)
        return self.by_box.get((item.layer, item.kind, box))

    def conflicts(self):
        """Pairs of objects on one layer closer than the layer's spacing."""
        space = {"Metal1": fp.nm(self.rules["M1.b"]), "Metal2": fp.nm(self.rules["M2.b"]),
                 "Via1": fp.nm(self.rules["V1.b"])}
        pairs = []
        cell = 1000
        buckets = {}
        for index, item in enumerate(self.items):
            x1, y1, x2, y2 = item.box
            for bx in range(x1 // cell, x2 // cell + 1):
                for by in range(y1 // cell, y2 // cell + 1):
                    buckets.setdefault((item.layer, bx, by), []).append(index)
        seen = set()
        for (layer, bx, by), members in buckets.items():
            near = []
            for dx in (-1, 0, 1):
                for dy in (-1, 0, 1):
                    near.extend(buckets.get((layer, bx + dx, by + dy), ()))
            for a in members:
                for b in near:
                    if a >= b or (a, b) in seen:
                        continue
                    seen.add((a, b))
                    if distance(self.items[a].box, self.items[b].box) < space[layer]:
                        pairs.append((a, b))
        return pairs


def fixed_shapes(placement, width, rules):
    """Metal1 shapes with their nets: footprints, rails and the VBN track."""
    shapes = []
    for placed in placement.items:
        placed_shapes, _ = placed.shapes()
        for layer, x1, y1, x2, y2, net in placed_shapes:
            if layer == "Metal1":
                shapes.append((net, (x1, y1, x2, y2)))
    for pin in template.POWER_PINS:
        shapes.append((pin, tuple(fp.nm(v) for v in template.rail_box(pin, width / 1000))))
    shapes.append((template.BIAS_PIN, tuple(fp.nm(v) for v in template.vbn_box(width / 1000))))
    return shapes


def reserved_shapes(placement):
    """(net, box) of the Metal1 that the footprints reserve and do not draw."""
    return [(net, (x1, y1, x2, y2)) for placed in placement.items
            for layer, x1, y1, x2, y2, net in placed.shapes()[0] if layer == fp.RESERVED]


@dataclass
class ReservedPad:
    """The via pads that may be kept clear on one reserved end of a complement bar, and
    the grid's Metal1 objects closer than M1.b to each."""
    net: str
    wide: tuple
    tall: tuple
    near_wide: list
    near_tall: list


def reserved_pads(reserved, groups, grid, rules):
    """A pin reserves the wide Metal1 pad of Via1_XX on each end track of a complement bar
    (footprint.pin_pair), and Metal1 of other nets keeps M1.b from it. Where the tall pad
    of Via1_YX, which reaches past the bar's end instead, keeps M1.b from every fixed
    shape of another net too, the routing model may keep that one clear instead, and
    chooses for each end; tall is None where it may not. The maze search keeps the wide
    pad."""
    space = fp.nm(rules["M1.b"])
    endcap = fp.nm(rules["V1.a"]) // 2 + fp.nm(rules["V1.c1"])
    half = fp.nm(template.M1_WIRE) // 2
    pads = []
    for net, wide in reserved:
        x, y = (wide[0] + wide[2]) // 2, (wide[1] + wide[3]) // 2
        tall = (x - half, y - endcap, x + half, y + endcap)
        if any(owner != net and distance(tall, box) < space
               for owner, boxes in groups for box in boxes):
            tall = None
        near_wide, near_tall = [], []
        for index, item in enumerate(grid.items):
            if item.layer != "Metal1":
                continue
            if distance(item.box, wide) < space:
                near_wide.append(index)
            if tall is not None and distance(item.box, tall) < space:
                near_tall.append(index)
        pads.append(ReservedPad(net, wide, tall, near_wide, near_tall))
    return pads


def _facing(a, b):
    """How two boxes face each other: (overlap along x, gap in y) for a box above or below
    the other, and (overlap along y, gap in x) for one beside it."""
    return ((min(a[2], b[2]) - max(a[0], b[0]), max(b[1] - a[3], a[1] - b[3])),
            (min(a[3], b[3]) - max(a[1], b[1]), max(b[0] - a[2], a[0] - b[2])))


def _runs_beside(item, boxes, space):
    """Whether a Metal1 wire runs alongside a fixed shape closer than the spacing without
    touching it. The drawing would bridge such a gap for one net, and the bridged metal is
    wide enough to need M1.e from its neighbours, which the grid does not keep, so no net
    may hold such a wire."""
    if item.kind != "wire":
        return False
    x1, y1, x2, y2 = item.box
    horizontal = x2 - x1 > y2 - y1
    for box in boxes:
        above, beside = _facing(item.box, box)
        along, gap = above if horizontal else beside
        if along > 0 and 0 < gap < space:
            return True
    return False


def _narrow_bridge(item, boxes, space, least_width):
    """Whether a Metal1 node or pad lies closer than the spacing to a fixed shape without
    touching it, facing it across the gap over less than the least width. The drawing
    would bridge the gap for one net with metal that narrow, so no net may hold it."""
    if item.kind == "wire":
        return False
    return any(0 < along < least_width and 0 < gap < space
               for box in boxes for along, gap in _facing(item.box, box))


def _channel_columns(placement, rules):
    """The centre line of each routing channel that the placement left between the Metal1
    of two footprints, on the 5 nm grid."""
    boxes = []
    for number, placed in enumerate(placement.items):
        shapes, _ = placed.shapes()
        boxes += [(number, box[1:5]) for box in shapes if box[0] == "Metal1"]
    least = channel_width(rules)
    columns = set()
    for first, a in boxes:
        for second, b in boxes:
            if first == second or a[3] <= b[1] or b[3] <= a[1]:
                continue
            gap = b[0] - a[2]
            if least <= gap < 2 * least:
                columns.add((a[2] + b[0]) // 2 // 5 * 5)
    return sorted(columns)


def _bridged(a, b, space):
    """Whether the drawing closes the gap between two boxes of one net (see _bridges of
    the drawing), which it does straight across a gap narrower than the spacing."""
    if a[1] < b[3] and b[1] < a[3]:
        return max(a[0] - b[2], b[0] - a[2]) < space
    if a[0] < b[2] and b[0] < a[2]:
        return max(a[1] - b[3], b[1] - a[3]) < space
    return False


def components(shapes, space=0):
    """Groups of fixed shapes of one net that touch, or that the drawing bridges because
    they lie closer than the spacing."""
    groups = []
    for net, box in shapes:
        joined = [group for group in groups
                  if group[0] == net and any(_touches(box, other) or _bridged(box, other, space)
                                             for other in group[1])]
        merged = (net, [box])
        for group in joined:
            merged[1].extend(group[1])
            groups.remove(group)
        groups.append(merged)
    return groups


class _Buckets:
    """Boxes filed in square buckets, so that a query reads only the boxes near one box.
    A query returns them in the order they were given."""

    SIZE = 2000

    def __init__(self, entries):
        self.entries = entries
        self.buckets = {}
        for number, (_, box) in enumerate(entries):
            for key in self._keys(box, 0):
                self.buckets.setdefault(key, []).append(number)

    def _keys(self, box, reach):
        size = self.SIZE
        for x in range((box[0] - reach) // size, (box[2] + reach) // size + 1):
            for y in range((box[1] - reach) // size, (box[3] + reach) // size + 1):
                yield x, y

    def near(self, box, reach):
        """The entries whose boxes may lie within reach of a box."""
        found = set()
        for key in self._keys(box, reach):
            found.update(self.buckets.get(key, ()))
        return [self.entries[number] for number in sorted(found)]


def _joined_above(groups, above):
    """The Metal1 groups with those of one net merged where its fixed Via1 and Metal2 join
    them (the routed wires of a slice)."""
    if not above:
        return groups
    parent = list(range(len(groups)))

    def find(number):
        while parent[number] != number:
            parent[number] = parent[parent[number]]
            number = parent[number]
        return number

    for net in sorted({owner for _, owner, _ in above if owner is not None}):
        metal2 = [box for layer, owner, box in above if owner == net and layer == "Metal2"]
        vias = [box for layer, owner, box in above if owner == net and layer == "Via1"]
        for _, pieces in components([(net, box) for box in metal2]):
            landed = [via for via in vias if any(_touches(via, piece) for piece in pieces)]
            joined = [number for number, (owner, group) in enumerate(groups) if owner == net
                      and any(_touches(via, box) for via in landed for box in group)]
            for number in joined[1:]:
                parent[find(number)] = find(joined[0])
    merged = {}
    for number, (net, boxes) in enumerate(groups):
        merged.setdefault(find(number), (net, []))[1].extend(boxes)
    return list(merged.values())


def route(cell, placement, rules=None, last_width=True):
    """Routes a placed cell. A cell that is not at the last width the build will try gives
    up on a width as soon as the model's first pass finds no routing (see _two_passes)."""
    rules = rules or default_rules()
    width = placement.sites * fp.nm(template.SITE_WIDTH)
    shapes = fixed_shapes(placement, width, rules)

    extra = []
    bars = []
    reserved = reserved_shapes(placement)
    for placed in placement.items:
        _, terminals = placed.shapes()
        for net, kind, box in terminals:
            if kind in ("gate", "head"):
                extra.append((box[0] + box[2]) // 2)
            elif kind == "pin":
                bars.append((net, box))
    if cell.channels:
        extra += _channel_columns(placement, rules)
    grid = Grid(width, placement.axis, extra, rules)

    # Metal2 and Via1 that the footprints bring with them (the routed wires of a slice)
    above = {"Metal2": fp.nm(rules["M2.b"]), "Via1": fp.nm(rules["V1.b"])}
    fixed_above = [(layer, net, (x1, y1, x2, y2)) for placed in placement.items
                   for layer, x1, y1, x2, y2, net in placed.shapes()[0] if layer in above]
    groups = _joined_above(components(shapes, fp.nm(rules["M1.b"])), fixed_above)
    counts = {}
    for net, _ in groups:
        counts[net] = counts.get(net, 0) + 1
    nets = [net for net in cell.nets() + [pin.name for pin in cell.pins]
            if counts.get(net, 0) >= 2]
    nets = list(dict.fromkeys(nets))
    wide_space = fp.nm(rules["M1.e"])
    space = fp.nm(rules["M1.b"])
    least_width = fp.nm(rules["M1.a"])

    # which net may hold each Metal1 object, and which terminal group it belongs to
    fixed = _Buckets([((number, net), box) for number, (net, boxes) in enumerate(groups)
                      for box in boxes])
    reach = max(wide_space, space)
    allowed = {}
    group_of = {}
    for index, item in enumerate(grid.items):
        if item.layer != "Metal1":
            continue
        owners = set()
        blocked = False
        near_boxes = fixed.near(item.box, reach)
        for (number, net), box in near_boxes:
            rail = min(box[2] - box[0], box[3] - box[1]) > fp.nm(0.3)
            limit = wide_space if rail else space
            if _touches(item.box, box):
                owners.add(net)
                # a rail pad belongs to its rail, whatever else it touches
                if item.kind != "wire" and item.kind in ("node", "pad", f"rail {net}"):
                    group_of[index] = number
            elif distance(item.box, box) < limit:
                owners.add(net)
        if item.kind.startswith("rail"):
            owners = {item.kind.split()[1]}
        boxes = [box for _, box in near_boxes]
        if len(owners) > 1 or _runs_beside(item, boxes, space) \
                or _narrow_bridge(item, boxes, space, least_width):
            blocked = True
        if blocked:
            allowed[index] = set()
        elif owners:
            allowed[index] = owners & set(nets)
    pads = reserved_pads(reserved, groups, grid, rules)

    def keep_clear(table, net, indices):
        for index in indices:
            table[index] = table.get(index, set(nets)) & {net}

    for pad in pads:
        if pad.tall is None:
            keep_clear(allowed, pad.net, pad.near_wide)
    # Metal2 on a rail's row reaches past the cell's edge, where the row across the rail
    # and a block's supply straps put their own rail vias, so only the rail's net may
    # hold it
    for net in template.POWER_PINS:
        row = grid.rail_rows[net]
        for (x, y), index in grid.node2.items():
            if y == row:
                allowed[index] = allowed.get(index, {net}) & {net}

    # A block router lands on a pin bar with a via on its own Metal2 track, and the
    # pin-access report counts those points. No Metal2 or Via1 of the cell may stand on a
    # bar's track within one Metal1 track of the bar's ends, or beside it closer than M2.b.
    keep_x = fp.nm(rules["M2.b"])
    keep_y = fp.nm(template.TRACK_PITCH)
    for index, item in enumerate(grid.items):
        if item.layer not in ("Metal2", "Via1"):
            continue
        for _, (x1, y1, x2, y2) in bars:
            if _overlaps(item.box, (x1 - keep_x, y1 - keep_y, x2 + keep_x, y2 + keep_y)):
                allowed[index] = set()
                break

    # A slice keeps its through-tracks free of Metal1 from edge to edge, and M1.b from
    # them, for the wires that a composed cell runs across it
    for track in cell.through_tracks:
        y = fp.track(track)
        half = fp.nm(template.M1_WIRE) // 2
        keep = (0, y - half, width, y + half)
        for index, item in enumerate(grid.items):
            if item.layer == "Metal1" and distance(item.box, keep) < space:
                allowed[index] = set()

    # fixed Metal2 and Via1 keep their layer's spacing from other nets' Metal2 and Via1
    for index, item in enumerate(grid.items):
        if item.layer not in above:
            continue
        for layer, net, box in fixed_above:
            if layer != item.layer or distance(item.box, box) >= above[layer]:
                continue
            if net in nets and _touches(item.box, box):
                allowed[index] = allowed.get(index, {net}) & {net}
            else:
                allowed[index] = set()

    # each net keeps to the columns round its terminals; rails and the VBN track, which
    # run from edge to edge, set no bounds
    span = {}
    window = {}
    for net in nets:
        spans = [(box[0], box[2]) for owner, boxes in groups if owner == net
                 for box in boxes if box[2] - box[0] < width - 2 * fp.nm(template.SITE_WIDTH)]
        if spans:
            span[net] = (min(a for a, _ in spans), max(b for _, b in spans))
            window[net] = (span[net][0] - WINDOW_MARGIN, span[net][1] + WINDOW_MARGIN)
        else:
            span[net] = window[net] = (0, width)

    # Pairs on the axis column are routed as mirror images. A pair on edge ports has both
    # pins on one side of the axis, so its nets cannot mirror each other.
    mirrored = [tuple(pair) for pair in cell.net_pairs if tuple(pair) not in cell.edge_ports
                and not cell.slices]

    # the maze search keeps every wide pad clear
    maze_allowed = dict(allowed)
    for pad in pads:
        keep_clear(maze_allowed, pad.net, pad.near_wide)

    conflicts = grid.conflicts()
    near = {}
    for a, b in conflicts:
        near.setdefault(a, []).append(b)
        near.setdefault(b, []).append(a)

    def free_for(net, index, taken):
        """Whether a net may hold an object in the maze search, given what other nets
        have taken."""
        if index in maze_allowed and net not in maze_allowed[index]:
            return False
        item = grid.items[index]
        low, high = window[net]
        if item.box[2] < low or item.box[0] > high:
            return False
        if item.kind.startswith("rail") and item.kind != f"rail {net}":
            return False
        if taken.get(index, net) != net:
            return False
        return all(taken.get(other, net) == net for other in near.get(index, ()))

    def build_model(route_nets):
        """The routing model of the given nets, all at once."""
        model = cp_model.CpModel()
        use = {}
        for net in route_nets:
            low, high = window[net]
            for index, item in enumerate(grid.items):
                if index in allowed and net not in allowed[index]:
                    continue
                if item.box[2] < low or item.box[0] > high:
                    continue
                if item.kind.startswith("rail") and item.kind != f"rail {net}":
                    continue
                use[(net, index)] = model.NewBoolVar(f"u_{net}_{index}")

        def used(net, index):
            return use.get((net, index), 0)

        # one net an object, and none of two close objects on two nets
        for index in range(len(grid.items)):
            holders = [use[(net, index)] for net in route_nets if (net, index) in use]
            if len(holders) > 1:
                model.AddAtMostOne(holders)
        for a, b in conflicts:
            for net in route_nets:
                if (net, a) not in use:
                    continue
                others = [use[(other, b)] for other in route_nets if other != net and (other, b) in use]
                if others:
                    model.Add(use[(net, a)] + sum(others) <= 1)

        # the wide or the tall pad of each reserved end stays clear of other nets
        wide_kept = []
        for number, pad in enumerate(pads):
            if pad.tall is None:
                wide_kept.append(1)
                continue
            pick = model.NewBoolVar(f"wide_pad_{number}")
            wide_kept.append(pick)
            for indices, keep in ((pad.near_wide, pick), (pad.near_tall, pick.Not())):
                for index in indices:
                    for net in route_nets:
                        if net != pad.net and (net, index) in use:
                            model.AddImplication(keep, use[(net, index)].Not())

        # wires need their end nodes, vias their two pads and some metal beside them
        incident = {}
        for index in grid.edges:
            for end in grid.items[index].ends:
                incident.setdefault(end, []).append(index)
        vias_at = {}
        for via, ends in grid.via_ends.items():
            for end in ends:
                vias_at.setdefault(end, []).append(via)
        for net in route_nets:
            for index in grid.edges:
                if (net, index) not in use:
                    continue
                for end in grid.items[index].ends:
                    model.Add(use[(net, index)] <= used(net, end))
            for via, (low, high) in grid.via_ends.items():
                if (net, via) not in use:
                    continue
                model.Add(use[(net, via)] <= used(net, low))
                model.Add(use[(net, via)] <= used(net, high))
                if via in grid.via_pad:
                    pad = grid.via_pad[via]
                    model.Add(use[(net, via)] <= used(net, pad))
                    if (net, pad) in use:
                        model.Add(use[(net, pad)] <= use[(net, via)])
                m2_wires = [use[(net, e)] for e in incident.get(high, []) if (net, e) in use]
                model.Add(use[(net, via)] <= sum(m2_wires))
                if low not in group_of:
                    m1_wires = [use[(net, e)] for e in incident.get(low, []) if (net, e) in use]
                    model.Add(use[(net, via)] <= sum(m1_wires))
            for index, item in enumerate(grid.items):
                if item.kind == "wire" or item.layer == "Via1" or (net, index) not in use:
                    continue
                if item.kind == "pad":
                    continue
                if item.kind.startswith("rail"):
                    # a rail pad stands only under a via
                    vias = [use[(net, v)] for v in vias_at.get(index, []) if (net, v) in use]
                    model.Add(use[(net, index)] <= sum(vias))
                    continue
                if index in group_of:
                    continue
                touching = [use[(net, e)] for e in incident.get(index, []) if (net, e) in use]
                touching += [use[(net, v)] for v in vias_at.get(index, []) if (net, v) in use]
                model.Add(use[(net, index)] <= sum(touching))

        # each net a flow from its first terminal group to every other. Every node that a
        # net of a pair holds also has a parent one level nearer the first group, because the
        # mirror and layer constraints could otherwise be met by pieces that float.
        arcs = [(index, grid.items[index].ends) for index in grid.edges]
        arcs += [(via, ends) for via, ends in grid.via_ends.items()]

        def node_key(index):
            return ("group", group_of[index]) if index in group_of else ("node", index)

        paired = {net for pair in mirrored for net in pair}
        for net in route_nets:
            mine = [number for number, (owner, _) in enumerate(groups) if owner == net]
            supply = len(mine) - 1
            held = [index for (owner, index), _ in use.items()
                    if owner == net and grid.items[index].kind not in ("wire", "pad")
                    and grid.items[index].layer != "Via1" and index not in group_of]
            if net not in paired:
                held = []
            reach = len(held)

            balance = {}
            parents = {}
            for index, (first, second) in arcs:
                if (net, index) not in use:
                    continue
                a, b = node_key(first), node_key(second)
                if a == b:
                    continue
                forward = model.NewIntVar(0, supply, f"f_{net}_{index}")
                backward = model.NewIntVar(0, supply, f"b_{net}_{index}")
                model.Add(forward + backward <= supply * use[(net, index)])
                balance.setdefault(a, []).append(-forward + backward)
                balance.setdefault(b, []).append(forward - backward)
                if held:
                    # a parent arc for every held node, each parent one level lower
                    for child, parent in ((b, a), (a, b)):
                        if child[0] != "node":
                            continue
                        pick = model.NewBoolVar(f"p_{net}_{index}_{child[1]}")
                        model.Add(pick <= use[(net, index)])
                        parents.setdefault(child, []).append((pick, parent))
            for number in mine:
                key = ("group", number)
                demand = -supply if number == mine[0] else 1
                terms = balance.get(key, [])
                if not terms:
                    raise SolverError(f"{cell.name}: net {net} has a terminal the grid cannot reach")
                model.Add(sum(terms) == demand)

            for key, terms in balance.items():
                if key[0] == "node":
                    model.Add(sum(terms) == 0)
            if held:
                level = {}
                keys = {("node", index) for index in held} | {("group", n) for n in mine}
                for key in sorted(keys):
                    if key == ("group", mine[0]):
                        level[key] = 0
                    else:
                        level[key] = model.NewIntVar(1, reach + 1, f"d_{net}_{key[1]}_{key[0]}")
                for index in held:
                    key = ("node", index)
                    picks = parents.get(key, [])
                    model.Add(sum(pick for pick, _ in picks) == use[(net, index)])
                    for pick, parent in picks:
                        if parent in level:
                            model.Add(level[key] >= level[parent] + 1).OnlyEnforceIf(pick)
                        else:
                            model.Add(pick == 0)

        # differential pairs: mirror images away from the axis, the same layers overall
        for true, complement in mirrored:
            if true not in nets or complement not in nets:
                continue
            m2_length = {true: [], complement: []}
            via_count = {true: [], complement: []}
            for index, item in enumerate(grid.items):
                for net in (true, complement):
                    if (net, index) in use:
                        if item.layer == "Metal2" and item.kind == "wire":
                            m2_length[net].append((item.box[3] - item.box[1]) // 10 * use[(net, index)])
                        if item.layer == "Via1":
                            via_count[net].append(use[(net, index)])
                if abs(item.centre_x - grid.axis) <= AXIS_ZONE or item.box[0] <= grid.axis <= item.box[2]:
                    continue
                if item.box[0] - AXIS_ZONE < grid.axis < item.box[2] + AXIS_ZONE:
                    continue
                mirror = grid.mirror(index)
                if mirror is None:
                    continue
                model.Add(used(true, index) == used(complement, mirror))
            model.Add(sum(m2_length[true]) == sum(m2_length[complement]))
            model.Add(sum(via_count[true]) == sum(via_count[complement]))

        cost = []
        for (net, index), var in use.items():
            item = grid.items[index]
            if item.kind == "wire":
                length = max(item.box[2] - item.box[0], item.box[3] - item.box[1]) // 10
                cost.append((M2_COST if item.layer == "Metal2" else M1_COST) * length * var)
            elif item.layer == "Via1":
                cost.append(VIA_COST * var)
        model.Minimize(sum(cost))

        return model, use, wide_kept

    paired_nets = [net for pair in mirrored for net in pair if set(pair) <= set(nets)]
    if paired_nets or len(nets) < SEQUENTIAL_NETS:
        model, use, wide_kept = build_model(nets)
        outside = [var for (net, index), var in use.items()
                   if grid.items[index].box[2] < span[net][0]
                   or grid.items[index].box[0] > span[net][1]]
        # With no pair to mirror, a maze routing is a whole routing of the model and a
        # good first hint
        hint = None
        if not paired_nets:
            start = time.process_time()
            try:
                hint = _maze(grid, groups, group_of, nets, window, free_for, cell.name)
            except SolverError:
                hint = None
            maze_seconds = time.process_time() - start
        if hint is not None:
            held = [(var, 1 if key in hint else 0) for key, var in use.items()]
            solver, name, seconds = _two_passes(model, outside, f"{cell.name}: routing", held,
                                                last_width)
            seconds += maze_seconds
        else:
            solver, name, seconds = _two_passes(model, outside, f"{cell.name}: routing",
                                                last_width=last_width)
        chosen = {key for key, var in use.items() if solver.Value(var)}
        kept = [(pad.net, pad.wide if isinstance(pick, int) or solver.Value(pick) else pad.tall)
                for pad, pick in zip(pads, wide_kept)]
    else:
        start = time.process_time()
        chosen = _maze(grid, groups, group_of, nets, window, free_for, cell.name)
        name, seconds = "MAZE", time.process_time() - start
        kept = [(pad.net, pad.wide) for pad in pads]

    result = Routing(cell.name, status=name, seconds=seconds, reserved=kept)
    for net, index in sorted(chosen):
        item = grid.items[index]
        result.wires.setdefault(net, []).append((item.layer, item.kind, item.box))
    # a rail pad is drawn only under a via
    via_spots = {(net, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
                 for net, pieces in result.wires.items()
                 for layer, kind, box in pieces if layer == "Via1"}
    for net, pieces in result.wires.items():
        for number, (layer, kind, box) in enumerate(pieces):
            if layer == "Metal1" and kind.startswith("rail"):
                x, y = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
                if (net, x, y) not in via_spots:
                    pieces[number] = None
                    continue
                pieces[number] = (layer, "node", box)
        pieces[:] = [piece for piece in pieces if piece is not None]
    return result


def _two_passes(model, outside, what, held=None, last_width=True):
    """Solves the routing model in two passes. The first holds unused every object that
    lies outside the span of its net's terminals and searches guided by the LP relaxation,
    which finds a good routing of weft_buf_2 within a tenth of its limit, where the default
    search spends minutes on poor ones. That routing is the hint for the whole model, whose
    default search then proves it optimal or improves on it. When the first pass finds
    nothing at a width that is not the last one the build tries, the width is given up
    on and the build goes on one site wider: in the library's builds so far the whole
    model never found a routing where the first pass had found none (Solver time, section
    Widths). At the last width the second searches LP-guided as well, and only the second
    may stop the build. Given held objects and their values (a maze routing), the first
    pass completes that routing instead, which is a matter of finding its flows."""
    narrow = model.Clone()
    if held is None:
        for var in outside:
            narrow.Add(narrow.GetBoolVarFromProtoIndex(var.Index()) == 0)
    else:
        for var, value in held:
            narrow.Add(narrow.GetBoolVarFromProtoIndex(var.Index()) == value)
    solver, solved, name, first = run(narrow, FIRST_PASS_LIMIT, cp_model.LP_SEARCH)
    if not solved and not last_width:
        raise SolverError(f"{what} model's first pass ended {name}")

    branching = cp_model.LP_SEARCH
    if solved:
        values = solver.ResponseProto().solution
        for index, value in enumerate(values):
            model.AddHint(model.GetIntVarFromProtoIndex(index), value)
        branching = None
    solver, name, second = solve(model, SECOND_PASS_LIMIT, what, branching)
    return solver, name, first + second


def _maze(grid, groups, group_of, nets, window, free_for, cell):
    """Routes one net at a time by a cheapest-path search on the grid, nets with the most
    terminal groups first. Each net grows a tree from its first group and joins the
    nearest other group until all are joined, on objects that earlier nets left free and
    away from their metal by the layer's spacing."""
    incident = {}
    for index in grid.edges:
        for end in grid.items[index].ends:
            incident.setdefault(end, []).append((index, grid.items[index].ends))
    for via, ends in grid.via_ends.items():
        for end in ends:
            incident.setdefault(end, []).append((via, ends))

    def cost(index):
        item = grid.items[index]
        if item.layer == "Via1":
            return VIA_COST
        length = max(item.box[2] - item.box[0], item.box[3] - item.box[1]) // 10
        return (M2_COST if item.layer == "Metal2" else M1_COST) * length

    nodes_of = {}
    for index, number in group_of.items():
        if grid.items[index].kind != "pad":
            nodes_of.setdefault(number, []).append(index)

    # short nets first, since a long one can go round; a net that finds no path moves to
    # the front and the whole cell starts again
    order = sorted(nets, key=lambda net: window[net][1] - window[net][0])
    for _ in range(2 * len(nets)):
        failed = _maze_pass(grid, groups, nodes_of, incident, order, free_for, cost)
        if isinstance(failed, dict):
            return {(owner, index) for index, owner in failed.items()}
        net, missing = failed
        order.remove(net)
        order.insert(0, net)
    raise SolverError(f"{cell}: routing of {net} found no path to {missing} of its "
                      f"terminal groups in any order tried")


def _maze_pass(grid, groups, nodes_of, incident, order, free_for, cost):
    """One pass of the maze router in a given net order: the objects taken, by index,
    or the first net that found no path and how many of its groups it left apart."""
    taken = {}
    for net in order:
        mine = [number for number, (owner, _) in enumerate(groups) if owner == net]
        starts = [index for index in nodes_of.get(mine[0], ()) if free_for(net, index, taken)]
        tree = set(starts)
        left = set(mine[1:])
        while left:
            goals = {index: number for number in left for index in nodes_of.get(number, ())
                     if free_for(net, index, taken)}
            best = {index: 0 for index in tree}
            back = {}
            queue = [(0, index) for index in sorted(tree)]
            heapq.heapify(queue)
            reached = None
            while queue:
                distance, node = heapq.heappop(queue)
                if distance > best.get(node, distance):
                    continue
                if node in goals and node not in tree:
                    reached = node
                    break
                for link, ends in incident.get(node, ()):
                    other = ends[1] if ends[0] == node else ends[0]
                    pad = grid.via_pad.get(link)
                    if not free_for(net, link, taken) or not free_for(net, other, taken):
                        continue
                    if pad is not None and not free_for(net, pad, taken):
                        continue
                    step = distance + cost(link)
                    if step < best.get(other, step + 1):
                        best[other] = step
                        back[other] = (node, link)
                        heapq.heappush(queue, (step, other))
            if reached is None:
                return net, len(left)
            number = goals[reached]
            node = reached
            while node not in tree:
                taken[node] = net
                previous, link = back[node]
                taken[link] = net
                if link in grid.via_pad:
                    taken[grid.via_pad[link]] = net
                tree.add(node)
                node = previous
            taken[node] = net
            left.discard(number)
            tree.update(index for index in nodes_of.get(number, ()) if free_for(net, index, taken))
    return taken
