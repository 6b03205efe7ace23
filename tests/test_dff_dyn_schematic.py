"""The schematic benches of weft_dff_dyn on cells/weft_dff_dyn.cdl: the on-resistance of
one load switch, the flop at 1 GHz, and how long its held state lasts with the clock stopped,
each run at tt and ss and read strictly. The hold times are set against a hand estimate
from the leakage and the capacitance of the held nodes."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from weft.characterise.corners import read_corners
from weft.characterise.flop import LOWEST_CLOCK_MHZ
from weft.characterise.ngspice import ERROR, FAILED, spiceinit

from test_dff_ms_schematic import netlist as flop_netlist

ROOT = Path(__file__).resolve().parent.parent
SWITCH = ROOT / "benches" / "dff_dyn_switch_schematic.sp"
FLOP = ROOT / "benches" / "dff_dyn_schematic.sp"
RETENTION = ROOT / "benches" / "dff_dyn_retention_schematic.sp"
CASES = ROOT / "tests" / "cases" / "dff_dyn_schematic"

# the most a load switch may have on at ss (WEFT architecture, section Cells)
SWITCH_LIMIT_OHM = 200

# changes of D in the flop bench, each read at two points of the cycle after it
CHANGES = 8
SWINGS = ("q_open_swing_pct", "q_n_open_swing_pct", "q_held_swing_pct", "q_n_held_swing_pct")
MARGINS = ("q_margin_mv", "q_n_margin_mv")
SWING_ROW = (85, 115)

# CK stopped low or high, with D turned against the held value or left with it
HOLDS = ("low_against", "low_with", "high_against", "high_with")
HALF_PERIOD_NS = 0.5

# ngspice warns on stderr and goes on when a vector it should print is missing
MISSING = re.compile(r"is not available|no such vector", re.I)


class BenchError(Exception):
    pass


def netlist(cell_dir, folder):
    return flop_netlist(cell_dir, folder, "weft_dff_dyn")


def run(folder, bench, corner, cells=None):
    """A bench at a corner in its own folder; its stdout and stderr as one text."""
    title, body = bench.read_text().split("\n", 1)
    lines = [title, *read_corners()[corner].header()]
    if cells:
        lines.append(f".include {cells}")
    (folder / "deck.sp").write_text("\n".join([*lines, body]))
    (folder / ".spiceinit").write_text(spiceinit())
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, PDK="ihp-sg13g2",
                                                OMP_NUM_THREADS="1"))
    if result.returncode:
        raise BenchError(f"ngspice exited with {result.returncode}: {result.stderr[-500:]}")
    return result.stdout + result.stderr


def read_values(text, names):
    """{name: [values]} of the named figures in the order printed. An ngspice error, a
    vector it could not print, a failed measure or a value that is no finite number raise
    BenchError."""
    for line in text.splitlines():
        if ERROR.search(line) or MISSING.search(line):
            raise BenchError(f"ngspice reports {line.strip()[:160]!r}")
    if FAILED.search(text):
        raise BenchError("a measure failed")

    found = {name: [] for name in names}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip().lower()
        if not equals or name not in found:
            continue
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"cannot read {line.strip()!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"{line.strip()!r} is no number")
        found[name].append(number)
    return found


def counted(found, name, count):
    if len(found[name]) != count:
        raise BenchError(f"{len(found[name])} values of {name}, the bench prints {count}")
    return found[name]


def read_switch(text):
    names = ("switch_ohm", "switch_half_load_ohm", "switch_small_signal_ohm")
    found = read_values(text, names)
    return {name: counted(found, name, 1)[0] for name in names}


def read_samples(text):
    """The swings and margins of the flop bench by name, one value a change for a swing
    and two for a margin, and the number of wrong samples, which the margins must give."""
    found = read_values(text, (*SWINGS, *MARGINS, "wrong_samples"))
    samples = {name: counted(found, name, CHANGES) for name in SWINGS}
    samples.update({name: counted(found, name, 2 * CHANGES) for name in MARGINS})
    [printed] = counted(found, "wrong_samples", 1)
    wrong = sum(1 for q, q_n in zip(*(samples[name] for name in MARGINS)) if q <= 0 or q_n <= 0)
    if printed != wrong:
        raise BenchError(f"wrong_samples = {printed:g}, the margins give {wrong}")
    samples["wrong_samples"] = wrong
    return samples


def read_retention(text):
    """The figures of the retention bench by name, each printed once. Every case prints
    either its hold time or the bound of a run it outlasts, never both."""
    parts = ("settled_mv", "high_v", "high_leakage_na", "low_leakage_na",
             "high_capacitance_ff", "low_capacitance_ff")
    names = ["high_limit_mv"]
    for case in HOLDS:
        names += [f"{case}_hold_ns", f"{case}_outlasts_ns"] + [f"{case}_{part}" for part in parts]
    found = read_values(text, names)

    figures = {"high_limit_mv": counted(found, "high_limit_mv", 1)[0]}
    for case in HOLDS:
        for part in parts:
            figures[f"{case}_{part}"] = counted(found, f"{case}_{part}", 1)[0]
        ends = [f"{case}_{end}" for end in ("hold_ns", "outlasts_ns") if found[f"{case}_{end}"]]
        if len(ends) != 1 or len(found[ends[0]]) != 1:
            raise BenchError(f"{case} must print one hold time or one bound, "
                             f"not {sum(len(found[name]) for name in ends)}")
        figures[ends[0]] = found[ends[0]][0]
    return figures


def hand_hold_ns(figures, case, vdd):
    """The hold time from the clamped copies of the retention bench. Each held node drifts
    at its leakage over its capacitance (nA over fF is mV a ns), and the case leaves the
    row when the difference of the two has lost its margin, from its level 5 ns after the
    stop down to the limit. A high node that leaks upwards stops at VDD."""
    if case.startswith("low"):
        limit = 1e3 * 0.85 * vdd / 3
    else:
        limit = figures["high_limit_mv"]
    margin = figures[f"{case}_settled_mv"] - limit
    low = figures[f"{case}_low_leakage_na"] / figures[f"{case}_low_capacitance_ff"]
    high = figures[f"{case}_high_leakage_na"] / figures[f"{case}_high_capacitance_ff"]
    headroom = 1e3 * (vdd - figures[f"{case}_high_v"])

    if high > 0 and (low <= high or high * margin / (low - high) > headroom):
        return (margin + headroom) / low if low > 0 else math.inf
    return margin / (low - high) if low > high else math.inf


# the load switch

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_load_switch_on_resistance(tmp_path, corner):
    figures = read_switch(run(tmp_path, SWITCH, corner))
    assert figures["switch_ohm"] <= SWITCH_LIMIT_OHM

    # Hand check: at 100 uA the switch drops 13 mV at tt and 19 mV at ss, far below its
    # saturation voltage of about 0.5 V, so it is a resistor (132 ohm at tt and 194 ohm at
    # ss). Half the current and the model's own 1 / gds must then give the same figure,
    # and a bench that divides by the wrong current or reads the wrong node is off by the
    # factor it gets wrong.
    assert figures["switch_half_load_ohm"] == pytest.approx(figures["switch_ohm"], rel=0.05)
    assert figures["switch_small_signal_ohm"] == pytest.approx(figures["switch_ohm"], rel=0.05)


# the flop at 1 GHz

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_every_sample_right(tmp_path, corner):
    samples = read_samples(run(tmp_path, FLOP, corner, netlist(ROOT / "cells", tmp_path)))
    assert samples["wrong_samples"] == 0


SCHEMATIC_SWING = pytest.mark.xfail(strict=True, reason=(
    "The clock chain is sized on the extracted flop, where the junctions and wires of the "
    "node above each load bring the low side up by more as the held nodes settle. The "
    "schematic has neither, so the longer wait before the tail turns off overshoots there: "
    "the held swing reaches 125.2% at tt and 129.5% at ss."))


@pytest.mark.parametrize("corner", [pytest.param("tt", marks=SCHEMATIC_SWING),
                                    pytest.param("ss", marks=SCHEMATIC_SWING)])
def test_every_swing_in_the_row(tmp_path, corner):
    samples = read_samples(run(tmp_path, FLOP, corner, netlist(ROOT / "cells", tmp_path)))
    low, high = SWING_ROW
    for name in SWINGS:
        assert low <= min(samples[name]) and max(samples[name]) <= high, (name, samples[name])


def faulty(tmp_path, changes):
    """The flop's schematic and the bias cell in a folder, with lines of the flop changed."""
    cells = tmp_path / "cells"
    cells.mkdir()
    text = (ROOT / "cells" / "weft_dff_dyn.cdl").read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    (cells / "weft_dff_dyn.cdl").write_text(text)
    (cells / "weft_bias.cdl").write_text((ROOT / "cells" / "weft_bias.cdl").read_text())
    return netlist(cells, tmp_path)


