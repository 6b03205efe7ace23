"""The rule table against the kit's DRC values, and the reader's errors."""

import json
import os
import tomllib
from pathlib import Path

import pytest

from weft import KIT
from weft.rules import TABLE, RuleError, Rules

KIT_VALUES = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")

# the kit file spells Metal2 to Metal5 rules as Mn
PREFIXES = {"M2": "Mn"}

# rules that the kit file has no key for
UNMATCHED = ["M2.c1"]

LAYERS = """
grid = 0.005

[layers]
Metal1 = [8, 0]
"""


def kit_rules():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's rule values cannot be read")
    path = Path(root) / KIT / KIT_VALUES
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return json.loads(path.read_text())["drc_rules"]


def kit_key(name):
    prefix, rest = name.split(".", 1)
    return f"{PREFIXES.get(prefix, prefix)}_{rest.replace('.', '_')}"


def table_file(tmp_path, text):
    path = tmp_path / "rules.toml"
    path.write_text(text)
    return path


# values

def test_rules_match_kit():
    kit = kit_rules()
    table = Rules()
    unmatched = []
    wrong = []
    for name, rule in table.rules.items():
        key = kit_key(name)
        if key not in kit:
            unmatched.append(name)
        elif rule.value != kit[key]:
            wrong.append((name, rule.value, key, kit[key]))
    assert wrong == []
    assert unmatched == UNMATCHED
    assert table.grid == kit["grid"]


def test_values_on_grid():
    table = Rules()
    assert table.grid == 0.005
    raw = tomllib.loads(TABLE.read_text())["rule"]
    for name, rule in table.rules.items():
        # areas are in um2, so they lie on the square of the grid
        step = table.grid ** 2 if "area" in raw[name]["about"] else table.grid
        steps = rule.value / step
        assert abs(steps - round(steps)) < 1e-6, (name, rule.value)


# errors

def test_unknown_rule():
    with pytest.raises(RuleError) as caught:
        Rules()["M9.z"]
    assert "M9.z" in str(caught.value)
    assert str(TABLE) in str(caught.value)


def test_unknown_kit():
    with pytest.raises(RuleError, match="nokit"):
        Rules(kit="nokit")


def test_missing_table(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(RuleError, match="missing") as caught:
        Rules(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("text, reason", [
    ("grid = 0.005\n[rule.\"M1.a\"\nvalue = 0.16\n", "cannot be read"),
    (LAYERS, "no 'rule' entry"),
    (LAYERS + '\n[rule."M1.a"]\nlayers = ["Metal1"]\nsection = "5.16 Metal1"\n',
     "M1.a .* lacks value"),
])
def test_garbled_table(tmp_path, text, reason):
    path = table_file(tmp_path, text)
    with pytest.raises(RuleError, match=reason) as caught:
        Rules(path)
    assert str(path) in str(caught.value)


# grid snapping

@pytest.mark.parametrize("value, up", [
    (0.205, 0.205),
    (0.2051, 0.21),
    (0.2099, 0.21),
    (0.1 + 0.2, 0.3),
    (1.0, 1.0),
    (1.0001, 1.005),
])
def test_snap_up(value, up):
    assert Rules().snap_up(value) == up


@pytest.mark.parametrize("value, nearest", [
    (0.205, 0.205),
    (0.2051, 0.205),
    (0.2074, 0.205),
    (0.2076, 0.21),
    (0.1 + 0.2, 0.3),
])
def test_snap(value, nearest):
    assert Rules().snap(value) == nearest
