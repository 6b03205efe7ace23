"""Flop characterisation: the decks, the trials and their judgement, the searches' start and the
Liberty's ff group."""

import re
from pathlib import Path

import pytest

from weft.characterise import decks, flop, latch, liberty, ngspice, tables
from weft.characterise.corners import read_corners
from weft.characterise.library import CharacteriseError, CornerBuild
from weft.characterise.search import Search, SearchError
from weft.circuit import SUPPLY_PINS, Cell, Pin

from test_characterise import opensta
from test_latch_characterise import (PS, POINTS, SIZE, crossings, fake_batches,
                                     held_on_the_wrong_side, latch_cell, made_up_figures,
                                     points_of, pwl_of, run_search, stub_netlists,
                                     threshold_of)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flop"


def flop_cell(**changes):
    """A cell shaped as weft_dff_ms, kept apart from weft.cells so that these tests hold while
    the real cell changes."""
    pins = [Pin("D", "INPUT"), Pin("D_N", "INPUT"), Pin("CLK", "INPUT"), Pin("CLK_N", "INPUT"),
            Pin("Q", "OUTPUT"), Pin("Q_N", "OUTPUT"), *SUPPLY_PINS]
    values = dict(name="flop", pins=pins,
                  net_pairs=[("D", "D_N"), ("CLK", "CLK_N"), ("Q", "Q_N")],
                  flop={"clocked_on": "CLK", "next_state": "D"},
                  function={"Q": "IQ", "Q_N": "IQN"}, tail_current=200e-6)
    return Cell(**(values | changes))


def corner_build(tmp_path, cell):
    return CornerBuild(read_corners()["tt"], stub_netlists(tmp_path, cell), tmp_path / "work")


@pytest.fixture
def built(tmp_path):
    """The FlopBuild of the stand-in cell at tt, on empty netlists."""
    cell = flop_cell()
    return flop.FlopBuild(corner_build(tmp_path, cell), cell)


def nominal_of(rise, fall=None):
    """Nominal delays of Q and Q_N at every level and point."""
    return {(level, data_row, clock_row): {"Q": rise, "Q_N": rise if fall is None else fall}
            for level in (0, 1) for data_row in range(POINTS) for clock_row in range(POINTS)}


def clock_crossings(deck, transient=0):
    return crossings(pwl_of(deck, "clk", transient), threshold_of())


# pins and the build

def test_pairs_of_a_flop(built):
    assert built.pairs == (("D", "D_N"), ("CLK", "CLK_N"))
    assert built.group() == {"flop": ("CLK", "D")}


def test_flop_with_another_input_fails(tmp_path):
    cell = flop_cell()
    cell = flop_cell(pins=[*cell.pins, Pin("E", "INPUT", swing="cmos")])
    with pytest.raises(decks.DeckError, match="a flop may have only its next_state and "
                                              "clocked_on pairs as inputs, not D CLK E"):
        flop.FlopBuild(corner_build(tmp_path, cell), cell)


def test_flop_clocked_on_a_complement_fails(tmp_path):
    cell = flop_cell(flop={"clocked_on": "CLK_N", "next_state": "D"})
    with pytest.raises(decks.DeckError, match="clocked_on 'CLK_N' is not the true pin"):
        flop.FlopBuild(corner_build(tmp_path, cell), cell)


def test_flop_without_its_data_fails(tmp_path):
    cell = flop_cell(flop={"clocked_on": "CLK"})
    with pytest.raises(decks.DeckError, match="next_state None"):
        flop.FlopBuild(corner_build(tmp_path, cell), cell)


def test_corner_picks_the_build_of_each_cell(tmp_path):
    build = corner_build(tmp_path, flop_cell())
    stub_netlists(tmp_path, latch_cell())
    assert type(build.sequential(flop_cell())) is flop.FlopBuild
    assert type(build.sequential(latch_cell())) is latch.LatchBuild
    buffer = Cell("buffer", [Pin("A", "INPUT"), Pin("A_N", "INPUT"), Pin("Y", "OUTPUT")],
                  net_pairs=[("A", "A_N")], function={"Y": "A"})
    assert build.sequential(buffer) is None


def test_outputs_settle_on_the_slave_loads(built, tmp_path):
    # the flop's tail is both latches', and a latch of half of it has the same loads
    cell = latch_cell()
    alone = latch.LatchBuild(corner_build(tmp_path, cell), cell)
    assert built.resistance == pytest.approx(alone.resistance) == pytest.approx(4000)
    assert built.wait(20e-15) == pytest.approx(decks.SETTLE + 0.8e-9)


# decks

