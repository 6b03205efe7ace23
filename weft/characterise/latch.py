"""The runs of a latch at one corner, and its Liberty entry.

Every transient starts with the latch open (its enable pair high), where the operating point
is unique, and reaches a held state through a closing edge. The transparent arcs are the
combinational decks of the data pair with the enable pair high. The opening arcs close the
latch on one value, turn the data over while it holds and open it at the table's transition.
Setup and hold against the closing edge are found by bisection at 2 by 2 points of data and
clock transition, with every search that is under way sharing one batch of runs. The flop's
build extends this one, with its own decks for the clock edge, the states and the trials.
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
    """The data and enable input groups of a latch or flop. The data is (true pin,
    complement), and the enable either that or (full-swing pin,)."""

    data: tuple
    enable: tuple


def full_swing(cell, group):
    return len(group) == 1 and cell.pin(group[0]).swing == "cmos"


def input_pairs(cell, kind, group, roles):
    """The data and clock groups that the roles (data, clock) of a latch or ff group name by
    their true pins. The clock may also be a single full-swing pin, as weft_dff_dyn's CK is;
    raises DeckError for a cell with any other input."""
    groups = logic.input_groups(cell)
    found = []
    for role in roles:
        matches = [pair for pair in groups if pair[0] == group.get(role)]
        if len(matches) == 1 and (len(matches[0]) == 2
                                  or (role == roles[1] and full_swing(cell, matches[0]))):
            found.append(matches[0])
            continue
        words = " or a full-swing input" if role == roles[1] else ""
        raise decks.DeckError(f"{cell.name}: the {kind}'s {role} {group.get(role)!r} "
                              f"is not the true pin of an input pair{words}")
    if len(groups) != 2:
        raise decks.DeckError(f"{cell.name}: a {kind} may have only its {roles[0]} and "
                              f"{roles[1]} pairs as inputs, not "
                              f"{' '.join(pair[0] for pair in groups)}")
    return Pairs(*found)


def pairs(cell):
    return input_pairs(cell, "latch", cell.latch, ("data", "enable"))


def expected(cell, output, levels_now, stored=None):
    """The level of an output at the input levels, taking the stored value while the enable
    is low."""
    known = logic.state(cell, levels_now)
    if "IQ" not in known:
        known = known | {"IQ": stored, "IQN": 1 - stored}
    return logic.evaluate(logic.parse(cell.function[output]), known)


def pushed_measures(stem, net, at, settled):
    """(lines, figures) that read an output at the pushed-out time and once settled."""
    return ([f"meas tran {stem}_pushed find v({net}) at={at:.6g}",
             f"meas tran {stem}_end find v({net}) at={settled:.6g}"],
            [f"{stem}_pushed", f"{stem}_end"])


def on_side(found, stem, level, threshold):
    """Whether an output is on its level's side of the threshold at the pushed-out time and
    once settled."""
    return all((found[f"{stem}_{mark}"] > threshold) == bool(level)
               for mark in ("pushed", "end"))


def hand_search(name, data_transition, clock_transition):
    """A search from the hand estimate, transitions in seconds."""
    step = max(LEAST_STEP, STEP_SHARE * (decks.ramp_time(data_transition)
                                         + decks.ramp_time(clock_transition)))
    return Search(name, ESTIMATE_SHARE * decks.ramp_time(clock_transition), step)


class LatchBuild:
    """The runs, searches and Liberty entry of one latch at one corner. build is the corner's
    CornerBuild, whose folders, corner and level check the runs use."""

    # the enable level at which the data reaches the outputs, and the edge of the enable's
    # true pin that setup and hold are taken against
    OPEN = 1
    CLOSING = "falling"

    def __init__(self, build, cell):
        self.build, self.cell = build, cell
        self.corner = build.corner
        self.bench = decks.Bench(cell, self.corner, build.netlists)
        self.pairs = self.input_pairs()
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

    def input_pairs(self):
        return pairs(self.cell)

    def group(self):
        """The Liberty entry's sequential group."""
        return {"latch": (self.cell.latch["enable"], self.cell.latch["data"])}

    # the runs that need no search

    def runs(self):
        """(runs, readers) of the arcs at every table point, the static states and the input
        charge."""
        runs, readers = [], []
        for row, column in itertools.product(range(len(tables.TRANSITIONS)),
                                             range(len(tables.LOADS))):
            transition = tables.TRANSITIONS[row] * 1e-9
            load = tables.LOADS[column] * 1e-15
            point = tables.point_name(row, column)
            for kind, words, made in self.point_decks(transition, load):
                deck, figures, references, switching = made
                pin = getattr(self.pairs, kind)[0]
                runs.append(self.run(f"{pin}_t{row}_l{column}", deck, figures,
                                     f"{pin} {words}, {point}"))
                readers.append((kind, (row, column), references, switching))
        for data, enable, stored in self.states():
            now = self.levels(data, enable)
            deck, figures = self.state_deck(data, enable, stored)
            holds = logic.state(self.cell, now) == now
            name = f"static_{data}{enable}{stored if holds else ''}"
            runs.append(self.run(name, deck, figures, f"static {self.state_when(now, stored)}"))
            readers.append(("static", (now, stored), None, None))
        deck, figures = self.charge()
        runs.append(self.run("charge", deck, figures, "input charge"))
        readers.append(("charge", None, None, None))
        return runs, readers

    def point_decks(self, transition, load):
        """(kind, words, (deck, figures, references, switching)) of the runs at one table
        point: the data's edges with the latch open, and its opening."""
        edges = self.bench.edge(self.pairs.data, (1,), transition, load, self.resistance,
                                self.neutral())
        return [("data", "edges", edges), ("enable", "opening", self.opening(transition, load))]

    def states(self):
        """(data, enable, stored) of every legal state: open with each data level, and
        holding each value with each data level."""
        found = [(data, 1, data) for data in (0, 1)]
        return found + [(data, 0, stored) for stored in (0, 1) for data in (0, 1)]

    def state_deck(self, data, enable, stored):
        """An open latch at its operating point, a held one through holding()."""
        if not enable:
            return self.holding(data, stored)
        now = self.levels(data, enable)
        volts = {output: self.bench.volts(output, expected(self.cell, output, now))
                 for output in self.outputs}
        return self.bench.static(now, volts)

    def holding(self, data, stored):
        """The deck of a held state. The operating point of a holding latch has two stable
        solutions, and ngspice can reach the other one whatever the nodeset says, so the
        latch is closed on the stored value in a transient and read once it has settled."""
        close = decks.LEAD + decks.ramp_time(decks.QUICK)
        title = (f"static current, {self.pairs.data[0]}={data} held "
                 f"{self.pairs.enable[0]}=0 on {stored}")
        return self.settled_deck(title, self.levels(stored, 1),
                                 [(self.pairs.enable, close, decks.QUICK)], data)

    def settled_deck(self, title, start, edges, data):
        """The deck of a state reached in a transient: the edges (group, reference,
        transition) from the start levels, then the data turned over if it differs from its
        level in the state, read once the cell has settled."""
        turn = max(reference for _, reference, _ in edges) + self.wait(tables.LOADS[0] * 1e-15)
        edges = list(edges)
        if data != start[self.pairs.data[0]]:
            edges.append((self.pairs.data, turn, decks.QUICK))
        settled = turn + self.wait(tables.LOADS[0] * 1e-15)
        end = settled + decks.LEAD
        sources = self.bench.waveforms(start, edges)
        lines = [f"meas tran supply_end find i(vvdd) at={settled:.6g}",
                 "let supply_current = -supply_end", "print supply_current"]
        figures = ["supply_current"]
        for output in self.outputs:
            net = decks.node(output)
            lines.append(f"meas tran out_{net} find v({net}) at={settled:.6g}")
            figures.append(f"out_{net}")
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
        reference = (turn + self.wait(load)
                     + decks.ramp_time(transition) * decks.DELAY_PCT / 100)

        def edges(value):
            return self.levels(1 - value, 1), [(enable, close, decks.QUICK),
                                               (data, turn, decks.QUICK),
                                               (enable, reference, transition)]

        return self.edge_deck(f"{enable[0]} opening", transition, load, reference, edges)

    def edge_deck(self, words, transition, load, reference, edges):
        """The deck of an enable edge at the reference time that carries the data to the
        outputs, once towards each data level. edges(value) gives the start levels and the
        edges of the transient whose data ends at that value. Returns (deck, figures,
        {data edge: reference}, {(data edge, output): output edge}), as Bench.edge does."""
        end = reference + decks.ramp_time(transition) + self.wait(load)
        step = end / 50
        plans, figures, references, switching = [], [], {}, {}
        for value in (1, 0):
            label = decks.EDGES[1 - value]
            start, moves = edges(value)
            sources = self.bench.waveforms(start, moves)
            after = self.levels(value, 1)
            measured = []
            for output in self.outputs:
                edge = decks.EDGES[1 - expected(self.cell, output, after, value)]
                switching[label, output] = edge
                for mark, pct in (("mid", decks.DELAY_PCT), ("low", decks.LOWER_PCT),
                                  ("high", decks.UPPER_PCT)):
                    name = f"{label}_{decks.node(output)}_{mark}"
                    measured.append(f"meas tran {name} when v({decks.node(output)})="
                                    f"{self.bench.threshold(pct):.6g} {edge}=last")
                    figures.append(name)
            references[label] = reference
            plans.append((sources, end, step, measured))
        title = (f"{words} towards {self.pairs.data[0]} high and low, transition "
                 f"{transition * 1e9:.4g} ns, load {load * 1e15:.4g} fF")
        deck = self.bench.transients(title, load, plans, self.neutral())
        return deck, tuple(figures), references, switching

    def charge(self):
        """One transient in which the data pair rises and falls with the enable at OPEN, and
        then the enable pair turns over and back, each edge a SPACE apart. It prints the
        charge that each pin's source gives over each of its own edges, less its standing
        current."""
        data, enable = self.pairs
        first = decks.LEAD + decks.ramp_time(decks.QUICK)
        order = [data, data, enable, enable]
        references = [first + index * SPACE for index in range(len(order))]
        start = self.levels(0, self.OPEN)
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
        """The transparent arcs from the data pair, then those of edge_arcs(); the complement
        of each pin has its true pin's tables."""
        data = self.pairs.data
        found = []
        for output in self.outputs:
            after = self.levels(1, 1)
            sense = ("positive_unate" if expected(self.cell, output, after)
                     else "negative_unate")
            tables_of = (delays["data", output], slews["data", output])
            found.append(tables.Arc(output, data[0], sense, *tables_of))
            found.append(tables.Arc(output, data[1], tables.flip(sense), *tables_of))
        return found + self.edge_arcs(delays, slews)

    def edge_arcs(self, delays, slews):
        """The arcs of the enable's edges that carry the data to the outputs, from the rising
        edge of its true pin and the falling edge of its complement where it has one."""
        found = []
        for output in self.outputs:
            tables_of = (delays["enable", output], slews["enable", output])
            for pin, timing_type in zip(self.pairs.enable, ("rising_edge", "falling_edge")):
                found.append(tables.Arc(output, pin, "non_unate", *tables_of,
                                        timing_type=timing_type))
        return found

    # setup and hold

    def searches(self, delays):
        """A Search for every constraint, data edge and point, keyed (kind, data edge, data
        row, clock row), and the nominal delays that the trials push out, keyed (data level
        that gets through, data row, clock row)."""
        found, nominal = {}, {}
        points = range(len(tables.CONSTRAINT_TRANSITIONS))
        for kind, edge in itertools.product(KINDS, decks.EDGES):
            for data_row, clock_row in itertools.product(points, repeat=2):
                data_transition = tables.CONSTRAINT_TRANSITIONS[data_row]
                clock_transition = tables.CONSTRAINT_TRANSITIONS[clock_row]
                name = (f"{self.cell.name} at {self.corner.name}, {kind} of {edge} "
                        f"{self.pairs.data[0]}, {self.pairs.data[0]} {data_transition:g} ns, "
                        f"{self.pairs.enable[0]} {clock_transition:g} ns")
                found[kind, edge, data_row, clock_row] = hand_search(
                    name, data_transition * 1e-9, clock_transition * 1e-9)
        for level, data_row, clock_row in itertools.product((0, 1), points, points):
            nominal[level, data_row, clock_row] = self.nominal(delays, level, data_row,
                                                               clock_row)
        return found, nominal

    def nominal(self, delays, level, data_row, clock_row):
        """{output: seconds} of the delays from the data at the constraint's data
        transition, taken while the latch is open, that a setup trial pushes out."""
        row = tables.TRANSITIONS.index(tables.CONSTRAINT_TRANSITIONS[data_row])
        return self.settled_delays(delays, "data", level, row)

    def settled_delays(self, delays, kind, level, row):
        """{output: seconds} of the delays of one kind of arc at a table row and the
        constraints' load, towards the data level."""
        found = {}
        for output in self.outputs:
            edge = decks.EDGES[1 - expected(self.cell, output, self.levels(level, 1), level)]
            found[output] = delays[kind, output][edge][row][CONSTRAINT_COLUMN] * 1e-9
        return found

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
                delay = nominal[1 - start_data, data_row, clock_row][output]
                at = turn + delay + PUSH_OUT * abs(delay)
                measured, names = pushed_measures(stem, net, at, settled)
                lines += measured
                figures += names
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
                    if not on_side(found, stem, level, threshold):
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
        """The constraints of both data pins against every enable pin from ended searches, the
        complement's with the data edges exchanged."""
        size = len(tables.CONSTRAINT_TRANSITIONS)
        values = {}
        for kind, edge in itertools.product(KINDS, decks.EDGES):
            values[kind, edge] = [[searches[kind, edge, data_row, clock_row].result * 1e9
                                   for clock_row in range(size)] for data_row in range(size)]
        data, enable = self.pairs
        opposite = {"falling": "rising", "rising": "falling"}
        closing = dict(zip(enable, (self.CLOSING, opposite[self.CLOSING])))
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
                             clocks=self.pairs.enable, constraints=constraints, **self.group())
