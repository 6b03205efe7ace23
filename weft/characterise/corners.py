"""The corners of the locked specification, and the model lines that signoff loads for them."""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
LIMITS = ROOT / "signoff" / "weft.limits.toml"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PARTS = ("typ", "bcs", "wcs")


class CornerError(Exception):
    pass


def kit_root():
    if not os.environ.get("PDK_ROOT"):
        raise CornerError("PDK_ROOT is not set, so the kit's models cannot be found")
    return Path(os.environ["PDK_ROOT"])


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def model_lines(self):
        """The .lib lines of signoff's own decks at this corner, in the same order."""
        folder = kit_root() / "ihp-sg13g2/libs.tech/ngspice/models"
        diode = self.process if self.process in ("ss", "ff") else "tt"
        sections = (("cornerMOSlv.lib", f"mos_{self.process}"),
                    ("cornerMOShv.lib", f"mos_{self.process}"),
                    ("cornerRES.lib", f"res_{self.res}"),
                    ("cornerCAP.lib", f"cap_{self.cap}"),
                    ("cornerHBT.lib", f"hbt_{self.hbt}"),
                    ("cornerDIO.lib", f"dio_{diode}"))
        lines = [f".lib {folder / name} {section}" for name, section in sections]
        return lines + [f".include {folder / 'sg13g2_bondpad.lib'}"]

    def header(self):
        return self.model_lines() + [".option seed=1", f".temp {self.temp:g}",
                                     f".param vdd={self.vdd:g}"]


def read_corners(path=LIMITS):
    """{name: Corner} from the [[corner]] tables of a limits file; raises CornerError."""
    path = Path(path)
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read the corners of {path}: {error}") from error
    corners = {}
    for entry in entries:
        name = entry.get("name")
        try:
            corner = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"),
                            entry.get("hbt", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {name} lacks or garbles {error}") from error
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {name} has process {corner.process}")
        for part in ("res", "cap", "hbt"):
            if getattr(corner, part) not in PARTS:
                raise CornerError(f"{path}: corner {name} has {part} {getattr(corner, part)}")
        corners[name] = corner
    if not corners:
        raise CornerError(f"{path} has no [[corner]]")
    return corners