def test_capture_deck_takes_reopens_turns_and_clocks(built):
    deck, figures, references, switching = built.capture(0.12e-9, 8e-15)
    volts = threshold_of()
    for transient, (start, end) in enumerate(((0.8, 1.2), (1.2, 0.8))):
        data = pwl_of(deck, "d", transient)
        clock = pwl_of(deck, "clk", transient)
        first, reopen, capture = clock_crossings(deck, transient)
        turn, = crossings(data, volts)
        assert first < reopen < turn < capture
        assert capture == pytest.approx(references[decks.EDGES[transient]])
        assert (data[0][1], data[-1][1]) == (start, end)
        assert (clock[0][1], clock[-1][1]) == (0.8, 1.2)
        assert clock[-1][0] - clock[-2][0] == pytest.approx(decks.ramp_time(0.12e-9))
        assert clock[2][0] - clock[1][0] == pytest.approx(decks.ramp_time(decks.QUICK))
        assert turn - reopen == pytest.approx(built.wait(8e-15))
    assert switching == {("rise", "Q"): "rise", ("rise", "Q_N"): "fall",
                         ("fall", "Q"): "fall", ("fall", "Q_N"): "rise"}
    assert "meas tran rise_q_mid when v(q)=0.99996 rise=last" in deck
    assert "cload_q_n q_n 0 8e-15" in deck
    assert ".nodeset v(q)=1 v(q_n)=1 v(vbn)=0.55" in deck
    assert deck.startswith("flop CLK capture towards D high and low")
    assert len(figures) == 12


def test_runs_of_a_flop(built):
    runs, readers = built.runs()
    assert len(runs) == SIZE[0] * SIZE[1] + 8 + 1
    assert {reader[0] for reader in readers[:SIZE[0] * SIZE[1]]} == {"enable"}
    assert runs[0].folder.name == "CLK_t0_l0" and "CLK capture" in runs[0].what
    names = [run.folder.name for run in runs if run.folder.name.startswith("static")]
    assert names == ["static_000", "static_100", "static_001", "static_101", "static_010",
                     "static_110", "static_011", "static_111"]


@pytest.mark.parametrize("clock, edges", [(1, 1), (0, 2)])
def test_state_is_taken_then_held(built, clock, edges):
    deck, figures = built.state_deck(0, clock, 1)
    assert figures == ("supply_current", "out_q", "out_q_n")
    assert len(clock_crossings(deck)) == edges
    clock_points = pwl_of(deck, "clk")
    assert clock_points[-1][1] == (1.2 if clock else 0.8)
    data = pwl_of(deck, "d")
    assert (data[0][1], data[-1][1]) == (1.2, 0.8)
    turn, = crossings(data, threshold_of())
    assert turn > clock_crossings(deck)[-1]
    read = float(re.search(r"find i\(vvdd\) at=(\S+)", deck).group(1))
    end = float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
    assert turn < read < end


def test_state_with_the_data_stored_has_no_data_edge(built):
    deck, _ = built.state_deck(1, 0, 1)
    assert pwl_of(deck, "d") == [(0.0, 1.2)]


def test_charge_deck_moves_the_clock_from_low(built):
    deck, figures = built.charge()
    assert figures == ("charge_rise_d", "charge_fall_d_n", "charge_fall_d", "charge_rise_d_n",
                       "charge_rise_clk", "charge_fall_clk_n", "charge_fall_clk",
                       "charge_rise_clk_n")
    clock = pwl_of(deck, "clk")
    assert clock[0][1] == 0.8 and len(clock_crossings(deck)) == 2


# trials

@pytest.mark.parametrize("kind, offset", [("setup", 180 * PS), ("setup", -12 * PS),
                                          ("hold", 40 * PS), ("hold", -15 * PS)])
def test_trial_places_the_data_at_its_offset(built, kind, offset):
    sources, end, _, lines, figures, _ = built.trial(kind, "rise", 0, 1, offset,
                                                     nominal_of(130 * PS))
    data_points, clock_points = points_of(sources["D"][4:-1]), points_of(sources["CLK"][4:-1])
    data = crossings(data_points, threshold_of())
    first, reopen, capture = crossings(clock_points, threshold_of())
    assert clock_points[-1][0] - clock_points[-2][0] == pytest.approx(decks.ramp_time(0.3e-9))
    if kind == "setup":
        turn, = data
        assert turn == pytest.approx(capture - offset, abs=1e-15)
        assert (data_points[0][1], data_points[-1][1]) == (0.8, 1.2)
    else:
        turn, back = data
        assert turn < capture and back == pytest.approx(capture + offset, abs=1e-15)
        assert (data_points[0][1], data_points[-1][1]) == (1.2, 1.2)
    assert reopen < turn - decks.ramp_time(0.02e-9)
    assert figures == ["rise_q_pushed", "rise_q_end", "rise_q_n_pushed", "rise_q_n_end"]
    pushed = float(re.search(r"at=(\S+)", lines[0]).group(1))
    assert pushed == pytest.approx(capture + 143 * PS, abs=1e-15)
    settled = float(re.search(r"at=(\S+)", lines[1]).group(1))
    assert max(capture, data[-1]) < settled < end


