"""The LEF view, read from the drawn GDS.

Each cell's GDS (build/gds/CELL.gds, one top cell CELL, read flattened) gives the macro:
SIZE from the single prBoundary rectangle, one PIN per pin of the cell description with the
Metal1/Metal2 pin shapes its label lies on, and OBS with the rest of the Metal1 and Metal2
drawing. Nothing is taken from the description but the pin names, directions and uses, so
the LEF says what is drawn; anything that does not match the description stops the write.
"""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from weft import rules, template

DATABASE_MICRONS = 1000

# (LEF layer name, drawing, pin, text) in the rule table's layer names
ROUTING = (
    ("Metal1", "Metal1", "Metal1_pin", "Metal1_text"),
    ("Metal2", "Metal2", "Metal2_pin", "Metal2_text"),
)
SHAPED_USES = ("POWER", "GROUND")


class LefError(Exception):
    pass


@dataclass
class MacroView:
    """What the LEF says of one cell; lengths are in nm, shapes are Rect/Polygon tuples."""

    name: str
    width: int
    height: int
    pins: dict = field(default_factory=dict)  # pin name -> {LEF layer: [shape]}
    obs: dict = field(default_factory=dict)   # LEF layer -> [shape]


# --- geometry -------------------------------------------------------------------------

def _nm(cell, value, dbu):
    """A coordinate in database units as a whole number of nm."""
    nm = value * dbu * DATABASE_MICRONS
    whole = round(nm)
    if abs(nm - whole) > 1e-6:
        raise LefError(f"{cell}: coordinate {value * dbu:g} um is off the 1 nm LEF grid")
    return whole


def um(nm):
    """nm as a um string with at most 3 decimals and no float noise."""
    sign = "-" if nm < 0 else ""
    whole, frac = divmod(abs(int(nm)), DATABASE_MICRONS)
    if not frac:
        return f"{sign}{whole}"
    return f"{sign}{whole}.{frac:03d}".rstrip("0")


def _pieces(cell, region, dbu):
    """A region as LEF shapes: ("RECT", x1, y1, x2, y2) or ("POLYGON", x1, y1, ...)."""
    out = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if piece.is_box():
                box = piece.bbox()
                out.append(("RECT", *(_nm(cell, v, dbu)
                                      for v in (box.left, box.bottom, box.right, box.top))))
            else:
                coords = []
                for point in piece.each_point():
                    coords += [_nm(cell, point.x, dbu), _nm(cell, point.y, dbu)]
                out.append(("POLYGON", *coords))
    return sorted(out, key=lambda shape: (shape[0] != "RECT", shape[2], shape[1], shape[3:]))


def _texts(top, index):
    """(string, Point) of every text on a layer, flattened."""
    out = []
    it = top.begin_shapes_rec(index)
    while not it.at_end():
        shape = it.shape()
        if shape.is_text():
            text = shape.text.transformed(it.trans())
            out.append((text.string.strip(), text.trans.disp.to_p()))
        it.next()
    return out


def _load(cell, gds):
    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"{cell}: GDS file {gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except Exception as error:  # klayout raises RuntimeError for any unreadable stream
        raise LefError(f"{cell}: GDS file {gds} cannot be read: {error}") from error
    tops = [c for c in layout.top_cells() if c.name == cell]
    if not tops:
        names = ", ".join(c.name for c in layout.top_cells()) or "none"
        raise LefError(f"{cell}: {gds} has no top cell {cell} (top cells: {names})")
    return layout, tops[0]


