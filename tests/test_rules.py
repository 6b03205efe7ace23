"""The rule table against the kit's DRC values, and the reader's errors."""

import json
import os
import re
from pathlib import Path

import pytest

from weft import KIT
from weft.rules import NEEDED_LAYERS, NEEDED_RULES, TABLE, RuleError, Rules

PACKAGE = Path(__file__).resolve().parent.parent / "weft"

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


def changed(tmp_path, name, old, new):
    """A copy of the committed table with one line of one rule's entry replaced."""
    text = TABLE.read_text()
    head = f'[rule."{name}"]\n'
    start = text.index(head)
    end = text.find("\n[", start + len(head))
    end = len(text) if end < 0 else end
    entry = text[start:end]
    assert old in entry, (name, old)
    return table_file(tmp_path, text[:start] + entry.replace(old, new, 1) + text[end:])


def without(tmp_path, header):
    """A copy of the committed table without one rule's entry or one layer's line."""
    text = TABLE.read_text()
    if header.startswith("[rule."):
        start = text.index(header)
        end = text.find("\n[", start + 1)
        text = text[:start] + text[end + 1:]
    else:
        text, count = re.subn(rf"^{re.escape(header)} = .*\n", "", text, flags=re.M)
        assert count == 1, header
    return table_file(tmp_path, text)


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


def test_committed_table_reads():
    table = Rules()
    assert table.grid == 0.005
    areas = {name for name, rule in table.rules.items() if rule.unit == "um2"}
    assert areas == {"Act.d", "Gat.e", "pSD.k", "M1.d", "M2.d"}
    # Act.d is no multiple of the grid, which only a length must be
    assert table["Act.d"] == 0.122
    assert [name for name, rule in table.rules.items() if rule.value <= 0] == ["M1.c"]
    for name, rule in table.rules.items():
        step = table.grid ** 2 if rule.unit == "um2" else table.grid
        steps = rule.value / step
        assert abs(steps - round(steps)) < 1e-6, (name, rule.value)


def test_needed_names_are_the_ones_the_package_reads():
    """Every rule and layer of the table that the package names outside the rule test is
    in the needed lists, and every name in the lists is read somewhere."""
    table = Rules()
    named = set()
    for path in PACKAGE.rglob("*.py"):
        if path.name in ("rule_test.py", "rules.py"):
            continue
        named |= set(re.findall(r"[\"']([A-Za-z0-9_.]+)[\"']", path.read_text()))
    assert set(NEEDED_RULES) == named & set(table.rules)
    assert set(NEEDED_LAYERS) == named & set(table.layers)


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
    (LAYERS + '\n[rule]\n"M1.a" = 0.16\n', "M1.a .* is not a table"),
    (LAYERS.replace("grid = 0.005", "grid = 0") + '\n[rule."M1.a"]\nvalue = 0.16\n',
     "grid 0 is not a positive number"),
    (LAYERS.replace("grid = 0.005", 'grid = "0.005"') + '\n[rule]\n', "grid '0.005'"),
    (LAYERS.replace("[8, 0]", "[8]") + '\n[rule]\n', "layer Metal1 .* not \\[GDS layer"),
    (LAYERS.replace("[8, 0]", '[8, "0"]') + '\n[rule]\n', "layer Metal1 .* not \\[GDS layer"),
    (b"grid = 0.005\n\xff\n", "cannot be read"),
    ("grid = 0.005\nlayers = 3\nrule = 3\n", "layers and rule must be tables"),
])
def test_garbled_table(tmp_path, text, reason):
    path = tmp_path / "rules.toml"
    path.write_bytes(text if isinstance(text, bytes) else text.encode())
    with pytest.raises(RuleError, match=reason) as caught:
        Rules(path)
    assert str(path) in str(caught.value)


# values the generator cannot draw from, each naming the rule and the file

