"""The benches of the specification rows, run as signoff runs them, on stand-ins and on the
extracted cells, with hand figures beside them."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from weft.cells import CELLS
from weft.cells.buffer import SWING

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+\d.eE]+)\s*$", re.M)


def run_bench(tmp_path, bench, cells, params, corner=("tt", "typ", 25)):
    """Runs a bench deck with the kit's models, the given cell netlists and parameters;
    returns every figure it printed, by name, in order."""
    process, resistors, temperature = corner
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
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
    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        figures.setdefault(name, []).append(float(value))
    return figures


def extracted(name):
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make library writes it")
    return path


def test_settle_of_a_single_pole_against_its_time_constant(tmp_path):
    # 0.45 VDD through 20 kohm into 5 pF: 100 ns a time constant, and 1% of the step is
    # left ln(100) time constants after the 10 ns ramp, less the half ramp it lags by
    figures = run_bench(tmp_path, "bias", [CASES / "slow_bias.sp"], {"vdd": 1.2, "cload": "5p"})
    hand = 10 + 100 * 4.605 - 5
    assert figures["settle_ns"][0] == pytest.approx(hand, rel=0.05)
    assert figures["overshoot_pct"][0] == pytest.approx(0, abs=0.5)


def test_a_bias_that_never_rises_cannot_pass(tmp_path):
    figures = run_bench(tmp_path, "bias", [CASES / "dead_bias.sp"], {"vdd": 1.2, "cload": "10f"})
    assert figures["settle_ns"][0] >= 1e6
    assert figures["overshoot_pct"][0] >= 1e6


def test_tail_current_against_the_swing_over_the_load(tmp_path):
    cells = [extracted(name) for name in ("weft_bias", "weft_buf_1", "weft_buf_2", "weft_c2m",
                                          "weft_latch_ms", "weft_dff_ms")]
    figures = run_bench(tmp_path, "dc", cells, {"vdd": 1.2})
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
