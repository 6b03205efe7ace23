"""The kit's layout rules, read from rules/sg13g2.toml.

Every dimension that the devices, the template and the solver draw comes from here, so a
value is stated once and a rule that is not in the table stops the build with its name.
"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from weft import KIT

TABLE = Path(__file__).resolve().parent.parent / "rules" / "sg13g2.toml"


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


class Rules:
    def __init__(self, path=TABLE, kit=KIT):
        if kit != KIT:
            raise RuleError(f"kit {kit!r} is not supported: WEFT has rules for {KIT} only")
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"rule table {path} is missing")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise RuleError(f"rule table {path} cannot be read: {error}") from error

        try:
            self.grid = float(data["grid"])
            self.layers = {name: tuple(pair) for name, pair in data["layers"].items()}
            entries = data["rule"]
        except KeyError as error:
            raise RuleError(f"rule table {path} has no {error.args[0]!r} entry") from error

        self.rules = {}
        for name, entry in entries.items():
            missing = {"value", "layers", "section"} - set(entry)
            if missing:
                raise RuleError(f"rule {name} in {path} lacks {', '.join(sorted(missing))}")
            for layer in entry["layers"]:
                if layer not in self.layers:
                    raise RuleError(f"rule {name} names layer {layer!r}, which has no GDS number")
            self.rules[name] = Rule(
                name=name,
                value=float(entry["value"]),
                layers=tuple(entry["layers"]),
                section=entry["section"],
                about=entry.get("about", ""),
                checked=entry.get("checked", True),
            )
        self.path = path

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