@pytest.mark.parametrize("name, old, new, reason", [
    ("M1.b", "value = 0.18", 'value = "0.18"', "value '0.18' is not a number"),
    ("M1.b", "value = 0.18", "value = true", "value True is not a number"),
    ("M1.b", "value = 0.18", "value = nan", "value nan is not a number"),
    ("M1.b", "value = 0.18", "value = [0.18]", "is not a number"),
    ("M1.b", "value = 0.18", "value = -0.18", "value -0.18 um is not positive"),
    ("EXTB.b", "value = 0.31", "value = -0.31", "value -0.31 um is not positive"),
    ("M1.b", "value = 0.18", "value = 0", "value 0 um is not positive"),
    ("M1.b", "value = 0.18", "value = -0.005", "value -0.005 um is not positive"),
    ("M1.c", "value = 0.0", "value = -0.005", "value -0.005 um is not positive"),
    ("M1.c", "may_be_zero = true", 'may_be_zero = "yes"', "may_be_zero 'yes'"),
    ("M1.a", "value = 0.16", "value = 0.163", "value 0.163 um is off the table's grid of 0.005"),
    ("M1.b", "value = 0.18", "value = 0.181", "value 0.181 um is off the table's grid"),
    ("M1.b", "value = 0.18", "value = 0.1801", "value 0.1801 um is off the table's grid"),
    ("Act.d", "value = 0.122", "value = 0.12201", "0.12201 um2 is off the table's grid of 2.5e-05"),
    ("Act.d", 'unit = "um2"', 'unit = "mm"', "unit 'mm' is none of um, um2"),
    ("M1.b", 'section = "5.16 Metal1"', "section = 5.16", "section 5.16 is not text"),
    ("M1.b", 'layers = ["Metal1"]', 'layers = "Metal1"', "layers 'Metal1' is not a list"),
    ("M1.b", "value = 0.18", "value = 0.18\nvaule = 0.18", "unknown keys vaule"),
    ("M1.b", "value = 0.18", "value = 0.18\nchecked = 1", "checked 1 is not true or false"),
])
def test_bad_value(tmp_path, name, old, new, reason):
    path = changed(tmp_path, name, old, new)
    with pytest.raises(RuleError, match=reason) as caught:
        Rules(path)
    assert f"rule {name} in {path}" in str(caught.value)


@pytest.mark.parametrize("name, old, new", [
    # just inside each limit: the least positive length, a length on the grid, an area on
    # the square of the grid and a zero that the entry allows
    ("M1.b", "value = 0.18", "value = 0.005"),
    ("M1.b", "value = 0.18", "value = 0.185"),
    ("Act.d", "value = 0.122", "value = 0.122025"),
    ("M1.c", "value = 0.0", "value = 0"),
])
def test_value_just_inside_reads(tmp_path, name, old, new):
    value = float(new.split("=")[1])
    assert Rules(changed(tmp_path, name, old, new))[name] == value


def test_zero_needs_the_entry_to_allow_it(tmp_path):
    path = changed(tmp_path, "M1.c", "may_be_zero = true\n", "")
    with pytest.raises(RuleError, match="M1.c .* value 0 um is not positive"):
        Rules(path)


@pytest.mark.parametrize("header, reason", [
    ('[rule."V1.b"]', "lacks rule V1.b, which the cells need"),
    ('[rule."EXTB.b"]', "lacks rule EXTB.b, which the cells need"),
    ("prBoundary", "lacks layer prBoundary, which the cells draw"),
    ("Metal2_text", "lacks layer Metal2_text, which the cells draw"),
])
def test_table_lacking_what_the_cells_need(tmp_path, header, reason):
    path = without(tmp_path, header)
    with pytest.raises(RuleError, match=reason) as caught:
        Rules(path)
    assert str(path) in str(caught.value)


def test_rule_the_cells_do_not_need_may_be_left_out(tmp_path):
    assert "NW.f" not in Rules(without(tmp_path, '[rule."NW.f"]')).rules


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
