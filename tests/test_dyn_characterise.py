"""Characterisation of a flop with one full-swing clock pin: its pins, decks, searches, lowest
clock frequency and Liberty."""

import math
import re
from pathlib import Path

import pytest

from weft.cells import get
from weft.characterise import decks, flop, latch, liberty, ngspice, tables
from weft.characterise.corners import read_corners
from weft.characterise.library import CornerBuild
from weft.circuit import SUPPLY_PINS, Cell, Pin, Slice

from test_characterise import opensta
from test_flop_characterise import delay_tables, flop_cell
from test_latch_characterise import (PS, SIZE, crossings, fake_batches, made_up_figures,
                                     pwl_of, stub_netlists)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"


def stage(tail_current=100e-6):
    pins = [Pin("D", "INPUT"), Pin("D_N", "INPUT"), Pin("CK", "INPUT", swing="cmos"),
            Pin("CK_N", "INPUT", swing="cmos"), Pin("Q", "OUTPUT"), Pin("Q_N", "OUTPUT"),
            *SUPPLY_PINS]
    return Cell("stage", pins, net_pairs=[("D", "D_N"), ("Q", "Q_N")],
                tail_current=tail_current)


def clock_slice():
    pins = [Pin("CK", "INPUT", swing="cmos"), Pin("CKC", "OUTPUT", swing="cmos"),
            Pin("CKB", "OUTPUT", swing="cmos"), *SUPPLY_PINS]
    return Cell("clock", pins)


def dyn_cell(**changes):
    """A cell shaped as weft_dff_dyn, kept apart from weft.cells so that these tests hold while
    the real cell changes: a clock slice and two stages of 100 uA, the slave's on Q."""
    pins = [Pin("D", "INPUT"), Pin("D_N", "INPUT"), Pin("CK", "INPUT", swing="cmos"),
            Pin("Q", "OUTPUT"), Pin("Q_N", "OUTPUT"), *SUPPLY_PINS]
    slices = [Slice("clock", clock_slice(), {"CK": "CK", "CKB": "CKB", "CKC": "CKC"}),
              Slice("master", stage(), {"D": "D", "D_N": "D_N", "CK": "CKC", "CK_N": "CKB",
                                        "Q": "M", "Q_N": "M_N"}),
              Slice("slave", stage(), {"D": "M", "D_N": "M_N", "CK": "CKB", "CK_N": "CKA",
                                       "Q": "Q", "Q_N": "Q_N"})]
    values = dict(name="dyn", pins=pins, net_pairs=[("D", "D_N"), ("Q", "Q_N")],
                  flop={"clocked_on": "CK", "next_state": "D"},
                  function={"Q": "IQ", "Q_N": "IQN"}, tail_current=100e-6, slices=slices)
    return Cell(**(values | changes))


def corner_build(tmp_path, cell, corner="tt"):
    return CornerBuild(read_corners()[corner], stub_netlists(tmp_path, cell), tmp_path / "work")


@pytest.fixture
def dynamic(monkeypatch):
    """The stand-in listed as a dynamic flop whose lowest clock has not been measured."""
    monkeypatch.setitem(flop.LOWEST_CLOCK_MHZ, "dyn", None)


@pytest.fixture
def built(tmp_path, dynamic):
    cell = dyn_cell()
    return flop.FlopBuild(corner_build(tmp_path, cell), cell)


def nominal_of(q, q_n):
    return {(level, data_row, clock_row): {"Q": q, "Q_N": q_n}
            for level in (0, 1) for data_row in range(2) for clock_row in range(2)}


# pins

def test_pairs_of_a_flop_with_a_full_swing_clock(built):
    assert built.pairs == (("D", "D_N"), ("CK",))
    assert built.group() == {"flop": ("CK", "D")}
    assert latch.full_swing(built.cell, built.pairs.enable)
    assert not latch.full_swing(built.cell, built.pairs.data)


def test_lone_mcml_clock_fails(tmp_path):
    cell = dyn_cell()
    cell = dyn_cell(pins=[Pin("CK", "INPUT") if pin.name == "CK" else pin
                          for pin in cell.pins])
    with pytest.raises(decks.DeckError, match="clocked_on 'CK' is not the true pin of an "
                                              "input pair or a full-swing input"):
        latch.input_pairs(cell, "flop", cell.flop, ("next_state", "clocked_on"))
    with pytest.raises(decks.DeckError, match="MCML input CK has no complement"):
        flop.FlopBuild(corner_build(tmp_path, cell), cell)