def test_trial_pushes_out_each_output_own_delay(built):
    sources, _, _, lines, _, _ = built.trial("setup", "fall", 1, 0, 50 * PS,
                                             nominal_of(100 * PS, 120 * PS))
    _, _, capture = crossings(points_of(sources["CLK"][4:-1]), threshold_of())
    times = [float(re.search(r"at=(\S+)", line).group(1)) for line in lines]
    assert times[0] == pytest.approx(capture + 110 * PS, abs=1e-15)
    assert times[2] == pytest.approx(capture + 132 * PS, abs=1e-15)


def test_negative_delay_is_pushed_out_by_its_size(built):
    sources, _, _, lines, _, _ = built.trial("hold", "rise", 0, 1, 0.0, nominal_of(-50 * PS))
    _, _, capture = crossings(points_of(sources["CLK"][4:-1]), threshold_of())
    pushed = float(re.search(r"at=(\S+)", lines[0]).group(1))
    assert pushed == pytest.approx(capture - 45 * PS, abs=1e-15)


def judged(built, kind, edge, values):
    *_, figures, judge = built.trial(kind, edge, 0, 0, 50 * PS, nominal_of(130 * PS))
    return judge(dict(zip(figures, values)))


# the threshold is 0.99996 V at tt
@pytest.mark.parametrize("kind, edge, values, works", [
    ("setup", "rise", [1.0, 1.19, 0.9999, 0.8], True),
    ("setup", "rise", [0.9999, 1.19, 0.9999, 0.8], False),
    ("setup", "rise", [1.0, 0.9999, 0.9999, 0.8], False),
    ("setup", "rise", [1.0, 1.19, 1.0, 0.8], False),
    ("setup", "rise", [1.0, 1.19, 0.9999, 1.0], False),
    ("hold", "rise", [0.9999, 0.8, 1.0, 1.19], True),
    ("hold", "rise", [1.0, 0.8, 1.0, 1.19], False),
    ("hold", "rise", [0.9999, 0.8, 0.9999, 1.19], False),
    ("hold", "fall", [1.0, 1.19, 0.9999, 0.8], True),
    ("setup", "fall", [0.9999, 0.8, 1.0, 1.19], True),
])
def test_trial_works_past_the_threshold_on_the_captured_side(built, kind, edge, values, works):
    assert judged(built, kind, edge, values) is works


@pytest.mark.parametrize("case, words", [("hold_cut.out", "printed no rise_q_n_end"),
                                         ("hold_garbled.out", "rise_q_n_end = '1.19.9e+00' "
                                                              "is no number")])
def test_trial_figure_missing_or_garbled_fails(built, case, words):
    *_, figures, _ = built.trial("hold", "rise", 0, 0, 50 * PS, nominal_of(130 * PS))
    with pytest.raises(ngspice.SimulationError, match=re.escape(words)):
        ngspice.read_figures((CASES / case).read_text(), figures, "hold trial")


# searches

def delay_tables(q, q_n, later_fall=0.0):
    """Clock-to-Q tables of both outputs in ns, each fall later_fall after its rise, with each
    row's transition added in ps so that rows can be told apart."""
    def made(value):
        return [[value + tables.TRANSITIONS[row] / 1000 for _ in tables.LOADS]
                for row in range(SIZE[0])]
    return {("enable", output): {"rise": made(value), "fall": made(value + later_fall)}
            for output, value in (("Q", q), ("Q_N", q_n))}


def test_nominal_is_clock_to_q_at_the_clock_transition(built):
    delays = delay_tables(0.13, 0.15, later_fall=0.01)
    for clock_row, transition in enumerate(tables.CONSTRAINT_TRANSITIONS):
        rising = built.nominal(delays, 1, 0, clock_row)
        assert rising["Q"] == pytest.approx((0.13 + transition / 1000) * 1e-9)
        assert rising["Q_N"] == pytest.approx((0.16 + transition / 1000) * 1e-9)
        falling = built.nominal(delays, 0, 1, clock_row)
        assert falling["Q"] == pytest.approx((0.14 + transition / 1000) * 1e-9)
        assert falling["Q_N"] == pytest.approx((0.15 + transition / 1000) * 1e-9)


@pytest.mark.parametrize("q, q_n", [(0.13, 0.15), (0.15, 0.13)])
def test_setup_search_starts_one_clock_to_q_later(built, q, q_n):
    searches, _ = built.searches(delay_tables(q, q_n))
    plain = latch.hand_search("plain", 0.02e-9, 0.3e-9)
    # the slower output at the quick clock edge, whichever of Q and Q_N that is
    later = (0.15 + tables.CONSTRAINT_TRANSITIONS[0] / 1000) * 1e-9
    for edge in decks.EDGES:
        assert searches["setup", edge, 0, 1].estimate == pytest.approx(plain.estimate + later)
        assert searches["hold", edge, 0, 1].estimate == pytest.approx(plain.estimate)
        assert searches["setup", edge, 0, 1].step == plain.step


