"""The current density in the Metal1 followpin rails of a placed WEFT block, and their strap vias.

Every instance draws a static current (cell_leakage_power over nom_voltage, the largest over the
Liberty files given) as a point load at its centre, from its VDD rail and back into its VSS rail.
A Metal4 strap joins a rail only where its net has vias of all three levels down to Metal1 over
the crossing, and we take these junctions as ideal, so a load splits by the lever rule between the
two junctions around it or goes wholly to the outermost one. The rail current is then largest
beside a junction, and we hold it per um of rail width against the kit's Metal1 rating and the
fewest cuts at any level of a junction against the least count we ask for.
"""

import argparse
import bisect
import json
import math
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from weft.characterise.liberty import LibertyError, read_text

SUPPLIES = ("VDD", "VSS")
RAIL_LAYER = "Metal1"
STRAP_LAYER = "Metal4"

# via levels from rail to strap, bottom and top layer
LEVELS = (("Metal1", "Metal2"), ("Metal2", "Metal3"), ("Metal3", "Metal4"))
CUT_LAYERS = ("Via1", "Via2", "Via3")

# Via1 is rated 0.4 mA a cut, and we ask for three cuts at every level of a rail junction.
MIN_CUTS = 3

# mA per um of width, the DC average rating of Metal1
LIMIT = 1.0

# um, half a database unit
EPSILON = 0.0005

DUMP_SCRIPT = Path(__file__).with_name("odb_dump.py")

# bottom supply by orientation
BOTTOM_NET = {"R0": "VSS", "MY": "VSS", "MX": "VDD", "R180": "VDD"}
OTHER_NET = {"VDD": "VSS", "VSS": "VDD"}

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}

FIELDS = {
    "rows": {"name": str, "orient": str, "x0": float, "y0": float, "x1": float, "y1": float},
    "instances": {
        "name": str, "master": str, "orient": str, "status": str,
        "x0": float, "y0": float, "x1": float, "y1": float,
    },
    "wires": {"net": str, "layer": str, "x0": float, "y0": float, "x1": float, "y1": float},
    "vias": {
        "net": str, "bottom": str, "top": str, "cuts": int,
        "x0": float, "y0": float, "x1": float, "y1": float,
    },
}


class RailError(Exception):
    pass


# Liberty

