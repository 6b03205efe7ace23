"""The benches of the specification rows, run as signoff runs them, on stand-ins and on the
extracted cells, with hand figures beside them."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from weft.cells import CELLS
from weft.cells.buffer import SWING
from weft.cells.latch import CURRENT
from weft.characterise import decks, flop, liberty
from weft.characterise.corners import read_corners
from weft.characterise.ngspice import ERROR, FAILED
from weft.checks.schematic import parse, simulated

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
DYNAMIC = ROOT / "cells" / "weft_dff_dyn.cdl"


class BenchError(Exception):
    pass


def read_figures(text, may_fail=()):
    """Every figure in a bench's output, by name, in order. An ngspice error, a failed
    measure not in may_fail, or a value that is no finite number raises BenchError."""
    for line in text.splitlines():
        if ERROR.search(line):
            raise BenchError(f"ngspice reports {line.strip()[:160]!r}")
    for names in FAILED.findall(text):
        name = next(name for name in names if name)
        if name not in may_fail:
            raise BenchError(f"the measure {name} failed")
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"cannot read {name} = {value}") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} = {value} is no number")
        figures.setdefault(name, []).append(number)
    return figures


def values(figures, name, count):
    """The values of one figure, which the bench prints exactly count times."""
    found = figures.get(name, [])
    if len(found) != count:
        raise BenchError(f"{len(found)} values of {name}, the bench prints {count}")
    return found


def run_bench(tmp_path, bench, cells, params, corner=("tt", "typ", 25), may_fail=()):
    """Runs a bench deck, by its name in benches or by its path, with the kit's models, the
    given cell netlists and parameters; returns every figure it printed, by name, in order.
    The measures that may fail are the bench's may_fail in signoff/weft.toml."""
    process, resistors, temperature = corner
    path = bench if isinstance(bench, Path) else ROOT / "benches" / f"{bench}.sp"
    deck = path.read_text().split("\n", 1)
    lines = [deck[0],
             f".lib cornerMOSlv.lib mos_{process}",
             f".lib cornerRES.lib res_{resistors}",
             f".lib cornerCAP.lib cap_{resistors}",
             *(f".include {path}" for path in cells),
             ".param " + " ".join(f"{name}={value}" for name, value in params.items()),
             f".temp {temperature}",
             ".option num_threads=1",
             deck[1]]
    (tmp_path / "deck.sp").write_text("\n".join(lines))
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the kit's ngspice set-up cannot be found")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", tmp_path / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout + result.stderr
    return read_figures(result.stdout, may_fail)


def extracted(name):
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make library writes it")
    return path


def schematic_stand_in(path, folder):
    """A hand schematic as a stand-in for its extracted cell, each kit MOSFET written as the
    subcircuit instance that the kit's ngspice models are."""
    stand_in = Path(folder) / f"{path.stem}.sp"
    stand_in.write_text(simulated([path]))
    return stand_in


def at_corner(name):
    """The parameters and the model corner of run_bench at a corner of the limits."""
    corner = read_corners()[name]
    return {"vdd": corner.vdd}, (corner.process, corner.res, corner.temp)


def dc_cells():
    return [extracted(name) for name in ("weft_bias", "weft_buf_1", "weft_buf_2", "weft_c2m",
                                         "weft_m2c", "weft_latch_ms", "weft_dff_ms",
                                         "weft_dff_dyn")]


def test_settle_of_a_single_pole_against_its_time_constant(tmp_path):
    # 0.45 VDD through 20 kohm into 5 pF: 100 ns a time constant, and 1% of the step is
    # left ln(100) time constants after the 10 ns ramp, less the half ramp it lags by;
    # VBN rises into its band from below and never overshoots either supply step
    figures = run_bench(tmp_path, "bias", [CASES / "slow_bias.sp"], {"vdd": 1.2, "cload": "5p"},
                        may_fail=("t_high",))
    hand = 10 + 100 * 4.605 - 5
    assert values(figures, "settle_ns", 1)[0] == pytest.approx(hand, rel=0.05)
    assert values(figures, "overshoot_pct", 2) == [pytest.approx(0, abs=0.5)] * 2


def second_order(damping, natural_hz, ramp_s, level):
    """The response of a unit-gain second-order low pass with the given damping ratio and
    natural frequency to a ramp from 0 to level over ramp_s, as a function of time."""
    sigma = damping * 2 * math.pi * natural_hz
    ringing = 2 * math.pi * natural_hz * math.sqrt(1 - damping ** 2)
    square = sigma ** 2 + ringing ** 2

    def decay(t):
        # the integral of exp(-sigma t) (cos + sigma / ringing sin)(ringing t)
        e, c, s = math.exp(-sigma * t), math.cos(ringing * t), math.sin(ringing * t)
        return (e * (-sigma * c + ringing * s) + sigma / ringing * e * (-sigma * s - ringing * c)) / square

    def step_integral(t):
        return 0.0 if t <= 0 else t - (decay(t) - decay(0))

    return lambda t: level * (step_integral(t) - step_integral(t - ramp_s)) / ramp_s


