"""The runs of a latch at one corner, and its Liberty entry.

Every transient starts with the latch open (its enable pair high), where the operating point
is unique, and reaches a held state through a closing edge. The transparent arcs are the
combinational decks of the data pair with the enable pair high. The opening arcs close the
latch on one value, turn the data over while it holds and open it at the table's transition.
Setup and hold against the closing edge are found by bisection at 2 by 2 points of data and
clock transition, with every search that is under way sharing one batch of runs.
"""

import itertools
from typing import NamedTuple

from weft.characterise import decks, liberty, logic, ngspice, tables
from weft.characterise.search import Search

# A setup trial works while the delay from the data to each output stays within 10% of its
# value with the data long settled. A slow data edge can make that delay negative (the output
# crosses before the data's own threshold), and it is then pushed out by 10% of its size.
# A held output has no edge to push out, so a hold trial works while it moves by at most half
# the band between the highest 0 and the lowest 1 of the outputs' levels (0.15 and 0.85 of
# VDD/3 below VDD), the way signoff's arcs judge it.
PUSH_OUT = 0.10
HELD_MOVE = 0.35

# Constraints are taken at the lightest load, where the outputs follow the data fastest and
# a late data edge gets through most easily
CONSTRAINT_COLUMN = 0

# time between the edges of the charge deck
SPACE = 1e-9

# Hand estimate: a closing clock's complement starts to rise 83% of a ramp before the
# reference and the clock ends its fall 83% of a ramp after it, and the clock pair is only
# partly steered in between, so setup and hold both start at 60% of the clock's ramp. The
# searches step by a twentieth of both ramps, at least 10 ps.
ESTIMATE_SHARE = 0.6
STEP_SHARE = 0.05
LEAST_STEP = 10e-12

KINDS = ("setup", "hold")


class Pairs(NamedTuple):
    """The data and enable input groups of a latch, each (true pin, complement)."""

    data: tuple
    enable: tuple


def pairs(cell):
    """The data and enable groups; raises DeckError for a latch with any other input."""
    groups = logic.input_groups(cell)
    found = {}
    for role in ("data", "enable"):
        matches = [group for group in groups if group[0] == cell.latch.get(role)]
        if len(matches) != 1 or len(matches[0]) != 2:
            raise decks.DeckError(f"{cell.name}: the latch's {role} {cell.latch.get(role)!r} "
                                  "is not the true pin of an input pair")
        found[role] = matches[0]
    if len(groups) != 2:
        raise decks.DeckError(f"{cell.name}: a latch may have only its data and enable pairs "
                              f"as inputs, not {' '.join(group[0] for group in groups)}")
    return Pairs(found["data"], found["enable"])


def expected(cell, output, levels_now, stored=None):
    """The level of an output at the input levels, taking the stored value while the enable
    is low."""
    known = logic.state(cell, levels_now)
    if "IQ" not in known:
        known = known | {"IQ": stored, "IQN": 1 - stored}
    return logic.evaluate(logic.parse(cell.function[output]), known)


def hand_search(name, data_transition, clock_transition):
    """A search from the hand estimate, transitions in seconds."""
    step = max(LEAST_STEP, STEP_SHARE * (decks.ramp_time(data_transition)
                                         + decks.ramp_time(clock_transition)))
    return Search(name, ESTIMATE_SHARE * decks.ramp_time(clock_transition), step)


