"""Writing the Liberty file of one corner, and reading one back."""

import re
from dataclasses import dataclass, field

from weft.characterise import decks, tables

# the table templates, named by their size: input transitions by output loads, and data by
# clock transitions
TEMPLATE = f"delay_{len(tables.TRANSITIONS)}x{len(tables.LOADS)}"
CONSTRAINT_TEMPLATE = (f"constraint_{len(tables.CONSTRAINT_TRANSITIONS)}"
                       f"x{len(tables.CONSTRAINT_TRANSITIONS)}")

# the cell attribute of a dynamic flop's lowest clock frequency, declared in the header
LOWEST_CLOCK = "weft_min_clock_frequency_mhz"


class LibertyError(Exception):
    pass


@dataclass
class Entry:
    """What the Liberty says of one cell. Pins are (name, direction); capacitances in fF,
    power in uW, keyed by the when string of an input state. A latch is (enable, data) and a
    flop (clocked_on, next_state), and the clock pins and constraints go with either. A
    dynamic flop's lowest clock is (MHz, whether it was measured). max_transitions holds the
    inputs whose max_transition in ns is not the table's last transition."""

    name: str
    area: float
    supplies: list
    inputs: dict = field(default_factory=dict)
    functions: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)
    leakage: dict = field(default_factory=dict)
    cell_leakage: float = None
    latch: tuple = None
    flop: tuple = None
    clocks: tuple = ()
    constraints: list = field(default_factory=list)
    lowest_clock: tuple = None
    max_transitions: dict = field(default_factory=dict)


def supplies(cell):
    """(name, direction) of every pin that is no signal."""
    return [(pin.name, pin.direction.lower()) for pin in cell.pins if pin.use != "SIGNAL"]


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table_lines(kind, values, indent, template=TEMPLATE):
    pad = " " * indent
    rows = f", \\\n{pad}    ".join(row(line) for line in values)
    return [f"{pad}{kind} ({template}) {{",
            f"{pad}  values ( \\\n{pad}    {rows} \\\n{pad}  );",
            f"{pad}}}"]


def supply_lines(name, direction):
    kinds = {"VDD": "primary_power", "VSS": "primary_ground", "VBN": "internal_power"}
    lines = [f"    pg_pin ({name}) {{",
             f"      pg_type : {kinds[name]};",
             f"      voltage_name : {name};"]
    if name == "VBN":
        lines.append(f"      direction : {direction};")
    return lines + ["    }"]


def cell_lines(entry):
    lines = [f"  cell ({entry.name}) {{", f"    area : {number(entry.area)};"]
    if entry.cell_leakage is not None:
        lines.append(f"    cell_leakage_power : {number(entry.cell_leakage)};")
    for when, power in entry.leakage.items():
        lines += ["    leakage_power () {", f'      when : "{when}";',
                  f"      value : {number(power)};", "    }"]
    for name, direction in entry.supplies:
        lines += supply_lines(name, direction)
    unknown = set(entry.max_transitions) - set(entry.inputs)
    if unknown:
        raise LibertyError(f"{entry.name}: max_transition of {', '.join(sorted(unknown))}, "
                           "which is no input")
    for name, (rise, fall) in entry.inputs.items():
        lines += [f"    pin ({name}) {{", "      direction : input;"]
        if name in entry.clocks:
            lines.append("      clock : true;")
        lines += ["      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;",
                  f"      capacitance : {number(max(rise, fall))};",
                  f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};",
                  "      max_transition : "
                  f"{number(entry.max_transitions.get(name, tables.TRANSITIONS[-1]))};"]
        for check in (check for check in entry.constraints if check.pin == name):
            lines += ["      timing () {",
                      f'        related_pin : "{check.related}";',
                      f"        timing_type : {check.timing_type};"]
            for edge in ("rise", "fall"):
                lines += table_lines(f"{edge}_constraint", check.values[edge], 8,
                                     CONSTRAINT_TEMPLATE)
            lines.append("      }")
        lines.append("    }")
    for name, function in entry.functions.items():
        lines += [f"    pin ({name}) {{",
                  "      direction : output;",
                  f'      function : "{function}";',
                  "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;",
                  f"      max_capacitance : {number(tables.LOADS[-1])};"]
        for arc in (arc for arc in entry.arcs if arc.output == name):
            lines += ["      timing () {",
                      f'        related_pin : "{arc.related}";',
                      f"        timing_sense : {arc.sense};",
                      f"        timing_type : {arc.timing_type};"]
            for edge in ("rise", "fall"):
                lines += table_lines(f"cell_{edge}", arc.delay[edge], 8)
                lines += table_lines(f"{edge}_transition", arc.transition[edge], 8)
            lines.append("      }")
        lines.append("    }")
    if entry.latch:
        enable, data = entry.latch
        lines += ["    latch (IQ, IQN) {", f'      enable : "{enable}";',
                  f'      data_in : "{data}";', "    }"]
    if entry.flop:
        clocked_on, next_state = entry.flop
        lines += ["    ff (IQ, IQN) {", f'      clocked_on : "{clocked_on}";',
                  f'      next_state : "{next_state}";', "    }"]
    if entry.lowest_clock:
        mhz, measured = entry.lowest_clock
        source = ("from the measured retention of its held state" if measured else
                  "a placeholder and not a measured figure, since the retention of its held "
                  "state has not been measured")
        lines += [f"    /* lowest clock frequency in MHz, {source} */",
                  f"    {LOWEST_CLOCK} : {number(mhz)};"]
    return lines + ["  }"]


