"""The ngspice decks of one cell at one corner: edges, static states, pin charge and the bias.

Each deck holds the extracted cell as xdut with a node per port, weft_bias on VBN fed from its
own source (vbias), and sources on VDD and VSS, so that i(vvdd) is the cell's current alone.
An MCML input is driven between V0 = VDD - VDD/3 and V1 = VDD, and a full-swing input between
0 and VDD, the way signoff drives them. Each pin gets a straight ramp, placed so that every pin
that moves crosses the input threshold, which signoff takes as a share of the pin's own swing,
at the same moment. Outputs of either swing are timed at the library's thresholds of VDD.
"""

import re
from dataclasses import dataclass
from pathlib import Path

from weft.characterise import logic

BIAS_CELL = "weft_bias"
BIAS_SUPPLY = "vdd_bias"
SWING_SHARE = 1 / 3

# thresholds in % of VDD for every pin of the library
DELAY_PCT = 83.33
LOWER_PCT = 73.33
UPPER_PCT = 93.33

# edge timing in seconds
LEAD = 20e-12
QUICK = 50e-12
SETTLE = 2e-9

# The transient options are those of signoff's own arcs runs, so that its runs and ours share
# their numerical error.
OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9"
EDGES = ("rise", "fall")

# A dynamic cell's held nodes float at the operating point, hung between switches that are
# off, and ngspice's first Newton solve there meets a singular matrix, which fails the run.
# noopiter goes straight to gmin stepping, which reaches the same operating point.
FLOATING_OPTIONS = "noopiter"


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Netlists:
    """The folder of extracted netlists, CELL.spice each."""

    folder: Path

    def path(self, name):
        path = Path(self.folder) / f"{name}.spice"
        if not path.is_file():
            raise DeckError(f"the extracted netlist of {name} ({path}) is missing; "
                            "run signoff extract first")
        return path

    def ports(self, name):
        text = re.sub(r"\n\+", " ", self.path(name).read_text())
        match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.I | re.M)
        if not match:
            raise DeckError(f"{self.path(name)} has no .subckt {name}")
        ports = [word for word in match.group(1).split() if "=" not in word]
        if not ports:
            raise DeckError(f"{self.path(name)}: .subckt {name} has no ports")
        return ports


def node(port):
    return re.sub(r"\W", "_", port.lower())


def low_level(vdd):
    return vdd * (1 - SWING_SHARE)


def rails(pin, vdd):
    """(low, high) volts of a pin: VDD/3 below VDD for an MCML pin, 0 and VDD for a full-swing
    one."""
    return (0.0, vdd) if pin.swing == "cmos" else (low_level(vdd), vdd)


def swing(pin, vdd):
    return vdd if pin.swing == "cmos" else vdd * SWING_SHARE


def ramp_time(transition):
    """How long a straight ramp over the whole swing lasts for a given transition."""
    return transition / ((UPPER_PCT - LOWER_PCT) / 100)