def test_full_swing_data_fails():
    pins = [Pin("D", "INPUT", swing="cmos"), Pin("CK", "INPUT", swing="cmos"),
            Pin("Q", "OUTPUT"), Pin("Q_N", "OUTPUT"), *SUPPLY_PINS]
    cell = dyn_cell(pins=pins, net_pairs=[("Q", "Q_N")])
    with pytest.raises(decks.DeckError, match=r"next_state 'D' is not the true pin of an "
                                              r"input pair$"):
        latch.input_pairs(cell, "flop", cell.flop, ("next_state", "clocked_on"))


def test_netlist_without_the_clock_fails(tmp_path, dynamic):
    cell = dyn_cell()
    (tmp_path / "dyn.spice").write_text(".subckt dyn D D_N Q Q_N VDD VSS VBN\n.ends\n")
    (tmp_path / "weft_bias.spice").write_text(".subckt weft_bias VDD VSS VBN\n.ends\n")
    build = CornerBuild(read_corners()["tt"], decks.Netlists(tmp_path), tmp_path / "work")
    with pytest.raises(decks.DeckError, match="has no port CK"):
        flop.FlopBuild(build, cell)


# the load resistance

def test_outputs_settle_on_one_stage(built):
    assert flop.output_current(built.cell) == pytest.approx(100e-6)
    assert built.resistance == pytest.approx(4000)


def test_static_flop_keeps_its_resistance(tmp_path):
    cell = flop_cell()
    assert flop.output_current(cell) == pytest.approx(100e-6)
    assert flop.FlopBuild(corner_build(tmp_path, cell), cell).resistance == pytest.approx(4000)


@pytest.mark.parametrize("name", ["weft_dff_ms", "weft_dff_dyn"])
def test_library_flops_drive_their_outputs_from_one_latch_tail(name):
    assert flop.output_current(get(name)) == pytest.approx(100e-6)


def test_slave_without_a_tail_fails():
    cell = dyn_cell()
    slices = [*cell.slices[:2], Slice("slave", stage(0.0), cell.slices[2].nets)]
    with pytest.raises(decks.DeckError, match="not driven by one slice with a tail current"):
        flop.output_current(dyn_cell(slices=slices))


@pytest.mark.parametrize("drivers", [0, 2])
def test_outputs_driven_by_no_slice_or_two_fail(drivers):
    cell = dyn_cell()
    slave = cell.slices[2]
    copies = [Slice(f"slave{index}", slave.cell, slave.nets) for index in range(drivers)]
    with pytest.raises(decks.DeckError, match="not driven by one slice"):
        flop.output_current(dyn_cell(slices=[*cell.slices[:2], *copies]))


# the lowest clock frequency

def test_unmeasured_flop_takes_the_placeholder():
    assert flop.lowest_clock("weft_dff_dyn", "ss", {"weft_dff_dyn": None}) == (
        flop.PLACEHOLDER_LOWEST_CLOCK_MHZ, False)


def test_measured_flop_takes_its_corner():
    figures = {"weft_dff_dyn": {"tt": 120, "ss": 310.5}}
    assert flop.lowest_clock("weft_dff_dyn", "tt", figures) == (120.0, True)
    assert flop.lowest_clock("weft_dff_dyn", "ss", figures) == (310.5, True)


def test_static_flop_has_no_lowest_clock():
    assert flop.lowest_clock("weft_dff_ms", "tt", {"weft_dff_dyn": None}) is None


def test_least_frequency_above_zero_passes():
    assert flop.lowest_clock("dyn", "tt", {"dyn": {"tt": 5e-324}}) == (5e-324, True)


@pytest.mark.parametrize("value", [0, -1.0, math.inf, math.nan, "120", True, None])
def test_lowest_clock_that_is_no_frequency_fails(value):
    with pytest.raises(decks.DeckError, match="lowest clock frequency at tt is"):
        flop.lowest_clock("dyn", "tt", {"dyn": {"tt": value}})


@pytest.mark.parametrize("figures", [{"dyn": {"ss": 300.0}}, {"dyn": 300.0}])
def test_lowest_clock_missing_at_the_corner_fails(figures):
    with pytest.raises(decks.DeckError, match="at tt is None"):
        flop.lowest_clock("dyn", "tt", figures)


def test_garbled_lowest_clock_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setitem(flop.LOWEST_CLOCK_MHZ, "dyn", {"tt": "fast"})
    cell = dyn_cell()
    with pytest.raises(decks.DeckError, match="'fast', not a figure in MHz"):
        flop.FlopBuild(corner_build(tmp_path, cell), cell)


def test_every_listed_flop_is_a_library_flop():
    for name in flop.LOWEST_CLOCK_MHZ:
        assert get(name).flop, name


