"""The characteriser: corners, decks, runs, tables and the Liberty, with two hand checks."""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from weft.cells import CELLS
from weft.characterise import decks, liberty, logic, ngspice, tables
from weft.characterise.library import CharacteriseError, CornerBuild, lef_areas
from weft.characterise.corners import CornerError, read_corners
from weft.circuit import SUPPLY_PINS, Cell, Pin

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
SIZE = (len(tables.TRANSITIONS), len(tables.LOADS))


def flat(value):
    return [[value] * SIZE[1] for _ in range(SIZE[0])]


def buffer_entry(delay=0.04, transition=0.1):
    arcs = [tables.Arc(output, related, sense, {"rise": flat(delay), "fall": flat(delay)},
                       {"rise": flat(transition), "fall": flat(transition)})
            for output, related, sense in (("Y", "A", "positive_unate"),
                                           ("Y", "A_N", "negative_unate"),
                                           ("Y_N", "A", "negative_unate"),
                                           ("Y_N", "A_N", "positive_unate"))]
    return liberty.Entry("weft_buf_1", 47.1744, [("VDD", "inout"), ("VSS", "inout"),
                                                  ("VBN", "input")],
                         {"A": (3.8, 3.9), "A_N": (4.1, 4.2)}, {"Y": "A", "Y_N": "!A"}, arcs,
                         {"!A&A_N": 117.0, "A&!A_N": 118.0}, 117.5)


def sample_library(entry=None):
    corner = read_corners()["tt"]
    entries = [entry or buffer_entry(),
               liberty.Entry("weft_bias", 10.0, [("VDD", "inout"), ("VSS", "inout"),
                                                 ("VBN", "output")], cell_leakage=50.0),
               liberty.Entry("weft_fill_1", 3.6288, [("VDD", "inout"), ("VSS", "inout"),
                                                     ("VBN", "input")])]
    return liberty.library_text(corner, entries, 0.54)


def volts_at(points, time):
    """The value of PWL points at a time."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def time_at(points, volts):
    """When a ramp of PWL points passes a value."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1 and min(v0, v1) <= volts <= max(v0, v1):
            return t0 + (t1 - t0) * (volts - v0) / (v1 - v0)
    raise AssertionError(f"the ramp never passes {volts} V")


def pwl_points(text):
    numbers = [float(word) for word in text.removeprefix("pwl(").removesuffix(")").split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def opensta(path, folder):
    script = folder / "read.tcl"
    script.write_text(f'read_liberty {path}\nputs "CELLS [llength [get_lib_cells */*]]"\nexit\n')
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True,
                         text=True)
    complaints = re.findall(r"(?im)^\[?(?:warning|error).*", run.stdout + run.stderr)
    return run.returncode, complaints, run.stdout


# corners

def test_corners_follow_the_limits():
    corners = read_corners()
    assert set(corners) == {"tt", "ss"}
    tt, ss = corners["tt"], corners["ss"]
    assert (tt.process, tt.vdd, tt.temp, tt.res, tt.cap) == ("tt", 1.2, 25, "typ", "typ")
    assert (ss.process, ss.vdd, ss.temp, ss.res, ss.cap) == ("ss", 1.08, 125, "wcs", "wcs")
    lines = "\n".join(ss.model_lines())
    for section in ("cornerMOSlv.lib mos_ss", "cornerRES.lib res_wcs", "cornerCAP.lib cap_wcs",
                    "cornerDIO.lib dio_ss", "cornerHBT.lib hbt_typ"):
        assert section in lines


def test_corner_without_vdd_fails():
    with pytest.raises(CornerError, match="vdd"):
        read_corners(CASES / "no_vdd.limits.toml")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(CornerError):
        read_corners(path)
    with pytest.raises(CornerError):
        read_corners(tmp_path / "missing.toml")


# functions

@pytest.mark.parametrize("text, levels, value", [
    ("A ^ B & C", {"A": 1, "B": 1, "C": 0}, 0),
    ("A | B & C", {"A": 1, "B": 0, "C": 0}, 1),
    ("!A & B", {"A": 0, "B": 1}, 1),
    ("!(A & B)", {"A": 1, "B": 1}, 0),
])
def test_function_binds_as_liberty(text, levels, value):
    assert logic.evaluate(logic.parse(text), levels) == value


