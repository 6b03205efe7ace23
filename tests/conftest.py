"""Cells for the tests: solver runs kept for the session, and the GDS that make library wrote."""

from pathlib import Path

import klayout.db as kdb
import pytest

from weft.cells import CELLS
from weft.layout.build import build
from weft.layout.compose import compose

ROOT = Path(__file__).resolve().parent.parent


class Library(dict):
    """Each cell placed and routed on first use, then kept."""

    def __missing__(self, name):
        cell = CELLS[name]
        built = compose(cell) if cell.slices else build(cell)
        self[name] = built
        return built


@pytest.fixture(scope="session")
def library():
    return Library()


def written_gds(name):
    """The layout of a cell as make library wrote it; a missing file fails the test."""
    path = ROOT / "build" / "gds" / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make library writes it")
    layout = kdb.Layout()
    layout.read(str(path))
    return layout
