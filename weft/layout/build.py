"""One cell from description to GDS: place, route and draw."""

import time
from dataclasses import dataclass, field

import klayout.db as kdb

from weft import template
from weft.layout import footprint as fp
from weft.layout.gds import Drawing, draw_template
from weft.layout.place import SolverError, place
from weft.layout.route import distance, fixed_shapes, reserved_shapes, route
from weft.rules import default as default_rules

# a cell that routes nowhere at its least width is tried this many sites wider
WIDER_TRIES = 3


@dataclass
class Built:
    name: str
    sites: int
    drawing: Drawing
    place_seconds: float = 0.0
    route_seconds: float = 0.0
    place_status: str = ""
    route_status: str = ""
    placement: object = None
    routing: object = None
    # the least width the placement found, before any width that did not route
    least_sites: int = 0
    # a composed cell's slices, each as built on its own
    parts: list = field(default_factory=list)


def _bridges(boxes, space):
    """Rectangles that close gaps narrower than the spacing between boxes of one net."""
    bridges = []
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            low_y, high_y = max(a[1], b[1]), min(a[3], b[3])
            if high_y > low_y:
                gap_left, gap_right = (a[2], b[0]) if a[2] <= b[0] else (b[2], a[0])
                if 0 < gap_right - gap_left < space:
                    bridges.append((gap_left, low_y, gap_right, high_y))
            low_x, high_x = max(a[0], b[0]), min(a[2], b[2])
            if high_x > low_x:
                gap_low, gap_high = (a[3], b[1]) if a[3] <= b[1] else (b[3], a[1])
                if 0 < gap_high - gap_low < space:
                    bridges.append((low_x, gap_low, high_x, gap_high))
    return bridges


