"""python3 -m weft.generate and python3 -m weft.characterise on a bad rule table, an unknown
cell and an unknown corner: one line of error, exit status 2 and no traceback."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from weft.characterise.__main__ import main as characterise
from weft.rules import TABLE

from test_rules import changed

ROOT = Path(__file__).resolve().parent.parent


def command(*arguments):
    """(exit status, standard output, standard error) of a weft command run from the root."""
    result = subprocess.run([sys.executable, "-m", *arguments], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    return result.returncode, result.stdout, result.stderr


def one_line(text):
    lines = text.splitlines()
    assert len(lines) == 1, text
    assert "Traceback" not in text
    return lines[0]


# the generator

@pytest.mark.parametrize("cell, name, old, new, reason", [
    ("weft_buf_1", "M1.b", "value = 0.18", "value = -0.18", "M1.b .* -0.18 um is not positive"),
    ("weft_tap", "EXTB.b", "value = 0.31", "value = -0.31", "EXTB.b .* -0.31 um is not positive"),
    ("weft_buf_1", "M1.a", "value = 0.16", "value = 0.161", "M1.a .* off the table's grid"),
    ("weft_buf_1", "Cnt.b", "value = 0.18", 'value = "wide"', "Cnt.b .* is not a number"),
])
def test_generate_refuses_a_bad_rule(tmp_path, cell, name, old, new, reason):
    path = changed(tmp_path, name, old, new)
    status, output, errors = command("weft.generate", "--no-views", "--rules", str(path), cell)
    assert status == 2
    line = one_line(errors)
    assert line.startswith("error: rule ")
    assert str(path) in line
    assert re.search(reason, line), line
    assert "built:" not in output


def test_generate_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text(TABLE.read_text().replace('[rule."Cnt.b"]', '[rule."Cnt.b"', 1))
    status, output, errors = command("weft.generate", "--no-views", "--rules", str(path),
                                     "weft_buf_1")
    assert status == 2
    assert "cannot be read" in one_line(errors)
    assert str(path) in errors


def test_generate_refuses_a_missing_table(tmp_path):
    path = tmp_path / "absent.toml"
    status, _, errors = command("weft.generate", "--rules", str(path), "weft_tap")
    assert status == 2
    assert one_line(errors) == f"error: rule table {path} is missing"


def test_generate_refuses_an_unknown_cell_before_building():
    status, output, errors = command("weft.generate", "--no-views", "weft_tap", "weft_nocell")
    assert status == 2
    line = one_line(errors)
    assert line.startswith("error: no cell named weft_nocell; WEFT has ")
    assert "weft_buf_1" in line and "weft_dff_ms" in line
    assert output == ""


# the characteriser, which refuses before anything is simulated

def test_characterise_refuses_an_unknown_cell(tmp_path, capsys):
    config = tmp_path / "weft.toml"
    config.write_text('[library]\ncells = ["weft_buf_1", "weft_nocell"]\n')
    assert characterise(["tt", "--config", str(config), "--work", str(tmp_path / "work")]) == 2
    line = one_line(capsys.readouterr().err)
    assert line.startswith(f"error: {config}: no cell named weft_nocell; WEFT has ")
    assert not (tmp_path / "work").exists()


def test_characterise_refuses_an_unknown_corner(tmp_path, capsys):
    assert characterise(["ff", "--work", str(tmp_path / "work")]) == 2
    assert one_line(capsys.readouterr().err) == "error: no corner ff; the limits give tt ss"


def test_characterise_refuses_a_garbled_cell_list(tmp_path, capsys):
    config = tmp_path / "weft.toml"
    config.write_text('[library]\ncells = "weft_buf_1"\n')
    assert characterise(["tt", "--config", str(config), "--work", str(tmp_path / "work")]) == 1
    assert "is not a list of cell names" in one_line(capsys.readouterr().err)


def test_characterise_command_has_no_traceback():
    status, output, errors = command("weft.characterise", "ff")
    assert status == 2
    assert one_line(errors) == "error: no corner ff; the limits give tt ss"