# the slowest clock edge

def test_unlisted_flop_keeps_the_tables_transition():
    assert flop.slowest_clock_edge("weft_dff_ms", "tt", {"weft_dff_dyn": {"tt": 0.09}}) is None


def test_listed_flop_takes_its_corner():
    figures = {"dyn": {"tt": 0.09, "ss": 0.07}}
    assert flop.slowest_clock_edge("dyn", "tt", figures) == 0.09
    assert flop.slowest_clock_edge("dyn", "ss", figures) == 0.07


def test_slowest_edge_at_the_tables_last_transition_passes():
    last = tables.TRANSITIONS[-1]
    assert flop.slowest_clock_edge("dyn", "tt", {"dyn": {"tt": last}}) == last


@pytest.mark.parametrize("value", [0, -0.07, tables.TRANSITIONS[-1] + 0.005, math.inf,
                                   math.nan, "0.07", True, None])
def test_slowest_edge_that_is_no_transition_fails(value):
    with pytest.raises(decks.DeckError, match="slowest clock edge at tt is"):
        flop.slowest_clock_edge("dyn", "tt", {"dyn": {"tt": value}})


@pytest.mark.parametrize("figures", [{"dyn": {"ss": 0.07}}, {"dyn": 0.07}, {"dyn": None}])
def test_slowest_edge_missing_at_the_corner_fails(figures):
    with pytest.raises(decks.DeckError, match="at tt is None"):
        flop.slowest_clock_edge("dyn", "tt", figures)


def test_garbled_slowest_edge_fails_before_any_run(tmp_path, monkeypatch, dynamic):
    monkeypatch.setitem(flop.SLOWEST_CLOCK_EDGE_NS, "dyn", {"tt": "slow"})
    cell = dyn_cell()
    with pytest.raises(decks.DeckError, match="'slow', not a transition in ns"):
        flop.FlopBuild(corner_build(tmp_path, cell), cell)


def test_every_flop_with_a_slowest_edge_is_a_library_flop():
    for name in flop.SLOWEST_CLOCK_EDGE_NS:
        assert get(name).flop, name


def test_max_transition_of_one_pin():
    entry = liberty.Entry("dyn", 1.0, [], inputs={"D": (6.0, 6.0), "CK": (30.0, 31.0)},
                          max_transitions={"CK": 0.07})
    cell = liberty.read_text(liberty.library_text(read_corners()["ss"], [entry], 0.56)).one(
        "cell", "dyn")
    assert cell.one("pin", "CK").attributes["max_transition"] == "0.07"
    assert float(cell.one("pin", "D").attributes["max_transition"]) == tables.TRANSITIONS[-1]


def test_max_transition_of_no_input_fails():
    entry = liberty.Entry("dyn", 1.0, [], inputs={"D": (6.0, 6.0)}, max_transitions={"CK": 0.07})
    with pytest.raises(liberty.LibertyError, match="max_transition of CK, which is no input"):
        liberty.library_text(read_corners()["tt"], [entry], 0.54)


def lookup(group, transition, load):
    """A delay table at one input transition and load, interpolated in both; refuses a point
    outside the table."""
    rows = liberty.values_of(group)
    if not (tables.TRANSITIONS[0] <= transition <= tables.TRANSITIONS[-1]
            and tables.LOADS[0] <= load <= tables.LOADS[-1]):
        raise ValueError(f"transition {transition} ns, load {load} fF is outside the table")

    def along(index, value):
        upper = next(at for at in range(1, len(index)) if value <= index[at])
        share = (value - index[upper - 1]) / (index[upper] - index[upper - 1])
        return upper, share

    row, row_share = along(tables.TRANSITIONS, transition)
    column, column_share = along(tables.LOADS, load)

    def at(line):
        return line[column - 1] + column_share * (line[column] - line[column - 1])

    return at(rows[row - 1]) + row_share * (at(rows[row]) - at(rows[row - 1]))


