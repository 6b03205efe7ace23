"""The flop's clock-to-Q against a hand estimate from the latch's own tables.

When CLK rises the master has settled and holds, and the slave opens onto it, so Q moves
one latch clock-to-Q after the edge, not two latch delays. Both estimates are read from the
committed Liberty at the library's smallest slew and 8 fF.
"""

from pathlib import Path

import pytest

from weft.characterise.liberty import LibertyError, read_text, values_of

ROOT = Path(__file__).resolve().parent.parent
SLEW_ROW = 0
LOAD_COLUMN = 2


def cell_group(library, name):
    for group in library.groups:
        if group.kind == "cell" and group.names == [name]:
            return group
    raise LibertyError(f"no cell {name}")


def delay(library, cell, pin, related, types, kind):
    """The table entry of one arc, in ps."""
    for group in cell_group(library, cell).groups:
        if group.kind != "pin" or group.names != [pin]:
            continue
        for timing in group.all("timing"):
            if timing.attributes.get("related_pin") == related \
                    and timing.attributes.get("timing_type") in types:
                return values_of(timing.one(kind))[SLEW_ROW][LOAD_COLUMN] * 1000
    raise LibertyError(f"{cell} has no {kind} from {related} to {pin}")


def library(corner):
    path = ROOT / "lib" / f"weft_{corner}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return read_text(path.read_text())


def estimates(library, kind):
    """(flop clock-to-Q, one latch clock-to-Q, latch D-to-Q) for one output edge."""
    flop = delay(library, "weft_dff_ms", "Q", "CLK", ("rising_edge",), kind)
    clock = delay(library, "weft_latch_ms", "Q", "CK", ("rising_edge",), kind)
    data = delay(library, "weft_latch_ms", "Q", "D", ("combinational",), kind)
    return flop, clock, data


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall"])
def test_clock_to_q_is_one_latch_clock_to_q(corner, kind):
    flop, clock, data = estimates(library(corner), kind)
    assert flop == pytest.approx(clock, rel=0.25)
    # two latch delays in series would be half as fast again
    assert flop < 0.75 * (clock + data)


def test_a_missing_arc_fails():
    text = (ROOT / "lib" / "weft_tt.lib").read_text()
    with pytest.raises(LibertyError):
        delay(read_text(text), "weft_dff_ms", "Q", "D", ("rising_edge",), "cell_rise")
    with pytest.raises(LibertyError):
        delay(read_text(text), "weft_no_such_cell", "Q", "CLK", ("rising_edge",), "cell_rise")


def capacitance(library, cell, pin):
    for group in cell_group(library, cell).groups:
        if group.kind == "pin" and group.names == [pin]:
            return float(group.attributes["capacitance"])
    raise LibertyError(f"{cell} has no pin {pin}")


@pytest.mark.xfail(strict=True, reason=(
    "miss:flop:clock-pair-balance in signoff/pending: CLK_N runs the length of the master on "
    "its through-track, so it carries about 6 fF more wiring than CLK"))
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_clock_pins_load_the_driver_alike(corner):
    lib = library(corner)
    clock = capacitance(lib, "weft_dff_ms", "CLK")
    inverse = capacitance(lib, "weft_dff_ms", "CLK_N")
    assert abs(clock - inverse) <= 0.1 * max(clock, inverse)