def edge_points(start_volts, end_volts, reference, transition):
    """PWL points of a ramp that passes the input threshold, a share of its own swing, at
    the reference time."""
    length = ramp_time(transition)
    share = DELAY_PCT / 100 if end_volts > start_volts else 1 - DELAY_PCT / 100
    begin = reference - share * length
    return [(0.0, start_volts), (begin, start_volts), (begin + length, end_volts)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def bias_lines(netlists):
    """weft_bias on VBN, on a supply of its own at VDD."""
    ports = netlists.ports(BIAS_CELL)
    nets = {"VDD": BIAS_SUPPLY, "VSS": "vss", "VBN": "vbn"}
    unknown = [port for port in ports if port.upper() not in nets]
    if unknown or len(ports) != len(nets):
        raise DeckError(f"{BIAS_CELL} has ports {' '.join(ports)}, not VDD VSS VBN")
    return [f"xbias {' '.join(nets[port.upper()] for port in ports)} {BIAS_CELL}",
            f"vbias {BIAS_SUPPLY} 0 {{vdd}}"]


class Bench:
    """The decks of one cell at one corner."""

    def __init__(self, cell, corner, netlists):
        self.cell, self.corner, self.netlists = cell, corner, netlists
        self.ports = netlists.ports(cell.name)
        self.groups = logic.input_groups(cell)
        self.outputs = logic.outputs(cell)
        missing = [pin.name for pin in cell.pins if pin.name not in self.ports]
        if missing:
            raise DeckError(f"{cell.name}: the extracted netlist has no port {' '.join(missing)}")
        unpaired = [group[0] for group in self.groups
                    if len(group) == 1 and cell.pin(group[0]).swing != "cmos"]
        if unpaired:
            raise DeckError(f"{cell.name}: the MCML input {' '.join(unpaired)} has no "
                            "complement, and only a full-swing input may be driven alone")
        self.rails = {pin.name: rails(pin, corner.vdd) for pin in cell.pins}
        self.floating = False

    def head(self, title):
        includes = [f'.include "{self.netlists.path(name)}"'
                    for name in (self.cell.name, BIAS_CELL)]
        return [f"{self.cell.name} {title} at {self.corner.name}",
                "* written by weft.characterise",
                *self.corner.header(),
                *includes,
                f"xdut {' '.join(node(port) for port in self.ports)} {self.cell.name}",
                *bias_lines(self.netlists),
                f"vvdd vdd 0 {self.corner.vdd:g}",
                "vvss vss 0 0"]

    def options(self, words):
        return f"{FLOATING_OPTIONS} {words}" if self.floating else words

    def volts(self, pin, level):
        return self.rails[pin][1 if level else 0]

    def threshold(self, pct):
        return self.corner.vdd * pct / 100

    def loads(self, load):
        return [f"cload_{node(pin)} {node(pin)} 0 {load:.6g}" for pin in self.outputs]

    def sources(self, levels, moved, reference, transition):
        """A PWL source on every input pin, and the pins in moved turn over."""
        lines = {}
        for pin, level in levels.items():
            start = self.volts(pin, level)
            if pin in moved:
                points = edge_points(start, self.volts(pin, 1 - level), reference, transition)
            else:
                points = [(0.0, start)]
            lines[pin] = pwl(points)
        return lines

    def transient(self, levels, moved, transition, load, resistance):
        """(source lines, reference time, end time, longest step) of one edge from the
        operating point of levels."""
        length = ramp_time(transition)
        reference = LEAD + length
        end = reference + length + SETTLE + 10 * resistance * load
        sources = self.sources(levels, moved, reference, transition)
        return sources, reference, end, end / 50

    def two_edges(self, title, load, moved, starts, transition, resistance, measures,
                  nodeset=None):
        """A deck of one transient for each start state, with the inputs in moved turning over
        in each. measures(edge, start, reference, end) gives the lines that follow each
        transient and the figures they print."""
        plans, figures = [], []
        for edge, start in zip(EDGES, starts):
            sources, reference, end, step = self.transient(start, moved, transition, load,
                                                           resistance)
            measured, names = measures(edge, start, reference, end)
            plans.append((sources, end, step, measured))
            figures += names
        return self.transients(title, load, plans, nodeset), tuple(figures)

    def transients(self, title, load, plans, nodeset=None):
        """A deck of one transient for each (sources, end, longest step, measure lines). The
        first plan's sources are the netlist's, and each later one alters them, so every plan
        must drive the same pins."""
        lines = self.head(title) + self.loads(load)
        if nodeset:
            lines.append(self.nodeset(nodeset))
        control = [f".option {self.options(OPTIONS)}", ".control"]
        for index, (sources, end, step, measured) in enumerate(plans):
            if index == 0:
                lines += [f"v{node(pin)} {node(pin)} 0 {text}" for pin, text in sources.items()]
            else:
                control += [f"alter @v{node(pin)}[pwl] = [ {text[4:-1]} ]"
                            for pin, text in sources.items()]
            control.append(f"tran {step / 10:.6g} {end:.6g} 0 {step:.6g}")
            control += measured
        return "\n".join(lines + control + ["quit", ".endc", ".end", ""])

    def nodeset(self, volts):
        """A .nodeset line that starts the operating point from the given output voltages."""
        return ".nodeset " + " ".join(f"v({node(pin)})={value:.6g}"
                                      for pin, value in volts.items())

    def waveforms(self, start, edges):
        """A PWL source text for every input pin from its level in start, each group in edges
        (group, reference, transition) turning over at its reference. The edges of one group
        must not overlap."""
        levels, points = dict(start), {pin: [(0.0, self.volts(pin, level))]
                                        for pin, level in start.items()}
        for group, reference, transition in sorted(edges, key=lambda edge: edge[1]):
            for pin in group:
                begin, end = self.volts(pin, levels[pin]), self.volts(pin, 1 - levels[pin])
                points[pin] += edge_points(begin, end, reference, transition)[1:]
                levels[pin] = 1 - levels[pin]
        return {pin: pwl(values) for pin, values in points.items()}

    def edge(self, group, side, transition, load, resistance, nodeset=None):
        """The deck that moves one input group up and then down, each from its operating
        point, with every output loaded alike. Returns (deck, figures, {input edge: reference
        time}, {(input edge, output): output edge})."""
        others = [other for other in self.groups if other != group]
        base = logic.levels_of(others, side)
        starts = [base | logic.levels_of([group], [level]) for level in (0, 1)]
        references, switching = {}, {}

        def measures(edge, start, reference, end):
            references[edge] = reference
            after = base | logic.levels_of([group], [1 - start[group[0]]])
            lines, names = [], []
            for output in self.outputs:
                tree = logic.parse(self.cell.function[output])
                before = logic.evaluate(tree, logic.state(self.cell, start))
                later = logic.evaluate(tree, logic.state(self.cell, after))
                if before == later:
                    continue
                switching[edge, output] = "rise" if later else "fall"
                for mark, pct in (("mid", DELAY_PCT), ("low", LOWER_PCT), ("high", UPPER_PCT)):
                    name = f"{edge}_{node(output)}_{mark}"
                    lines.append(f"meas tran {name} when v({node(output)})="
                                 f"{self.threshold(pct):.6g} {switching[edge, output]}=last")
                    names.append(name)
            return lines, names

        title = (f"{group[0]} rising and falling, transition {transition * 1e9:.4g} ns, "
                 f"load {load * 1e15:.4g} fF")
        deck, figures = self.two_edges(title, load, group, starts, transition, resistance,
                                       measures, nodeset)
        if not switching:
            raise DeckError(f"{self.cell.name}: no output follows {group[0]} "
                            f"with the other inputs at {side}")
        return deck, figures, references, switching

    def static(self, levels, nodeset=None):
        """The deck of one input state at its operating point, which prints the supply
        current and the outputs."""
        lines = self.head("static current, " + " ".join(f"{pin}={level}"
                                                          for pin, level in levels.items()))
        if nodeset:
            lines.append(self.nodeset(nodeset))
        lines += [f"v{node(pin)} {node(pin)} 0 {self.volts(pin, level):.6g}"
                  for pin, level in levels.items()]
        lines += [f".option {self.options('klu')}", ".control", "op",
                  "let supply_current = -i(vvdd)",
                  "print supply_current"]
        figures = ["supply_current"]
        for output in self.outputs:
            lines += [f"let out_{node(output)} = v({node(output)})", f"print out_{node(output)}"]
            figures.append(f"out_{node(output)}")
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines), tuple(figures)

    def charge(self, load):
        """The deck that moves every input group up and then down at the quick transition;
        it prints the charge each input source gives, less its standing current."""
        moved = [pin for group in self.groups for pin in group]
        starts = [logic.levels_of(self.groups, [level] * len(self.groups)) for level in (0, 1)]

        def measures(edge, start, reference, end):
            lines, names = [], []
            for pin in moved:
                name = f"{edge}_{node(pin)}"
                lines += [f"meas tran total_{name} integ i(v{node(pin)}) from=0 to={end:.6g}",
                          f"meas tran end_{name} find i(v{node(pin)}) at={end:.6g}",
                          f"let charge_{name} = total_{name} - end_{name} * {end:.6g}",
                          f"print charge_{name}"]
                names.append(f"charge_{name}")
            return lines, names

        return self.two_edges(f"input charge, load {load * 1e15:.4g} fF", load, moved, starts,
                              QUICK, 0, measures)


def bias_deck(corner, netlists):
    """weft_bias alone on its supply: its current and VBN."""
    lines = [f"{BIAS_CELL} static current at {corner.name}",
             "* written by weft.characterise",
             *corner.header(),
             f'.include "{netlists.path(BIAS_CELL)}"',
             *bias_lines(netlists),
             "vvss vss 0 0",
             ".option klu", ".control", "op",
             "let supply_current = -i(vbias)", "let bias_volts = v(vbn)",
             "print supply_current", "print bias_volts",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines), ("supply_current", "bias_volts")
