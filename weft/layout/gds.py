"""Drawing of a cell with klayout.db: layers by name, the template shapes and GDS writing."""

from pathlib import Path

import klayout.db as kdb

from weft import template
from weft.rules import default as default_rules

DBU = 0.001


class Drawing:
    def __init__(self, name, rules=None):
        self.rules = rules or default_rules()
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.name = name
        self._layers = {}
        # (net, layer, box in nm) of the metal that the drawing adds for the rules of one
        # net, so that a cell composed of this one can carry it with its net
        self.fills = []

    def layer(self, name):
        if name not in self._layers:
            number, datatype = self.rules.layer(name)
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def box(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"{self.name}: empty {layer} box {x1} {y1} {x2} {y2}")
        self.top.shapes(self.layer(layer)).insert(kdb.DBox(x1, y1, x2, y2))

    def pin(self, net, layer, box):
        """A pin: drawing shape, pin shape and a label at its centre."""
        self.box(layer, *box)
        self.box(f"{layer}_pin", *box)
        x = (box[0] + box[2]) / 2
        y = (box[1] + box[3]) / 2
        self.top.shapes(self.layer(f"{layer}_text")).insert(kdb.DText(net, x, y))

    def region(self, layer):
        return kdb.Region(self.top.begin_shapes_rec(self.layer(layer)))

    def merge_all(self):
        for name, index in list(self._layers.items()):
            if name.endswith("_text"):
                continue
            shapes = self.top.shapes(index)
            merged = kdb.Region(shapes)
            merged.merge()
            shapes.clear()
            shapes.insert(merged)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.merge_all()
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        # fixed time stamps, so two builds give the same bytes
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)
        return path


def draw_template(drawing, sites):
    """Boundary, rails, VBN track and the ptap1 strip of a cell of a given width."""
    rules = drawing.rules
    width = template.cell_width(sites)
    drawing.box("prBoundary", 0.0, 0.0, width, template.ROW_HEIGHT)

    drawing.pin("VSS", "Metal1", template.rail_box("VSS", width))
    drawing.pin("VDD", "Metal1", template.rail_box("VDD", width))
    drawing.pin("VBN", "Metal1", template.vbn_box(width))

    # ptap1 strip, one contact at each site centre so abutted cells keep Cnt.b. The
    # Activ runs from edge to edge, so pSD reaches pSD.c1 past both edges, where it
    # merges with the neighbour's.
    overhang = rules["pSD.c1"]
    drawing.box("Activ", 0.0, -template.TAP_ACTIV_HALF, width, template.TAP_ACTIV_HALF)
    drawing.box("pSD", -overhang, -template.TAP_PSD_HALF, width + overhang, template.TAP_PSD_HALF)
    contact = rules["Cnt.a"]
    for site in range(sites):
        x = (site + 0.5) * template.SITE_WIDTH
        drawing.box("Cont", x - contact / 2, -contact / 2, x + contact / 2, contact / 2)
    return width


def read_cell(path, name, error):
    """A cell's layout and top cell from its GDS, in 1 nm units; anything else raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{name}: {path} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"{name}: {path} cannot be read ({reason})") from None
    top = layout.cell(name)
    if top is None:
        raise error(f"{name}: {path} has no cell {name}")
    if abs(layout.dbu - DBU) > 1e-12:
        raise error(f"{name}: {path} has database unit {layout.dbu}, not 1 nm")
    return layout, top
