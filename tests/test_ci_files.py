"""CI files: Makefile targets, .ci/run and the README's commands."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CI_RUN = ROOT / ".ci" / "run"
SHARED = ".." + "/shared"


def read(name):
    return (ROOT / name).read_text(encoding="utf-8")


def test_makefile_targets():
    makefile = read("Makefile")
    for target in ("library", "check", "clean"):
        assert re.search(rf"^{target}:", makefile, re.M), target


@pytest.mark.skipif(shutil.which("make") is None, reason="make is not installed")
def test_makefile_dry_run():
    subprocess.run(["make", "-n", "library", "check", "clean"], cwd=ROOT, check=True,
                   capture_output=True)


def test_ci_run_is_executable():
    assert os.access(CI_RUN, os.X_OK)


def test_ci_run_contents():
    script = CI_RUN.read_text(encoding="utf-8")
    assert "set -euo pipefail" in script
    assert re.search(r"^export HOME=", script, re.M)
    assert "make library" in script
    assert "make check" in script
    assert script.index("make library") < script.index("make check")
    assert "cat signoff/pending" in script
    assert SHARED not in script


def test_readme_commands():
    readme = read("README.md")
    assert "make library" in readme
    assert "make check" in readme
    assert "SIGNOFF PASS" in readme
