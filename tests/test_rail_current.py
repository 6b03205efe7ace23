"""Tests of the rail-current check, on JSON cases and on small databases built with OpenROAD."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from weft.checks import rail_current
from weft.checks.rail_current import Rail, RailError, cell_currents, evaluate, rail_result

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rail_current"
ONE = CASES / "one.lib"
TWO = CASES / "two.lib"


def run_check(capsys, *arguments):
    code = rail_current.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return code, out, err


def load(name):
    return json.loads((CASES / name).read_text())


def write_case(tmp_path, case):
    path = tmp_path / "case.json"
    path.write_text(json.dumps(case))
    return path


def results_by_rail(case, libraries):
    results = evaluate(case, cell_currents(libraries), "case")
    return {(result.net, result.y): result for result in results}


def tech_lef():
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        pytest.fail("FLOW_HOME is not set, so the technology LEF cannot be found")
    path = Path(flow) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def junction_vias(case, net, x, y):
    """The vias of the net over the point, by bottom layer."""
    vias = {via["bottom"]: via for via in case["vias"]
            if via["net"] == net and via["x0"] < x < via["x1"] and via["y0"] < y < via["y1"]}
    assert sorted(vias) == ["Metal1", "Metal2", "Metal3"], (net, x, y)
    return vias


def set_cuts(case, net, x, y, cuts):
    vias = junction_vias(case, net, x, y)
    for bottom, count in zip(("Metal1", "Metal2", "Metal3"), cuts):
        vias[bottom]["cuts"] = count


def fewest_line(cuts, net, x, y):
    return (f"fewest via cuts: {cuts} at the {net} strap at x={x:.3f} um "
            f"on the rail at y={y:.3f} um, against 3 at every level")


def build_database(case_path, target):
    command = ["openroad", "-threads", "1", "-no_init", "-no_splash", "-exit", "-python",
               str(CASES / "build_odb.py"), str(case_path), str(tech_lef()),
               str(ROOT / "lef" / "weft.lef"), str(target)]
    run = subprocess.run(command, capture_output=True, text=True)
    assert run.returncode == 0 and target.is_file(), run.stderr + run.stdout


# the model

def test_hand_calculation(capsys):
    # Four weft_buf_1 of 0.1 mA each (120 uW at 1.2 V) are centred at 6.96, 13.20, 19.44 and
    # 25.68 um. The VDD straps are at 0.84 and 30.84 um, 30 um apart. The loads sit 6.12, 12.36,
    # 18.60 and 24.84 um right of the left strap, 61.92 um in all, so the right strap takes
    # 0.1 * 61.92 / 30 = 0.2064 mA from its left side and the left strap takes 0.1936 mA from
    # its right side. Over 0.6 um that is 0.3440 mA/um.
    # The VSS straps are at 2.34 and 29.34 um, 27 um apart. The loads sit 4.62, 10.86, 17.10 and
    # 23.34 um right of the left strap, 55.92 um in all, so the right strap takes
    # 0.1 * 55.92 / 27 = 0.207111 mA, which is 0.345185 mA/um and the worst of the block.
    # The tap and the fills draw nothing.
    results = results_by_rail(load("hand.json"), [ONE])
    vdd = results[("VDD", 15.12)]
    vss = results[("VSS", 7.56)]
    assert vdd.current == pytest.approx(0.2064)
    assert (vdd.x, vdd.side) == (30.84, "left")
    assert vdd.density == pytest.approx(0.344)
    assert vdd.load == pytest.approx(0.4)
    assert vss.current == pytest.approx(0.1 * 55.92 / 27)
    assert (vss.x, vss.side) == (29.34, "left")
    assert vss.density == pytest.approx(0.1 * 55.92 / 27 / 0.6)

    code, out, _ = run_check(capsys, CASES / "hand.json", ONE)
    assert code == 0
    assert "worst rail: VSS at y=7.560 um, left of the strap at x=29.340 um, 0.3452 mA/um" in out
    assert fewest_line(3, "VSS", 2.34, 7.56) in out
    assert out.splitlines()[-1] == "RAIL CURRENT PASS"


def test_lever_rule_between_straps_and_on_a_strap():
    # 1 mA at 5 um splits evenly between the straps at 0 and 10 um, and 3 mA at 12 um puts
    # 2.4 mA into the strap at 10 um from its right. The 0.3 mA sitting on that strap makes no
    # rail current but passes through its junction, which carries 0.5 + 2.4 + 0.3 = 3.2 mA.
    rail = Rail("VDD", 15.12, 0.0, 30.0, 0.5, straps=[0.0, 10.0, 20.0],
                loads=[(5.0, 1.0), (12.0, 3.0), (10.0, 0.3)])
    result = rail_result(rail)
    assert (result.current, result.x, result.side) == (pytest.approx(2.4), 10.0, "right")
    assert result.density == pytest.approx(4.8)
    assert (result.junction, result.junction_x) == (pytest.approx(3.2), 10.0)


def test_load_beyond_the_outermost_strap():
    rail = Rail("VSS", 7.56, -5.0, 30.0, 0.6, straps=[0.0, 10.0], loads=[(25.0, 1.0), (-3.0, 0.4)])
    result = rail_result(rail)
    assert (result.current, result.x, result.side) == (pytest.approx(1.0), 10.0, "right")
    assert (result.junction, result.junction_x) == (pytest.approx(1.0), 10.0)


def test_shared_rail_serves_both_rows():
    # the N row below and the FS row above both draw from the VDD rail at 15.12 um,
    # 0.2 * 15.12 / 30 = 0.1008 mA into the strap at 30.84 um
    results = results_by_rail(load("shared.json"), [ONE])
    assert results[("VDD", 15.12)].load == pytest.approx(0.2)
    assert results[("VDD", 15.12)].current == pytest.approx(0.1008)
    for y in (7.56, 22.68):
        assert results[("VSS", y)].load == pytest.approx(0.1)
        assert results[("VSS", y)].current == pytest.approx(0.1 * 13.62 / 27)


def _no_vias(case):
    pass


def _no_via2(case):
    for x0, bottom, top in ((15.045, "Metal1", "Metal2"), (15.045, "Metal3", "Metal4")):
        case["vias"].append({"net": "VSS", "bottom": bottom, "top": top, "cuts": 3,
                             "x0": x0, "y0": 7.26, "x1": x0 + 1.25, "y1": 7.86})


def _vias_of_the_other_net(case):
    for bottom, top in (("Metal1", "Metal2"), ("Metal2", "Metal3"), ("Metal3", "Metal4")):
        case["vias"].append({"net": "VDD", "bottom": bottom, "top": top, "cuts": 3,
                             "x0": 15.045, "y0": 7.26, "x1": 16.295, "y1": 7.86})


@pytest.mark.parametrize("vias", [_no_vias, _no_via2, _vias_of_the_other_net])
def test_crossing_without_vias_is_not_a_junction(vias):
    # a VSS strap at 15.67 um between the loads at 13.20 and 19.44 um would take current from
    # both if it joined the VSS rail
    case = load("hand.json")
    case["wires"].append({"net": "VSS", "layer": "Metal4", "shape": "STRIPE",
                          "x0": 14.95, "y0": 7.26, "x1": 16.39, "y1": 15.42})
    vias(case)
    vss = results_by_rail(case, [ONE])[("VSS", 7.56)]
    assert vss.straps == 2
    assert [junction.x for junction in vss.junctions] == [2.34, 29.34]
    assert vss.current == pytest.approx(0.1 * 55.92 / 27)

    # with vias of every level it is a junction
    case["vias"] = [via for via in case["vias"] if via["x0"] != 15.045]
    for bottom, top in (("Metal1", "Metal2"), ("Metal2", "Metal3"), ("Metal3", "Metal4")):
        case["vias"].append({"net": "VSS", "bottom": bottom, "top": top, "cuts": 3,
                             "x0": 15.045, "y0": 7.26, "x1": 16.295, "y1": 7.86})
    assert results_by_rail(case, [ONE])[("VSS", 7.56)].straps == 3


@pytest.mark.parametrize("cuts, code, fewest", [
    (2, 1, (2, "VDD", 30.84, 15.12)),
    (3, 0, (3, "VSS", 2.34, 7.56)),
])
def test_via_cuts_limit(tmp_path, capsys, cuts, code, fewest):
    case = load("hand.json")
    set_cuts(case, "VDD", 30.84, 15.12, (3, cuts, 3))
    found, out, _ = run_check(capsys, write_case(tmp_path, case), ONE)
    assert found == code
    assert fewest_line(*fewest) in out
    assert out.splitlines()[-1] == ("RAIL CURRENT FAIL" if code else "RAIL CURRENT PASS")


@pytest.mark.parametrize("cuts", [(2, 3, 4), (4, 3, 2)])
def test_least_cuts_over_levels(cuts):
    case = load("hand.json")
    set_cuts(case, "VSS", 29.34, 7.56, cuts)
    vss = results_by_rail(case, [ONE])[("VSS", 7.56)]
    junction = vss.junctions[1]
    assert (junction.x, junction.cuts, junction.least) == (29.34, cuts, 2)


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_fewest_cuts_over_junctions(tmp_path, capsys, first, second):
    # the VSS junction comes first in the report and the VDD junction second
    case = load("hand.json")
    set_cuts(case, "VSS", 29.34, 7.56, (first, 3, 3))
    set_cuts(case, "VDD", 30.84, 15.12, (3, 3, second))
    code, out, _ = run_check(capsys, write_case(tmp_path, case), ONE)
    assert code == 1
    if first < second:
        assert fewest_line(1, "VSS", 29.34, 7.56) in out
    else:
        assert fewest_line(1, "VDD", 30.84, 15.12) in out


def test_cuts_of_one_level_add():
    # two arrays of two cuts side by side at Via2 make four
    case = load("hand.json")
    via = junction_vias(case, "VDD", 0.84, 15.12)["Metal2"]
    case["vias"].remove(via)
    for x0 in (0.215, 0.84):
        case["vias"].append({**via, "cuts": 2, "x0": x0, "x1": x0 + 0.625})
    vdd = results_by_rail(case, [ONE])[("VDD", 15.12)]
    assert vdd.junctions[0].cuts == (3, 4, 3)


@pytest.mark.parametrize("name, code, density", [
    ("limit_past.json", 1, 1.001),
    ("limit_within.json", 0, 0.999),
])
def test_limit(capsys, name, code, density):
    # one weft_buf_2 of 0.9 mA between VDD straps 30 um apart, centred 20.02 or 19.98 um
    # from the left one
    results = results_by_rail(load(name), [ONE, TWO])
    assert results[("VDD", 15.12)].density == pytest.approx(density)
    found, out, _ = run_check(capsys, CASES / name, ONE, TWO)
    assert found == code
    assert out.splitlines()[-1] == ("RAIL CURRENT FAIL" if code else "RAIL CURRENT PASS")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_rail_in_either_order(tmp_path, capsys, reverse):
    case = load("limit_past.json")
    if reverse:
        case["wires"].reverse()
    nets = [wire["net"] for wire in case["wires"] if wire["layer"] == "Metal1"]
    assert nets == (["VDD", "VSS"] if reverse else ["VSS", "VDD"])
    code, out, _ = run_check(capsys, write_case(tmp_path, case), ONE, TWO)
    assert code == 1
    assert "worst rail: VDD at y=15.120 um, left of the strap at x=31.000 um, 1.0010 mA/um" in out


@pytest.mark.parametrize("libraries", [[ONE, TWO], [TWO, ONE]])
def test_largest_current_over_libraries(libraries):
    currents = cell_currents(libraries)
    assert currents["weft_buf_1"] == pytest.approx(0.1)
    assert currents["weft_buf_2"] == pytest.approx(0.9)
    assert currents["weft_bias"] == pytest.approx(0.05)
    assert currents["weft_tap"] == 0


def test_committed_liberty_covers_the_library():
    currents = cell_currents([ROOT / "lib" / "weft_tt.lib", ROOT / "lib" / "weft_ss.lib"])
    macros = re.findall(r"^MACRO (\S+)", (ROOT / "lef" / "weft.lef").read_text(), re.M)
    assert macros
    for macro in macros:
        assert macro in currents, macro
    assert currents["weft_buf_1"] > 0
    assert currents["weft_tap"] == 0


# inputs that must fail

def test_missing_database(tmp_path, capsys):
    missing = tmp_path / "absent.odb"
    code, _, err = run_check(capsys, missing, ONE)
    assert code == 2
    assert str(missing) in err


VIA = '{"net": "VDD", "bottom": "Metal1", "top": "Metal2", "x0": 0, "y0": 0, "x1": 1, "y1": 1, '


@pytest.mark.parametrize("text", [
    '{"rows": [',
    '{"rows": [], "instances": []}',
    '{"rows": [], "instances": [], "wires": [{"net": "VDD", "layer": "Metal1", '
    '"x0": "0", "y0": 0, "x1": 1, "y1": 1}]}',
    '{"rows": [], "instances": [], "wires": []}',
    '{"rows": [], "instances": [], "wires": [], "vias": [' + VIA + '"cuts": 0}]}',
    '{"rows": [], "instances": [], "wires": [], "vias": [' + VIA + '"cuts": 2.5}]}',
    '{"rows": [], "instances": [], "wires": [], "vias": [' + VIA + '"cuts": true}]}',
])
def test_garbled_dump(tmp_path, capsys, text):
    path = tmp_path / "block.json"
    path.write_text(text)
    code, _, err = run_check(capsys, path, ONE)
    assert code == 2
    assert str(path) in err


@pytest.mark.parametrize("name, message", [
    ("garbled.lib", "not a readable Liberty"),
    ("no_voltage.lib", "no nom_voltage"),
    ("absent.lib", "cannot be read"),
])
def test_bad_liberty(capsys, name, message):
    code, _, err = run_check(capsys, CASES / "hand.json", ONE, CASES / name)
    assert code == 2
    assert str(CASES / name) in err and message in err


def test_master_missing_from_liberty(tmp_path, capsys):
    case = load("hand.json")
    case["instances"][2]["master"] = "weft_buf_4"
    code, _, err = run_check(capsys, write_case(tmp_path, case), ONE, TWO)
    assert code == 2
    assert "master weft_buf_4 of instance load0" in err


def test_master_in_one_library_only():
    case = load("hand.json")
    case["instances"][2]["master"] = "weft_bias"
    with pytest.raises(RailError, match="master weft_bias of instance load0"):
        evaluate(case, cell_currents([TWO]), "case")
    evaluate(case, cell_currents([TWO, ONE]), "case")


def _no_vss_straps(case):
    case["wires"] = [wire for wire in case["wires"]
                     if not (wire["net"] == "VSS" and wire["layer"] == "Metal4")]


def _short_vss_straps(case):
    for wire in case["wires"]:
        if wire["net"] == "VSS" and wire["layer"] == "Metal4":
            wire["y0"] = 8.0


def _no_vss_via2(case):
    case["vias"] = [via for via in case["vias"]
                    if not (via["net"] == "VSS" and via["bottom"] == "Metal2")]


@pytest.mark.parametrize("damage", [_no_vss_straps, _short_vss_straps, _no_vss_via2])
def test_rail_without_strap(tmp_path, capsys, damage):
    case = load("hand.json")
    damage(case)
    code, _, err = run_check(capsys, write_case(tmp_path, case), ONE)
    assert code == 2
    assert "the VSS rail at y=7.560 um" in err and "has no VSS strap" in err


def test_row_edge_without_rail(tmp_path, capsys):
    case = load("hand.json")
    case["wires"] = [wire for wire in case["wires"]
                     if not (wire["net"] == "VDD" and wire["layer"] == "Metal1")]
    code, _, err = run_check(capsys, write_case(tmp_path, case), ONE)
    assert code == 2
    assert "top edge of row ROW_0 (y=15.120 um) has no VDD rail" in err


def test_openroad_missing(tmp_path, capsys, monkeypatch):
    database = tmp_path / "block.odb"
    database.write_bytes(b"\0" * 64)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    code, _, err = run_check(capsys, database, ONE)
    assert code == 2
    assert str(database) in err and "openroad is not on the PATH" in err


@pytest.mark.parametrize("body, message", [
    ("kill -SEGV $$", "openroad failed"),
    ("exit 0", "openroad wrote no dump"),
])
def test_openroad_crash(tmp_path, capsys, monkeypatch, body, message):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "openroad"
    fake.write_text(f"#!/bin/sh\n{body}\n")
    fake.chmod(0o755)
    database = tmp_path / "block.odb"
    database.write_bytes(b"\0" * 64)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    code, _, err = run_check(capsys, database, ONE)
    assert code == 2
    assert str(database) in err and message in err


# with OpenROAD

def test_garbled_database(tmp_path, capsys):
    database = tmp_path / "block.odb"
    database.write_bytes(bytes(range(256)) * 16)
    code, _, err = run_check(capsys, database, ONE)
    assert code == 2
    assert str(database) in err and "openroad failed" in err


def test_dump_of_built_database(tmp_path):
    case = load("hand.json")
    database = tmp_path / "hand.odb"
    build_database(CASES / "hand.json", database)

    dump_path = tmp_path / "dump.json"
    run = subprocess.run(
        ["openroad", "-threads", "1", "-no_init", "-no_splash", "-exit", "-python",
         str(ROOT / "weft" / "checks" / "odb_dump.py"), str(database), str(dump_path)],
        capture_output=True, text=True)
    assert run.returncode == 0, run.stderr + run.stdout
    dump = json.loads(dump_path.read_text())
    assert dump["generator"] == "weft.checks.odb_dump"
    assert dump["units"] == "um"

    def entries(items):
        return sorted(json.dumps(item, sort_keys=True) for item in items)

    def normal(items):
        return [{key: float(value) if isinstance(value, int) else value
                 for key, value in item.items()} for item in items]

    for key in ("rows", "instances", "wires", "vias"):
        assert entries(normal(dump[key])) == entries(normal(case[key])), key

    report = tmp_path / "rail.rpt"
    run = subprocess.run(
        [sys.executable, "-m", "weft.checks.rail_current", str(database), str(ONE),
         "--report", str(report)],
        capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    text = report.read_text()
    assert text == run.stdout
    assert "worst rail: VSS at y=7.560 um, left of the strap at x=29.340 um, 0.3452 mA/um" in text
    assert fewest_line(3, "VSS", 2.34, 7.56) in text
    assert text.splitlines()[-1] == "RAIL CURRENT PASS"


def test_dump_of_tech_vias(tmp_path):
    # the kit's one-cut vias at one junction, 0.29 um square
    case = load("hand.json")
    for via in junction_vias(case, "VSS", 29.34, 7.56).values():
        via.update(cuts=1, x0=29.195, y0=7.415, x1=29.485, y1=7.705)
    case_path = write_case(tmp_path, case)
    database = tmp_path / "tech_vias.odb"
    build_database(case_path, database)

    run = subprocess.run(
        [sys.executable, "-m", "weft.checks.rail_current", str(database), str(ONE)],
        capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 1, run.stderr
    worst = "worst rail: VSS at y=7.560 um, left of the strap at x=29.340 um, 0.3452 mA/um"
    assert worst in run.stdout
    assert fewest_line(1, "VSS", 29.34, 7.56) in run.stdout
    assert run.stdout.splitlines()[-1] == "RAIL CURRENT FAIL"
