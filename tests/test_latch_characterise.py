"""Latch characterisation: the bisection, the decks, the trials' judgement and the Liberty."""

import re
from pathlib import Path

import pytest

from weft.characterise import decks, latch, liberty, logic, ngspice, tables
from weft.characterise.corners import read_corners
from weft.characterise.library import CharacteriseError, CornerBuild
from weft.characterise.search import Search, SearchError
from weft.circuit import SUPPLY_PINS, Cell, Pin

from test_characterise import opensta

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "latch"
SIZE = (len(tables.TRANSITIONS), len(tables.LOADS))
POINTS = len(tables.CONSTRAINT_TRANSITIONS)
PS = 1e-12


def latch_cell(**changes):
    """A cell shaped as weft_latch_ms, kept apart from weft.cells so that these tests hold
    while the real cell changes."""
    pins = [Pin("D", "INPUT"), Pin("D_N", "INPUT"), Pin("CK", "INPUT"), Pin("CK_N", "INPUT"),
            Pin("Q", "OUTPUT"), Pin("Q_N", "OUTPUT"), *SUPPLY_PINS]
    values = dict(name="latch", pins=pins,
                  net_pairs=[("D", "D_N"), ("CK", "CK_N"), ("Q", "Q_N")],
                  latch={"enable": "CK", "data": "D"}, function={"Q": "IQ", "Q_N": "IQN"},
                  tail_current=100e-6)
    return Cell(**(values | changes))


def stub_netlists(folder, cell):
    (folder / f"{cell.name}.spice").write_text(
        f".subckt {cell.name} {' '.join(cell.ports)}\n.ends\n")
    (folder / "weft_bias.spice").write_text(".subckt weft_bias VDD VSS VBN\n.ends\n")
    return decks.Netlists(folder)


@pytest.fixture
def built(tmp_path):
    """The LatchBuild of the stand-in cell at tt, on empty netlists."""
    cell = latch_cell()
    build = CornerBuild(read_corners()["tt"], stub_netlists(tmp_path, cell), tmp_path / "work")
    return latch.LatchBuild(build, cell)


