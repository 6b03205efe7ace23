"""Pin access: the legal Metal2 access points of every signal pin of the WEFT cells.

An access point is a crossing of a Metal2 track and a Metal1 track where a Via1 cut lies
inside one of the pin's LEF rects and at least one of the kit's four Via1 shapes keeps its
spacings to the rest of the cell. A true pin counts a point only if the same point moved one Metal2
pitch right and one Metal1 track up, in rows of both orientations, is a point of its
complement. Every signal pin needs two points, and an input that cannot be read fails.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from weft.layout.gds import read_cell
from weft.rules import RuleError
from weft.rules import default as default_rules

ROOT = Path(__file__).resolve().parents[2]
GDS_DIR = ROOT / "build" / "gds"
LEF = ROOT / "lef" / "weft.lef"

# the kit's routing tracks in nm, both with offset 0 from the cell origin
M1_PITCH = 420
M2_PITCH = 480

LIMIT = 2


class PinAccessError(Exception):
    pass


@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    rects: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    width: int = None
    pins: dict = field(default_factory=dict)

    def signal_pins(self):
        return [pin for pin in self.pins.values() if pin.use == "SIGNAL"]


@dataclass
class Row:
    cell: str
    pin: str
    kind: str
    points: int


# LEF reading

# statements that are read and have no bearing on the count
PASSED = {
    "library": {"VERSION", "BUSBITCHARS", "DIVIDERCHAR"},
    "units": {"DATABASE"},
    "site": {"CLASS", "SYMMETRY", "SIZE"},
    "macro": {"CLASS", "FOREIGN", "SYMMETRY", "SITE"},
    "pin": {"DIRECTION", "SHAPE"},
    "port": set(),
    "obs": set(),
}


def _nm(text, where):
    try:
        return round(float(text) * 1000)
    except ValueError:
        raise PinAccessError(f"{where}: {text!r} is not a number") from None


def read_lef(path):
    """Macros of a LEF file, with SIZE and the Metal1 rects of every pin, in nm."""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"{path} is missing")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PinAccessError(f"{path} cannot be read ({error})") from None

    macros = {}
    context = ["library"]
    macro = pin = layer = None
    ended = False
    for number, line in enumerate(lines, 1):
        where = f"{path} line {number}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if ended:
            raise PinAccessError(f"{where}: text after END LIBRARY")
        state = context[-1]
        key = words[0]
        closed = words[-1] == ";"

        if key in PASSED[state] and closed:
            continue
        if state == "library" and words == ["UNITS"]:
            context.append("units")
        elif state == "library" and key == "SITE" and len(words) == 2:
            context.append("site")
            site = words[1]
        elif state == "library" and key == "MACRO" and len(words) == 2:
            macro = macros.setdefault(words[1], Macro(words[1]))
            context.append("macro")
        elif state == "library" and words == ["END", "LIBRARY"]:
            ended = True
        elif state == "units" and words == ["END", "UNITS"]:
            context.pop()
        elif state == "site" and words == ["END", site]:
            context.pop()
        elif state == "macro" and key == "ORIGIN" and len(words) == 4 and closed:
            if (_nm(words[1], where), _nm(words[2], where)) != (0, 0):
                raise PinAccessError(f"{where}: {macro.name} has its origin off 0 0")
        elif state == "macro" and key == "SIZE" and len(words) == 5 and words[2] == "BY" and closed:
            macro.width, _ = _nm(words[1], where), _nm(words[3], where)
        elif state == "macro" and key == "PIN" and len(words) == 2:
            pin = macro.pins.setdefault(words[1], Pin(words[1]))
            context.append("pin")
        elif state == "macro" and words == ["OBS"]:
            layer = None
            context.append("obs")
        elif state == "macro" and words == ["END", macro.name]:
            if macro.width is None:
                raise PinAccessError(f"{where}: macro {macro.name} has no SIZE")
            context.pop()
        elif state == "pin" and key == "USE" and len(words) == 3 and closed:
            pin.use = words[1]
        elif state == "pin" and words == ["PORT"]:
            layer = None
            context.append("port")
        elif state == "pin" and words == ["END", pin.name]:
            context.pop()
        elif state in ("port", "obs") and key == "LAYER" and len(words) == 3 and closed:
            layer = words[1]
        elif state in ("port", "obs") and key == "RECT" and len(words) == 6 and closed:
            if layer is None:
                raise PinAccessError(f"{where}: RECT before any LAYER")
            x1, y1, x2, y2 = (_nm(word, where) for word in words[1:5])
            if state == "port":
                pin.rects.append((layer, kdb.Box(x1, y1, x2, y2)))
        elif state in ("port", "obs") and words == ["END"]:
            context.pop()
        else:
            raise PinAccessError(f"{where}: cannot parse {line.strip()!r}")

    if not ended:
        raise PinAccessError(f"{path} ends inside {context[-1]} without END LIBRARY")
    return macros


# GDS reading

@dataclass
class Layout:
    metal1: list
    metal2: list
    via1: list


def _boxes(polygons, name, layer):
    """Polygons cut into boxes; the distance test below holds for boxes only."""
    boxes = []
    for polygon in polygons:
        for piece in polygon.decompose_trapezoids():
            if not piece.is_box():
                raise PinAccessError(f"{name}: {layer} shape {polygon} is not Manhattan")
            boxes.append(piece.bbox())
    return boxes


def read_gds(path, name, rules):
    layout, top = read_cell(path, name, PinAccessError)

    regions = {}
    for layer in ("Metal1", "Metal2", "Via1"):
        index = layout.find_layer(*rules.layer(layer))
        region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[layer] = region
    return Layout(
        metal1=list(regions["Metal1"].each()),
        metal2=_boxes(regions["Metal2"].each(), name, "Metal2"),
        via1=_boxes(regions["Via1"].each(), name, "Via1"),
    )


# access points

def via_shapes(rules):
    """Metal1 and Metal2 pads of Via1_XX, Via1_XY, Via1_YX and Via1_YY as (width, height).

    The letters give the long direction of the Metal1 pad and then of the Metal2 pad. Each
    pad is the cut with its enclosure rules around it, which gives the kit's own via sizes.
    """
    cut = _nm(rules["V1.a"], "V1.a")
    metal1 = (cut + 2 * _nm(rules["V1.c"], "V1.c"), cut + 2 * _nm(rules["V1.c1"], "V1.c1"))
    metal2 = (cut + 2 * _nm(rules["M2.c"], "M2.c"), cut + 2 * _nm(rules["M2.c1"], "M2.c1"))
    shapes = {}
    for first in "XY":
        for second in "XY":
            pad1 = metal1[::-1] if first == "X" else metal1
            pad2 = metal2[::-1] if second == "X" else metal2
            shapes[f"Via1_{first}{second}"] = (pad1, pad2)
    return shapes


def _centred(x, y, size):
    width, height = size
    left, bottom = x - width // 2, y - height // 2
    return kdb.Box(left, bottom, left + width, bottom + height)


def _clear(box, boxes, spacing):
    """True if box keeps at least spacing from every one of boxes, corners measured straight."""
    for other in boxes:
        dx = max(0, other.left - box.right, box.left - other.right)
        dy = max(0, other.bottom - box.top, box.bottom - other.top)
        if dx * dx + dy * dy < spacing * spacing:
            return False
    return True


def pin_metal(name, pin, layout):
    """The pin's LEF rects, and as boxes every Metal1 polygon that holds none of them."""
    held = []
    for layer, rect in pin.rects:
        if layer != "Metal1":
            raise PinAccessError(f"{name}: pin {pin.name} has a {layer} port, the check "
                                 f"reads Metal1 pins only")
        found = [polygon for polygon in layout.metal1
                 if (kdb.Region(rect) - kdb.Region(polygon)).is_empty()]
        if not found:
            raise PinAccessError(f"{name}: pin {pin.name} rect {rect} nm lies in no Metal1 shape")
        held += [polygon for polygon in found if polygon not in held]
    if not held:
        raise PinAccessError(f"{name}: pin {pin.name} has no Metal1 shape in the LEF")
    rest = [polygon for polygon in layout.metal1 if polygon not in held]
    return [rect for _, rect in pin.rects], _boxes(rest, name, "Metal1")


