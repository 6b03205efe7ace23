"""The runs of a master-slave flop at one corner, and its Liberty entry.

The flop is built as the latch is, with the clock pair in the enable's place. The master is
open while the clock is low, so every transient starts there, where the operating point of the
master is unique, and the flop first takes a known value on a quick clock edge. The clock-to-Q
arcs then reopen the master, turn the data over and clock it through at the table's
transition. Setup and hold both push out clock-to-Q by 10%. A setup trial turns the data over
before the clock edge, and a hold trial turns it over early and back after the edge.

A flop may instead have one full-swing clock pin, as the dynamic flop weft_dff_dyn has, which
is driven alone from rail to rail. A dynamic flop's entry also carries its lowest clock
frequency and the slowest clock edge it takes.
"""

import math

from weft.characterise import decks, latch, logic, tables
from weft.characterise.latch import CONSTRAINT_COLUMN, PUSH_OUT, expected

# volts at which VBN starts, between weft_bias's 0.54 V at tt and 0.56 V at ss
BIAS_START = 0.55

# Lowest clock frequency in MHz of each flop that holds its state dynamically, {corner: MHz}
# from a measurement of how long it keeps a held state. A flop listed with None has not been
# measured, and its Liberty carries the placeholder with a comment that says so.
# weft_dff_dyn's is 1 / (2 t) for the shortest time t that the extracted flop holds Q within
# the swing row with CK stopped low and D turned against it: 3.688 ns at tt and 13.425 ns
# at ss (The dynamic flop weft_dff_dyn, section Retention and the lowest clock frequency)
LOWEST_CLOCK_MHZ = {"weft_dff_dyn": {"tt": 135.6, "ss": 37.2}}

# The placeholder of a flop not measured yet is a 1 GHz clock. It says nothing of the flop's
# retention, and it is high so that no slower clock passes unnoticed.
PLACEHOLDER_LOWEST_CLOCK_MHZ = 1000.0

# Slowest clock edge in ns, {corner: ns}, as the library's transition of a straight ramp over
# the clock's whole swing, at which a flop still meets its swing row at 1 GHz. It is the
# max_transition of the clock pin, where every other input keeps the table's last transition.
# weft_dff_dyn's phases come from its clock one inverter apart, so a slow edge lets them
# overlap: at ss the held swing reaches 112.6% of VDD/3 with 0.07 ns (a 350 ps ramp) and
# leaves the row between 0.08 ns and 0.09 ns (The dynamic flop weft_dff_dyn, section Clock
# edge)
SLOWEST_CLOCK_EDGE_NS = {"weft_dff_dyn": {"tt": 0.09, "ss": 0.07}}


def output_current(cell):
    """The tail current through the loads of the outputs, that of the slice which drives
    them. A flop described without slices is taken as two latches of equal tails, as
    weft_dff_ms is."""
    if not cell.slices:
        return cell.tail_current / 2
    outputs = set(logic.outputs(cell))
    drivers = [part.cell for part in cell.slices
               if outputs & {part.net(pin) for pin in logic.outputs(part.cell)}]
    if len(drivers) != 1 or drivers[0].tail_current <= 0:
        raise decks.DeckError(f"{cell.name}: the outputs are not driven by one slice with a "
                              "tail current")
    return drivers[0].tail_current


def lowest_clock(cell_name, corner_name, figures=None):
    """(MHz, measured) of a dynamic flop at a corner from LOWEST_CLOCK_MHZ, None for a cell
    that holds its state statically; raises DeckError for a figure that is missing or no
    frequency."""
    figures = LOWEST_CLOCK_MHZ if figures is None else figures
    if cell_name not in figures:
        return None
    by_corner = figures[cell_name]
    if by_corner is None:
        return PLACEHOLDER_LOWEST_CLOCK_MHZ, False
    value = by_corner.get(corner_name) if isinstance(by_corner, dict) else None
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or not 0 < value < math.inf):
        raise decks.DeckError(f"{cell_name}: the lowest clock frequency at {corner_name} is "
                              f"{value!r}, not a figure in MHz")
    return float(value), True