def read_macro(cell, gds):
    """The LEF view of a cell description from its GDS file; raises LefError."""
    name = cell.name
    layout, top = _load(name, gds)
    dbu = layout.dbu
    table = rules.default()

    def region(layer_name):
        index = layout.find_layer(*table.layer(layer_name))
        if index is None:
            return db.Region(), []
        return db.Region(top.begin_shapes_rec(index)), _texts(top, index)

    # boundary
    boundary, _ = region("prBoundary")
    if boundary.count() != 1:
        raise LefError(f"{name}: {boundary.count()} prBoundary shapes, not one")
    shape = next(iter(boundary.each()))
    if not shape.is_box():
        raise LefError(f"{name}: the prBoundary shape is not a rectangle")
    box = shape.bbox()
    x1, y1, x2, y2 = (_nm(name, v, dbu) for v in (box.left, box.bottom, box.right, box.top))
    if (x1, y1) != (0, 0):
        raise LefError(f"{name}: the prBoundary starts at ({um(x1)}, {um(y1)}), not (0, 0)")
    site = round(template.SITE_WIDTH * DATABASE_MICRONS)
    height = round(template.ROW_HEIGHT * DATABASE_MICRONS)
    if x2 <= 0 or x2 % site:
        raise LefError(f"{name}: the prBoundary is {um(x2)} um wide, not a whole number of "
                       f"{template.SITE_WIDTH} um sites")
    if y2 != height:
        raise LefError(f"{name}: the prBoundary is {um(y2)} um high, not {template.ROW_HEIGHT}")
    view = MacroView(name, x2, y2)

    described = {pin.name for pin in cell.pins}
    found = {}  # pin name -> {LEF layer: Region}
    unlabelled = []
    for lef_layer, drawing_name, pin_name, text_name in ROUTING:
        drawing, _ = region(drawing_name)
        pins, _ = region(pin_name)
        _, labels = region(text_name)
        pins = pins.merged()
        if not (pins - drawing).is_empty():
            raise LefError(f"{name}: {pin_name} shapes are not all over {drawing_name} drawing")
        polygons = list(pins.each())
        owner = [None] * len(polygons)
        for label, point in labels:
            if label not in described:
                raise LefError(f"{name}: label {label!r} on {text_name} names no pin of the "
                               f"description ({', '.join(cell.ports)})")
            hits = [i for i, polygon in enumerate(polygons) if polygon.inside(point)]
            if not hits:
                raise LefError(f"{name}: label {label} at ({um(_nm(name, point.x, dbu))}, "
                               f"{um(_nm(name, point.y, dbu))}) lies on no {pin_name} shape")
            for i in hits:
                if owner[i] not in (None, label):
                    raise LefError(f"{name}: one {pin_name} shape carries labels "
                                   f"{owner[i]} and {label}")
                owner[i] = label
        for i, polygon in enumerate(polygons):
            if owner[i] is None:
                b = polygon.bbox()
                where = ", ".join(um(_nm(name, v, dbu))
                                  for v in (b.left, b.bottom, b.right, b.top))
                unlabelled.append(f"{pin_name} shape at ({where}) has no pin label")
                continue
            found.setdefault(owner[i], {}).setdefault(lef_layer, db.Region())
            found[owner[i]][lef_layer].insert(polygon)
        obs = _pieces(name, drawing - pins, dbu)
        if obs:
            view.obs[lef_layer] = obs

    for pin in cell.pins:
        if pin.name not in found:
            raise LefError(f"{name}: pin {pin.name} has no label on a pin shape")
    if unlabelled:
        raise LefError(f"{name}: {unlabelled[0]}")
    for pin in cell.pins:
        view.pins[pin.name] = {layer: _pieces(name, shapes, dbu)
                               for layer, shapes in found[pin.name].items()}
    return view


# --- text -----------------------------------------------------------------------------

def _shape_lines(shapes, indent):
    lines = []
    for shape in shapes:
        lines.append(f"{indent}{shape[0]} {' '.join(um(v) for v in shape[1:])} ;")
    return lines


def macro_text(cell, view):
    lines = [
        f"MACRO {cell.name}",
        f"  CLASS {cell.lef_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {um(view.width)} BY {um(view.height)} ;",
        f"  SYMMETRY {template.SYMMETRY} ;",
        f"  SITE {template.SITE_NAME} ;",
    ]
    for pin in cell.pins:
        lines += [f"  PIN {pin.name}",
                  f"    DIRECTION {pin.direction} ;",
                  f"    USE {pin.use} ;"]
        if pin.use in SHAPED_USES:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer, shapes in view.pins[pin.name].items():
            lines.append(f"      LAYER {layer} ;")
            lines += _shape_lines(shapes, "        ")
        lines += ["    END", f"  END {pin.name}"]
    if view.obs:
        lines.append("  OBS")
        for layer, shapes in view.obs.items():
            lines.append(f"    LAYER {layer} ;")
            lines += _shape_lines(shapes, "      ")
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


def header():
    site = round(template.SITE_WIDTH * DATABASE_MICRONS)
    height = round(template.ROW_HEIGHT * DATABASE_MICRONS)
    return "\n".join([
        "# Generated by weft.views.lef from the drawn GDS (make library, then make views); "
        "do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        f"  DATABASE MICRONS {DATABASE_MICRONS} ;",
        "END UNITS",
        "",
        f"SITE {template.SITE_NAME}",
        "  CLASS CORE ;",
        f"  SYMMETRY {template.SYMMETRY} ;",
        f"  SIZE {um(site)} BY {um(height)} ;",
        f"END {template.SITE_NAME}",
        "",
    ]) + "\n"


def write_lef(cells, gds_dir, path):
    """Write one LEF file for cells (Cell objects, or a dict of them) from gds_dir/CELL.gds.

    Every macro is read before the file is written, so a failing cell leaves no LEF.
    """
    if isinstance(cells, dict):
        cells = cells.values()
    gds_dir = Path(gds_dir)
    parts = [header()]
    for cell in cells:
        parts.append(macro_text(cell, read_macro(cell, gds_dir / f"{cell.name}.gds")) + "\n")
    parts.append("END LIBRARY\n")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(parts))
    return path
