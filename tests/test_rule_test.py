"""The rule test: its judgement and report reader on small cases, and the kit's deck on one rule."""

from pathlib import Path

import klayout.db as kdb
import pytest

from weft.checks.rule_test import (
    CASES, CONTROLS, Case, RuleTestError, check, dimensions, draw, judge, m1_a, m1_b, main,
    read_label_counts, read_report, run_deck, uncovered,
)
from weft.rules import Rules

ROOT = Path(__file__).resolve().parent.parent
CASE_DIR = ROOT / "tests" / "cases" / "rule_test"
TABLE = ROOT / "rules" / "sg13g2.toml"

SMALL = [Case("M1.a", m1_a), Case("M1.b", m1_b)]
METAL1 = [control for control in CONTROLS if control.layer in ("Metal1", "Metal1_text")]

# the places of the markers in past.lyrdb, in um
REGIONS = {
    "M1.a": kdb.DBox(0, 0, 4, 4),
    "M1.b": kdb.DBox(8, 0, 12, 4),
    "control Metal1": kdb.DBox(16, 0, 20, 4),
    "control Metal1_text": kdb.DBox(24, 0, 28, 4),
}
LABELS = {"Metal1_text": 1}
COUNTS = {"metal1_text": 1}


def report(name):
    return read_report(CASE_DIR / f"{name}.lyrdb")


def unchecked(tmp_path, name):
    """A copy of the rule table with one rule marked as unchecked by the deck."""
    text = TABLE.read_text().replace(f'[rule."{name}"]\n', f'[rule."{name}"]\nchecked = false\n')
    path = tmp_path / "sg13g2.toml"
    path.write_text(text)
    rules = Rules(path)
    assert not rules.rules[name].checked
    return rules


def small_judge(rules=None, inside="clean", past="past", status=0, regions=REGIONS,
                counts=COUNTS):
    inside = report(inside) if isinstance(inside, str) else inside
    past = report(past) if isinstance(past, str) else past
    return judge(rules or Rules(), SMALL, METAL1, regions, status, inside, past, counts, LABELS)


# judgement

def test_small_case_passes():
    outcome = small_judge()
    assert outcome.passed, outcome.failures
    assert [row.verdict for row in outcome.rows] == ["pass", "pass"]
    assert [row.past for row in outcome.rows] == ["flagged by own rule"] * 2


def test_flagged_inside_fails():
    outcome = small_judge(inside="past")
    assert not outcome.passed
    assert "M1.a: inside structure flagged by M1.a" in outcome.failures


def test_inside_exit_status_fails():
    outcome = small_judge(status=1)
    assert "run_drc.py exited 1 on the inside file" in outcome.failures


def test_unflagged_past_fails():
    past = report("past")
    past.markers = [marker for marker in past.markers if marker.category != "M1.b"]
    outcome = small_judge(past=past)
    assert outcome.failures == ["M1.b: past structure not flagged"]


def test_past_flagged_by_other_rules_only_fails():
    past = report("past")
    past.markers = [marker if marker.category != "M1.b" else
                    type(marker)("Cnt.h", marker.box) for marker in past.markers]
    outcome = small_judge(past=past)
    assert outcome.failures == ["M1.b: past structure flagged by other rules (Cnt.h)"]


def test_unchecked_rule_that_is_flagged_fails(tmp_path):
    outcome = small_judge(rules=unchecked(tmp_path, "M1.b"))
    assert outcome.failures == ["M1.b: marked unchecked but its past structure is flagged by it"]


def test_unchecked_rule_left_unflagged_is_a_listed_miss(tmp_path):
    past = report("past")
    past.markers = [marker for marker in past.markers if marker.category != "M1.b"]
    outcome = small_judge(rules=unchecked(tmp_path, "M1.b"), past=past)
    assert outcome.passed, outcome.failures
    assert [row.verdict for row in outcome.rows] == ["pass", "listed miss"]


def test_marker_just_outside_its_region_fails():
    # the M1.b marker ends at x = 9.475 um
    regions = dict(REGIONS, **{"M1.b": kdb.DBox(9.3, 0, 9.47, 4)})
    outcome = small_judge(regions=regions)
    assert "past: M1.b marker outside every structure" in outcome.failures
    regions["M1.b"] = kdb.DBox(9.3, 0, 9.475, 4)
    assert small_judge(regions=regions).passed


def test_undeclared_category_of_a_checked_rule_fails():
    inside = report("clean")
    inside.categories.discard("M1.b")
    outcome = small_judge(inside=inside)
    assert any("inside report declares no category M1.b" in failure
               for failure in outcome.failures)


def test_control_unflagged_fails():
    past = report("past")
    past.markers = [marker for marker in past.markers if marker.box.left < 16]
    outcome = small_judge(past=past)
    assert outcome.failures == ["control Metal1: past not flagged by M1.a"]