def slowest_clock_edge(cell_name, corner_name, figures=None):
    """The clock pin's max_transition in ns of a flop at a corner from SLOWEST_CLOCK_EDGE_NS,
    None for a flop not listed; raises DeckError for a figure that is missing, no time, or
    past the table's last transition."""
    figures = SLOWEST_CLOCK_EDGE_NS if figures is None else figures
    if cell_name not in figures:
        return None
    by_corner = figures[cell_name]
    value = by_corner.get(corner_name) if isinstance(by_corner, dict) else None
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or not 0 < value <= tables.TRANSITIONS[-1]):
        raise decks.DeckError(f"{cell_name}: the slowest clock edge at {corner_name} is "
                              f"{value!r}, not a transition in ns up to "
                              f"{tables.TRANSITIONS[-1]:g}")
    return float(value)


class FlopBuild(latch.LatchBuild):
    """The runs, searches and Liberty entry of one flop at one corner."""

    OPEN = 0
    CLOSING = "rising"

    def __init__(self, build, cell):
        super().__init__(build, cell)
        # weft_dff_ms's tail current is both latches', and a dynamic flop's is one stage's
        self.resistance = self.corner.vdd * decks.SWING_SHARE / output_current(cell)
        self.lowest_clock = lowest_clock(cell.name, self.corner.name)
        self.slowest_clock_edge = slowest_clock_edge(cell.name, self.corner.name)

        # a dynamic flop's held nodes float
        self.bench.floating = self.lowest_clock is not None

    def neutral(self):
        """The latch's start with VBN near its level as well. From the outputs alone the
        operating point of the extracted flop at ss meets a singular matrix in weft_bias."""
        return super().neutral() | {"VBN": BIAS_START}

    def input_pairs(self):
        return latch.input_pairs(self.cell, "flop", self.cell.flop,
                                 ("next_state", "clocked_on"))

    def group(self):
        return {"flop": (self.cell.flop["clocked_on"], self.cell.flop["next_state"])}

    def taken(self, value, load):
        """(start levels, edges, time of the last edge) with which the flop takes a value and
        its master reopens."""
        clock = self.pairs.enable
        first = decks.LEAD + decks.ramp_time(decks.QUICK)
        reopen = first + self.wait(load)
        edges = [(clock, first, decks.QUICK), (clock, reopen, decks.QUICK)]
        return self.levels(value, 0), edges, reopen

    # the runs that need no search

    def point_decks(self, transition, load):
        return [("enable", "capture", self.capture(transition, load))]

    def states(self):
        """(data, clock, stored) of every state: each stored value with each data level, and
        with the clock low and high."""
        return [(data, clock, stored) for clock in (0, 1) for stored in (0, 1)
                for data in (0, 1)]

    def state_deck(self, data, enable, stored):
        """Every state of a flop holds, so each is reached in a transient. The flop takes the
        stored value on a quick clock edge, and the clock falls again where the state has it
        low."""
        start, edges, _ = self.taken(stored, tables.LOADS[0] * 1e-15)
        if enable:
            edges = edges[:1]
        data_pin, clock_pin = self.pairs.data[0], self.pairs.enable[0]
        title = f"static current, {data_pin}={data} {clock_pin}={enable} holding {stored}"
        return self.settled_deck(title, start, edges, data)

    def capture(self, transition, load):
        """The deck that has the flop take one value, turns the data over while the master
        is open, and clocks it through at the transition: once towards each data level."""
        data, clock = self.pairs
        turn = self.taken(0, load)[2] + self.wait(load)
        reference = (turn + self.wait(load)
                     + decks.ramp_time(transition) * decks.DELAY_PCT / 100)

        def edges(value):
            start, moves, _ = self.taken(1 - value, load)
            return start, moves + [(data, turn, decks.QUICK), (clock, reference, transition)]

        return self.edge_deck(f"{clock[0]} capture", transition, load, reference, edges)

    def arcs(self, delays, slews):
        """The clock-to-Q arcs alone, since the data never reaches the outputs directly."""
        return self.edge_arcs(delays, slews)

    # setup and hold

    def nominal(self, delays, level, data_row, clock_row):
        """{output: seconds} of clock-to-Q at the constraint's clock transition, towards the
        data level."""
        row = tables.TRANSITIONS.index(tables.CONSTRAINT_TRANSITIONS[clock_row])
        return self.settled_delays(delays, "enable", level, row)

    def searches(self, delays):
        """The latch's searches, started from the flop's own clock-to-Q. With a clock pair
        each setup search starts later by the clock-to-Q of a quick clock edge, because the
        data must cross the master before it closes, which takes about as long as the slave
        takes to pass it on. A full-swing clock closes the master through the inverters that
        make its phases, at about the time they open the slave, so the hold search starts at
        the faster output's clock-to-Q at the constraint's clock transition. The data must
        still cross the master before its loads are cut, which on the extracted flop takes
        longer than the inverters do, so the setup search starts at the clock edge. Both
        take one step more than the latch's, since a bracket twice as wide was needed there."""
        found, nominal = super().searches(delays)
        full_swing = latch.full_swing(self.cell, self.pairs.enable)
        for (kind, edge, data_row, clock_row), search in found.items():
            level = int(edge == "rise")
            if full_swing:
                closing = min(nominal[level, data_row, clock_row].values())
                search.estimate = closing if kind == "hold" else 0.0
                search.reaches += 1
            elif kind == "setup":
                search.estimate += max(nominal[level, data_row, 0].values())
        return found, nominal

    def trial(self, kind, edge, data_row, clock_row, offset, nominal):
        """(sources, end, step, measures, figures, judge) of one trial transient. The flop
        takes the opposite of the value it is to capture, and judge says whether every output
        then took the captured value within the pushed-out clock-to-Q and kept it."""
        data, clock = self.pairs
        data_transition = tables.CONSTRAINT_TRANSITIONS[data_row] * 1e-9
        clock_transition = tables.CONSTRAINT_TRANSITIONS[clock_row] * 1e-9
        data_length = decks.ramp_time(data_transition)
        clock_length = decks.ramp_time(clock_transition)
        load = tables.LOADS[CONSTRAINT_COLUMN] * 1e-15

        # a setup trial captures the level its data edge goes to, a hold trial the level
        # its data edge leaves
        captured = int((edge == "rise") == (kind == "setup"))
        start, moves, reopen = self.taken(1 - captured, load)
        if kind == "setup":
            close = reopen + self.wait(load) + max(data_length + offset, clock_length)
            last = close - offset
            moves.append((data, last, data_transition))
        else:
            turn = reopen + self.wait(load)
            close = turn + self.wait(load) + max(clock_length, data_length - offset)
            last = close + offset
            moves += [(data, turn, data_transition), (data, last, data_transition)]
        moves.append((clock, close, clock_transition))
        settled = max(close, last) + data_length + clock_length + decks.SETTLE
        end = settled + decks.LEAD
        sources = self.bench.waveforms(start, moves)

        lines, figures, checks = [], [], []
        for output in self.outputs:
            net = decks.node(output)
            stem = f"{edge}_{net}"
            delay = nominal[captured, data_row, clock_row][output]
            at = close + delay + PUSH_OUT * abs(delay)
            measured, names = latch.pushed_measures(stem, net, at, settled)
            lines += measured
            figures += names
            checks.append((stem, expected(self.cell, output, {}, captured)))
        threshold = self.bench.threshold(decks.DELAY_PCT)

        def judge(found):
            return all(latch.on_side(found, stem, level, threshold) for stem, level in checks)

        return sources, end, end / 50, lines, figures, judge

    def entry(self, area, readers, figures):
        """The latch's entry with the lowest clock frequency of a dynamic flop and the slowest
        edge its clock takes."""
        found = super().entry(area, readers, figures)
        found.lowest_clock = self.lowest_clock
        if self.slowest_clock_edge is not None:
            found.max_transitions = {self.cell.flop["clocked_on"]: self.slowest_clock_edge}
        return found