def crossings(rect, size):
    """Track crossings whose cut of the given size lies wholly inside rect."""
    low, high = size // 2, size - size // 2
    return {(k * M2_PITCH, j * M1_PITCH)
            for k in range(math.ceil((rect.left + low) / M2_PITCH),
                           math.floor((rect.right - high) / M2_PITCH) + 1)
            for j in range(math.ceil((rect.bottom + low) / M1_PITCH),
                           math.floor((rect.top - high) / M1_PITCH) + 1)}


def legal_points(rects, others, layout, width, rules):
    """Track crossings (x, y) in nm where some Via1 shape reaches the pin legally.

    The router knows the pin only by its LEF rects (the rest of its drawn Metal1 is OBS),
    so the cut must lie inside one of them. The Metal1 pad may still reach past the rect,
    because it merges with the pin's drawn Metal1 and is checked against the other Metal1.
    """
    shapes = via_shapes(rules)
    metal1_space = _nm(rules["M1.b"], "M1.b")
    metal2_space = _nm(rules["M2.b"], "M2.b")
    via_space = _nm(rules["V1.b"], "V1.b")
    size = _nm(rules["V1.a"], "V1.a")

    candidates = set()
    for rect in rects:
        candidates |= crossings(rect, size)

    points = set()
    for x, y in candidates:
        cut = _centred(x, y, (size, size))
        if not _clear(cut, layout.via1, via_space):
            continue
        for pad1, pad2 in shapes.values():
            metal1 = _centred(x, y, pad1)
            metal2 = _centred(x, y, pad2)
            if min(metal1.left, metal2.left) < 0 or max(metal1.right, metal2.right) > width:
                continue
            if _clear(metal1, others, metal1_space) and _clear(metal2, layout.metal2,
                                                               metal2_space):
                points.add((x, y))
                break
    return points