def points_of(text):
    numbers = [float(word) for word in text.split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def pwl_of(deck, pin, transient=0):
    """The PWL points of a source in the netlist (transient 0) or in a later alter."""
    if transient == 0:
        text = re.search(rf"^v{pin} {pin} 0 pwl\(([^)]*)\)", deck, re.M).group(1)
    else:
        text = re.findall(rf"^alter @v{pin}\[pwl\] = \[ ([^\]]*) \]", deck, re.M)[transient - 1]
    return points_of(text)


def crossings(points, volts):
    """Every time at which a ramp of PWL points passes a voltage."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1 and min(v0, v1) <= volts <= max(v0, v1):
            found.append(t0 + (t1 - t0) * (volts - v0) / (v1 - v0))
    return found


def threshold_of(vdd=1.2):
    """The volts at which an MCML input crosses the library's threshold, either way."""
    low = decks.low_level(vdd)
    return low + (vdd - low) * decks.DELAY_PCT / 100


def nominal_of(delay):
    """The same nominal delay of every output, at every level and point."""
    return {(level, data_row, clock_row): {"Q": delay, "Q_N": delay}
            for level in (0, 1) for data_row in range(POINTS) for clock_row in range(POINTS)}


def flat(value):
    return [[value] * SIZE[1] for _ in range(SIZE[0])]


def square(value):
    return [[value] * POINTS for _ in range(POINTS)]


# the search

def run_search(search, limit):
    while (offset := search.next()) is not None:
        search.record(offset, offset >= limit)
    return search.result


@pytest.mark.parametrize("limit", [23.4 * PS, -47.0 * PS, 0.0])
def test_search_ends_just_above_the_limit(limit):
    search = Search("trial", 10 * PS, 10 * PS)
    found = run_search(search, limit)
    low, high = search.bounds()
    assert low < limit <= found == high
    assert found - low <= 10 * PS * 2 ** 3 / 2 ** search.halvings


def test_limit_at_the_last_step_is_bracketed():
    # steps of 10, 20, 40 and 80 ps reach 150 ps above the estimate
    assert run_search(Search("trial", 0.0, 10 * PS), 150 * PS) == pytest.approx(150 * PS)


def test_limit_just_past_the_last_step_fails():
    search = Search("trial", 0.0, 10 * PS)
    with pytest.raises(SearchError, match="trial: no limit between 0 and 150 ps, where every "
                                          "trial failed"):
        run_search(search, 150.001 * PS)
    assert len(search.trials) == 1 + search.reaches


def test_search_that_always_works_fails():
    with pytest.raises(SearchError, match="every trial worked"):
        run_search(Search("trial", 0.0, 10 * PS), -1.0)


def test_search_counts_its_trials():
    search = Search("trial", 0.0, 10 * PS, reaches=4, halvings=5)
    run_search(search, 31 * PS)
    # the estimate, three steps out (10, 30, 70 ps) and five halvings
    assert len(search.trials) == 1 + 3 + 5


def test_result_before_the_end_fails():
    search = Search("trial", 0.0, 10 * PS)
    search.record(search.next(), False)
    with pytest.raises(SearchError, match="has not ended"):
        search.result


# the latch's pins and state

def test_state_of_an_open_latch():
    cell = latch_cell()
    levels = {"D": 1, "D_N": 0, "CK": 1, "CK_N": 0}
    assert logic.state(cell, levels) == levels | {"IQ": 1, "IQN": 0}
    held = {"D": 1, "D_N": 0, "CK": 0, "CK_N": 1}
    assert logic.state(cell, held) == held
    with pytest.raises(logic.FunctionError, match="IQ"):
        logic.evaluate(logic.parse("IQ"), logic.state(cell, held))
    buffer = Cell("buffer", [Pin("A", "INPUT"), Pin("A_N", "INPUT"), Pin("Y", "OUTPUT")],
                  net_pairs=[("A", "A_N")], function={"Y": "A"})
    assert logic.state(buffer, {"A": 1, "A_N": 0}) == {"A": 1, "A_N": 0}


def test_pairs_of_a_latch():
    assert latch.pairs(latch_cell()) == (("D", "D_N"), ("CK", "CK_N"))


def test_latch_with_another_input_fails():
    cell = latch_cell()
    cell = latch_cell(pins=[*cell.pins, Pin("E", "INPUT", swing="cmos")])
    with pytest.raises(decks.DeckError, match="only its data and enable pairs"):
        latch.pairs(cell)


def test_latch_enabled_by_a_complement_fails():
    with pytest.raises(decks.DeckError, match="enable 'CK_N' is not the true pin"):
        latch.pairs(latch_cell(latch={"enable": "CK_N", "data": "D"}))


# decks

def test_transparent_deck_holds_the_clock_high(built):
    deck, figures, _, switching = built.bench.edge(("D", "D_N"), (1,), 0.02e-9, 1e-15,
                                                   4000, built.neutral())
    assert switching == {("rise", "Q"): "rise", ("rise", "Q_N"): "fall",
                         ("fall", "Q"): "fall", ("fall", "Q_N"): "rise"}
    assert "vck ck 0 pwl(0 1.2)" in deck and "vck_n ck_n 0 pwl(0 0.8)" in deck
    assert ".nodeset v(q)=1 v(q_n)=1" in deck
    assert len(figures) == 12


def test_held_latch_has_no_transparent_arc(built):
    with pytest.raises(logic.FunctionError, match="IQ"):
        built.bench.edge(("D", "D_N"), (0,), 0.02e-9, 1e-15, 4000)


def test_opening_deck_closes_turns_and_opens(built):
    deck, figures, references, switching = built.opening(0.12e-9, 8e-15)
    volts = threshold_of()
    for transient, (start, end) in enumerate(((0.8, 1.2), (1.2, 0.8))):
        clock = pwl_of(deck, "ck", transient)
        data = pwl_of(deck, "d", transient)
        close, reopen = crossings(clock, volts)
        turn, = crossings(data, volts)
        assert close < turn < reopen == pytest.approx(references[decks.EDGES[transient]])
        assert (data[0][1], data[-1][1]) == (start, end)
        assert clock[-1][1] == 1.2
        ramp = clock[-1][0] - clock[-2][0]
        assert ramp == pytest.approx(decks.ramp_time(0.12e-9))
    assert switching == {("rise", "Q"): "rise", ("rise", "Q_N"): "fall",
                         ("fall", "Q"): "fall", ("fall", "Q_N"): "rise"}
    assert "meas tran rise_q_mid when v(q)=0.99996 rise=last" in deck
    assert "cload_q q 0 8e-15" in deck
    assert len(figures) == 12


@pytest.mark.parametrize("kind, offset", [("setup", 35 * PS), ("setup", -12 * PS),
                                          ("hold", 20 * PS), ("hold", -15 * PS)])
def test_trial_places_the_data_at_its_offset(built, kind, offset):
    nominal = nominal_of(30 * PS)
    sources, end, _, lines, figures, _ = built.trial(kind, "rise", 0, 1, offset, nominal)
    data_points, clock_points = points_of(sources["D"][4:-1]), points_of(sources["CK"][4:-1])
    data, = crossings(data_points, threshold_of())
    clock, = crossings(clock_points, threshold_of())
    wanted = clock - offset if kind == "setup" else clock + offset
    assert data == pytest.approx(wanted, abs=1e-15)
    assert min(point[0] for point in data_points[1:] + clock_points[1:]) >= decks.LEAD - 1e-15
    assert clock_points[-1][0] - clock_points[-2][0] == pytest.approx(decks.ramp_time(0.3e-9))
    assert len(figures) == 4 and all(name.startswith("rise_") for name in figures)
    if kind == "setup":
        pushed = float(re.search(r"at=(\S+)", lines[0]).group(1))
        assert pushed == pytest.approx(data + 33 * PS, abs=1e-15)
    else:
        assert "rise_q_far max v(q)" in lines[1] and "rise_q_n_far min v(q_n)" in lines[3]


def test_charge_deck_moves_each_pair_twice(built):
    deck, figures = built.charge()
    assert figures == ("charge_rise_d", "charge_fall_d_n", "charge_fall_d", "charge_rise_d_n",
                       "charge_fall_ck", "charge_rise_ck_n", "charge_rise_ck",
                       "charge_fall_ck_n")
    volts = threshold_of()
    assert len(crossings(pwl_of(deck, "d"), volts)) == 2
    assert len(crossings(pwl_of(deck, "ck"), volts)) == 2


def test_held_state_is_read_before_the_end(built):
    deck, figures = built.holding(1, 0)
    assert figures == ("supply_current", "out_q", "out_q_n")
    read = float(re.search(r"find i\(vvdd\) at=(\S+)", deck).group(1))
    end = float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
    assert read < end
    data = pwl_of(deck, "d")
    assert data[0][1] == 0.8 and data[-1][1] == 1.2


# judging a trial

def judged(built, kind, values):
    """The figures and verdict of a trial of D rising, given the values of its figures."""
    nominal = nominal_of(30 * PS)
    *_, figures, judge = built.trial(kind, "rise", 0, 0, 50 * PS, nominal)
    return figures, judge(dict(zip(figures, values)))


def test_setup_works_past_the_threshold(built):
    names, works = judged(built, "setup", [1.01, 1.19, 0.99, 0.8])
    assert names == ["rise_q_pushed", "rise_q_end", "rise_q_n_pushed", "rise_q_n_end"]
    assert works


@pytest.mark.parametrize("values", [[0.99, 1.19, 0.99, 0.8], [1.01, 0.98, 0.99, 0.8],
                                    [1.01, 1.19, 1.01, 0.8]])
def test_setup_fails_short_of_the_threshold(built, values):
    assert not judged(built, "setup", values)[1]


@pytest.mark.parametrize("move, works", [(0.139, True), (0.141, False)])
def test_hold_allows_a_held_output_half_the_band(built, move, works):
    # Q held low and Q_N held high while D rises; 0.35 of VDD/3 is 0.14 V at tt
    names, verdict = judged(built, "hold", [0.8, 0.8 + move, 1.2, 1.2 - 0.05])
    assert names == ["rise_q_start", "rise_q_far", "rise_q_n_start", "rise_q_n_far"]
    assert verdict is works
    assert judged(built, "hold", [0.8, 0.8 + 0.05, 1.2, 1.2 - move])[1] is works


@pytest.mark.parametrize("case, words", [("setup_cut.out", "printed no rise_q_n_end"),
                                         ("setup_garbled.out", "rise_q_n_pushed = "
                                                               "'9.9.1e-01' is no number")])
def test_trial_figure_missing_or_garbled_fails(built, case, words):
    nominal = nominal_of(30 * PS)
    *_, figures, _ = built.trial("setup", "rise", 0, 0, 50 * PS, nominal)
    with pytest.raises(ngspice.SimulationError, match=re.escape(words)):
        ngspice.read_figures((CASES / case).read_text(), figures, "setup trial")


# tables, searches and the Liberty

def made_up_figures(built, runs, readers):
    """Figures for every run: 40 ps of delay and 60 ps of slew, a 150 uA supply, held outputs
    on their rails and 2.4 fC of charge on every edge."""
    vdd = built.corner.vdd
    figures = []
    for run, (kind, key, references, _) in zip(runs, readers):
        if kind in ("data", "enable"):
            after = {"mid": 40e-12, "low": 20e-12, "high": 80e-12}
            found = {name: references[name.split("_")[0]] + after[name.rsplit("_", 1)[1]]
                     for name in run.figures}
        elif kind == "static":
            now, stored = key
            found = {"supply_current": 150e-6}
            for output in built.outputs:
                level = latch.expected(built.cell, output, now, stored)
                found[f"out_{decks.node(output)}"] = decks.rails(built.cell.pin(output),
                                                                 vdd)[level]
        else:
            found = {name: 2.4e-15 for name in run.figures}
        figures.append(found)
    return figures


def fake_batches(built, monkeypatch, limits):
    """Run the searches against limits {kind: seconds} with no ngspice; returns the decks."""
    decks_run = []
    real_trial = built.trial

    def trial(kind, edge, data_row, clock_row, offset, nominal):
        *made, _ = real_trial(kind, edge, data_row, clock_row, offset, nominal)
        return (*made, lambda found: offset >= limits[kind])

    def run_all(runs):
        decks_run.extend(runs)
        return [{} for _ in runs]

    monkeypatch.setattr(built, "trial", trial)
    monkeypatch.setattr(latch.ngspice, "run_all", run_all)
    return decks_run


def test_entry_of_a_latch(built, monkeypatch, tmp_path):
    runs, readers = built.runs()
    assert len(runs) == 2 * SIZE[0] * SIZE[1] + 6 + 1
    decks_run = fake_batches(built, monkeypatch, {"setup": 41.3 * PS, "hold": 12.6 * PS})
    entry = built.entry(20.0, readers, made_up_figures(built, runs, readers))
    assert built.search_runs == len(decks_run) > 0
    assert entry.latch == ("CK", "D") and entry.clocks == ("CK", "CK_N")
    assert list(entry.inputs) == ["D", "D_N", "CK", "CK_N"]
    assert entry.inputs["D"] == pytest.approx((6.0, 6.0))
    assert set(entry.leakage) == {"!D&D_N&CK&!CK_N", "D&!D_N&CK&!CK_N",
                                  "!D&D_N&!CK&CK_N&!Q&Q_N", "D&!D_N&!CK&CK_N&!Q&Q_N",
                                  "!D&D_N&!CK&CK_N&Q&!Q_N", "D&!D_N&!CK&CK_N&Q&!Q_N"}
    assert [(arc.output, arc.related, arc.sense, arc.timing_type) for arc in entry.arcs] == [
        ("Q", "D", "positive_unate", "combinational"),
        ("Q", "D_N", "negative_unate", "combinational"),
        ("Q_N", "D", "negative_unate", "combinational"),
        ("Q_N", "D_N", "positive_unate", "combinational"),
        ("Q", "CK", "non_unate", "rising_edge"), ("Q", "CK_N", "non_unate", "falling_edge"),
        ("Q_N", "CK", "non_unate", "rising_edge"),
        ("Q_N", "CK_N", "non_unate", "falling_edge")]
    checks = [(check.pin, check.related, check.timing_type) for check in entry.constraints]
    assert checks == [("D", "CK", "setup_falling"), ("D_N", "CK", "setup_falling"),
                      ("D", "CK", "hold_falling"), ("D_N", "CK", "hold_falling"),
                      ("D", "CK_N", "setup_rising"), ("D_N", "CK_N", "setup_rising"),
                      ("D", "CK_N", "hold_rising"), ("D_N", "CK_N", "hold_rising")]
    # far from the hand estimates the bracket is wide, and five halvings leave up to 20 ps
    for check in entry.constraints:
        limit = 41.3 if check.timing_type.startswith("setup") else 12.6
        for edge in decks.EDGES:
            assert limit <= check.values[edge][0][0] * 1e3 < limit + 2
            for value in sum(check.values[edge], []):
                assert limit <= value * 1e3 < limit + 20

    path = tmp_path / "latch.lib"
    path.write_text(liberty.library_text(built.corner, [entry], 0.54))
    text = path.read_text()
    assert "lu_table_template (constraint_2x2)" in text
    cell = liberty.read_text(text).one("cell", "latch")
    group = cell.one("latch")
    assert group.names == ["IQ", "IQN"]
    assert group.attributes == {"enable": "CK", "data_in": "D"}
    assert cell.one("pin", "CK").attributes["clock"] == "true"
    assert "clock" not in cell.one("pin", "D").attributes
    assert len(cell.one("pin", "D").all("timing")) == 4
    code, complaints, output = opensta(path, tmp_path)
    assert code == 0 and not complaints, complaints
    assert "CELLS 1" in output


def test_latch_nominal_is_the_transparent_delay(built):
    # Q's rise and Q_N's fall at 0.11 ns and the other edges at 0.12 ns, plus each row's
    # transition in ps
    def made(value):
        return [[value + tables.TRANSITIONS[row] / 1000 for _ in tables.LOADS]
                for row in range(SIZE[0])]
    delays = {("data", "Q"): {"rise": made(0.11), "fall": made(0.12)},
              ("data", "Q_N"): {"rise": made(0.12), "fall": made(0.11)},
              ("enable", "Q"): {"rise": made(0.5), "fall": made(0.5)},
              ("enable", "Q_N"): {"rise": made(0.5), "fall": made(0.5)}}
    for data_row, transition in enumerate(tables.CONSTRAINT_TRANSITIONS):
        rising = built.nominal(delays, 1, data_row, 1 - data_row)
        assert rising == pytest.approx({"Q": (0.11 + transition / 1000) * 1e-9,
                                        "Q_N": (0.11 + transition / 1000) * 1e-9})
        falling = built.nominal(delays, 0, data_row, 1 - data_row)
        assert falling == pytest.approx({"Q": (0.12 + transition / 1000) * 1e-9,
                                         "Q_N": (0.12 + transition / 1000) * 1e-9})


def test_complement_constraint_swaps_the_edges(built):
    searches = {}
    for kind, edge in ((kind, edge) for kind in latch.KINDS for edge in decks.EDGES):
        for data_row in range(POINTS):
            for clock_row in range(POINTS):
                search = Search("trial", 0.0, 10 * PS)
                run_search(search, (30 if edge == "rise" else 50) * PS)
                searches[kind, edge, data_row, clock_row] = search
    checks = built.constraint_tables(searches)
    true, complement = checks[0], checks[1]
    assert (true.pin, complement.pin) == ("D", "D_N")
    assert true.values["rise"] == complement.values["fall"]
    assert true.values["fall"] == complement.values["rise"]
    assert true.values["rise"][0][0] < true.values["fall"][0][0]


def held_on_the_wrong_side(built, clock, level):
    """Made-up figures of every run, with Q and Q_N exchanged in the first static state
    that has the clock pin at the level."""
    runs, readers = built.runs()
    figures = made_up_figures(built, runs, readers)
    held = [index for index, reader in enumerate(readers)
            if reader[0] == "static" and reader[1][0][clock] == level]
    figures[held[0]]["out_q"], figures[held[0]]["out_q_n"] = (figures[held[0]]["out_q_n"],
                                                              figures[held[0]]["out_q"])
    return readers, figures


def test_held_output_on_the_wrong_side_fails(built):
    readers, figures = held_on_the_wrong_side(built, "CK", 0)
    with pytest.raises(CharacteriseError, match="Q is"):
        built.tables_of(readers, figures)


def test_missing_table_point_fails(built):
    runs, readers = built.runs()
    figures = made_up_figures(built, runs, readers)
    opening = [index for index, reader in enumerate(readers) if reader[0] == "enable"]
    readers[opening[7]] = readers[opening[7]][:3] + ({},)
    with pytest.raises(tables.TableError, match="from CK at transition 0.02 ns, load 8 fF"):
        built.tables_of(readers, figures)


def test_liberty_without_a_latch_has_no_constraint_template():
    corner = read_corners()["tt"]
    text = liberty.library_text(corner, [liberty.Entry("weft_fill_1", 3.6, [])], 0.54)
    assert "constraint" not in text and "latch" not in text
