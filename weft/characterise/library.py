"""The cells of the library at one corner: their runs, their entries and the Liberty text."""

import itertools
import re
import time
import tomllib
from pathlib import Path

from weft.cells import get
from weft.characterise import decks, flop, latch, liberty, logic, ngspice, search, tables
from weft.characterise.liberty import supplies
from weft.characterise.logic import when
from weft.characterise.corners import ROOT, CornerError

CONFIG = ROOT / "signoff" / "weft.toml"
ERRORS = (CornerError, decks.DeckError, liberty.LibertyError, logic.FunctionError,
          ngspice.SimulationError, search.SearchError, tables.TableError)


class CharacteriseError(Exception):
    pass


class UnknownName(CharacteriseError):
    """A corner or cell that the run names and the project does not have."""


def library_cells(config):
    """The cells that [library] of the configuration lists; raises UnknownName for a cell
    that WEFT does not describe."""
    try:
        cells = tomllib.loads(Path(config).read_text())["library"]["cells"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read [library] cells of {config}: {error}") from error
    if not isinstance(cells, list) or not all(isinstance(name, str) for name in cells):
        raise CharacteriseError(f"[library] cells of {config} is not a list of cell names")
    for name in cells:
        try:
            get(name)
        except KeyError as error:
            raise UnknownName(f"{config}: {error.args[0]}") from None
    return list(cells)


def lef_areas(path):
    """{macro: area in um2} from the SIZE of each MACRO."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"the LEF {path} is missing; run weft.generate first")
    areas = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1", path.read_text(), re.S | re.M):
        size = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", body, re.M)
        if not size:
            raise CharacteriseError(f"{path}: MACRO {name} has no SIZE")
        areas[name] = float(size.group(1)) * float(size.group(2))
    return areas


class CornerBuild:
    """The runs and the Liberty of one corner."""

    def __init__(self, corner, netlists, work):
        self.corner, self.netlists, self.work = corner, netlists, Path(work) / corner.name
        self.notes = []

    def folder(self, cell, name):
        return self.work / cell / name

    def logic_runs(self, cell):
        """(runs, how to read each back) of a logic cell."""
        bench = decks.Bench(cell, self.corner, self.netlists)
        resistance = self.corner.vdd * decks.SWING_SHARE / cell.tail_current
        runs, readers = [], []
        for group in bench.groups:
            for side in tables.side_states(cell, group):
                for row, column in itertools.product(range(len(tables.TRANSITIONS)),
                                                     range(len(tables.LOADS))):
                    deck, figures, references, switching = bench.edge(
                        group, side, tables.TRANSITIONS[row] * 1e-9,
                        tables.LOADS[column] * 1e-15, resistance)
                    name = "_".join([group[0], *map(str, side), f"t{row}", f"l{column}"])
                    what = (f"{cell.name} at {self.corner.name}, {group[0]} edges, "
                            f"{tables.point_name(row, column)}")
                    runs.append(ngspice.Run(self.folder(cell.name, name), deck, figures, what))
                    readers.append(("edge", (group, side, row, column), references, switching))
        states = list(itertools.product((0, 1), repeat=len(bench.groups)))
        for state in states:
            levels = logic.levels_of(bench.groups, state)
            deck, figures = bench.static(levels)
            name = "static_" + "".join(map(str, state))
            what = f"{cell.name} at {self.corner.name}, static {when(levels)}"
            runs.append(ngspice.Run(self.folder(cell.name, name), deck, figures, what))
            readers.append(("static", levels, None, None))
        deck, figures = bench.charge(tables.LOADS[0] * 1e-15)
        what = f"{cell.name} at {self.corner.name}, input charge"
        runs.append(ngspice.Run(self.folder(cell.name, "charge"), deck, figures, what))
        readers.append(("charge", None, None, None))
        return runs, readers

    def logic_entry(self, cell, area, readers, figures):
        results, leakage, inputs = {}, {}, {}
        for (kind, key, references, switching), found in zip(readers, figures):
            if kind == "edge":
                results[key] = {}
                for (edge, output), output_edge in switching.items():
                    stem = f"{edge}_{decks.node(output)}"
                    delay = (found[f"{stem}_mid"] - references[edge]) * 1e9
                    slew = abs(found[f"{stem}_high"] - found[f"{stem}_low"]) * 1e9
                    results[key][edge, output] = (delay, slew)
            elif kind == "static":
                self.check_levels(cell, key, found)
                leakage[when(key)] = found["supply_current"] * self.corner.vdd * 1e6
            else:
                for pin in [pin for group in logic.input_groups(cell) for pin in group]:
                    swing = decks.swing(cell.pin(pin), self.corner.vdd)
                    charges = [found[f"charge_{edge}_{decks.node(pin)}"] for edge in decks.EDGES]
                    inputs[pin] = tuple(abs(charge) / swing * 1e15 for charge in charges)
        arcs = tables.build_arcs(cell, results)
        tables.check_transitions(cell.name, self.corner.name, arcs)
        return liberty.Entry(cell.name, area, supplies(cell), inputs,
                             {output: cell.function[output] for output in logic.outputs(cell)},
                             arcs, leakage, sum(leakage.values()) / len(leakage))

    def check_levels(self, cell, levels, found):
        """Every output on the side of the delay threshold that its function gives."""
        threshold = self.corner.vdd * decks.DELAY_PCT / 100
        for output in logic.outputs(cell):
            volts = found[f"out_{decks.node(output)}"]
            wanted = logic.evaluate(logic.parse(cell.function[output]), levels)
            if (volts > threshold) != bool(wanted):
                raise CharacteriseError(f"{cell.name} at {self.corner.name}: {output} is "
                                        f"{volts:.4g} V with {when(levels)}, where its "
                                        f"function gives {wanted}")

    def sequential(self, cell):
        """The LatchBuild or FlopBuild of a sequential cell, None for any other."""
        if cell.latch:
            return latch.LatchBuild(self, cell)
        if cell.flop:
            return flop.FlopBuild(self, cell)
        return None

    def build(self, names, areas):
        """(Liberty text, number of runs). The searches of a latch or flop run after the
        other runs, since each pushes out a delay of its own tables."""
        bias_deck, bias_figures = decks.bias_deck(self.corner, self.netlists)
        runs = [ngspice.Run(self.folder(decks.BIAS_CELL, "static"), bias_deck, bias_figures,
                            f"{decks.BIAS_CELL} at {self.corner.name}, static")]
        plans, sequentials = {}, {}
        for name in names:
            if name not in areas:
                raise CharacteriseError(f"{name} has no MACRO in the LEF")
            cell = get(name)
            sequential = self.sequential(cell)
            if sequential:
                plans[name], sequentials[name] = sequential.runs(), sequential
                runs += plans[name][0]
            elif cell.function:
                plans[name] = self.logic_runs(cell)
                runs += plans[name][0]
        figures = ngspice.run_all(runs)
        bias = figures[0]
        at = 1
        entries, searched = [], 0
        for name in names:
            cell = get(name)
            if name in sequentials:
                count = len(plans[name][0])
                sequential = sequentials[name]
                began = time.monotonic()
                entries.append(sequential.entry(areas[name], plans[name][1],
                                                figures[at:at + count]))
                searched += sequential.search_runs
                self.notes.append(f"{name}: {count} runs, then {sequential.search_runs} "
                                  f"search runs in {time.monotonic() - began:.0f} s")
                at += count
            elif name in plans:
                count = len(plans[name][0])
                entries.append(self.logic_entry(cell, areas[name], plans[name][1],
                                                figures[at:at + count]))
                at += count
            elif name == decks.BIAS_CELL:
                power = bias["supply_current"] * self.corner.vdd * 1e6
                entries.append(liberty.Entry(name, areas[name], supplies(cell),
                                             cell_leakage=power))
            else:
                entries.append(liberty.Entry(name, areas[name], supplies(cell)))
        return (liberty.library_text(self.corner, entries, bias["bias_volts"]),
                len(runs) + searched)