def test_swapped_q_and_q_n_are_wrong_at_every_sample(tmp_path):
    cells = faulty(tmp_path, [("MNslave_in Q_N M ", "MNslave_in Q M "),
                              ("MNslave_in_n Q M_N ", "MNslave_in_n Q_N M_N ")])
    samples = read_samples(run(tmp_path, FLOP, "tt", cells))
    assert samples["wrong_samples"] == 2 * CHANGES


def test_a_slave_open_with_the_master_is_caught(tmp_path):
    # With the slave's switches on the master's phases both stages are open while CK is
    # low, so Q follows D from the falling edge. The held sample then shows the next bit,
    # which is wrong after the four changes that the next cycle undoes.
    cells = faulty(tmp_path, [("MNslave_clock slave_SD CKB", "MNslave_clock slave_SD CKC"),
                              ("slave_T_N CKA VDD", "slave_T_N CKB VDD"),
                              ("slave_T CKA VDD", "slave_T CKB VDD"),
                              ("slave_T_N CKB slave_T_N", "slave_T_N CKC slave_T_N"),
                              ("slave_T CKB slave_T", "slave_T CKC slave_T")])
    samples = read_samples(run(tmp_path, FLOP, "tt", cells))
    assert samples["wrong_samples"] == 4


# the held state with the clock stopped

