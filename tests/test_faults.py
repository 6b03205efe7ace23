"""Planted faults applied to copies of the source, each checked without a rebuild."""

import importlib.util
import shutil
import subprocess
from pathlib import Path

from weft.checks.schematic import agree
from weft.rules import default as default_rules

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
PLACE = Path("weft") / "layout" / "place.py"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_solver_spacing_drops_gat_b(tmp_path):
    copy = tmp_path / PLACE
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / PLACE, copy)
    patch = FAULTS / "solver_spacing.patch"
    subprocess.run(["patch", "-p1", "--batch", "--silent", "-i", str(patch)], cwd=tmp_path,
                   check=True)

    rules = default_rules()
    clean = load(ROOT / PLACE, "clean_place").spacing_table(rules)
    patched = load(copy, "patched_place").spacing_table(rules)
    assert clean[("GatPoly", "GatPoly")] == 180
    assert ("GatPoly", "GatPoly") not in patched

    # the other entries stay as they were
    del clean[("GatPoly", "GatPoly")]
    assert patched == clean


def test_no_compensation_drops_the_zero_and_its_gate(tmp_path):
    sources = [Path("weft") / "cells" / "bias.py", Path("cells") / "weft_bias.cdl"]
    for source in sources:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, tmp_path / source)
    patch = FAULTS / "no_compensation.patch"
    subprocess.run(["patch", "-p1", "--batch", "--silent", "-i", str(patch)], cwd=tmp_path,
                   check=True)

    clean = load(ROOT / sources[0], "clean_bias").bias()
    patched = load(tmp_path / sources[0], "patched_bias").bias()
    names = [device.name for device in clean.devices]
    assert "zero" in names and "compensation" in names
    assert patched.devices == [device for device in clean.devices
                               if device.name not in ("zero", "compensation")]
    # the patched schematic still agrees with the patched cell, so the fault builds
    agree(patched, tmp_path / sources[1])