def test_settle_and_overshoot_of_a_ringing_bias_against_the_second_order_response(tmp_path):
    # ringing_bias.sp: 0.45 VDD through 10 MHz at a damping ratio of 0.59, so each supply
    # step overshoots by exp(-pi 0.59 / sqrt(1 - 0.59^2)) = 10.07%, just past the
    # bias_overshoot row's 10%, and VBN leaves its 1% band last from above, 104 ns after
    # VDD starts to ramp
    damping = 0.59
    figures = run_bench(tmp_path, "bias", [CASES / "ringing_bias.sp"],
                        {"vdd": 1.2, "cload": "10f"})
    response = second_order(damping, 10e6, 10e-9, 0.45 * 1.2)
    level = 0.45 * 1.2
    outside = [step * 1e-11 for step in range(0, 1_000_000)
               if abs(response(step * 1e-11) - level) >= 0.01 * level]
    last = outside[-1]
    assert response(last) > level
    assert values(figures, "settle_ns", 1)[0] == pytest.approx(last * 1e9, rel=0.01)
    hand = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    up, down = values(figures, "overshoot_pct", 2)
    assert up == pytest.approx(hand, abs=0.05)
    assert down == pytest.approx(hand, abs=0.05)
    assert up > 10 and down > 10


def test_a_bias_that_never_rises_cannot_pass(tmp_path):
    # a bias that never rises crosses neither edge of its band, and follows no supply step
    figures = run_bench(tmp_path, "bias", [CASES / "dead_bias.sp"], {"vdd": 1.2, "cload": "10f"},
                        may_fail=("t_low", "t_high"))
    assert values(figures, "settle_ns", 1)[0] >= 1e6
    assert values(figures, "overshoot_pct", 2) == [1e6, 1e6]


def test_tail_current_against_the_swing_over_the_load(tmp_path):
    figures = run_bench(tmp_path, "dc", dc_cells(), {"vdd": 1.2})
    for name, printed in (("weft_buf_1", "buf_1_tail_ua"), ("weft_buf_2", "buf_2_tail_ua")):
        current = CELLS[name].tail_current
        load = SWING / current
        # VDD / 3 over the drawn load, in uA, for both copies of the drive
        hand = 1.2 / 3 / load * 1e6
        assert len(figures[printed]) == 2
        for value in figures[printed]:
            assert value == pytest.approx(hand, rel=0.1)
    # and the swing those currents make, as a share of VDD / 3
    # weft_c2m's pair, switched from rail to rail, swings as far as weft_buf_1's
    assert len(figures["c2m_swing_pct"]) == 2
    for value in figures["buf_1_swing_pct"] + figures["buf_2_swing_pct"] + figures["c2m_swing_pct"]:
        assert value == pytest.approx(100, abs=10)
    # the holding latch steers its whole tail into one load, as a buffer does
    assert len(figures["latch_swing_pct"]) == 4
    for value in figures["latch_swing_pct"]:
        assert value == pytest.approx(100, abs=10)
    # and so does the flop's slave, holding with CLK low
    assert len(figures["dff_ms_swing_pct"]) == 4
    for value in figures["dff_ms_swing_pct"]:
        assert value == pytest.approx(100, abs=10)


# weft_dff_dyn, extracted and from its schematic

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_dynamic_flop_swing_one_cycle_after_a_change(tmp_path, corner):
    params, models = at_corner(corner)
    figures = run_bench(tmp_path, "dc", dc_cells(), params, models)
    # Q and Q_N with the slave transparent, then holding
    for value in values(figures, "dff_dyn_swing_pct", 4):
        assert 85 <= value <= 115


def slowest_clock_edge(corner):
    """The max_transition of weft_dff_dyn's CK in ns, in the committed Liberty of a corner."""
    library = liberty.read_text((ROOT / "lib" / f"weft_{corner}.lib").read_text())
    pin = library.one("cell", "weft_dff_dyn").one("pin", "CK")
    return float(pin.attributes["max_transition"])


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_dynamic_flop_swing_with_its_slowest_clock_edge(tmp_path, corner):
    params, models = at_corner(corner)
    edge = slowest_clock_edge(corner)
    assert edge == flop.SLOWEST_CLOCK_EDGE_NS["weft_dff_dyn"][corner]
    # a straight ramp over CK's whole swing, as the characteriser drives it
    params["ramp"] = f"{decks.ramp_time(edge * 1e-9):.6g}"
    cells = [extracted(name) for name in ("weft_bias", "weft_buf_1", "weft_dff_dyn")]
    figures = run_bench(tmp_path, CASES / "dff_dyn_clock_ramp.sp", cells, params, models)
    for value in values(figures, "dff_dyn_swing_pct", 4):
        assert 85 <= value <= 115


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("source", ["extracted", "schematic"])
def test_held_tail_is_off_with_the_clock_stopped(tmp_path, corner, source):
    params, models = at_corner(corner)
    flop = (extracted("weft_dff_dyn") if source == "extracted"
            else schematic_stand_in(DYNAMIC, tmp_path))
    cells = [extracted("weft_bias"), flop]
    figures = run_bench(tmp_path, "hold", cells, params, models)
    for value in values(figures, "dff_dyn_tail_ua", 2):
        assert 0 <= value < 1
    # the replica on the transparent master carries VDD / 3 over the drawn load
    hand = params["vdd"] / 3 / (SWING / CURRENT) * 1e6
    [transparent] = values(figures, "dff_dyn_open_tail_ua", 1)
    assert transparent == pytest.approx(hand, rel=0.2)