@pytest.fixture(scope="module")
def retention(tmp_path_factory):
    """The retention bench's figures by corner, both corners run at once on first use."""
    runs = {}

    def run_corner(corner):
        folder = tmp_path_factory.mktemp(f"retention_{corner}")
        return read_retention(run(folder, RETENTION, corner, netlist(ROOT / "cells", folder)))

    def figures(corner):
        if not runs:
            with ThreadPoolExecutor(max_workers=2) as pool:
                runs.update(zip(("tt", "ss"), pool.map(run_corner, ("tt", "ss"))))
        return runs[corner]
    return figures


OVERSHOOT = pytest.mark.xfail(strict=True, reason=(
    "On the schematic, with the clock chain sized on the extracted flop, the held swing "
    "settles above the row: at tt and at ss both cases with CK stopped low are outside the "
    "row from above 0.5 ns after the stop, where the bench starts to look, so its measure "
    "finds no crossing and the run of that corner fails, with no case measured. With D "
    "turned against the held value the master would also turn on the slave's input device "
    "under the held high node, whose charge sharing with the slave's floating source node "
    "the leakage estimate has nothing to say about."))


@pytest.mark.parametrize("corner", [pytest.param("tt", marks=OVERSHOOT),
                                    pytest.param("ss", marks=OVERSHOOT)])
def test_held_state_outlasts_half_a_cycle_at_1_ghz(retention, corner):
    figures = retention(corner)
    for case in HOLDS:
        hold = figures.get(f"{case}_hold_ns", figures.get(f"{case}_outlasts_ns"))
        assert hold > HALF_PERIOD_NS, case


@pytest.mark.parametrize("corner, case", [
    pytest.param(corner, case, marks=OVERSHOOT)
    for corner in ("tt", "ss") for case in HOLDS])
def test_hold_time_against_the_hand_estimate(retention, corner, case):
    figures = retention(corner)
    estimate = hand_hold_ns(figures, case, read_corners()[corner].vdd)
    if f"{case}_hold_ns" in figures:
        assert 0.5 <= estimate / figures[f"{case}_hold_ns"] <= 2, estimate
    else:
        # a run the case outlasts only bounds it from below
        assert estimate >= figures[f"{case}_outlasts_ns"] / 2, estimate


# the readers

RIGHT = (CASES / "right.out").read_text()
HELD = (CASES / "retention.out").read_text()
SWITCH_LOG = """\
No. of Data Rows : 1
switch_ohm = 1.942024e+02
switch_half_load_ohm = 1.925780e+02
switch_small_signal_ohm = 1.975852e+02
"""


def test_right_logs_read():
    assert read_switch(SWITCH_LOG)["switch_ohm"] == pytest.approx(194.2024)
    samples = read_samples(RIGHT)
    assert samples["wrong_samples"] == 0
    assert all(len(samples[name]) == CHANGES for name in SWINGS)
    figures = read_retention(HELD)
    assert sum(name.endswith(("_hold_ns", "_outlasts_ns")) for name in figures) == len(HOLDS)