def _number(text, path, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RailError(f"{path}: {name} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise RailError(f"{path}: {name} is not finite ({text!r})")
    return value


def _unit(text, symbol, path, name):
    match = re.fullmatch(rf"\s*([0-9.eE+-]+)\s*([fpnumk]?){symbol}\s*", text or "")
    if match is None:
        raise RailError(f"{path}: {name} {text!r} is not a unit of {symbol}")
    return _number(match.group(1), path, name) * PREFIXES[match.group(2)]


def cell_currents(paths):
    """The static current of every cell in mA, the largest over the Liberty files."""
    currents = {}
    for path in map(Path, paths):
        try:
            library = read_text(path.read_text())
        except OSError as error:
            raise RailError(f"{path}: the Liberty cannot be read ({error.strerror})") from None
        except (LibertyError, ValueError) as error:
            raise RailError(f"{path}: not a readable Liberty ({error})") from None

        attributes = library.attributes
        for name in ("nom_voltage", "leakage_power_unit"):
            if name not in attributes:
                raise RailError(f"{path}: the Liberty has no {name}")
        volts = _number(attributes["nom_voltage"], path, "nom_voltage")
        volts *= _unit(attributes.get("voltage_unit", "1V"), "V", path, "voltage_unit")
        if volts <= 0:
            raise RailError(f"{path}: nom_voltage is {attributes['nom_voltage']}")
        watts = _unit(attributes["leakage_power_unit"], "W", path, "leakage_power_unit")

        for cell in library.all("cell"):
            name = cell.names[0] if cell.names else None
            if not name:
                raise RailError(f"{path}: a cell group has no name")
            current = 0.0
            if "cell_leakage_power" in cell.attributes:
                power = _number(cell.attributes["cell_leakage_power"], path,
                                f"cell_leakage_power of {name}")
                if power < 0:
                    raise RailError(f"{path}: cell_leakage_power of {name} is negative")
                current = power * watts / volts * 1e3
            currents[name] = max(currents.get(name, 0.0), current)
    return currents


# the placed block

def check_dump(dump, source):
    if not isinstance(dump, dict):
        raise RailError(f"{source}: the dump is not a JSON object")
    for key, fields in FIELDS.items():
        entries = dump.get(key)
        if not isinstance(entries, list):
            raise RailError(f"{source}: the dump has no list of {key}")
        for index, entry in enumerate(entries):
            if not isinstance(entry, dict):
                raise RailError(f"{source}: {key}[{index}] is not an object")
            for name, kind in fields.items():
                value = entry.get(name)
                if kind is float:
                    good = (isinstance(value, (int, float)) and not isinstance(value, bool)
                            and math.isfinite(value))
                elif kind is int:
                    good = isinstance(value, int) and not isinstance(value, bool) and value > 0
                else:
                    good = isinstance(value, str)
                if not good:
                    raise RailError(f"{source}: {key}[{index}] has no usable {name}")
    return dump


def read_dump(path, source=None):
    source = source or path
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RailError(f"{source}: the dump cannot be read ({error.strerror})") from None
    try:
        dump = json.loads(text)
    except ValueError as error:
        raise RailError(f"{source}: the dump is not JSON ({error})") from None
    return check_dump(dump, source)


def _reason(run):
    lines = [line.strip() for line in (run.stderr + "\n" + run.stdout).splitlines() if line.strip()]
    for line in lines:
        if line.startswith("what():"):
            return line
    return lines[-1] if lines else "no message"


def dump_database(path):
    """The placed block of an OpenDB database, read by odb_dump under OpenROAD."""
    path = Path(path)
    if not path.is_file():
        raise RailError(f"{path}: no such database")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise RailError(f"{path}: openroad is not on the PATH, so the database cannot be read")

    with tempfile.TemporaryDirectory(prefix="rail_current_") as folder:
        target = Path(folder) / "block.json"
        command = [openroad, "-threads", "1", "-no_init", "-no_splash", "-exit", "-python",
                   str(DUMP_SCRIPT), str(path.resolve()), str(target)]
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if run.returncode != 0:
            raise RailError(f"{path}: openroad failed with exit {run.returncode} ({_reason(run)})")
        if not target.is_file():
            raise RailError(f"{path}: openroad wrote no dump ({_reason(run)})")
        return read_dump(target, source=path)


def read_block(path):
    path = Path(path)
    if path.suffix == ".json":
        return read_dump(path)
    return dump_database(path)


# rails and junctions

@dataclass
class Junction:
    net: str
    y: float
    x: float
    cuts: tuple

    @property
    def least(self):
        return min(self.cuts)


@dataclass
class Rail:
    net: str
    y: float
    x0: float
    x1: float
    width: float
    straps: list = field(default_factory=list)
    loads: list = field(default_factory=list)
    junctions: list = field(default_factory=list)

    def covers(self, x):
        return self.x0 - EPSILON <= x <= self.x1 + EPSILON


def overlaps(shape, box):
    x0, y0, x1, y1 = box
    return (shape["x0"] < x1 - EPSILON and shape["x1"] > x0 + EPSILON
            and shape["y0"] < y1 - EPSILON and shape["y1"] > y0 + EPSILON)


def via_cuts(vias, net, box):
    """The cuts of the net's vias over the box, one count a level.

    The cuts of every via of one level over the crossing are added, because a junction can be
    built from more than one via array.
    """
    cuts = [0] * len(LEVELS)
    for via in vias:
        if via["net"] == net and overlaps(via, box):
            cuts[LEVELS.index((via["bottom"], via["top"]))] += via["cuts"]
    return tuple(cuts)


def find_rails(dump, source):
    """Metal1 supply wires merged into one rail per net, y and unbroken x extent."""
    pieces = {}
    for wire in dump["wires"]:
        horizontal = wire["x1"] - wire["x0"] > wire["y1"] - wire["y0"]
        if wire["net"] in SUPPLIES and wire["layer"] == RAIL_LAYER and horizontal:
            y = (wire["y0"] + wire["y1"]) / 2
            pieces.setdefault((wire["net"], round(y, 4)), []).append(wire)

    rails = []
    for (net, y), wires in sorted(pieces.items()):
        wires.sort(key=lambda wire: wire["x0"])
        for wire in wires:
            width = wire["y1"] - wire["y0"]
            if rails and rails[-1].net == net and rails[-1].y == y \
                    and wire["x0"] <= rails[-1].x1 + EPSILON:
                rails[-1].x1 = max(rails[-1].x1, wire["x1"])
                rails[-1].width = min(rails[-1].width, width)
            else:
                rails.append(Rail(net, y, wire["x0"], wire["x1"], width))

    for rail in rails:
        if rail.width <= 0:
            raise RailError(f"{source}: the {rail.net} rail at y={rail.y:.3f} um has no width")

    vias = [via for via in dump["vias"]
            if via["net"] in SUPPLIES and (via["bottom"], via["top"]) in LEVELS]
    for wire in dump["wires"]:
        vertical = wire["y1"] - wire["y0"] > wire["x1"] - wire["x0"]
        if wire["net"] not in SUPPLIES or wire["layer"] != STRAP_LAYER or not vertical:
            continue
        x = (wire["x0"] + wire["x1"]) / 2
        for rail in rails:
            if rail.net != wire["net"] or not rail.covers(x) \
                    or not wire["y0"] - EPSILON <= rail.y <= wire["y1"] + EPSILON:
                continue
            crossing = (max(wire["x0"], rail.x0), max(wire["y0"], rail.y - rail.width / 2),
                        min(wire["x1"], rail.x1), min(wire["y1"], rail.y + rail.width / 2))
            cuts = via_cuts(vias, rail.net, crossing)
            if min(cuts) > 0:
                rail.junctions.append(Junction(rail.net, rail.y, round(x, 4), cuts))

    for rail in rails:
        if not rail.junctions:
            raise RailError(f"{source}: the {rail.net} rail at y={rail.y:.3f} um "
                            f"(x {rail.x0:.3f} to {rail.x1:.3f}) has no {rail.net} strap "
                            f"joined to it by vias from {LEVELS[0][0]} to {LEVELS[-1][1]}")

        # two strap pieces at one x make one junction
        merged = {}
        for junction in rail.junctions:
            if junction.x in merged:
                cuts = tuple(map(max, merged[junction.x].cuts, junction.cuts))
                junction = Junction(junction.net, junction.y, junction.x, cuts)
            merged[junction.x] = junction
        rail.junctions = [merged[x] for x in sorted(merged)]
        rail.straps = sorted(merged)
    return rails


def rail_at(rails, net, y, x):
    for rail in rails:
        if rail.net == net and abs(rail.y - y) <= EPSILON and rail.covers(x):
            return rail
    return None


def check_rows(dump, rails, source):
    for row in dump["rows"]:
        name, orient = row["name"], row["orient"]
        if orient not in BOTTOM_NET:
            raise RailError(f"{source}: row {name} has orientation {orient}")
        bottom = BOTTOM_NET[orient]
        for edge, net, y in (("bottom", bottom, row["y0"]), ("top", OTHER_NET[bottom], row["y1"])):
            rail = rail_at(rails, net, y, row["x0"])
            if rail is not None and rail.covers(row["x1"]):
                continue
            if rail is not None:
                raise RailError(f"{source}: the {net} rail on the {edge} edge of row {name} "
                                f"(y={y:.3f} um) ends at x={rail.x1:.3f} um, short of the row end")
            if rail_at(rails, OTHER_NET[net], y, row["x0"]) is not None:
                raise RailError(f"{source}: the {edge} edge of row {name} (y={y:.3f} um) "
                                f"carries {OTHER_NET[net]} where {net} belongs")
            raise RailError(f"{source}: the {edge} edge of row {name} (y={y:.3f} um) has no {net} rail")


def place_loads(dump, rails, currents, source):
    for instance in dump["instances"]:
        name, master, orient = instance["name"], instance["master"], instance["orient"]
        if instance["status"] in ("NONE", "UNPLACED"):
            raise RailError(f"{source}: instance {name} is not placed")
        if master not in currents:
            raise RailError(f"{source}: master {master} of instance {name} is in none of the Liberty files")
        if orient not in BOTTOM_NET:
            raise RailError(f"{source}: instance {name} has orientation {orient}")

        x = (instance["x0"] + instance["x1"]) / 2
        bottom = BOTTOM_NET[orient]
        for net, y in ((bottom, instance["y0"]), (OTHER_NET[bottom], instance["y1"])):
            rail = rail_at(rails, net, y, x)
            if rail is None:
                raise RailError(f"{source}: instance {name} ({master}) at x={x:.3f} um "
                                f"has no {net} rail at y={y:.3f} um")
            if currents[master] > 0:
                rail.loads.append((x, currents[master]))


# currents along a rail

@dataclass
class RailResult:
    net: str
    y: float
    width: float
    straps: int
    load: float
    current: float
    x: float
    side: str
    junction: float
    junction_x: float
    junctions: list

    @property
    def density(self):
        return self.current / self.width


def rail_result(rail):
    """The largest current beside any strap of the rail, and the largest strap junction."""
    straps = rail.straps
    count = len(straps)
    from_left = [0.0] * count
    from_right = [0.0] * count
    direct = [0.0] * count

    for x, current in rail.loads:
        j = bisect.bisect_right(straps, x) - 1
        if j >= 0 and x - straps[j] <= EPSILON:
            direct[j] += current
        elif j + 1 < count and straps[j + 1] - x <= EPSILON:
            direct[j + 1] += current
        elif j < 0:
            from_left[0] += current
        elif j == count - 1:
            from_right[j] += current
        else:
            a, b = straps[j], straps[j + 1]
            from_right[j] += current * (b - x) / (b - a)
            from_left[j + 1] += current * (x - a) / (b - a)

    sides = [(from_left[j], straps[j], "left") for j in range(count)]
    sides += [(from_right[j], straps[j], "right") for j in range(count)]
    current, x, side = max(sides, key=lambda entry: entry[0])
    junction, junction_x = max(
        ((from_left[j] + from_right[j] + direct[j], straps[j]) for j in range(count)),
        key=lambda entry: entry[0])
    return RailResult(rail.net, rail.y, rail.width, count, sum(load for _, load in rail.loads),
                      current, x, side, junction, junction_x, rail.junctions)


def evaluate(dump, currents, source):
    """One result a rail, sorted by y and net."""
    if not dump["rows"]:
        raise RailError(f"{source}: the block has no rows")
    if not dump["instances"]:
        raise RailError(f"{source}: the block has no instances")
    rails = find_rails(dump, source)
    check_rows(dump, rails, source)
    place_loads(dump, rails, currents, source)
    return sorted((rail_result(rail) for rail in rails), key=lambda result: (result.y, result.net))


# report

def fewest_cuts(results):
    """The junction with the least cuts at any level, the first in rail order on a tie."""
    return min((junction for result in results for junction in result.junctions),
               key=lambda junction: junction.least)


def report_lines(source, libraries, results, limit):
    worst = max(results, key=lambda result: result.density)
    junction = max(results, key=lambda result: result.junction)
    fewest = fewest_cuts(results)
    lines = [
        f"rail current of {source}",
        f"Liberty: {', '.join(str(path) for path in libraries)}",
        "",
        f"{'net':<5}{'y (um)':>10}{'width (um)':>12}{'junctions':>11}{'load (mA)':>11}"
        f"{'worst (mA)':>12}{'at x (um)':>11}{'side':>7}{'mA/um':>9}",
    ]
    for result in results:
        lines.append(
            f"{result.net:<5}{result.y:>10.3f}{result.width:>12.3f}{result.straps:>11}"
            f"{result.load:>11.4f}{result.current:>12.4f}{result.x:>11.3f}{result.side:>7}"
            f"{result.density:>9.4f}")

    # via cuts of every junction
    lines += ["", f"{'net':<5}{'y (um)':>10}{'strap x (um)':>14}"
              + "".join(f"{name:>7}" for name in CUT_LAYERS) + f"{'least':>7}"]
    for result in results:
        for entry in result.junctions:
            lines.append(f"{entry.net:<5}{entry.y:>10.3f}{entry.x:>14.3f}"
                         + "".join(f"{cuts:>7}" for cuts in entry.cuts) + f"{entry.least:>7}")

    failed = worst.density > limit or fewest.least < MIN_CUTS
    lines += [
        "",
        f"worst rail: {worst.net} at y={worst.y:.3f} um, {worst.side} of the strap at "
        f"x={worst.x:.3f} um, {worst.density:.4f} mA/um against {limit:g} mA/um",
        f"worst strap junction: {junction.net} strap at x={junction.junction_x:.3f} um "
        f"on the rail at y={junction.y:.3f} um passes {junction.junction:.4f} mA",
        f"fewest via cuts: {fewest.least} at the {fewest.net} strap at x={fewest.x:.3f} um "
        f"on the rail at y={fewest.y:.3f} um, against {MIN_CUTS} at every level",
        "RAIL CURRENT FAIL" if failed else "RAIL CURRENT PASS",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m weft.checks.rail_current",
                                     description="Metal1 rail current and rail via cuts of a placed block")
    parser.add_argument("database", help="placed block (.odb, or a .json dump of odb_dump)")
    parser.add_argument("liberty", nargs="+", help="Liberty files, the largest current of each cell is taken")
    parser.add_argument("--limit", type=float, default=LIMIT, help="mA per um of rail width")
    parser.add_argument("--report", type=Path, help="also write the report here")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.limit > 0:
            raise RailError(f"--limit {arguments.limit} is not a positive current density")
        currents = cell_currents(arguments.liberty)
        dump = read_block(arguments.database)
        results = evaluate(dump, currents, arguments.database)
        lines = report_lines(arguments.database, arguments.liberty, results, arguments.limit)
    except RailError as error:
        # a report left from an earlier run must not stand for this one
        lines = [f"rail current: {error}", "RAIL CURRENT ERROR"]
        if arguments.report:
            arguments.report.write_text("\n".join(lines) + "\n")
        print(lines[0], file=sys.stderr)
        return 2

    text = "\n".join(lines) + "\n"
    print(text, end="")
    if arguments.report:
        arguments.report.write_text(text)
    return 1 if lines[-1] == "RAIL CURRENT FAIL" else 0


if __name__ == "__main__":
    sys.exit(main())