def test_entry_of_a_flop(built, monkeypatch, tmp_path):
    runs, readers = built.runs()
    decks_run = fake_batches(built, monkeypatch, {"setup": 180.4 * PS, "hold": 38.2 * PS})
    entry = built.entry(312.0, readers, made_up_figures(built, runs, readers))
    assert built.search_runs == len(decks_run) > 0
    assert entry.flop == ("CLK", "D") and entry.latch is None
    assert entry.clocks == ("CLK", "CLK_N")
    assert list(entry.inputs) == ["D", "D_N", "CLK", "CLK_N"]
    assert entry.inputs["CLK"] == pytest.approx((6.0, 6.0))
    assert len(entry.leakage) == 8
    assert "!D&D_N&CLK&!CLK_N&Q&!Q_N" in entry.leakage
    assert [(arc.output, arc.related, arc.sense, arc.timing_type) for arc in entry.arcs] == [
        ("Q", "CLK", "non_unate", "rising_edge"), ("Q", "CLK_N", "non_unate", "falling_edge"),
        ("Q_N", "CLK", "non_unate", "rising_edge"),
        ("Q_N", "CLK_N", "non_unate", "falling_edge")]
    checks = [(check.pin, check.related, check.timing_type) for check in entry.constraints]
    assert checks == [("D", "CLK", "setup_rising"), ("D_N", "CLK", "setup_rising"),
                      ("D", "CLK", "hold_rising"), ("D_N", "CLK", "hold_rising"),
                      ("D", "CLK_N", "setup_falling"), ("D_N", "CLK_N", "setup_falling"),
                      ("D", "CLK_N", "hold_falling"), ("D_N", "CLK_N", "hold_falling")]
    for check in entry.constraints:
        limit = 180.4 if check.timing_type.startswith("setup") else 38.2
        for value in sum(check.values["rise"] + check.values["fall"], []):
            assert limit <= value * 1e3 < limit + 20

    path = tmp_path / "flop.lib"
    path.write_text(liberty.library_text(built.corner, [entry], 0.54))
    cell = liberty.read_text(path.read_text()).one("cell", "flop")
    group = cell.one("ff")
    assert group.names == ["IQ", "IQN"]
    assert group.attributes == {"clocked_on": "CLK", "next_state": "D"}
    assert not cell.all("latch")
    assert cell.one("pin", "CLK_N").attributes["clock"] == "true"
    assert len(cell.one("pin", "D_N").all("timing")) == 4
    code, complaints, output = opensta(path, tmp_path)
    assert code == 0 and not complaints, complaints
    assert "CELLS 1" in output


def test_search_that_never_brackets_names_the_flop(built, monkeypatch):
    runs, readers = built.runs()
    fake_batches(built, monkeypatch, {"setup": 5e-9, "hold": 38.2 * PS})
    with pytest.raises(SearchError, match="flop at tt, setup of rise D, D 0.02 ns, "
                                                "CLK 0.02 ns: no limit"):
        built.entry(312.0, readers, made_up_figures(built, runs, readers))


def test_held_output_on_the_wrong_side_fails(built):
    readers, figures = held_on_the_wrong_side(built, "CLK", 1)
    with pytest.raises(CharacteriseError, match="Q is"):
        built.tables_of(readers, figures)


def test_missing_clock_point_fails(built):
    runs, readers = built.runs()
    figures = made_up_figures(built, runs, readers)
    readers[12] = readers[12][:3] + ({},)
    with pytest.raises(tables.TableError, match="from CLK at transition 0.05 ns, load 8 fF"):
        built.tables_of(readers, figures)


def test_complement_clock_takes_the_other_edge(built):
    searches = {}
    for kind in latch.KINDS:
        for edge in decks.EDGES:
            for data_row in range(POINTS):
                for clock_row in range(POINTS):
                    search = Search("trial", 0.0, 10 * PS)
                    run_search(search, (30 if edge == "rise" else 50) * PS)
                    searches[kind, edge, data_row, clock_row] = search
    checks = built.constraint_tables(searches)
    kinds = {(check.pin, check.related): check.timing_type for check in checks
             if check.timing_type.startswith("hold")}
    assert kinds == {("D", "CLK"): "hold_rising", ("D_N", "CLK"): "hold_rising",
                     ("D", "CLK_N"): "hold_falling", ("D_N", "CLK_N"): "hold_falling"}
    true, complement = checks[0], checks[1]
    assert true.values["rise"] == complement.values["fall"]