def test_lookup_between_and_at_the_indices():
    group = liberty.Group("rise_transition", [], {"values": [
        ", ".join(f"{row * 10 + column:g}" for column in range(len(tables.LOADS)))
        for row in range(len(tables.TRANSITIONS))]})
    assert lookup(group, tables.TRANSITIONS[0], tables.LOADS[0]) == 0
    assert lookup(group, tables.TRANSITIONS[-1], tables.LOADS[-1]) == pytest.approx(54)
    middle_load = (tables.LOADS[1] + tables.LOADS[2]) / 2
    middle_transition = (tables.TRANSITIONS[2] + tables.TRANSITIONS[3]) / 2
    assert lookup(group, middle_transition, middle_load) == pytest.approx(26.5)
    for transition, load in ((tables.TRANSITIONS[-1] + 0.001, 8.0), (0.05, tables.LOADS[-1] + 1)):
        with pytest.raises(ValueError, match="outside the table"):
            lookup(group, transition, load)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_m2c_turns_the_flops_clock_within_its_slowest_edge(corner):
    # the block's chain: weft_buf_2 on the clock pair drives weft_m2c, whose Y drives CK
    library = liberty.read_text((ROOT / "lib" / f"weft_{corner}.lib").read_text())
    # from A and from A_N, at the slower edge. The buffer's output slew is read between shares
    # of VDD, which stands for an MCML edge three times as slow as the converter's input index
    # means (the listed miss miss:liberty:slew-scale), so the converter's input edge is taken
    # slower than it is. Y and CK are both full-swing, so Y's slew and CK's max_transition
    # are on one scale.
    buffer = library.one("cell", "weft_buf_2").one("pin", "Y").all("timing")
    converter = library.one("cell", "weft_m2c")
    clock = library.one("cell", "weft_dff_dyn").one("pin", "CK")
    load = float(converter.one("pin", "A").attributes["capacitance"])
    into = max(lookup(timing.one(f"{edge}_transition"), tables.TRANSITIONS[0], load)
               for timing in buffer for edge in ("rise", "fall"))
    out = max(lookup(timing.one(f"{edge}_transition"), into, float(clock.attributes["capacitance"]))
              for timing in converter.one("pin", "Y").all("timing") for edge in ("rise", "fall"))
    assert len(buffer) == 2 and out <= float(clock.attributes["max_transition"]), (into, out)


# decks

def test_capture_deck_drives_the_clock_from_rail_to_rail(built):
    deck, figures, references, switching = built.capture(0.12e-9, 8e-15)
    middle = 0.6
    for transient in range(2):
        clock = pwl_of(deck, "ck", transient)
        assert (clock[0][1], clock[-1][1]) == (0.0, 1.2)
        assert max(volts for _, volts in clock) == 1.2
        first, reopen, capture = crossings(clock, decks.DELAY_PCT / 100 * 1.2)
        assert capture == pytest.approx(references[decks.EDGES[transient]])
        assert len(crossings(clock, middle)) == 3
    assert switching == {("rise", "Q"): "rise", ("rise", "Q_N"): "fall",
                         ("fall", "Q"): "fall", ("fall", "Q_N"): "rise"}
    assert "vck_n" not in deck
    assert f".option noopiter {decks.OPTIONS}" in deck
    assert len(figures) == 12


def test_static_flop_decks_keep_their_options(tmp_path):
    cell = flop_cell()
    deck, *_ = flop.FlopBuild(corner_build(tmp_path, cell), cell).capture(0.12e-9, 8e-15)
    assert "noopiter" not in deck and f".option {decks.OPTIONS}\n" in deck


def test_runs_of_a_dynamic_flop(built):
    runs, readers = built.runs()
    assert len(runs) == SIZE[0] * SIZE[1] + 8 + 1
    assert runs[0].folder.name == "CK_t0_l0"
    states = [reader[1] for reader in readers if reader[0] == "static"]
    assert [built.state_when(now, stored) for now, stored in states[:2]] == [
        "!D&D_N&!CK&!Q&Q_N", "D&!D_N&!CK&!Q&Q_N"]
    assert all("noopiter" in run.deck for run in runs)


def test_charge_deck_moves_the_clock_from_ground(built):
    deck, figures = built.charge()
    assert figures == ("charge_rise_d", "charge_fall_d_n", "charge_fall_d", "charge_rise_d_n",
                       "charge_rise_ck", "charge_fall_ck")
    clock = pwl_of(deck, "ck")
    assert clock[0][1] == 0.0 and max(volts for _, volts in clock) == 1.2


@pytest.mark.parametrize("case, words", [("dyn_charge_cut.out", "printed no charge_fall_ck"),
                                         ("dyn_charge_garbled.out", "charge_fall_ck = "
                                                                    "'5.7468.89e-14' is no "
                                                                    "number")])
def test_charge_figure_missing_or_garbled_fails(built, case, words):
    _, figures = built.charge()
    text = (CASES / case).read_text()
    assert ngspice.read_figures(text, figures[:5], "dyn")["charge_rise_ck"] == -5.74932e-14
    with pytest.raises(ngspice.SimulationError, match=re.escape(words)):
        ngspice.read_figures(text, figures, "dyn input charge")


# searches

