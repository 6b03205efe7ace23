"""A cell composed of slices (weft_dff_ms): each slice placed and routed on its own, the
slices set side by side, and only the nets between them routed by the composed cell.

Every distinct slice is built once with build(), so solver time grows with the number of
slices. The composed cell then stands each slice's drawn shapes (devices, routed wires and
the drawing's fills, each with its net renamed to the composed cell's) at its offset as
fixed shapes, and the routing model joins the nets that still fall apart into several
pieces. A slice's pin pair stays a pin pair where it lands on one of the composed cell's,
true pin on true pin, and a single pin stays a pin where its net is one of the composed
cell's single pins; the others become plain metal, and only the pins keep their reserved
via pads.
"""

import time
from dataclasses import dataclass, field

from weft import template
from weft.layout import footprint as fp
from weft.layout.build import Built, build, draw
from weft.layout.place import Placement, SolverError
from weft.layout.route import route
from weft.rules import default as default_rules


@dataclass
class SliceItem:
    """The drawn shapes of one built slice, moved to its offset in nm, in the form of a
    placed footprint: (layer, x1, y1, x2, y2, net) shapes and (net, kind, box) terminals."""
    part: object
    built: object
    offset: int
    # the composed cell's pin pairs; a slice's pin pair stays a pin pair where it is one of
    # them, true pin on true pin
    pairs: set
    # the composed cell's single pins; a slice's single pin on one of them stays a pin
    singles: set = field(default_factory=set)
    drawn: list = field(default_factory=list)
    terminals: list = field(default_factory=list)

    def __post_init__(self):
        net = self.part.net
        pins = set()
        for true, complement in self.part.cell.edge_ports:
            if (net(true), net(complement)) in self.pairs:
                pins |= {true, complement}
        paired = {name for pair in self.part.cell.net_pairs for name in pair}
        pins |= {pin.name for pin in self.part.cell.signal_pins()
                 if pin.name not in paired and net(pin.name) in self.singles}

        def moved(box):
            x1, y1, x2, y2 = box
            return (x1 + self.offset, y1, x2 + self.offset, y2)

        for placed in self.built.placement.items:
            shapes, terminals = placed.shapes()
            for layer, *box, owner in shapes:
                if layer == fp.RESERVED and owner not in pins:
                    continue
                self.drawn.append((layer, *moved(box), net(owner)))
            for owner, kind, box in terminals:
                kind = "pin" if kind == "pin" and owner in pins else "port"
                self.terminals.append((net(owner), kind, moved(box)))
        for owner, pieces in self.built.routing.wires.items():
            for layer, _, box in pieces:
                self.drawn.append((layer, *moved(box), net(owner)))
        for owner, layer, box in self.built.drawing.fills:
            self.drawn.append((layer, *moved(box), net(owner)))

    def shapes(self):
        return list(self.drawn), list(self.terminals)


def compose(cell, rules=None):
    """Builds each distinct slice of a composed cell, places the slices left to right and
    routes the nets between them."""
    rules = rules or default_rules()
    if not cell.slices:
        raise SolverError(f"{cell.name} has no slices to compose")
    built = {}
    for part in cell.slices:
        if part.cell.name not in built:
            built[part.cell.name] = build(part.cell, rules)

    site = fp.nm(template.SITE_WIDTH)
    pairs = {tuple(pair) for pair in cell.net_pairs}
    paired = {name for pair in pairs for name in pair}
    singles = {pin.name for pin in cell.signal_pins() if pin.name not in paired}
    items = []
    sites = 0
    for part in cell.slices:
        items.append(SliceItem(part, built[part.cell.name], sites * site, pairs, singles))
        sites += built[part.cell.name].sites
    placement = Placement(cell.name, sites, sites * site // 2, 0, items, "COMPOSED", 0.0)

    start = time.process_time()
    routing = route(cell, placement, rules)
    seconds = time.process_time() - start
    drawing = draw(cell, placement, routing, rules)
    return Built(cell.name, sites, drawing, 0.0, seconds, placement.status, routing.status,
                 placement, routing, sites, parts=list(built.values()))
