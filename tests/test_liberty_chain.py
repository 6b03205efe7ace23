"""Slews through a chain of buffers, from the committed Liberty tables alone."""

import re
from pathlib import Path

import pytest

from weft.characterise.liberty import TEMPLATE

ROOT = Path(__file__).resolve().parent.parent
LOAD_COLUMN = 2
STAGES = 6


def table(text, cell, name):
    """The index of input transitions and one named table of the cell's A to Y arc."""
    body = re.search(rf"cell \({cell}\) \{{(.*?)\n  }}", text, re.S).group(1)
    index = re.search(r'index_1 \("([^"]+)"\)', text).group(1)
    arc = re.search(r'pin \(Y\).*?related_pin : "A";(.*?)\n      }', body, re.S).group(1)
    rows = re.search(rf"{name} \({TEMPLATE}\) \{{\s*values \((.*?)\);", arc, re.S).group(1)
    values = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]+)"', rows)]
    return [float(v) for v in index.split(",")], values


def interpolate(index, column, slew):
    for low, high, a, b in zip(index, index[1:], column, column[1:]):
        if low <= slew <= high:
            return a + (b - a) * (slew - low) / (high - low)
    raise ValueError(f"slew {slew} ns lies outside the table's {index[0]} to {index[-1]} ns")


def chain(corner):
    text = (ROOT / "lib" / f"weft_{corner}.lib").read_text()
    index, values = table(text, "weft_buf_1", "rise_transition")
    column = [row[LOAD_COLUMN] for row in values]
    slews = [index[0]]
    for _ in range(STAGES):
        slews.append(interpolate(index, column, slews[-1]))
    return slews


def test_table_reader_refuses_a_slew_past_the_index():
    with pytest.raises(ValueError, match="outside"):
        interpolate([0.02, 0.05], [1.0, 2.0], 0.051)
    assert interpolate([0.02, 0.05], [1.0, 2.0], 0.05) == 2.0


# signoff times a pin with drive levels between 73.33% and 93.33% of that pin's own swing,
# and an output between those shares of VDD, so an output slew read as the next input's
# slew stands for an edge three times as slow and grows at every stage
@pytest.mark.xfail(strict=True, raises=ValueError, reason=(
    "listed miss miss:liberty:slew-scale: input and output slews of the committed Liberty "
    "are on different scales"))
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_slew_settles_along_a_chain(corner):
    slews = chain(corner)
    assert slews[-1] < 2 * slews[2]