@pytest.mark.parametrize("q, q_n", [(0.13, 0.15), (0.15, 0.13), (-0.30, -0.21),
                                    (-0.21, -0.30)])
def test_hold_starts_at_the_faster_clock_to_q_and_setup_at_the_edge(built, q, q_n):
    searches, _ = built.searches(delay_tables(q, q_n))
    for clock_row, transition in enumerate(tables.CONSTRAINT_TRANSITIONS):
        faster = (min(q, q_n) + transition / 1000) * 1e-9
        for edge in decks.EDGES:
            for data_row in range(2):
                hold = searches["hold", edge, data_row, clock_row]
                setup = searches["setup", edge, data_row, clock_row]
                assert hold.estimate == pytest.approx(faster)
                assert setup.estimate == 0
                plain = latch.hand_search("plain", tables.CONSTRAINT_TRANSITIONS[data_row]
                                          * 1e-9, transition * 1e-9)
                assert setup.step == hold.step == plain.step
                assert setup.reaches == hold.reaches == plain.reaches + 1


def test_trial_clocks_rail_to_rail(built):
    sources, *_ = built.trial("setup", "rise", 0, 1, 50 * PS, nominal_of(90 * PS, 140 * PS))
    clock = [float(word) for word in sources["CK"][4:-1].split()]
    assert set(clock[1::2]) == {0.0, 1.2}
    assert "D_N" in sources and len(sources) == 3


# the entry and its Liberty

def test_entry_of_a_dynamic_flop(built, monkeypatch, tmp_path):
    runs, readers = built.runs()
    decks_run = fake_batches(built, monkeypatch, {"setup": 20.4 * PS, "hold": 96.2 * PS})
    entry = built.entry(1.0, readers, made_up_figures(built, runs, readers))
    assert built.search_runs == len(decks_run) > 0
    assert entry.flop == ("CK", "D") and entry.clocks == ("CK",)
    assert list(entry.inputs) == ["D", "D_N", "CK"]
    # the made-up 2.4 fC over each pin's own swing
    assert entry.inputs["D"] == pytest.approx((6.0, 6.0))
    assert entry.inputs["CK"] == pytest.approx((2.0, 2.0))
    assert len(entry.leakage) == 8 and "D&!D_N&CK&Q&!Q_N" in entry.leakage
    assert [(arc.output, arc.related, arc.timing_type) for arc in entry.arcs] == [
        ("Q", "CK", "rising_edge"), ("Q_N", "CK", "rising_edge")]
    assert [(check.pin, check.related, check.timing_type) for check in entry.constraints] == [
        ("D", "CK", "setup_rising"), ("D_N", "CK", "setup_rising"),
        ("D", "CK", "hold_rising"), ("D_N", "CK", "hold_rising")]
    assert entry.lowest_clock == (flop.PLACEHOLDER_LOWEST_CLOCK_MHZ, False)

    path = tmp_path / "dyn.lib"
    path.write_text(liberty.library_text(built.corner, [entry], 0.54))
    text = path.read_text()
    assert text.count(f"define ({liberty.LOWEST_CLOCK}, cell, float);") == 1
    assert re.search(r"/\* lowest clock frequency in MHz, a placeholder and not a measured "
                     r"figure[^*]*\*/\n {4}weft_min_clock_frequency_mhz : 1000;", text)
    library = liberty.read_text(text)
    assert library.attributes["define"] == [liberty.LOWEST_CLOCK, "cell", "float"]
    cell = library.one("cell", "dyn")
    assert cell.attributes[liberty.LOWEST_CLOCK] == "1000"
    assert cell.one("ff").attributes == {"clocked_on": "CK", "next_state": "D"}
    assert cell.one("pin", "CK").attributes["clock"] == "true"
    assert len(cell.one("pin", "D_N").all("timing")) == 2
    code, complaints, output = opensta(path, tmp_path)
    assert code == 0 and not complaints, complaints
    assert "CELLS 1" in output


def test_measured_lowest_clock_reads_as_measured():
    entry = liberty.Entry("dyn", 1.0, [], lowest_clock=(312.5, True))
    text = liberty.library_text(read_corners()["ss"], [entry], 0.56)
    assert "from the measured retention of its held state */" in text
    assert "placeholder" not in text
    assert "weft_min_clock_frequency_mhz : 312.5;" in text


def test_library_without_a_dynamic_flop_declares_nothing():
    text = liberty.library_text(read_corners()["tt"], [liberty.Entry("weft_fill_1", 3.6, [])],
                                0.54)
    assert "define" not in text and liberty.LOWEST_CLOCK not in text
