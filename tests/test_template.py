"""Template arithmetic: sites, rails, the VBN track, free tracks and pin pairs."""

import pytest

from weft import rules
from weft.template import (
    M1_WIRE, M2_PITCH, ROW_HEIGHT, SITE_WIDTH, TRACK_PITCH, TRACKS, VBN_TRACK, PinPair,
    cell_width, free_tracks, m2_x, pair_copy_lands, rail_box, sites_for, track_y, vbn_box,
)

WIDTH = cell_width(4)
EPSILON = 1e-9


# site and row

def test_site_and_row():
    assert SITE_WIDTH == 0.48
    assert ROW_HEIGHT == 7.56
    assert TRACKS == 18
    assert TRACK_PITCH == 0.42
    assert track_y(TRACKS) == ROW_HEIGHT


def test_cell_width():
    assert cell_width(1) == 0.48
    assert cell_width(4) == 1.92
    assert cell_width(25) == 12.0


@pytest.mark.parametrize("sites", range(1, 41))
def test_sites_for_exact_multiple(sites):
    assert sites_for(cell_width(sites)) == sites
    assert sites_for(sum([SITE_WIDTH] * sites)) == sites


@pytest.mark.parametrize("sites", range(1, 41))
@pytest.mark.parametrize("past", [0.001, 0.005, 0.2])
def test_sites_for_just_past(sites, past):
    assert sites_for(cell_width(sites) + past) == sites + 1


@pytest.mark.parametrize("sites", range(1, 20))
@pytest.mark.parametrize("offset", [0.0, 0.005, 0.24])
def test_sites_for_one_site_apart(sites, offset):
    narrow = cell_width(sites) + offset
    wide = narrow + SITE_WIDTH
    assert sites_for(wide) - sites_for(narrow) == 1
    assert sites_for(narrow) - sites_for(wide) == -1


def test_sites_for_small_width():
    assert sites_for(0.1) == 1


# rails and VBN

@pytest.mark.parametrize("pin, edge", [("VSS", 0.0), ("VDD", ROW_HEIGHT)])
def test_rail_box(pin, edge):
    x1, y1, x2, y2 = rail_box(pin, WIDTH)
    assert (x1, x2) == (0.0, WIDTH)
    assert y2 - y1 == pytest.approx(0.60)
    assert (y1 + y2) / 2 == pytest.approx(edge)
    inner = y2 - edge if pin == "VSS" else edge - y1
    assert inner == pytest.approx(0.30)


def test_rail_box_unknown_rail():
    with pytest.raises(ValueError, match="VBN"):
        rail_box("VBN", WIDTH)


def test_vbn_box():
    x1, y1, x2, y2 = vbn_box(WIDTH)
    assert (x1, x2) == (0.0, WIDTH)
    assert y2 - y1 == pytest.approx(0.20)
    assert (y1 + y2) / 2 == pytest.approx(0.84)
    assert track_y(VBN_TRACK) == pytest.approx(0.84)


# free tracks

def wire(track):
    y = track_y(track)
    return y - M1_WIRE / 2, y + M1_WIRE / 2


def test_free_tracks():
    assert free_tracks() == list(range(3, 17))


def test_tracks_next_to_rails_are_too_close():
    table = rules.default()
    vss_top = rail_box("VSS", WIDTH)[3]
    vdd_bottom = rail_box("VDD", WIDTH)[1]
    assert wire(1)[0] - vss_top < table["M1.b"]
    assert vdd_bottom - wire(17)[1] < table["M1.b"]


def test_first_and_last_free_tracks_keep_their_spacing():
    table = rules.default()
    vss_top = rail_box("VSS", WIDTH)[3]
    vdd_bottom = rail_box("VDD", WIDTH)[1]
    vbn_top = vbn_box(WIDTH)[3]
    vbn_bottom = vbn_box(WIDTH)[1]
    low, high = free_tracks()[0], free_tracks()[-1]

    assert wire(low)[0] - vbn_top >= table["M1.b"] - EPSILON
    assert vbn_bottom - vss_top >= table["M1.e"] - EPSILON
    assert wire(low)[0] - vss_top >= table["M1.e"] - EPSILON
    assert vdd_bottom - wire(high)[1] >= table["M1.e"] - EPSILON