def count_cell(macro, gds_path, rules=None):
    """One row a signal pin of the macro, in the LEF's pin order."""
    rules = rules or default_rules()
    layout = read_gds(gds_path, macro.name, rules)
    pins = macro.signal_pins()
    points = {}
    for pin in pins:
        rects, others = pin_metal(macro.name, pin, layout)
        points[pin.name] = legal_points(rects, others, layout, macro.width, rules)

    rows = []
    for pin in pins:
        found = points[pin.name]
        complement = points.get(f"{pin.name}_N")
        if complement is not None:
            # the copy lands one track up in an N row and one track down in an FS row
            found = {(x, y) for x, y in found
                     if (x + M2_PITCH, y + M1_PITCH) in complement
                     and (x + M2_PITCH, y - M1_PITCH) in complement}
            kind = "true"
        elif pin.name.endswith("_N") and pin.name[:-2] in points:
            kind = "complement"
        else:
            kind = "single"
        rows.append(Row(macro.name, pin.name, kind, len(found)))
    return rows


def check_library(gds_dir, lef_path, rules=None):
    """Rows of every signal pin of every macro of the LEF; each macro needs its GDS."""
    rules = rules or default_rules()
    macros = read_lef(lef_path)
    rows = []
    for macro in macros.values():
        path = Path(gds_dir) / f"{macro.name}.gds"
        if macro.signal_pins():
            rows += count_cell(macro, path, rules)
        else:
            read_gds(path, macro.name, rules)
    if not rows:
        raise PinAccessError(f"{lef_path} has no signal pin in any macro")
    return rows


def worst(rows):
    """The row with the fewest points, the first one on a tie."""
    return min(rows, key=lambda row: row.points)


# report

def _shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def format_report(rows, gds_dir, lef_path):
    header = (f"# Generated by weft.checks.pin_access from {_shown(gds_dir)} and "
              f"{_shown(lef_path)}; do not edit.")
    table = [("cell", "pin", "kind", "points")]
    table += [(row.cell, row.pin, row.kind, str(row.points)) for row in rows]
    widths = [max(len(line[column]) for line in table) for column in range(4)]
    lines = [header]
    for line in table:
        lines.append("  ".join(text.ljust(size) for text, size in zip(line, widths)).rstrip())
    low = worst(rows)
    lines.append("")
    lines.append(f"worst pin: {low.cell} {low.pin}, {low.points} points (limit {LIMIT})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m weft.checks.pin_access",
        description="Count the legal Metal2 access points of every signal pin.")
    parser.add_argument("--report", type=Path, help="also write the report to this file")
    parser.add_argument("--gds", type=Path, default=GDS_DIR, help="folder of CELL.gds files")
    parser.add_argument("--lef", type=Path, default=LEF, help="library LEF")
    args = parser.parse_args(argv)

    try:
        rows = check_library(args.gds, args.lef)
    except (PinAccessError, RuleError) as error:
        print(f"pin access: {error}", file=sys.stderr)
        return 2

    text = format_report(rows, args.gds, args.lef)
    print(text, end="")
    if args.report:
        try:
            args.report.parent.mkdir(parents=True, exist_ok=True)
            args.report.write_text(text)
        except OSError as error:
            print(f"pin access: cannot write {args.report} ({error})", file=sys.stderr)
            return 2

    short = [row for row in rows if row.points < LIMIT]
    for row in short:
        print(f"pin access: {row.cell} {row.pin} has {row.points} points, fewer than {LIMIT}",
              file=sys.stderr)
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())
