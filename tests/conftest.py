"""Every cell built once for the whole test session."""

import pytest

from weft.cells import CELLS
from weft.layout.build import build


@pytest.fixture(scope="session")
def library():
    return {name: build(cell) for name, cell in CELLS.items()}
