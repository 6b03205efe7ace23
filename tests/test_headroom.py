"""The headroom bench's shape against doc/headroom.rst, without running ngspice."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = (ROOT / "benches" / "headroom_schematic.sp").read_text()
DOC = (ROOT / "doc" / "headroom.rst").read_text()


def section(text, title):
    """The body of an rst section, up to the next heading."""
    parts = re.split(r"^(.+)\n[-=]{3,}$", text, flags=re.M)
    return parts[parts.index(title) + 1]


def doc_figures(text):
    return set(re.findall(r"``(\w+)``", section(text, "Figures")))


def printed(deck):
    """Every name the deck prints, by print or by a measure."""
    return set(re.findall(r"^\s*(?:print|meas\s+\w+)\s+(\w+)", deck, re.M | re.I))


def missing(deck):
    return sorted(doc_figures(DOC) - printed(deck))


def test_title_line():
    title = DECK.splitlines()[0]
    assert title.strip() and title[0] not in "*."


def test_instantiates_the_latch_and_the_bias():
    cells = {line.split()[-1] for line in DECK.splitlines() if line[:1].lower() == "x"}
    assert {"weft_latch_ms", "weft_bias"} <= cells


def test_prints_every_figure_of_the_doc():
    assert len(doc_figures(DOC)) > 20
    assert missing(DECK) == []


def test_a_figure_left_out_is_caught():
    deck = re.sub(r"^\s*print clock_gm_share_pct\n", "", DECK, flags=re.M)
    assert missing(deck) == ["clock_gm_share_pct"]
