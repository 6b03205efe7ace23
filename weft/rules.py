"""The kit's layout rules, read from rules/sg13g2.toml.

Every dimension that the devices, the template and the solver draw comes from here, so a
value is stated once. The reader refuses a table that the generator could not draw from:
a value that is missing, not a number, zero or negative, or off the grid, and a table that
lacks a rule or layer the cells need. Each refusal names the rule or layer and the file.
"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from weft import KIT

TABLE = Path(__file__).resolve().parent.parent / "rules" / "sg13g2.toml"

# A length lies on the manufacturing grid and an area on its square. Comparing the number
# of steps with a tolerance keeps 0.122 / 0.005 ** 2 from failing on rounding alone.
UNITS = ("um", "um2")
STEP_TOLERANCE = 1e-6

# rules and layers that the devices, the template, the router, the views and the checks
# read; the rule test draws every rule of the table and needs no list
NEEDED_RULES = (
    "Act.b", "Act.d", "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "EXTB.b",
    "EXTB.c", "Gat.b", "Gat.c", "Gat.d", "M1.a", "M1.b", "M1.c1", "M1.d", "M1.e", "M2.a",
    "M2.b", "M2.c", "M2.c1", "NW.b", "NW.c", "NW.d", "NW.e", "Rppd.a", "Rppd.b", "Rppd.c",
    "Rppd.d", "Rppd.e", "Sal.b", "Sal.c", "Sal.d", "Sal.e", "V1.a", "V1.b", "V1.c",
    "V1.c1", "pSD.b", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1", "pSD.i", "pSD.j", "pSD.n",
)
NEEDED_LAYERS = (
    "Activ", "GatPoly", "Cont", "Metal1", "Metal1_pin", "Metal1_text", "Metal2",
    "Metal2_pin", "Metal2_text", "pSD", "Via1", "SalBlock", "NWell", "EXTBlock", "PolyRes",
    "prBoundary",
)

ENTRY_KEYS = {"value", "layers", "section", "about", "checked", "unit", "may_be_zero"}


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    layers: tuple
    section: str
    about: str
    checked: bool = True
    unit: str = "um"


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _on_grid(value, step):
    steps = value / step
    return abs(steps - round(steps)) < STEP_TOLERANCE


class Rules:
    def __init__(self, path=TABLE, kit=KIT):
        if kit != KIT:
            raise RuleError(f"kit {kit!r} is not supported: WEFT has rules for {KIT} only")
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"rule table {path} is missing")
        try:
            data = tomllib.loads(path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise RuleError(f"rule table {path} cannot be read: {error}") from error
        self.path = path

        try:
            grid, layers, entries = data["grid"], data["layers"], data["rule"]
        except KeyError as error:
            raise RuleError(f"rule table {path} has no {error.args[0]!r} entry") from error
        if not _number(grid) or grid <= 0:
            raise RuleError(f"rule table {path}: grid {grid!r} is not a positive number")
        self.grid = float(grid)
        if not isinstance(layers, dict) or not isinstance(entries, dict):
            raise RuleError(f"rule table {path}: layers and rule must be tables")

        self.layers = {}
        for name, pair in layers.items():
            if (not isinstance(pair, list) or len(pair) != 2
                    or not all(isinstance(n, int) and not isinstance(n, bool) and n >= 0
                               for n in pair)):
                raise RuleError(f"layer {name} in {path}: {pair!r} is not [GDS layer, datatype]")
            self.layers[name] = tuple(pair)

        self.rules = {name: self._rule(name, entry) for name, entry in entries.items()}

        for name in NEEDED_LAYERS:
            if name not in self.layers:
                raise RuleError(f"rule table {path} lacks layer {name}, which the cells draw")
        for name in NEEDED_RULES:
            if name not in self.rules:
                raise RuleError(f"rule table {path} lacks rule {name}, which the cells need")

    def _rule(self, name, entry):
        where = f"rule {name} in {self.path}"
        if not isinstance(entry, dict):
            raise RuleError(f"{where} is not a table of value, layers and section")
        missing = {"value", "layers", "section"} - set(entry)
        if missing:
            raise RuleError(f"{where} lacks {', '.join(sorted(missing))}")
        unknown = set(entry) - ENTRY_KEYS
        if unknown:
            raise RuleError(f"{where} has unknown keys {', '.join(sorted(unknown))}")

        value = entry["value"]
        unit = entry.get("unit", "um")
        if unit not in UNITS:
            raise RuleError(f"{where}: unit {unit!r} is none of {', '.join(UNITS)}")
        if not _number(value):
            raise RuleError(f"{where}: value {value!r} is not a number")
        may_be_zero = entry.get("may_be_zero", False)
        if not isinstance(may_be_zero, bool):
            raise RuleError(f"{where}: may_be_zero {may_be_zero!r} is not true or false")
        if value < 0 or (value == 0 and not may_be_zero):
            raise RuleError(f"{where}: value {value:g} {unit} is not positive")
        step = self.grid if unit == "um" else self.grid ** 2
        if not _on_grid(value, step):
            raise RuleError(f"{where}: value {value:g} {unit} is off the table's grid of "
                            f"{step:g} {unit}")

        layers = entry["layers"]
        if not isinstance(layers, list) or not all(isinstance(layer, str) for layer in layers):
            raise RuleError(f"{where}: layers {layers!r} is not a list of layer names")
        for layer in layers:
            if layer not in self.layers:
                raise RuleError(f"{where} names layer {layer!r}, which has no GDS number")
        for key in ("section", "about"):
            if not isinstance(entry.get(key, ""), str):
                raise RuleError(f"{where}: {key} {entry[key]!r} is not text")
        checked = entry.get("checked", True)
        if not isinstance(checked, bool):
            raise RuleError(f"{where}: checked {checked!r} is not true or false")
        return Rule(name, float(value), tuple(layers), entry["section"], entry.get("about", ""),
                    checked, unit)

    def __getitem__(self, name):
        try:
            return self.rules[name].value
        except KeyError:
            raise RuleError(f"rule {name} is not in the rule table {self.path}") from None

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise RuleError(f"layer {name} is not in the rule table {self.path}") from None

    def snap_up(self, value):
        """Round up to the manufacturing grid."""
        steps = math.ceil(round(value / self.grid, 6))
        return round(steps * self.grid, 6)

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)


_default = None


def default():
    global _default
    if _default is None:
        _default = Rules()
    return _default


def use(path):
    """Reads the table at path and makes it the one that default() gives."""
    global _default
    _default = Rules(path)
    return _default