def test_label_count_differs_fails():
    outcome = small_judge(counts={"metal1_text": 0})
    assert outcome.failures == ["control Metal1_text: the deck read 0 labels where 1 were drawn"]
    outcome = small_judge(counts={"metal1_text": 2})
    assert outcome.failures == ["control Metal1_text: the deck read 2 labels where 1 were drawn"]


def test_every_rule_and_layer_is_covered():
    rules = Rules()
    assert uncovered(rules, CASES, CONTROLS) == []
    fewer = [case for case in CASES if case.rule != "Sal.e"]
    assert uncovered(rules, fewer, CONTROLS) == ["Sal.e: no structure draws this rule"]
    fewer = [control for control in CONTROLS if control.layer != "PolyRes"]
    assert uncovered(rules, CASES, fewer) == ["layer PolyRes: no control is drawn on it"]


# drawing

def test_dimensions_step_one_grid_past():
    rules = Rules()

    def sizes(rule, kind="min", side=0):
        return dimensions(Case(rule, m1_a, kind, side), rules.rules[rule], rules.grid)

    assert sizes("M1.a") == (160, 155)
    assert sizes("V1.a", "max") == (190, 195)
    assert sizes("M1.d", "area", 180) == (500, 495)
    with pytest.raises(RuleTestError, match="not 170 nm times"):
        sizes("M1.d", "area", 170)


def test_structures_stay_apart(tmp_path):
    rules = Rules()
    inside = draw(rules, CASES, CONTROLS, False, tmp_path / "inside.gds")
    past = draw(rules, CASES, CONTROLS, True, tmp_path / "past.gds")
    assert inside.regions.keys() == past.regions.keys()
    regions = [inside.regions[name] + past.regions[name] for name in inside.regions]
    for i, first in enumerate(regions):
        for second in regions[i + 1:]:
            assert not first.overlaps(second)


# result database

@pytest.mark.parametrize("name, message", [
    ("garbled", "does not parse"),
    ("no_categories", "sections"),
    ("unknown_value", "is not a shape"),
    ("unknown_element", "unknown element <waived>"),
    ("undeclared", "M9.z is not declared"),
    ("other_cell", "not the top cell"),
])
def test_report_reader_refuses(name, message):
    with pytest.raises(RuleTestError, match=message):
        report(name)


def test_report_reader_reads_markers():
    past = report("past")
    assert past.top == "rule_test"
    assert past.categories == {"M1.a", "M1.b", "Cnt.h"}
    assert [(marker.category, marker.box) for marker in past.markers] == [
        ("M1.a", kdb.DBox(1, 1, 1.155, 2)),
        ("M1.b", kdb.DBox(9.3, 1, 9.475, 1.5)),
        ("M1.a", kdb.DBox(17, 1, 17.155, 2)),
    ]


def test_missing_report_fails(tmp_path):
    with pytest.raises(RuleTestError, match="is missing"):
        read_report(tmp_path / "none.lyrdb")
    # a deck that exits 0 and writes nothing
    with pytest.raises(RuleTestError, match="result database .* is missing"):
        check(Rules(), SMALL, METAL1, tmp_path, deck=CASE_DIR / "silent_drc.py")


def test_relative_work_folder_reaches_the_deck(tmp_path, monkeypatch):
    # the deck runs inside its run folder, where a relative path names nothing
    monkeypatch.chdir(tmp_path)
    Path("work").mkdir()
    Path("work/inside.gds").write_text("")
    run = run_deck(Path("work/inside.gds"), Path("work"), deck=CASE_DIR / "echo_drc.py")
    assert run.status == 0
    assert Path("work/inside_run/path.txt").read_text() == str(tmp_path / "work" / "inside.gds")


def test_label_counts():
    assert read_label_counts(CASE_DIR / "deck.out", ["metal1_text", "metal2_text"]) == {
        "metal1_text": 1, "metal2_text": 0}
    with pytest.raises(RuleTestError, match="no count of metal2_text"):
        read_label_counts(CASE_DIR / "deck_no_count.out", ["metal1_text", "metal2_text"])


# the kit's deck

def test_missing_kit_fails(tmp_path, monkeypatch):
    report_path = tmp_path / "rule_test.txt"
    arguments = ["--report", str(report_path), "--work", str(tmp_path / "work")]
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(arguments) == 1
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert main(arguments) == 1
    assert not report_path.exists()


def test_wrong_datatype_goes_unflagged(tmp_path):
    """M1.a drawn twice, once on Metal1 and once on 8/1, which the deck never reads."""
    rules = Rules()

    def wrong(c, d):
        c.box("Metal1 on 8/1", 0, 0, d, 1000)

    cases = [Case("M1.a", m1_a), Case("M1.a", wrong, variant="8/1")]
    layers = {**rules.layers, "Metal1 on 8/1": (8, 1)}
    outcome, runs = check(rules, cases, [], tmp_path, layers=layers)
    assert runs["inside"].status == 0
    assert [row.verdict for row in outcome.rows] == ["pass", "FAIL"]
    assert outcome.failures == ["M1.a (8/1): past structure not flagged"]