def _corner_fills(boxes, space, least_width):
    """Rectangles that join two boxes of one net whose corners come closer than the
    spacing, which would otherwise leave a notch."""
    fills = []
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            low, high = (a, b) if a[1] <= b[1] else (b, a)
            dy = high[1] - low[3]
            if dy <= 0:
                continue
            if low[2] < high[0]:
                dx = high[0] - low[2]
                x1, x2 = low[2], high[0]
            elif high[2] < low[0]:
                dx = low[0] - high[2]
                x1, x2 = high[2], low[0]
            else:
                continue
            if dx * dx + dy * dy >= space * space:
                continue
            grow = max(0, (least_width - dx + 1) // 2)
            grow = (grow + 4) // 5 * 5
            fills.append((x1 - grow, low[3], x2 + grow, high[1]))
    return fills


def draw(cell, placement, routing, rules):
    drawing = Drawing(cell.name, rules)
    draw_template(drawing, placement.sites)
    width = placement.sites * fp.nm(template.SITE_WIDTH)

    for placed in placement.items:
        shapes, terminals = placed.shapes()
        for layer, x1, y1, x2, y2, net in shapes:
            if layer != fp.RESERVED:
                drawing.box(layer, x1 / 1000, y1 / 1000, x2 / 1000, y2 / 1000)
        for net, kind, box in terminals:
            if kind == "pin":
                drawing.pin(net, "Metal1", tuple(v / 1000 for v in box))

    by_net = {}
    for net, box in fixed_shapes(placement, width, rules):
        by_net.setdefault((net, "Metal1"), []).append(box)
    for net, pieces in (routing.wires.items() if routing else ()):
        for layer, kind, box in pieces:
            drawing.box(layer, *(v / 1000 for v in box))
            if layer in ("Metal1", "Metal2"):
                by_net.setdefault((net, layer), []).append(box)
    # metal the routing leaves for the rules of one net: gaps, corners and least area. Each
    # step adds its boxes to the net's list, so the next step keeps clear of them.
    spacing = {"Metal1": fp.nm(rules["M1.b"]), "Metal2": fp.nm(rules["M2.b"])}
    least_width = {"Metal1": fp.nm(rules["M1.a"]), "Metal2": fp.nm(rules["M2.a"])}

    # the fills keep their spacing from the via pads that the router kept clear
    reserved = routing.reserved if routing else reserved_shapes(placement)

    def others(net, layer):
        kept = [box for owner, box in reserved if owner != net] if layer == "Metal1" else []
        return kept + [box for (owner, other_layer), group in by_net.items()
                       if owner != net and other_layer == layer for box in group]

    def add(net, layer, box):
        drawing.box(layer, *(v / 1000 for v in box))
        by_net[(net, layer)].append(box)
        drawing.fills.append((net, layer, box))

    for (net, layer), boxes in by_net.items():
        for box in _bridges(boxes, spacing[layer]):
            add(net, layer, box)
    for (net, layer), boxes in by_net.items():
        for box in _corner_fills(boxes, spacing[layer], least_width[layer]):
            if all(distance(box, other) >= spacing[layer] for other in others(net, layer)):
                add(net, layer, box)
    for (net, layer), boxes in by_net.items():
        if layer == "Metal1":
            for box in _widened(boxes, others(net, layer), fp.nm(rules["M1.d"]) * 1000,
                                spacing[layer]):
                add(net, layer, box)
    # a corner fill can itself leave a step narrower than the width or a notch narrower
    # than the spacing against the net's other metal; each such spot is filled by the box
    # round its two edges
    for (net, layer), boxes in by_net.items():
        for box in _notch_fills(boxes, others(net, layer), spacing[layer], least_width[layer]):
            add(net, layer, box)
    return drawing


NOTCH_PASSES = 4


def _notch_fills(boxes, others, space, least_width):
    """Boxes that close the notches and narrow steps of one net's merged metal, as long as
    they keep the spacing to other nets."""
    region = kdb.Region()
    for box in boxes:
        region.insert(kdb.Box(*box))
    out = []
    for _ in range(NOTCH_PASSES):
        region.merge()
        found = []
        for pair in [*region.notch_check(space).each(), *region.width_check(least_width).each()]:
            # an edge pair may hold part of an edge, ending off the 5 nm grid
            bbox = pair.bbox()
            box = (bbox.left // 5 * 5, bbox.bottom // 5 * 5, -(-bbox.right // 5) * 5,
                   -(-bbox.top // 5) * 5)
            if box[2] > box[0] and box[3] > box[1] and box not in out and box not in found \
                    and all(distance(box, other) >= space for other in others):
                found.append(box)
        if not found:
            break
        for box in found:
            region.insert(kdb.Box(*box))
        out += found
    return out


def _widened(boxes, others, least_area, space):
    """Boxes that stretch each piece of one net smaller than the least area along its
    track, to whichever side keeps the spacing to other nets' metal. A via dropped on a
    resistor head leaves such a piece."""
    region = kdb.Region()
    for box in boxes:
        region.insert(kdb.Box(*box))
    region.merge()
    out = []
    for polygon in region.each():
        if polygon.area() >= least_area:
            continue
        bbox = polygon.bbox()
        wanted = -(-least_area // bbox.height())
        wanted = (wanted + 9) // 10 * 10
        centre = (bbox.left + bbox.right) // 2 // 5 * 5
        choices = [(centre - wanted // 2, centre + wanted // 2),
                   (bbox.left, bbox.left + wanted), (bbox.right - wanted, bbox.right)]
        for left, right in choices:
            box = (left, bbox.bottom, right, bbox.top)
            if all(distance(box, other) >= space for other in others):
                out.append(box)
                break
    return out


def build(cell, rules=None, max_sites=None):
    rules = rules or default_rules()
    if not cell.devices:
        drawing = Drawing(cell.name, rules)
        draw_template(drawing, cell.sites)
        return Built(cell.name, cell.sites, drawing)

    placement = place(cell, rules, max_sites=max_sites)
    least = placement.sites
    total_place = placement.seconds
    total_route = 0.0
    last = None
    for extra in range(WIDER_TRIES + 1):
        if extra:
            if max_sites is not None and placement.sites + 1 > max_sites:
                break
            placement = place(cell, rules, max_sites=max_sites, min_sites=placement.sites + 1)
            total_place += placement.seconds
        last_width = extra == WIDER_TRIES or (max_sites is not None
                                              and placement.sites + 1 > max_sites)
        start = time.process_time()
        try:
            routing = route(cell, placement, rules, last_width)
        except SolverError as error:
            total_route += time.process_time() - start
            last = error
            continue
        total_route += time.process_time() - start
        drawing = draw(cell, placement, routing, rules)
        return Built(cell.name, placement.sites, drawing, total_place, total_route,
                     placement.status, routing.status, placement, routing, least)
    raise last or SolverError(f"{cell.name}: no width up to {max_sites} sites routes")
