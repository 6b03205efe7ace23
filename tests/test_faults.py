"""Planted faults applied to copies of the source, each checked without a rebuild."""

import importlib.util
import shutil
import subprocess
from pathlib import Path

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
