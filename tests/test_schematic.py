"""The schematic reader: every cell agrees with its CDL, and faulty files stop it."""

from pathlib import Path

import pytest

from weft.cells import CELLS
from weft.checks.schematic import SchematicError, agree

CELL_DIR = Path(__file__).resolve().parents[1] / "cells"
BUFFER = CELLS["weft_buf_1"]
BUFFER_CDL = CELL_DIR / "weft_buf_1.cdl"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_agrees(name):
    circuit = agree(CELLS[name], CELL_DIR / f"{name}.cdl")
    assert circuit.name == name


def fails(path, reason):
    with pytest.raises(SchematicError, match=reason) as caught:
        agree(BUFFER, path)
    assert str(path) in str(caught.value)


def edited(tmp_path, old, new):
    text = BUFFER_CDL.read_text()
    assert old in text
    path = tmp_path / "weft_buf_1.cdl"
    path.write_text(text.replace(old, new, 1))
    return path


# faulty buffer schematics

@pytest.mark.parametrize("old, new, reason", [
    (".SUBCKT weft_buf_1 A A_N Y Y_N VDD VSS VBN\n", "", "outside the subcircuit"),
    (".ENDS\n", "", "no .ENDS"),
    (".ENDS\n", "Q1 a b c npn\n.ENDS\n", "cannot read 'Q1 a b c npn'"),
    ("sg13_lv_nmos", "nokit_nmos", "nokit_nmos, which is no kit device"),
    ("MNtail tail VBN VSS VSS ", "MNtail tail VBN VSS ", "MNtail has 3 nodes"),
    (".SUBCKT weft_buf_1 A A_N ", ".SUBCKT weft_buf_1 A_N A ", "ports A_N A Y"),
    (".SUBCKT weft_buf_1 ", ".SUBCKT weft_buf_2 ", "subcircuit weft_buf_2, cell weft_buf_1"),
    ("XRload3 load2 Y VSS rppd w=500n l=2.295u\n", "", "'rppd': 5"),
])
def test_faulty_buffer(tmp_path, old, new, reason):
    fails(edited(tmp_path, old, new), reason)


# files that are no schematic

def test_missing_file(tmp_path):
    fails(tmp_path / "absent.cdl", "schematic is missing")


def test_comments_only(tmp_path):
    path = tmp_path / "weft_buf_1.cdl"
    path.write_text("* weft_buf_1\n\n* nothing else\n")
    fails(path, "no .SUBCKT")


def test_binary_garbage(tmp_path):
    path = tmp_path / "weft_buf_1.cdl"
    path.write_bytes(bytes(range(128, 256)) * 4)
    fails(path, "not a text file")