@pytest.mark.parametrize("text", ["A &", "(A", "A B", "A $ B"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


# tables

def two_pair_cell():
    """Y = A with a second pair B that never changes it, so B sets two side states."""
    pins = [Pin("A", "INPUT"), Pin("A_N", "INPUT"), Pin("B", "INPUT"), Pin("B_N", "INPUT"),
            Pin("Y", "OUTPUT"), *SUPPLY_PINS]
    return Cell("two_pair", pins, net_pairs=[("A", "A_N"), ("B", "B_N")],
                function={"Y": "A & (B | !B)"}, tail_current=100e-6)


def side_results(first, second):
    """Edge figures of the pair A with B low (first) and high (second), the same at every
    point; each is (delay, transition)."""
    results = {}
    for row in range(SIZE[0]):
        for column in range(SIZE[1]):
            for side, (delay, transition) in (((0,), first), ((1,), second)):
                results[("A", "A_N"), side, row, column] = {
                    ("rise", "Y"): (delay, transition), ("fall", "Y"): (delay, transition)}
            results[("B", "B_N"), (0,), row, column] = {}
            results[("B", "B_N"), (1,), row, column] = {}
    return results


@pytest.mark.parametrize("first, second", [((0.030, 0.20), (0.050, 0.10)),
                                           ((0.050, 0.10), (0.030, 0.20))])
def test_slowest_side_state_in_either_order(first, second):
    arcs = tables.build_arcs(two_pair_cell(), side_results(first, second))
    assert [(arc.related, arc.sense) for arc in arcs] == [("A", "positive_unate"),
                                                          ("A_N", "negative_unate")]
    for arc in arcs:
        for edge in ("rise", "fall"):
            assert arc.delay[edge] == flat(0.050)
            assert arc.transition[edge] == flat(0.20)


def test_missing_table_point_fails():
    results = side_results((0.03, 0.1), (0.05, 0.1))
    for side in ((0,), (1,)):
        results[("A", "A_N"), side, 1, 2] = {}
    with pytest.raises(tables.TableError, match="transition 0.02 ns, load 8 fF"):
        tables.build_arcs(two_pair_cell(), results)


def test_choosing_from_nothing_fails():
    with pytest.raises(tables.TableError):
        tables.slowest([])


def one_arc(transition_at_heaviest):
    transition = flat(0.1)
    transition[0][-1] = transition_at_heaviest
    return [tables.Arc("Y", "A", "positive_unate", {"rise": flat(0.04), "fall": flat(0.04)},
                       {"rise": transition, "fall": flat(0.1)})]


def test_transition_at_the_index_end_passes():
    tables.check_transitions("weft_buf_1", "tt", one_arc(tables.TRANSITIONS[-1]))


def test_transition_just_past_the_index_fails():
    with pytest.raises(tables.TableError, match="load 50 fF, outside the transition index"):
        tables.check_transitions("weft_buf_1", "tt", one_arc(tables.TRANSITIONS[-1] * 1.001))


def test_transition_just_under_the_index_fails():
    with pytest.raises(tables.TableError, match="rise transition of Y"):
        tables.check_transitions("weft_buf_1", "tt", one_arc(tables.TRANSITIONS[0] * 0.999))


# decks

def test_pair_crosses_at_the_reference():
    vdd, reference, transition = 1.2, 1e-9, 0.1e-9
    low = decks.low_level(vdd)
    rising = decks.edge_points(low, vdd, reference, transition)
    falling = decks.edge_points(vdd, low, reference, transition)
    crossing = low + (vdd - low) * decks.DELAY_PCT / 100
    assert volts_at(rising, reference) == pytest.approx(crossing)
    assert volts_at(falling, reference) == pytest.approx(crossing)
    length = rising[-1][0] - rising[1][0]
    assert length == pytest.approx(transition / 0.2)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(decks.DeckError, match="weft_bias"):
        decks.bias_lines(decks.Netlists(tmp_path))


def test_signoff_drives_vbn_as_the_decks_do(tmp_path):
    (tmp_path / "weft_bias.spice").write_text(".subckt weft_bias VDD VSS VBN\n.ends\n")
    library = tomllib.loads((ROOT / "signoff" / "weft.toml").read_text())["library"]
    assert library["bias"] == {"VBN": "open"}
    assert library["fixture"] == "\n".join(decks.bias_lines(decks.Netlists(tmp_path)))


def test_bias_cell_with_other_ports_fails(tmp_path):
    shutil.copy(CASES / "wrong_ports.spice", tmp_path / "weft_bias.spice")
    with pytest.raises(decks.DeckError, match="not VDD VSS VBN"):
        decks.bias_lines(decks.Netlists(tmp_path))


def test_edge_deck_loads_and_supplies(tmp_path):
    (tmp_path / "weft_buf_1.spice").write_text(
        ".subckt weft_buf_1 A A_N Y Y_N VDD VSS VBN\n.ends\n")
    (tmp_path / "weft_bias.spice").write_text(".subckt weft_bias VDD VSS VBN\n.ends\n")
    bench = decks.Bench(CELLS["weft_buf_1"], read_corners()["ss"], decks.Netlists(tmp_path))
    deck, figures, references, switching = bench.edge(("A", "A_N"), (), 0.02e-9, 8e-15, 4000)
    assert "xbias vdd_bias vss vbn weft_bias" in deck
    assert "vbias vdd_bias 0 {vdd}" in deck and "vvdd vdd 0 1.08" in deck
    assert "cload_y y 0 8e-15" in deck and "cload_y_n y_n 0 8e-15" in deck
    assert switching == {("rise", "Y"): "rise", ("rise", "Y_N"): "fall",
                         ("fall", "Y"): "fall", ("fall", "Y_N"): "rise"}
    assert "meas tran rise_y_mid when v(y)=0.899964 rise=last" in deck
    assert len(figures) == 12


def test_output_on_the_wrong_side_fails():
    corner = CornerBuild(read_corners()["tt"], None, "/tmp")
    levels = {"A": 1, "A_N": 0}
    corner.check_levels(CELLS["weft_buf_1"], levels, {"out_y": 1.19, "out_y_n": 0.81})
    with pytest.raises(CharacteriseError, match="Y is 0.95 V"):
        corner.check_levels(CELLS["weft_buf_1"], levels, {"out_y": 0.95, "out_y_n": 0.81})


def test_lef_without_size_fails():
    with pytest.raises(CharacteriseError, match="no SIZE"):
        lef_areas(CASES / "no_size.lef")
    with pytest.raises(CharacteriseError, match="missing"):
        lef_areas(CASES / "missing.lef")


# full-swing pins

def converters():
    """Cells shaped as weft_m2c (an MCML pair in, a full-swing Y out) and weft_c2m (a full-swing
    A in, an MCML pair out), kept apart from weft.cells so that these tests hold while the real
    cells change."""
    m2c = Cell("m2c", [Pin("A", "INPUT"), Pin("A_N", "INPUT"), Pin("Y", "OUTPUT", swing="cmos"),
                       *SUPPLY_PINS],
               net_pairs=[("A", "A_N")], function={"Y": "A"}, tail_current=100e-6)
    c2m = Cell("c2m", [Pin("A", "INPUT", swing="cmos"), Pin("Y", "OUTPUT"), Pin("Y_N", "OUTPUT"),
                       *SUPPLY_PINS],
               net_pairs=[("Y", "Y_N")], function={"Y": "A", "Y_N": "!A"}, tail_current=100e-6)
    return m2c, c2m


def gated_cell():
    """Y = A & E with an MCML pair A and a full-swing E."""
    pins = [Pin("A", "INPUT"), Pin("A_N", "INPUT"), Pin("E", "INPUT", swing="cmos"),
            Pin("Y", "OUTPUT"), Pin("Y_N", "OUTPUT"), *SUPPLY_PINS]
    return Cell("gated", pins, net_pairs=[("A", "A_N"), ("Y", "Y_N")],
                function={"Y": "A & E", "Y_N": "!(A & E)"}, tail_current=100e-6)


def stub_netlists(folder, *cells):
    for cell in cells:
        (folder / f"{cell.name}.spice").write_text(
            f".subckt {cell.name} {' '.join(cell.ports)}\n.ends\n")
    (folder / "weft_bias.spice").write_text(".subckt weft_bias VDD VSS VBN\n.ends\n")
    return decks.Netlists(folder)


@pytest.mark.parametrize("level", [0, 1])
def test_full_swing_input_ramps_from_rail_to_rail(tmp_path, level):
    _, c2m = converters()
    corner = read_corners()["tt"]
    vdd = corner.vdd
    bench = decks.Bench(c2m, corner, stub_netlists(tmp_path, c2m))
    reference, transition = 1e-9, 0.1e-9
    points = pwl_points(bench.sources({"A": level}, ("A",), reference, transition)["A"])
    start, end = (vdd, 0.0) if level else (0.0, vdd)
    assert points[0] == (0.0, start)
    assert points[-1][1] == end
    assert points[-1][0] - points[1][0] == pytest.approx(transition / 0.2, rel=1e-4)
    assert time_at(points, vdd * 0.8333) == pytest.approx(reference, rel=1e-4)
    slew = abs(time_at(points, vdd * 0.9333) - time_at(points, vdd * 0.7333))
    assert slew == pytest.approx(transition, rel=1e-3)


def test_full_swing_output_is_timed_at_the_library_thresholds(tmp_path):
    m2c, _ = converters()
    bench = decks.Bench(m2c, read_corners()["tt"], stub_netlists(tmp_path, m2c))
    deck, figures, _, switching = bench.edge(("A", "A_N"), (), 0.02e-9, 8e-15, 4000)
    assert switching == {("rise", "Y"): "rise", ("fall", "Y"): "fall"}
    for edge in decks.EDGES:
        for mark, volts in (("mid", "0.99996"), ("low", "0.87996"), ("high", "1.11996")):
            assert f"meas tran {edge}_y_{mark} when v(y)={volts} {edge}=last" in deck
    assert len(figures) == 6
    assert "va a 0 pwl(0 0.8 " in deck and "va_n a_n 0 pwl(0 1.2 " in deck


def test_single_input_has_its_own_static_states(tmp_path):
    _, c2m = converters()
    assert logic.input_groups(c2m) == [("A",)]
    assert tables.side_states(c2m, ("A",)) == [()]
    build = CornerBuild(read_corners()["tt"], stub_netlists(tmp_path, c2m), tmp_path / "work")
    runs, readers = build.logic_runs(c2m)
    assert len(runs) == SIZE[0] * SIZE[1] + 2 + 1
    statics = [(run, reader[1]) for run, reader in zip(runs, readers) if reader[0] == "static"]
    assert [levels for _, levels in statics] == [{"A": 0}, {"A": 1}]
    assert [run.folder.name for run, _ in statics] == ["static_0", "static_1"]
    assert "\nva a 0 0\n" in statics[0][0].deck and "\nva a 0 1.2\n" in statics[1][0].deck
    assert statics[0][0].figures == ("supply_current", "out_y", "out_y_n")
    assert runs[-1].figures == ("charge_rise_a", "charge_fall_a")
    assert "va a 0 pwl(0 0 " in runs[-1].deck


def test_full_swing_input_beside_a_pair(tmp_path):
    cell = gated_cell()
    assert logic.input_groups(cell) == [("A", "A_N"), ("E",)]
    assert tables.side_states(cell, ("E",)) == [(0,), (1,)]
    assert tables.sense_of(cell, ("E",), "Y_N") == "negative_unate"
    bench = decks.Bench(cell, read_corners()["tt"], stub_netlists(tmp_path, cell))
    deck, _, _, switching = bench.edge(("E",), (1,), 0.02e-9, 1e-15, 4000)
    assert "va a 0 pwl(0 1.2)" in deck and "va_n a_n 0 pwl(0 0.8)" in deck
    assert "ve e 0 pwl(0 0 " in deck
    assert switching[("rise", "Y")] == "rise"
    with pytest.raises(decks.DeckError, match="no output follows E"):
        bench.edge(("E",), (0,), 0.02e-9, 1e-15, 4000)


def test_mcml_input_without_complement_fails(tmp_path):
    cell = Cell("lone", [Pin("A", "INPUT"), Pin("Y", "OUTPUT"), Pin("Y_N", "OUTPUT"),
                         *SUPPLY_PINS],
                net_pairs=[("Y", "Y_N")], function={"Y": "A", "Y_N": "!A"})
    with pytest.raises(decks.DeckError, match="MCML input A has no complement"):
        decks.Bench(cell, read_corners()["tt"], stub_netlists(tmp_path, cell))


@pytest.mark.parametrize("case, words", [
    ("c2m_charge_garbled.out", "charge_fall_a = '5.6257.66e-15' is no number"),
    ("c2m_charge_cut.out", "printed no charge_fall_a"),
])
def test_converter_figure_garbled_or_missing_fails(tmp_path, case, words):
    _, c2m = converters()
    bench = decks.Bench(c2m, read_corners()["tt"], stub_netlists(tmp_path, c2m))
    _, figures = bench.charge(1e-15)
    assert figures == ("charge_rise_a", "charge_fall_a")
    text = (CASES / case).read_text()
    assert ngspice.read_figures(text, figures[:1], "c2m") == {"charge_rise_a": -5.62384e-15}
    with pytest.raises(ngspice.SimulationError, match=re.escape(words)):
        ngspice.read_figures(text, figures, "c2m input charge")


@pytest.mark.parametrize("level, volts, right", [(1, 1.01, True), (1, 0.99, False),
                                                  (0, 0.99, True), (0, 1.01, False)])
def test_full_swing_output_on_the_wrong_side_fails(level, volts, right):
    m2c, _ = converters()
    corner = CornerBuild(read_corners()["tt"], None, "/tmp")
    levels = {"A": level, "A_N": 1 - level}
    if right:
        corner.check_levels(m2c, levels, {"out_y": volts})
    else:
        with pytest.raises(CharacteriseError, match=f"Y is {volts:g} V"):
            corner.check_levels(m2c, levels, {"out_y": volts})


def made_up_figures(cell, vdd, runs, readers, charge):
    """Figures for every run of a cell: 50 ps of delay and 30 ps of slew at every point, a
    100 uA supply, outputs at the rail their function gives and the same input charge on
    every pin."""
    figures = []
    for run, (kind, levels, references, _) in zip(runs, readers):
        if kind == "edge":
            after = {"mid": 50e-12, "low": 40e-12, "high": 70e-12}
            found = {name: references[name.split("_")[0]] + after[name.rsplit("_", 1)[1]]
                     for name in run.figures}
        elif kind == "static":
            found = {"supply_current": 100e-6}
            for output in logic.outputs(cell):
                value = logic.evaluate(logic.parse(cell.function[output]), levels)
                found[f"out_{decks.node(output)}"] = decks.rails(cell.pin(output), vdd)[value]
        else:
            found = {name: -charge if "_rise_" in name else charge for name in run.figures}
        figures.append(found)
    return figures


def test_converter_entries_read_in_opensta(tmp_path):
    """Each input's capacitance is its charge over its own swing, and a full-swing input has
    one arc to each output."""
    corner = read_corners()["tt"]
    cells = converters()
    build = CornerBuild(corner, stub_netlists(tmp_path, *cells), tmp_path / "work")
    entries = []
    for cell in cells:
        runs, readers = build.logic_runs(cell)
        figures = made_up_figures(cell, corner.vdd, runs, readers, 2.4e-15)
        entries.append(build.logic_entry(cell, 10.0, readers, figures))
    m2c, c2m = entries
    assert m2c.inputs == {"A": pytest.approx((6.0, 6.0)), "A_N": pytest.approx((6.0, 6.0))}
    assert c2m.inputs == {"A": pytest.approx((2.0, 2.0))}
    assert [(arc.output, arc.related, arc.sense) for arc in m2c.arcs] == [
        ("Y", "A", "positive_unate"), ("Y", "A_N", "negative_unate")]
    assert [(arc.output, arc.related, arc.sense) for arc in c2m.arcs] == [
        ("Y", "A", "positive_unate"), ("Y_N", "A", "negative_unate")]
    for arc in m2c.arcs + c2m.arcs:
        for edge in decks.EDGES:
            assert sum(arc.delay[edge], []) == pytest.approx([0.05] * SIZE[0] * SIZE[1])
            assert sum(arc.transition[edge], []) == pytest.approx([0.03] * SIZE[0] * SIZE[1])
    assert set(m2c.leakage) == {"!A&A_N", "A&!A_N"} and set(c2m.leakage) == {"!A", "A"}
    path = tmp_path / "converters.lib"
    path.write_text(liberty.library_text(corner, entries, 0.54))
    code, complaints, output = opensta(path, tmp_path)
    assert code == 0 and not complaints, complaints
    assert "CELLS 2" in output


# runs

def test_single_thread():
    assert "set num_threads=1" in ngspice.spiceinit()


def test_tiny_run(tmp_path):
    job = ngspice.Run(tmp_path / "rc", (CASES / "rc.sp").read_text(), ("settle",), "rc step")
    found = ngspice.run(job)
    assert found["settle"] == pytest.approx(1e-9 + 0.693e-9, rel=0.02)
    assert (tmp_path / "rc" / "ngspice.log").is_file()


def test_unmet_measure_fails(tmp_path):
    job = ngspice.Run(tmp_path / "rc", (CASES / "rc_unmet.sp").read_text(), ("settle",),
                      "rc step at 2 V")
    with pytest.raises(ngspice.SimulationError, match="rc step at 2 V: the measure settle"):
        ngspice.run(job)


def test_missing_figure_fails():
    text = (CASES / "garbled.out").read_text()
    with pytest.raises(ngspice.SimulationError, match="printed no rise_y_high"):
        ngspice.read_figures(text, ("rise_y_mid", "rise_y_high"), "point")


def test_garbled_figure_fails():
    text = (CASES / "garbled.out").read_text()
    assert ngspice.read_figures(text, ("rise_y_mid",), "point") == {"rise_y_mid": 1.09023e-09}
    with pytest.raises(ngspice.SimulationError, match="is no number"):
        ngspice.read_figures(text, ("rise_y_low",), "point")


def test_error_line_fails():
    text = (CASES / "error.out").read_text()
    with pytest.raises(ngspice.SimulationError, match="Error on line 14"):
        ngspice.read_figures(text, ("supply_current",), "static")


def test_failed_run_in_a_batch_fails(tmp_path):
    jobs = [ngspice.Run(tmp_path / name, (CASES / deck).read_text(), ("settle",), name)
            for name, deck in (("met", "rc.sp"), ("unmet", "rc_unmet.sp"))]
    with pytest.raises(ngspice.SimulationError, match="unmet"):
        ngspice.run_all(jobs)


# Liberty

def test_liberty_reads_in_opensta_without_warning(tmp_path):
    path = tmp_path / "weft_tt.lib"
    path.write_text(sample_library())
    code, complaints, output = opensta(path, tmp_path)
    assert code == 0 and not complaints, complaints
    assert "CELLS 3" in output


def test_opensta_warns_of_a_missing_table(tmp_path):
    path = tmp_path / "weft_tt.lib"
    table = r"\n {8}rise_transition \(" + liberty.TEMPLATE + r"\) \{.*?\n {8}\}"
    path.write_text(re.sub(table, "", sample_library(), count=1, flags=re.S))
    code, complaints, _ = opensta(path, tmp_path)
    assert complaints and "rise_transition" in complaints[0]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_committed_liberty_reads_in_opensta_without_warning(corner, tmp_path):
    path = ROOT / "lib" / f"weft_{corner}.lib"
    assert path.is_file(), f"{path} is missing; make library, then make views"
    code, complaints, output = opensta(path, tmp_path)
    assert code == 0 and not complaints, complaints
    assert "CELLS 0" not in output


def test_liberty_reads_back():
    library = liberty.read_text(sample_library())
    cell = library.one("cell", "weft_buf_1")
    timing = cell.one("pin", "Y").all("timing")[0]
    assert liberty.values_of(timing.one("cell_rise")) == flat(0.04)
    assert library.attributes["slew_upper_threshold_pct_rise"] == "93.33"
    assert cell.one("pg_pin", "VBN").attributes["direction"] == "input"


def test_garbled_liberty_fails():
    text = sample_library()
    with pytest.raises(liberty.LibertyError):
        liberty.read_text(text[:len(text) // 2])
    with pytest.raises(liberty.LibertyError):
        liberty.read_text(text.replace("area : 47.1744;", "area 47.1744;"))


# hand checks on the built library

def committed_library():
    path = ROOT / "lib" / "weft_tt.lib"
    assert path.is_file(), f"{path} is missing; make library, then make views"
    return liberty.read_text(path.read_text())


def extracted_buffer():
    path = ROOT / "build" / "extracted" / "weft_buf_1.spice"
    assert path.is_file(), f"{path} is missing; make library first"
    return path.read_text()


def test_buffer_delay_against_rc():
    """At the fastest input, the delay to mid-swing is about 0.69 R C, with R the load
    resistor and C the load plus every capacitor on Y in the extracted netlist."""
    cell = CELLS["weft_buf_1"]
    resistance = 0.4 / cell.tail_current
    own = sum(float(value) for a, b, value in
              re.findall(r"(?m)^C\S+ (\S+) (\S+) (\S+)$", extracted_buffer()) if "Y" in (a, b))
    assert 0.5e-15 < own < 10e-15
    row, column = tables.TRANSITIONS.index(0.02), tables.LOADS.index(20.0)
    load = tables.LOADS[column] * 1e-15
    hand = 0.69 * resistance * (load + own)
    timing = [group for group in committed_library().one("cell", "weft_buf_1").one("pin", "Y")
              .all("timing") if group.attributes["related_pin"] == "A"][0]
    for edge in ("rise", "fall"):
        table = liberty.values_of(timing.one(f"cell_{edge}"))[row][column] * 1e-9
        assert 0.75 < table / hand < 1.5, (edge, table, hand)


def test_static_power_against_tail_current(tmp_path):
    """The Liberty's static power is VDD times the tail current, read through an ammeter in
    the tail's source with VBN at the Liberty's own voltage."""
    library = committed_library()
    corner = read_corners()["tt"]
    maps = re.findall(r"voltage_map \(VBN, ([\d.eE+-]+)\)",
                      (ROOT / "lib" / "weft_tt.lib").read_text())
    assert len(maps) == 1
    vbn = float(maps[0])
    netlist, count = re.subn(r"(?m)^(X\S+ \S+ VBN )(\S+)( \S+ sg13_lv_nmos)",
                             r"\1tail_source\3", extracted_buffer())
    assert count == 1
    netlist = netlist.replace(".ends weft_buf_1", "vtail tail_source VSS 0\n.ends weft_buf_1")
    (tmp_path / "weft_buf_1.spice").write_text(netlist)
    deck = "\n".join([
        "weft_buf_1 tail current", *corner.header(),
        f'.include "{tmp_path / "weft_buf_1.spice"}"',
        "xdut a a_n y y_n vdd vss vbn weft_buf_1",
        f"vvdd vdd 0 {corner.vdd}", "vvss vss 0 0", f"vvbn vbn 0 {vbn}",
        f"va a 0 {corner.vdd}", f"va_n a_n 0 {decks.low_level(corner.vdd)}",
        ".control", "op", "let tail = i(v.xdut.vtail)", "print tail", "quit", ".endc", ".end", ""])
    found = ngspice.run(ngspice.Run(tmp_path / "tail", deck, ("tail",), "tail current"))
    hand = abs(found["tail"]) * corner.vdd * 1e6
    stated = float(library.one("cell", "weft_buf_1").attributes["cell_leakage_power"])
    assert 80 < hand < 150
    assert stated == pytest.approx(hand, rel=0.05)