@pytest.mark.parametrize("old, new, reason", [
    ("switch_half_load_ohm = 1.925780e+02\n", "", "0 values of switch_half_load_ohm"),
    ("switch_ohm = 1.942024e+02", "switch_ohm = 1.94.2024e+02", "cannot read"),
    ("switch_ohm = 1.942024e+02", "switch_ohm = nan", "is no number"),
    ("No. of Data Rows", "Error: unknown subckt: xswitch\nNo. of Data Rows", "ngspice reports"),
])
def test_garbled_switch_log_fails(old, new, reason):
    assert old in SWITCH_LOG
    with pytest.raises(BenchError, match=reason):
        read_switch(SWITCH_LOG.replace(old, new, 1))


@pytest.mark.parametrize("old, new, reason", [
    ("q_held_swing_pct = 9.591515e+01\n", "", "7 values of q_held_swing_pct"),
    ("q_margin_mv = 1.990523e+02\n", "", "15 values of q_margin_mv"),
    ("q_open_swing_pct = 1.010491e+02", "q_open_swing_pct = 1.0104.91e+02", "cannot read"),
    ("q_margin_mv = 1.990523e+02", "q_margin_mv = -inf", "is no number"),
    ("wrong_samples = 0.000000e+00", "wrong_samples = 2.000000e+00", "the margins give 0"),
    ("q_margin_mv = 1.990523e+02", "q_margin_mv = -1e-3", "the margins give 1"),
    ("No. of Data Rows", "Error: no such vector q_a\nNo. of Data Rows", "ngspice reports"),
    ("No. of Data Rows", "Warning: singular matrix:  check node q_a\nNo. of Data Rows",
     "ngspice reports"),
])
def test_garbled_flop_log_fails(old, new, reason):
    assert old in RIGHT
    with pytest.raises(BenchError, match=reason):
        read_samples(RIGHT.replace(old, new, 1))


@pytest.mark.parametrize("old, new, reason", [
    ("low_against_hold_ns = 1.761155e+01\n", "", "low_against must print one"),
    ("low_against_hold_ns = 1.761155e+01\n",
     "low_against_hold_ns = 1.761155e+01\nlow_against_outlasts_ns = 3.996500e+04\n",
     "low_against must print one"),
    ("high_limit_mv = 1.753020e+02\n", "", "0 values of high_limit_mv"),
    ("low_with_low_leakage_na = 5.642247e-02", "low_with_low_leakage_na = 5.64224.7e-02",
     "cannot read"),
    ("low_with_settled_mv = 4.219238e+02\n", "", "0 values of low_with_settled_mv"),
    ("No. of Data Rows", " meas tran leaving when inside_low_with=0 fall=1 from=30n failed!\n"
                         "No. of Data Rows", "a measure failed"),
    ("No. of Data Rows", "Warning from checkvalid: vector tran1.left_low_with is not "
                         "available or has zero length.\nNo. of Data Rows", "ngspice reports"),
])
def test_garbled_retention_log_fails(old, new, reason):
    assert old in HELD
    with pytest.raises(BenchError, match=reason):
        read_retention(HELD.replace(old, new, 1))


def test_an_empty_log_fails():
    with pytest.raises(BenchError, match="0 values of q_open_swing_pct"):
        read_samples("")


# the lowest clock frequency of the extracted flop

def extracted_netlist(folder):
    """The extracted flop and bias cell in one file."""
    path = Path(folder) / "cells.sp"
    texts = []
    for name in ("weft_dff_dyn", "weft_bias"):
        source = ROOT / "build" / "extracted" / f"{name}.spice"
        if not source.is_file():
            pytest.fail(f"{source} is missing; make library writes it")
        texts.append(source.read_text())
    path.write_text("".join(texts))
    return path


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_lowest_clock_in_the_liberty_is_the_extracted_flops(tmp_path, corner):
    # A held phase lasts half a period, so the lowest frequency is 1 / (2 t) for the
    # shortest time t that a case holds within the swing row.
    figures = read_retention(run(tmp_path, RETENTION, corner, extracted_netlist(tmp_path)))
    held = [figures.get(f"{case}_hold_ns", figures.get(f"{case}_outlasts_ns"))
            for case in HOLDS]
    assert min(held) > HALF_PERIOD_NS
    lowest = 1e3 / (2 * min(held))
    assert LOWEST_CLOCK_MHZ["weft_dff_dyn"][corner] == pytest.approx(lowest, rel=0.01)
