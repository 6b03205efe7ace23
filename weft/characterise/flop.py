"""The runs of a master-slave flop at one corner, and its Liberty entry.

The flop is built as the latch is, with the clock pair in the enable's place. The master is
open while the clock is low, so every transient starts there, where the operating point of the
master is unique, and the flop first takes a known value on a quick clock edge. The clock-to-Q
arcs then reopen the master, turn the data over and clock it through at the table's
transition. Setup and hold both push out clock-to-Q by 10%. A setup trial turns the data over
before the clock edge, and a hold trial turns it over early and back after the edge.
"""

from weft.characterise import decks, latch, tables
from weft.characterise.latch import CONSTRAINT_COLUMN, PUSH_OUT, expected

# volts at which VBN starts, between weft_bias's 0.54 V at tt and 0.56 V at ss
BIAS_START = 0.55


class FlopBuild(latch.LatchBuild):
    """The runs, searches and Liberty entry of one flop at one corner."""

    OPEN = 0
    CLOSING = "rising"

    def __init__(self, build, cell):
        super().__init__(build, cell)
        # the tail current is both latches', and the outputs hang on the slave's loads
        self.resistance *= 2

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
        """The latch's searches, but each setup search starts later by the clock-to-Q of a
        quick clock edge. The data must cross the master before it closes, which takes about
        as long as the slave takes to pass it on."""
        found, nominal = super().searches(delays)
        for (kind, edge, data_row, _), search in found.items():
            if kind == "setup":
                search.estimate += max(nominal[int(edge == "rise"), data_row, 0].values())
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