def library_text(corner, entries, bias_volts):
    """The Liberty of one corner; its one threshold set is read at an output as shares of VDD
    and at an input as shares of that input's own swing."""
    thresholds = []
    for kind, pct in (("input_threshold", decks.DELAY_PCT), ("output_threshold", decks.DELAY_PCT),
                      ("slew_lower_threshold", decks.LOWER_PCT),
                      ("slew_upper_threshold", decks.UPPER_PCT)):
        thresholds += [f"  {kind}_pct_rise : {pct:g};", f"  {kind}_pct_fall : {pct:g};"]
    lines = [
        f"/* Generated by weft.characterise from the extracted netlists at corner {corner.name}, "
        "with weft_bias on VBN (make library, then make views); do not edit. */",
        f"library (weft_{corner.name}) {{",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1uW";',
        '  pulling_resistance_unit : "1kohm";',
        "  capacitive_load_unit (1, ff);",
        "  nom_process : 1;",
        f"  nom_voltage : {corner.vdd:g};",
        f"  nom_temperature : {corner.temp:g};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    voltage : {corner.vdd:g};",
        f"    temperature : {corner.temp:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        *thresholds,
        "  slew_derate_from_library : 1;",
        f"  voltage_map (VDD, {corner.vdd:g});",
        "  voltage_map (VSS, 0);",
        f"  voltage_map (VBN, {number(bias_volts)});",
        f"  lu_table_template ({TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({row(tables.TRANSITIONS)});",
        f"    index_2 ({row(tables.LOADS)});",
        "  }",
    ]
    if any(entry.lowest_clock for entry in entries):
        lines.append(f"  define ({LOWEST_CLOCK}, cell, float);")
    if any(entry.constraints for entry in entries):
        lines += [f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
                  "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_pin_transition;",
                  f"    index_1 ({row(tables.CONSTRAINT_TRANSITIONS)});",
                  f"    index_2 ({row(tables.CONSTRAINT_TRANSITIONS)});",
                  "  }"]
    for entry in entries:
        lines += cell_lines(entry)
    return "\n".join(lines + ["}", ""])


# reading

TOKEN = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or name in group.names]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {' '.join(self.names)} has {len(found)} "
                               f"{kind} {name or ''} groups, not one".replace("  ", " "))
        return found[0]


def read_text(text):
    """The library group of a Liberty text; raises LibertyError on anything it cannot read."""
    tokens = [token for token in TOKEN.findall(text.replace("\\\n", " "))
              if not token.startswith("/*")]
    stack = [Group("file", [])]
    at = 0

    def take():
        nonlocal at
        if at >= len(tokens):
            raise LibertyError("the Liberty text ends inside a group")
        at += 1
        return tokens[at - 1]

    while at < len(tokens):
        word = take()
        if word == "}":
            if len(stack) == 1:
                raise LibertyError("one } too many")
            stack.pop()
            continue
        if word == ";":
            continue
        mark = take()
        if mark == ":":
            value = take()
            if take() != ";":
                raise LibertyError(f"attribute {word} is not closed by ;")
            stack[-1].attributes[word] = value.strip('"')
        elif mark == "(":
            values = []
            while (token := take()) != ")":
                if token != ",":
                    values.append(token.strip('"'))
            after = take()
            if after == "{":
                group = Group(word, values)
                stack[-1].groups.append(group)
                stack.append(group)
            elif after == ";":
                stack[-1].attributes.setdefault(word, values)
            else:
                raise LibertyError(f"{word} (...) is followed by {after!r}")
        else:
            raise LibertyError(f"unexpected {mark!r} after {word!r}")
    if len(stack) != 1:
        raise LibertyError("the Liberty text ends inside a group")
    libraries = stack[0].all("library")
    if len(libraries) != 1:
        raise LibertyError(f"{len(libraries)} library groups, not one")
    return libraries[0]


def values_of(group):
    """The rows of a table group as lists of floats."""
    try:
        return [[float(word) for word in text.split(",")] for text in group.attributes["values"]]
    except (KeyError, ValueError) as error:
        raise LibertyError(f"{group.kind} has no readable values: {error}") from None
