"""The converter descriptions: pins, function, pairs, the layout's rules and the schematics."""

from pathlib import Path

import pytest

from weft.cells import CELLS, get
from weft.cells.buffer import DRIVES, LOAD_SEGMENTS, PAIR_LENGTH, SWING, TAIL_LENGTH
from weft.checks.schematic import SchematicError, agree

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "converters"
CONVERTERS = ("weft_m2c", "weft_c2m")


def devices(cell):
    return {device.name: device for device in cell.devices}


def test_registered():
    for name in CONVERTERS:
        assert CELLS[name] is get(name)


@pytest.mark.parametrize("name, ports, cmos", [
    ("weft_m2c", ["A", "A_N", "Y", "VDD", "VSS", "VBN"], {"Y"}),
    ("weft_c2m", ["A", "Y", "Y_N", "VDD", "VSS", "VBN"], {"A"}),
])
def test_pins(name, ports, cmos):
    cell = get(name)
    assert cell.ports == ports
    signals = {pin.name: pin.swing for pin in cell.signal_pins()}
    assert {pin for pin, swing in signals.items() if swing == "cmos"} == cmos
    assert {pin for pin, swing in signals.items() if swing == "mcml"} == set(signals) - cmos


def test_function_and_pairs():
    m2c, c2m = get("weft_m2c"), get("weft_c2m")
    assert m2c.function == {"Y": "A"}
    assert c2m.function == {"Y": "A", "Y_N": "!A"}
    assert m2c.net_pairs == [("A", "A_N")]
    assert c2m.net_pairs == [("Y", "Y_N")]
    assert m2c.tail_current == c2m.tail_current == 100e-6


def test_m2c_sense():
    parts = devices(get("weft_m2c"))
    # the diode is on the A_N side, so the node that A pulls down drives the inverter
    assert parts["mirror"].nets["d"] == parts["mirror"].nets["g"] == parts["in_n"].nets["d"]
    inner = parts["in"].nets["d"]
    assert parts["mirror_out"].nets["d"] == inner
    assert parts["in"].nets["g"] == "A" and parts["in_n"].nets["g"] == "A_N"
    assert parts["inv_n"].nets["g"] == parts["inv_p"].nets["g"] == inner
    assert parts["inv_n"].nets["d"] == parts["inv_p"].nets["d"] == "Y"


def test_c2m_sense():
    parts = devices(get("weft_c2m"))
    complement = parts["inv_n"].nets["d"]
    assert parts["inv_p"].nets["d"] == complement
    assert parts["inv_n"].nets["g"] == parts["inv_p"].nets["g"] == "A"
    assert (parts["in"].nets["g"], parts["in"].nets["d"]) == ("A", "Y_N")
    assert (parts["in_n"].nets["g"], parts["in_n"].nets["d"]) == (complement, "Y")


@pytest.mark.parametrize("name", CONVERTERS)
def test_buffer_sizes_reused(name):
    current, pair_width, tail_width = DRIVES[1]
    parts = devices(get(name))
    assert (parts["tail"].width, parts["tail"].length) == (tail_width, TAIL_LENGTH)
    assert parts["tail"].nets["g"] == "VBN"
    for half in ("in", "in_n"):
        assert (parts[half].width, parts[half].length) == (pair_width, PAIR_LENGTH)
    for load in (device for device in parts.values() if device.kind == "rppd"):
        assert load.segments == LOAD_SEGMENTS
        assert load.resistance == pytest.approx(SWING / current)


@pytest.mark.parametrize("name", CONVERTERS)
def test_layout_rules(name):
    cell = get(name)
    parts = devices(cell)
    for device in cell.devices:
        if device.kind == "pmos":
            assert device.fingers == 1
            assert device.nets["s"] == device.nets["b"] == "VDD"
            assert device.band == "upper"
        elif device.kind == "nmos" and device.nets["g"] != "VBN":
            assert device.fingers == 1
        elif device.kind == "rppd":
            assert device.width == 0.5
            assert device.segments % 2 == 1
            assert device.nets["plus"] == "VDD"

    for left, right in cell.device_pairs:
        first, second = parts[left], parts[right]
        assert (first.kind, first.width, first.length, first.fingers, first.segments) == \
               (second.kind, second.width, second.length, second.fingers, second.segments)
        assert first.band == second.band

    paired = {member for pair in cell.device_pairs for member in pair}
    unpaired = [device.band for device in cell.devices if device.name not in paired]
    assert len(unpaired) == len(set(unpaired)), unpaired


@pytest.mark.parametrize("name", CONVERTERS)
def test_schematic_agrees(name):
    circuit = agree(get(name), ROOT / "cells" / f"{name}.cdl")
    assert circuit.ports == get(name).ports


@pytest.mark.parametrize("name, swapped", [
    ("weft_m2c", "ports A_N A Y"),
    ("weft_c2m", "ports A Y_N Y"),
])
def test_swapped_pins_refused(name, swapped):
    path = CASES / f"{name}_swapped.cdl"
    with pytest.raises(SchematicError, match=swapped):
        agree(get(name), path)
