"""The built block against the hand calculation of doc/block.rst (make library builds it)."""

from pathlib import Path

import pytest

from weft.checks import rail_current

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "build" / "block" / "weft_block.odb"
LIBRARIES = [ROOT / "lib" / "weft_tt.lib", ROOT / "lib" / "weft_ss.lib"]

# the cells between the VDD straps at 80.64 and 95.04 um on the rail at y = 30.24 um,
# with their centres as doc/block.rst gives them
HAND_CELLS = {"stage5": 81.84, "hold": 82.32, "stage4": 90.48}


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

    # each cell's share to the strap at 80.64 um, by the lever rule
    hand = (0.2027 * 13.20 + 0.1029 * 12.72 + 0.1008 * 4.56) / 14.4

    currents = rail_current.cell_currents(LIBRARIES)
    results = rail_current.evaluate(block, currents, str(BLOCK))
    worst = max(results, key=lambda result: result.density)
    assert (worst.net, worst.y, worst.x, worst.side) == (
        "VDD", pytest.approx(30.24), pytest.approx(80.64), "right")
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
