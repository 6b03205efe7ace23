"""The flop's schematic bench on cells/weft_dff_ms.cdl and on a copy with Q and Q_N swapped,
and the reader of the margins it prints."""

import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from weft.characterise.corners import read_corners
from weft.characterise.ngspice import ERROR, FAILED, spiceinit
from weft.checks.schematic import SchematicError, simulated

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "dff_ms_schematic.sp"
FAULT = ROOT / "tests" / "faults" / "q_qn_swap.patch"
CASES = ROOT / "tests" / "cases" / "dff_ms_schematic"

# one sample after each rising edge of CLK in the bench
SAMPLES = 8


class BenchError(Exception):
    pass


def netlist(cell_dir, folder, flop="weft_dff_ms"):
    """The flop and the bias cell from their schematics, each kit MOSFET written as the
    subcircuit instance that the kit's ngspice models are; a faulty schematic fails."""
    path = Path(folder) / "cells.sp"
    schematics = [Path(cell_dir) / f"{name}.cdl" for name in (flop, "weft_bias")]
    path.write_text(simulated(schematics))
    return path


def read_samples(text):
    """The margins of Q and Q_N at each sample in mV, and the number of wrong samples.
    An ngspice error, a garbled value, a sample too few or too many, or a count of wrong
    samples that the margins do not give all raise BenchError."""
    for line in text.splitlines():
        if ERROR.search(line):
            raise BenchError(f"ngspice reports {line.strip()[:160]!r}")
    if FAILED.search(text):
        raise BenchError("a measure failed")

    figures = {"q_margin_mv": [], "q_n_margin_mv": [], "wrong_samples": []}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if not equals or name.strip().lower() not in figures:
            continue
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"cannot read {line.strip()!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"{line.strip()!r} is no number")
        figures[name.strip().lower()].append(number)

    for name in ("q_margin_mv", "q_n_margin_mv"):
        if len(figures[name]) != SAMPLES:
            raise BenchError(f"{len(figures[name])} values of {name}, the bench takes {SAMPLES}")
    if len(figures["wrong_samples"]) != 1:
        raise BenchError(f"{len(figures['wrong_samples'])} values of wrong_samples, not one")
    margins = list(zip(figures["q_margin_mv"], figures["q_n_margin_mv"]))
    wrong = sum(1 for q, q_n in margins if q <= 0 or q_n <= 0)
    if figures["wrong_samples"][0] != wrong:
        raise BenchError(f"wrong_samples = {figures['wrong_samples'][0]:g}, "
                         f"the margins give {wrong}")
    return margins, wrong


def run(folder, cells, corner):
    """The bench at a corner on the given netlist, in its own folder."""
    title, body = BENCH.read_text().split("\n", 1)
    lines = [title, *read_corners()[corner].header(), f".include {cells}", body]
    (folder / "deck.sp").write_text("\n".join(lines))
    (folder / ".spiceinit").write_text(spiceinit())
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    return read_samples(result.stdout)


# the bench on the schematic and on the fault

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_every_sample_right(tmp_path, corner):
    margins, wrong = run(tmp_path, netlist(ROOT / "cells", tmp_path), corner)
    assert wrong == 0
    assert all(q > 0 and q_n > 0 for q, q_n in margins)


def test_swapped_q_and_q_n_are_wrong_at_every_sample(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for name in ("weft_dff_ms", "weft_bias"):
        shutil.copy(ROOT / "cells" / f"{name}.cdl", cells)
    subprocess.run(["patch", "-p1", "--batch", "--silent", "-i", str(FAULT)], cwd=tmp_path,
                   check=True)
    committed = (ROOT / "cells" / "weft_dff_ms.cdl").read_text()
    assert (cells / "weft_dff_ms.cdl").read_text() != committed

    margins, wrong = run(tmp_path, netlist(cells, tmp_path), "tt")
    assert wrong == SAMPLES
    assert all(q < 0 and q_n < 0 for q, q_n in margins)


def test_a_missing_schematic_fails(tmp_path):
    shutil.copy(ROOT / "cells" / "weft_bias.cdl", tmp_path)
    with pytest.raises(SchematicError, match="schematic is missing"):
        netlist(tmp_path, tmp_path)


# the reader

RIGHT = (CASES / "right.out").read_text()


def test_a_right_log_reads():
    margins, wrong = read_samples(RIGHT)
    assert len(margins) == SAMPLES
    assert wrong == 0


@pytest.mark.parametrize("old, new, wrong", [
    # a margin at zero is wrong, one just above it right
    ("q_margin_mv = 2.022984e+02\n", "q_margin_mv = 0\n", 1),
    ("q_margin_mv = 2.022984e+02\n", "q_margin_mv = 1e-3\n", 0),
    # either output alone makes a sample wrong
    ("q_n_margin_mv = 2.069700e+02\n", "q_n_margin_mv = -1e-3\n", 1),
    ("q_margin_mv = 2.042258e+02\n", "q_margin_mv = -1e-3\n", 1),
])
def test_margin_at_its_limit(old, new, wrong):
    assert old in RIGHT
    text = RIGHT.replace(old, new, 1).replace("wrong_samples = 0.000000e+00",
                                              f"wrong_samples = {wrong}")
    assert read_samples(text)[1] == wrong


@pytest.mark.parametrize("old, new, reason", [
    ("wrong_samples = 0.000000e+00", "wrong_samples = 1.000000e+00", "the margins give 0"),
    ("q_margin_mv = 2.022984e+02\n", "q_margin_mv = 0\n", "the margins give 1"),
    ("wrong_samples = 0.000000e+00\n", "", "0 values of wrong_samples"),
    ("q_margin_mv = 2.022984e+02\n", "", "7 values of q_margin_mv"),
    ("q_n_margin_mv = 2.069700e+02\n", "q_n_margin_mv = 2.069700e+02\n" * 2,
     "9 values of q_n_margin_mv"),
    ("q_margin_mv = 2.022984e+02", "q_margin_mv = nan", "is no number"),
    ("q_margin_mv = 2.022984e+02", "q_margin_mv = 2.02298.4e+02", "cannot read"),
    ("No. of Data Rows", "Error: no such vector q\nNo. of Data Rows", "ngspice reports"),
])
def test_garbled_log_fails(old, new, reason):
    assert old in RIGHT
    with pytest.raises(BenchError, match=reason):
        read_samples(RIGHT.replace(old, new, 1))


def test_an_empty_log_fails():
    with pytest.raises(BenchError, match="0 values of q_margin_mv"):
        read_samples("")
