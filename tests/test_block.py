"""The built block against the hand calculation of doc/block.rst (make library builds it)."""

from pathlib import Path

import pytest

from weft.checks import rail_current

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "build" / "block" / "weft_block.odb"
LIBRARIES = [ROOT / "lib" / "weft_tt.lib", ROOT / "lib" / "weft_ss.lib"]

# the cells left of the first VDD strap, at 23.04 um, on the rail at y = 30.24 um, with
# their centres as doc/block.rst gives them
HAND_CELLS = {"stage6": 17.04, "stage7": 22.32}


@pytest.fixture(scope="module")
def block():
    if not BLOCK.is_file():
        pytest.fail(f"{BLOCK} is missing; make library writes it")
    return rail_current.read_block(BLOCK)


def test_worst_rail_matches_the_hand_sum(block):
    centres = {item["name"]: (item["x0"] + item["x1"]) / 2 for item in block["instances"]}
    for name, centre in HAND_CELLS.items():
        assert centres[name] == pytest.approx(centre, abs=1e-3), \
            f"{name} has moved; redo the hand calculation in doc/block.rst"

    # the first strap takes the whole current of every cell left of it
    hand = 0.1008 + 0.2027

    currents = rail_current.cell_currents(LIBRARIES)
    results = rail_current.evaluate(block, currents, str(BLOCK))
    worst = max(results, key=lambda result: result.density)
    assert (worst.net, worst.y, worst.x, worst.side) == (
        "VDD", pytest.approx(30.24), pytest.approx(23.04), "left")
    assert worst.current == pytest.approx(hand, rel=0.002)
    assert worst.density == pytest.approx(hand / 0.6, rel=0.002)


def test_one_vbn_net_with_straps_at_both_edges(block):
    straps = sorted({round((wire["x0"] + wire["x1"]) / 2, 3) for wire in block["wires"]
                     if wire["net"] == "VBN" and wire["layer"] == "Metal4"})
    rows = block["rows"]
    left = min(row["x0"] for row in rows)
    right = max(row["x1"] for row in rows)
    assert len(straps) >= 3
    assert straps[0] - left < 3 and right - straps[-1] < 3
    assert all(b - a <= 60 for a, b in zip(straps, straps[1:]))