def test_a_tail_switch_tied_on_draws_while_it_holds(tmp_path):
    params, models = at_corner("tt")
    cells = [extracted("weft_bias"), CASES / "dff_dyn_switch_on.sp"]
    figures = run_bench(tmp_path, "hold", cells, params, models)
    for value in values(figures, "dff_dyn_tail_ua", 2):
        assert value > 10


def test_the_planted_flop_is_the_schematic_but_for_its_clock_switches(tmp_path):
    schematic = schematic_stand_in(DYNAMIC, tmp_path).read_text().splitlines()
    planted = (CASES / "dff_dyn_switch_on.sp").read_text().splitlines()
    parse(CASES / "dff_dyn_switch_on.sp")
    assert len(planted) == len(schematic)
    changed = [(old, new) for old, new in zip(schematic[1:], planted[1:]) if old != new]
    gates = {"XMNmaster_clock": "CKC", "XMNslave_clock": "CKB"}
    assert [old.split()[0] for old, _ in changed] == list(gates)
    for old, new in changed:
        words = old.split()
        assert words[2] == gates[words[0]]
        assert new.split() == words[:2] + ["VDD"] + words[3:]


# the reader of the figures

RIGHT = """\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 1543
slave_held          =  6.649470e-10 from=  3.500000e-09 to=  4.002350e-09
master_held         =  5.541268e-10 from=  6.500000e-09 to=  7.002500e-09
master_open         =  1.034705e-04 from=  3.500000e-09 to=  4.002350e-09
dff_dyn_tail_ua = 6.649470e-04
dff_dyn_tail_ua = 5.541268e-04
dff_dyn_open_tail_ua = 1.034705e+02
"""


def test_a_right_log_reads():
    figures = read_figures(RIGHT)
    assert values(figures, "dff_dyn_tail_ua", 2) == [6.649470e-04, 5.541268e-04]
    assert values(figures, "dff_dyn_open_tail_ua", 1) == [1.034705e+02]


@pytest.mark.parametrize("old, new, reason", [
    ("dff_dyn_tail_ua = 5.541268e-04", "dff_dyn_tail_ua = nan", "is no number"),
    ("dff_dyn_tail_ua = 5.541268e-04", "dff_dyn_tail_ua = -inf", "is no number"),
    ("dff_dyn_tail_ua = 5.541268e-04", "dff_dyn_tail_ua = 5.54.1268e-04", "cannot read"),
    ("dff_dyn_tail_ua = 5.541268e-04", "dff_dyn_tail_ua = *****", "cannot read"),
    ("No. of Data Rows", "Error: no such vector slave_magnitude\nNo. of Data Rows",
     "ngspice reports"),
    ("slave_held          =  6.649470e-10 from=  3.500000e-09 to=  4.002350e-09",
     " meas tran slave_held avg slave_magnitude from=3.5n to=4n failed!",
     "the measure slave_held failed"),
])
def test_garbled_log_fails(old, new, reason):
    assert old in RIGHT
    with pytest.raises(BenchError, match=re.escape(reason)):
        read_figures(RIGHT.replace(old, new, 1))


@pytest.mark.parametrize("old, new, name, count, reason", [
    ("dff_dyn_tail_ua = 5.541268e-04\n", "", "dff_dyn_tail_ua", 2, "1 values of dff_dyn_tail_ua"),
    ("dff_dyn_open_tail_ua = 1.034705e+02\n", "", "dff_dyn_open_tail_ua", 1,
     "0 values of dff_dyn_open_tail_ua"),
    ("dff_dyn_tail_ua = 5.541268e-04\n", "dff_dyn_tail_ua = 5.541268e-04\n" * 2,
     "dff_dyn_tail_ua", 2, "3 values of dff_dyn_tail_ua"),
])
def test_a_missing_or_extra_value_fails(old, new, name, count, reason):
    assert old in RIGHT
    figures = read_figures(RIGHT.replace(old, new, 1))
    with pytest.raises(BenchError, match=reason):
        values(figures, name, count)


def test_a_failed_measure_that_the_bench_expects_passes():
    held = "slave_held          =  6.649470e-10 from=  3.500000e-09 to=  4.002350e-09"
    text = RIGHT.replace(held, " meas tran slave_held avg slave_magnitude from=3.5n to=4n failed!")
    assert "slave_held" not in read_figures(text, may_fail=("slave_held",))