# pin pairs

PAIRS = [
    PinPair("A", "A_N", 3, 5, 9),
    PinPair("B", "B_N", 1, 4, 4),
    PinPair("C", "C_N", 0, 3, 15),
]


@pytest.mark.parametrize("pair", PAIRS)
def test_complement_span(pair):
    low, high = pair.true_span()
    assert (low, high) == (pair.low, pair.high)
    assert pair.complement_span() == (low - 1, high + 1)


def bar(column, span):
    half = M1_WIRE / 2
    x = m2_x(column)
    return (x - half, track_y(span[0]) - half, x + half, track_y(span[1]) + half)


@pytest.mark.parametrize("pair", PAIRS)
def test_boxes(pair):
    boxes = pair.boxes()
    assert set(boxes) == {pair.true, pair.complement}
    assert boxes[pair.true] == pytest.approx(bar(pair.column, pair.true_span()))
    assert boxes[pair.complement] == pytest.approx(bar(pair.column + 1, pair.complement_span()))
    for name, column in ((pair.true, pair.column), (pair.complement, pair.column + 1)):
        x1, _, x2, _ = boxes[name]
        assert (x1 + x2) / 2 == pytest.approx(column * M2_PITCH)
        assert x2 - x1 == pytest.approx(M1_WIRE)


def inside(box, x, y):
    return box[0] - EPSILON <= x <= box[2] + EPSILON and box[1] - EPSILON <= y <= box[3] + EPSILON


def copy_lands(column, true_span, complement_span, track, flipped):
    """Place the cell in a row, move a via on the true pin one Metal2 pitch right and one
    track up in row coordinates, and look for it on the complement bar."""
    x, y = m2_x(column), track_y(track)
    if not inside(bar(column, true_span), x, y):
        return False
    row_y = (ROW_HEIGHT - y if flipped else y) + TRACK_PITCH
    x += M2_PITCH
    y = ROW_HEIGHT - row_y if flipped else row_y
    return inside(bar(column + 1, complement_span), x, y)


@pytest.mark.parametrize("pair", PAIRS)
@pytest.mark.parametrize("flipped", [False, True])
def test_copy_lands_on_every_true_track(pair, flipped):
    low, high = pair.true_span()
    for track in range(low, high + 1):
        assert pair_copy_lands(pair, track, flipped), track
        assert copy_lands(pair.column, pair.true_span(), pair.complement_span(), track, flipped)


@pytest.mark.parametrize("pair", PAIRS)
@pytest.mark.parametrize("flipped", [False, True])
def test_copy_outside_true_span_does_not_land(pair, flipped):
    low, high = pair.true_span()
    assert not pair_copy_lands(pair, low - 1, flipped)
    assert not pair_copy_lands(pair, high + 1, flipped)


@pytest.mark.parametrize("pair", PAIRS)
@pytest.mark.parametrize("flipped", [False, True])
def test_copy_lands_agrees_with_geometry(pair, flipped):
    for track in range(0, TRACKS + 1):
        expected = copy_lands(pair.column, pair.true_span(), pair.complement_span(), track,
                              flipped)
        assert pair_copy_lands(pair, track, flipped) == expected, track


def misses(true_span, complement_span, flipped):
    low, high = true_span
    return [track for track in range(low, high + 1)
            if not copy_lands(3, true_span, complement_span, track, flipped)]


def test_extra_track_at_each_end_is_needed():
    low, high = 5, 9

    # a bare complement misses at the top end in N rows and the bottom end in FS rows
    assert misses((low, high), (low, high), flipped=False) == [high]
    assert misses((low, high), (low, high), flipped=True) == [low]

    # the extra track at the top serves N rows, the one at the bottom FS rows
    assert misses((low, high), (low, high + 1), flipped=False) == []
    assert misses((low, high), (low, high + 1), flipped=True) == [low]
    assert misses((low, high), (low - 1, high), flipped=False) == [high]
    assert misses((low, high), (low - 1, high), flipped=True) == []

    assert misses((low, high), (low - 1, high + 1), flipped=False) == []
    assert misses((low, high), (low - 1, high + 1), flipped=True) == []