class LatchBuild:
    """The runs, searches and Liberty entry of one latch at one corner. build is the corner's
    CornerBuild, whose folders, corner and level check the runs use."""

    def __init__(self, build, cell):
        self.build, self.cell = build, cell
        self.corner = build.corner
        self.bench = decks.Bench(cell, self.corner, build.netlists)
        self.pairs = pairs(cell)
        self.resistance = self.corner.vdd * decks.SWING_SHARE / cell.tail_current
        self.outputs = logic.outputs(cell)
        self.search_runs = 0

    def what(self, words):
        return f"{self.cell.name} at {self.corner.name}, {words}"

    def run(self, name, deck, figures, words):
        return ngspice.Run(self.build.folder(self.cell.name, name), deck, figures,
                           self.what(words))

    def wait(self, load):
        """How long a held state is given to settle. A held output that the data opposes goes
        on sagging for nanoseconds (by 14 mV from 0.5 to 2 ns after the turn, extracted at ss),
        and the opening delay follows its level."""
        return decks.SETTLE + 10 * self.resistance * load

    def neutral(self):
        """Every output at the middle of its swing, a start that favours neither state; without
        it ngspice can meet a singular matrix on the way to the operating point."""
        return {output: sum(self.bench.rails[output]) / 2 for output in self.outputs}

    def levels(self, data, enable):
        return logic.levels_of([self.pairs.data, self.pairs.enable], [data, enable])

    def stored_level(self, output, stored):
        return expected(self.cell, output, self.levels(stored, 0), stored)

    # the runs that need no search

    def runs(self):
        """(runs, readers) of the transparent and opening arcs, the static states and the
        input charge."""
        runs, readers = [], []
        for row, column in itertools.product(range(len(tables.TRANSITIONS)),
                                             range(len(tables.LOADS))):
            transition = tables.TRANSITIONS[row] * 1e-9
            load = tables.LOADS[column] * 1e-15
            point = tables.point_name(row, column)
            deck, figures, references, switching = self.bench.edge(
                self.pairs.data, (1,), transition, load, self.resistance, self.neutral())
            runs.append(self.run(f"{self.pairs.data[0]}_t{row}_l{column}", deck, figures,
                                 f"{self.pairs.data[0]} edges, {point}"))
            readers.append(("data", (row, column), references, switching))
            deck, figures, references, switching = self.opening(transition, load)
            runs.append(self.run(f"{self.pairs.enable[0]}_t{row}_l{column}", deck, figures,
                                 f"{self.pairs.enable[0]} opening, {point}"))
            readers.append(("enable", (row, column), references, switching))
        for data, enable, stored in self.states():
            now = self.levels(data, enable)
            if enable:
                volts = {output: self.bench.volts(output, expected(self.cell, output, now))
                         for output in self.outputs}
                deck, figures = self.bench.static(now, volts)
            else:
                deck, figures = self.holding(data, stored)
            name = f"static_{data}{enable}{'' if enable else stored}"
            runs.append(self.run(name, deck, figures, f"static {self.state_when(now, stored)}"))
            readers.append(("static", (now, stored), None, None))
        deck, figures = self.charge()
        runs.append(self.run("charge", deck, figures, "input charge"))
        readers.append(("charge", None, None, None))
        return runs, readers

    def states(self):
        """(data, enable, stored) of every legal state: open with each data level, and
        holding each value with each data level."""
        found = [(data, 1, data) for data in (0, 1)]
        return found + [(data, 0, stored) for stored in (0, 1) for data in (0, 1)]

    def holding(self, data, stored):
        """The deck of a held state. The operating point of a holding latch has two stable
        solutions, and ngspice can reach the other one whatever the nodeset says, so the
        latch is closed on the stored value in a transient and read once it has settled."""
        close = decks.LEAD + decks.ramp_time(decks.QUICK)
        turn = close + self.wait(tables.LOADS[0] * 1e-15)
        edges = [(self.pairs.enable, close, decks.QUICK)]
        if data != stored:
            edges.append((self.pairs.data, turn, decks.QUICK))
        settled = turn + self.wait(tables.LOADS[0] * 1e-15)
        end = settled + decks.LEAD
        sources = self.bench.waveforms(self.levels(stored, 1), edges)
        lines = [f"meas tran supply_end find i(vvdd) at={settled:.6g}",
                 "let supply_current = -supply_end", "print supply_current"]
        figures = ["supply_current"]
        for output in self.outputs:
            net = decks.node(output)
            lines.append(f"meas tran out_{net} find v({net}) at={settled:.6g}")
            figures.append(f"out_{net}")
        title = (f"static current, {self.pairs.data[0]}={data} held "
                 f"{self.pairs.enable[0]}=0 on {stored}")
        deck = self.bench.transients(title, tables.LOADS[0] * 1e-15,
                                     [(sources, end, end / 50, lines)], self.neutral())
        return deck, tuple(figures)

    def state_when(self, now, stored):
        """The when string of a state; a holding one names its outputs too."""
        if logic.state(self.cell, now) != now:
            return logic.when(now)
        outputs = {output: self.stored_level(output, stored) for output in self.outputs}
        return logic.when(now | outputs)

    def opening(self, transition, load):
        """The deck that closes the latch on one value, turns the data over while it holds,
        and opens it at the transition: once towards each data level."""
        data, enable = self.pairs
        close = decks.LEAD + decks.ramp_time(decks.QUICK)
        turn = close + self.wait(load)
        length = decks.ramp_time(transition)
        reference = turn + self.wait(load) + length * decks.DELAY_PCT / 100
        end = reference + length + self.wait(load)
        step = end / 50
        plans, figures, references, switching = [], [], {}, {}
        for value in (1, 0):
            label = decks.EDGES[1 - value]
            start = self.levels(1 - value, 1)
            sources = self.bench.waveforms(start, [(enable, close, decks.QUICK),
                                                   (data, turn, decks.QUICK),
                                                   (enable, reference, transition)])
            after = self.levels(value, 1)
            measured = []
            for output in self.outputs:
                edge = decks.EDGES[1 - expected(self.cell, output, after)]
                switching[label, output] = edge
                for mark, pct in (("mid", decks.DELAY_PCT), ("low", decks.LOWER_PCT),
                                  ("high", decks.UPPER_PCT)):
                    name = f"{label}_{decks.node(output)}_{mark}"
                    measured.append(f"meas tran {name} when v({decks.node(output)})="
                                    f"{self.bench.threshold(pct):.6g} {edge}=last")
                    figures.append(name)
            references[label] = reference
            plans.append((sources, end, step, measured))
        title = (f"{enable[0]} opening towards D high and low, transition "
                 f"{transition * 1e9:.4g} ns, load {load * 1e15:.4g} fF")
        deck = self.bench.transients(title, load, plans, self.neutral())
        return deck, tuple(figures), references, switching

    def charge(self):
        """One transient in which the data pair rises and falls with the latch open, and then
        the enable pair falls and rises, each edge a SPACE apart. It prints the charge that
        each pin's source gives over each of its own edges, less its standing current."""
        data, enable = self.pairs
        first = decks.LEAD + decks.ramp_time(decks.QUICK)
        order = [data, data, enable, enable]
        references = [first + index * SPACE for index in range(len(order))]
        start = self.levels(0, 1)
        sources = self.bench.waveforms(start, [(group, reference, decks.QUICK)
                                               for group, reference in zip(order, references)])
        end = references[-1] + SPACE
        lines, figures = [], []
        for index, (group, reference) in enumerate(zip(order, references)):
            begin, finish = reference - SPACE / 2, reference + SPACE / 2
            for pin in group:
                level = start[pin] if index % 2 == 0 else 1 - start[pin]
                name = f"{decks.EDGES[level]}_{decks.node(pin)}"
                lines += [f"meas tran total_{name} integ i(v{decks.node(pin)}) "
                          f"from={begin:.6g} to={finish:.6g}",
                          f"meas tran end_{name} find i(v{decks.node(pin)}) at={finish:.6g}",
                          f"let charge_{name} = total_{name} - end_{name} * {SPACE:.6g}",
                          f"print charge_{name}"]
                figures.append(f"charge_{name}")
        plan = (sources, end, end / 50, lines)
        deck = self.bench.transients(f"input charge, load {tables.LOADS[0]:g} fF",
                                     tables.LOADS[0] * 1e-15, [plan], self.neutral())
        return deck, tuple(figures)

    # reading the runs back

    def tables_of(self, readers, figures):
        """({(kind, output): {output edge: delay table}}, the same for slews, leakage,
        inputs) from the runs of runs()."""
        delays, slews, leakage, inputs = {}, {}, {}, {}
        for (kind, key, references, switching), found in zip(readers, figures):
            if kind in ("data", "enable"):
                row, column = key
                for (label, output), edge in switching.items():
                    stem = f"{label}_{decks.node(output)}"
                    delay = (found[f"{stem}_mid"] - references[label]) * 1e9
                    slew = abs(found[f"{stem}_high"] - found[f"{stem}_low"]) * 1e9
                    for store, value in ((delays, delay), (slews, slew)):
                        table = store.setdefault((kind, output), {}).setdefault(
                            edge, tables.empty())
                        table[row][column] = value
            elif kind == "static":
                now, stored = key
                self.build.check_levels(self.cell, now | {"IQ": stored, "IQN": 1 - stored},
                                        found)
                power = found["supply_current"] * self.corner.vdd * 1e6
                leakage[self.state_when(now, stored)] = power
            else:
                for pin in [*self.pairs.data, *self.pairs.enable]:
                    swing = decks.swing(self.cell.pin(pin), self.corner.vdd)
                    inputs[pin] = tuple(
                        abs(found[f"charge_{edge}_{decks.node(pin)}"]) / swing * 1e15
                        for edge in decks.EDGES)
        for (kind, output), by_edge in delays.items():
            for edge in decks.EDGES:
                table = by_edge.get(edge)
                holes = [tables.point_name(row, column) for row, column in itertools.product(
                    range(len(tables.TRANSITIONS)), range(len(tables.LOADS)))
                    if table is None or table[row][column] is None]
                if holes:
                    raise tables.TableError(f"{self.cell.name}: no {edge} of {output} from "
                                            f"{getattr(self.pairs, kind)[0]} at {holes[0]}")
        return delays, slews, leakage, inputs

    def arcs(self, delays, slews):
        """The transparent arcs from the data pair and the opening arcs from the enable pair,
        the complement of each with its true pin's tables."""
        data, enable = self.pairs
        found = []
        for output in self.outputs:
            after = self.levels(1, 1)
            sense = ("positive_unate" if expected(self.cell, output, after)
                     else "negative_unate")
            tables_of = (delays["data", output], slews["data", output])
            found.append(tables.Arc(output, data[0], sense, *tables_of))
            found.append(tables.Arc(output, data[1], tables.flip(sense), *tables_of))
        for output in self.outputs:
            tables_of = (delays["enable", output], slews["enable", output])
            found.append(tables.Arc(output, enable[0], "non_unate", *tables_of,
                                    timing_type="rising_edge"))
            found.append(tables.Arc(output, enable[1], "non_unate", *tables_of,
                                    timing_type="falling_edge"))
        return found

    # setup and hold

    def searches(self, delays):
        """A Search for every constraint, data edge and point, keyed (kind, data edge, data
        row, clock row), with the nominal delays that a setup pushes out."""
        found, nominal = {}, {}
        for kind, edge in itertools.product(KINDS, decks.EDGES):
            for data_row, clock_row in itertools.product(
                    range(len(tables.CONSTRAINT_TRANSITIONS)), repeat=2):
                data_transition = tables.CONSTRAINT_TRANSITIONS[data_row]
                clock_transition = tables.CONSTRAINT_TRANSITIONS[clock_row]
                name = (f"{self.cell.name} at {self.corner.name}, {kind} of {edge} "
                        f"{self.pairs.data[0]}, {self.pairs.data[0]} {data_transition:g} ns, "
                        f"{self.pairs.enable[0]} {clock_transition:g} ns")
                found[kind, edge, data_row, clock_row] = hand_search(
                    name, data_transition * 1e-9, clock_transition * 1e-9)
                if kind == "setup":
                    row = tables.TRANSITIONS.index(data_transition)
                    after = self.levels(1 if edge == "rise" else 0, 1)
                    for output in self.outputs:
                        output_edge = decks.EDGES[1 - expected(self.cell, output, after)]
                        value = delays["data", output][output_edge][row][CONSTRAINT_COLUMN]
                        nominal[edge, data_row, output] = value * 1e-9
        return found, nominal

    def trial(self, kind, edge, data_row, clock_row, offset, nominal):
        """(sources, end, step, measures, figures, judge) of one trial transient. judge takes
        the figures and says whether the latch worked."""
        data, enable = self.pairs
        data_transition = tables.CONSTRAINT_TRANSITIONS[data_row] * 1e-9
        clock_transition = tables.CONSTRAINT_TRANSITIONS[clock_row] * 1e-9
        data_length = decks.ramp_time(data_transition)
        clock_length = decks.ramp_time(clock_transition)
        start_data = 0 if edge == "rise" else 1
        start = self.levels(start_data, 1)
        if kind == "setup":
            close = decks.LEAD + max(data_length + offset, clock_length)
            turn = close - offset
        else:
            close = decks.LEAD + max(clock_length, data_length - offset)
            turn = close + offset
        settled = max(close, turn) + data_length + clock_length + decks.SETTLE
        end = settled + decks.LEAD
        sources = self.bench.waveforms(start, [(data, turn, data_transition),
                                               (enable, close, clock_transition)])
        lines, figures, checks = [], [], []
        threshold = self.bench.threshold(decks.DELAY_PCT)
        for output in self.outputs:
            net = decks.node(output)
            stem = f"{edge}_{net}"
            if kind == "setup":
                new = expected(self.cell, output, self.levels(1 - start_data, 1))
                delay = nominal[edge, data_row, output]
                at = turn + delay + PUSH_OUT * abs(delay)
                lines += [f"meas tran {stem}_pushed find v({net}) at={at:.6g}",
                          f"meas tran {stem}_end find v({net}) at={settled:.6g}"]
                figures += [f"{stem}_pushed", f"{stem}_end"]
                checks.append((stem, new))
            else:
                old = expected(self.cell, output, start)
                lines += [f"meas tran {stem}_start find v({net}) at={decks.LEAD / 2:.6g}",
                          f"meas tran {stem}_far {'min' if old else 'max'} v({net}) "
                          f"from=0 to={end:.6g}"]
                figures += [f"{stem}_start", f"{stem}_far"]
                checks.append((stem, old))
        allowed = HELD_MOVE * self.corner.vdd * decks.SWING_SHARE

        def judge(found):
            for stem, level in checks:
                if kind == "setup":
                    for mark in ("pushed", "end"):
                        if (found[f"{stem}_{mark}"] > threshold) != bool(level):
                            return False
                elif abs(found[f"{stem}_far"] - found[f"{stem}_start"]) > allowed:
                    return False
            return True

        return sources, end, end / 50, lines, figures, judge

    def constraints(self, delays):
        """Setup and hold of both data pins against both enable pins, from the searches; the
        runs they took are counted in search_runs."""
        searches, nominal = self.searches(delays)
        data, enable = self.pairs
        rounds = 0
        while True:
            wanted = {key: search.next() for key, search in searches.items()}
            wanted = {key: offset for key, offset in wanted.items() if offset is not None}
            if not wanted:
                break
            runs, batches = [], []
            points = range(len(tables.CONSTRAINT_TRANSITIONS))
            for kind, data_row, clock_row in itertools.product(KINDS, points, points):
                plans, figures, judges = [], [], []
                for edge in decks.EDGES:
                    key = (kind, edge, data_row, clock_row)
                    if key not in wanted:
                        continue
                    sources, end, step, lines, names, judge = self.trial(
                        kind, edge, data_row, clock_row, wanted[key], nominal)
                    plans.append((sources, end, step, lines))
                    figures += names
                    judges.append((key, judge))
                if not plans:
                    continue
                title = (f"{kind} trials, "
                         f"{data[0]} {tables.CONSTRAINT_TRANSITIONS[data_row]:g} ns, "
                         f"{enable[0]} {tables.CONSTRAINT_TRANSITIONS[clock_row]:g} ns")
                load = tables.LOADS[CONSTRAINT_COLUMN] * 1e-15
                deck = self.bench.transients(title, load, plans, self.neutral())
                runs.append(self.run(f"{kind}_d{data_row}_c{clock_row}_{rounds}", deck,
                                     tuple(figures), title))
                batches.append(judges)
            for judges, found in zip(batches, ngspice.run_all(runs)):
                for key, judge in judges:
                    searches[key].record(wanted[key], judge(found))
            self.search_runs += len(runs)
            rounds += 1
        return self.constraint_tables(searches)

    def constraint_tables(self, searches):
        """The constraints of both data pins against both enable pins from ended searches, the
        complement's with the data edges exchanged."""
        size = len(tables.CONSTRAINT_TRANSITIONS)
        values = {}
        for kind, edge in itertools.product(KINDS, decks.EDGES):
            values[kind, edge] = [[searches[kind, edge, data_row, clock_row].result * 1e9
                                   for clock_row in range(size)] for data_row in range(size)]
        data, enable = self.pairs
        closing = {enable[0]: "falling", enable[1]: "rising"}
        found = []
        for clock in enable:
            for kind in KINDS:
                timing_type = f"{kind}_{closing[clock]}"
                own = {edge: values[kind, edge] for edge in decks.EDGES}
                found.append(tables.Constraint(data[0], clock, timing_type, own))
                opposite = {"rise": own["fall"], "fall": own["rise"]}
                found.append(tables.Constraint(data[1], clock, timing_type, opposite))
        return found

    def entry(self, area, readers, figures):
        """The Liberty entry from the figures of runs(), after the searches have run."""
        delays, slews, leakage, inputs = self.tables_of(readers, figures)
        arcs = self.arcs(delays, slews)
        tables.check_transitions(self.cell.name, self.corner.name, arcs)
        constraints = self.constraints(delays)
        functions = {output: self.cell.function[output] for output in self.outputs}
        ordered = {pin: inputs[pin] for pin in [*self.pairs.data, *self.pairs.enable]}
        return liberty.Entry(self.cell.name, area, liberty.supplies(self.cell), ordered,
                             functions, arcs, leakage, sum(leakage.values()) / len(leakage),
                             latch=(self.cell.latch["enable"], self.cell.latch["data"]),
                             clocks=self.pairs.enable, constraints=constraints)
