"""The Verilog view, written from the cell description and the built Liberty.

A cell whose description has a function ({"Y": "A", "Y_N": "!A"}) gets verilog/CELL.v: one
`assign` per output and a specify block whose path delays are one entry of the Liberty's
cell_rise and cell_fall tables. A latch stores IQ in an `always @*` block that assigns it only
while the enable of the Liberty's latch group is high, and a flop stores it on the rising edge
of the pin that its ff group is clocked on. The outputs of either are functions of IQ. The
kit's sg13g2_stdcell.v has no supply ports at all, so VDD, VSS and VBN appear only when
USE_POWER_PINS is defined, as the usual `ifdef guard does it. Cells with no function (tap,
fill, bias) get no Verilog.

`python3 -m weft.views.verilog LIBERTY FOLDER` writes the model of every cell of the Liberty
that has a function.
"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from weft import template
from weft.cells import CELLS
from weft.characterise.liberty import TEMPLATE, LibertyError, read_text, values_of

DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
SUPPLY_USES = ("POWER", "GROUND")
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(1'b[01]|[01])|([!~&|^()]))")

# Specify delays are the entry at the second input transition (20 ps) and the third load.
# A full-swing input is timed at 83.33% of VDD, so an inverter behind it has switched
# before a slow edge crosses there, and its delays turn negative from about 50 ps up.
ENTRY = (1, 2)


# the edge that opens a latch in each edge arc's specify path
EDGE_ARCS = {"rising_edge": "posedge", "falling_edge": "negedge"}
STATE = ("IQ", "IQN")


class VerilogError(Exception):
    pass


@dataclass
class Timing:
    """What the Verilog takes from one cell of a Liberty: (rise, fall, timing type) of each
    (input, output) path, the latch group as (enable, data) and the ff group as (clocked_on,
    next_state)."""

    paths: dict = field(default_factory=dict)
    latch: tuple = None
    flop: tuple = None


def is_supply(pin):
    return pin.use in SUPPLY_USES or pin.name in (*template.POWER_PINS, template.BIAS_PIN)


def expression(cell, output, text):
    """A function expression as Verilog: pin names, 0/1, ! or ~, &, |, ^ and parentheses. A
    latch's or flop's IQ and IQN are its stored value and its inverse."""
    inputs = {pin.name for pin in cell.pins if not is_supply(pin) and pin.direction != "OUTPUT"}
    if cell.latch or cell.flop:
        inputs |= set(STATE)
    out, at = [], 0
    text = text.strip()
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            raise VerilogError(f"{cell.name}: function of {output} {text!r} cannot be read "
                               f"at {text[at:]!r}")
        name, constant, operator = match.groups()
        if name is not None:
            if name not in inputs:
                raise VerilogError(f"{cell.name}: function of {output} names {name}, "
                                   f"which is not an input pin")
            out += ["~", STATE[0]] if name == STATE[1] else [name]
        elif constant is not None:
            out.append(constant if constant.startswith("1'b") else f"1'b{constant}")
        else:
            out.append("~" if operator == "!" else operator)
        at = match.end()
    if not out:
        raise VerilogError(f"{cell.name}: function of {output} is empty")
    joined = ""
    for token in out:
        if joined and token not in ")" and joined[-1] not in "(~":
            joined += " "
        joined += token
    return joined


def read_library(path):
    """({cell: Timing} with delays in ns at ENTRY, (transition, load)) from a Liberty file;
    raises VerilogError. Setup, hold and other checks have no delay and are left out."""
    path = Path(path)
    try:
        library = read_text(path.read_text())
        template_group = library.one("lu_table_template", TEMPLATE)
        indices = [float(template_group.attributes[key][0].split(",")[at])
                   for key, at in zip(("index_1", "index_2"), ENTRY)]
        row, column = ENTRY
        found = {}
        for cell in library.all("cell"):
            timing = Timing()
            for pin in cell.all("pin"):
                for group in pin.all("timing"):
                    kind = group.attributes.get("timing_type", "combinational")
                    if kind != "combinational" and kind not in EDGE_ARCS:
                        continue
                    related = group.attributes["related_pin"]
                    timing.paths[related, pin.names[0]] = tuple(
                        values_of(group.one(f"cell_{edge}"))[row][column]
                        for edge in ("rise", "fall")) + (kind,)
            if cell.all("latch"):
                group = cell.one("latch")
                timing.latch = (group.attributes["enable"], group.attributes["data_in"])
            if cell.all("ff"):
                group = cell.one("ff")
                timing.flop = (group.attributes["clocked_on"], group.attributes["next_state"])
            found[cell.names[0]] = timing
    except (OSError, LibertyError, KeyError, IndexError, ValueError) as error:
        raise VerilogError(f"cannot take delays from {path}: {error}") from error
    return found, tuple(indices)


def specify_lines(cell, paths, data=None):
    """The specify block. An edge arc's path names the data that the output takes, with no
    polarity, since yosys and Icarus each refuse one of the two forms of "-:"."""
    outputs = [pin.name for pin in cell.pins if pin.direction == "OUTPUT" and not is_supply(pin)]
    inputs = [pin.name for pin in cell.pins if pin.direction == "INPUT" and not is_supply(pin)]
    lines = ["    specify"]
    for output in outputs:
        for name in inputs:
            if (name, output) not in paths:
                continue
            rise, fall, kind = paths[name, output]
            if rise <= 0 or fall <= 0:
                raise VerilogError(f"{cell.name}: the delay from {name} to {output} is "
                                   f"{rise:g} / {fall:g} ns, which a specify path cannot hold")
            if kind in EDGE_ARCS:
                path = f"({EDGE_ARCS[kind]} {name} => ({output} : {data}))"
            else:
                path = f"({name} => {output})"
            lines.append(f"        {path} = ({rise:.4f}, {fall:.4f});")
    if len(lines) == 1:
        raise VerilogError(f"{cell.name}: the Liberty gives no delay to its outputs")
    return lines + ["    endspecify"]


def latch_lines(cell, latch):
    """IQ, assigned only while the enable is high, from the Liberty's latch group, which
    must be the description's."""
    if latch is None:
        raise VerilogError(f"{cell.name}: the Liberty has no latch group")
    wanted = (cell.latch["enable"], cell.latch["data"])
    if tuple(latch) != wanted:
        raise VerilogError(f"{cell.name}: the Liberty's latch has enable {latch[0]} and data "
                           f"{latch[1]}, the description {wanted[0]} and {wanted[1]}")
    enable, data = (expression(cell, "IQ", text) for text in latch)
    return [f"    reg {STATE[0]};", "", "    always @*", f"        if ({enable})",
            f"            {STATE[0]} = {data};", ""]


def flop_lines(cell, flop):
    """IQ, taken from the data on the rising edge of the clock pin that the Liberty's ff group
    names, which must be the description's."""
    if flop is None:
        raise VerilogError(f"{cell.name}: the Liberty has no ff group")
    wanted = (cell.flop["clocked_on"], cell.flop["next_state"])
    if tuple(flop) != wanted:
        raise VerilogError(f"{cell.name}: the Liberty's ff group is clocked on {flop[0]} with "
                           f"next state {flop[1]}, the description on {wanted[0]} with "
                           f"{wanted[1]}")
    inputs = [pin.name for pin in cell.pins if pin.direction == "INPUT" and not is_supply(pin)]
    if flop[0] not in inputs:
        raise VerilogError(f"{cell.name}: the flop is clocked on {flop[0]!r}, which is not an "
                           "input pin")
    data = expression(cell, "IQ", flop[1])
    return [f"    reg {STATE[0]};", "", f"    always @(posedge {flop[0]})",
            f"        {STATE[0]} <= {data};", ""]


def verilog_text(cell, timing, source):
    """The model of a cell with a function, with the delays, latch and ff of its Timing; source
    says which Liberty entry the delays are."""
    if not cell.function:
        raise VerilogError(f"{cell.name} has no function, so it has no Verilog model")
    outputs = [pin.name for pin in cell.pins if pin.direction == "OUTPUT" and not is_supply(pin)]
    for name in cell.function:
        if name not in outputs:
            raise VerilogError(f"{cell.name}: function given for {name}, "
                               f"which is not an output pin")
    for name in outputs:
        if name not in cell.function:
            raise VerilogError(f"{cell.name}: output {name} has no function")

    signals = [pin for pin in cell.pins if not is_supply(pin)]
    supplies = [pin for pin in cell.pins if is_supply(pin)]
    lines = [
        f"// Generated by weft.views.verilog from the cell description of {cell.name} "
        f"and {source} (make library, then make views); do not edit.",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell.name} (",
    ]
    lines += [f"    {pin.name}{',' if i < len(signals) - 1 else ''}"
              for i, pin in enumerate(signals)]
    if supplies:
        lines.append("`ifdef USE_POWER_PINS")
        lead = ", " if signals else ""
        lines.append(f"    {lead}{', '.join(pin.name for pin in supplies)}")
        lines.append("`endif")
    lines.append(");")
    for pin in signals:
        lines.append(f"    {DIRECTIONS[pin.direction]} {pin.name};")
    if supplies:
        lines.append("`ifdef USE_POWER_PINS")
        lines += [f"    inout {pin.name};" for pin in supplies]
        lines.append("`endif")
    lines.append("")
    if cell.latch:
        lines += latch_lines(cell, timing.latch)
        data = cell.latch["data"]
    elif cell.flop:
        lines += flop_lines(cell, timing.flop)
        data = cell.flop["next_state"]
    else:
        data = None
    for name in outputs:
        lines.append(f"    assign {name} = {expression(cell, name, cell.function[name])};")
    lines += [""] + specify_lines(cell, timing.paths, data)
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_verilog(cell, path, library):
    """Write the model of a cell with a function, its delays from the Liberty file library;
    raises VerilogError."""
    cells, (transition, load) = read_library(library)
    if cell.name not in cells:
        raise VerilogError(f"{cell.name} is not in {library}")
    source = (f"the cell_rise and cell_fall entries at input transition {transition:g} ns "
              f"and load {load:g} fF of {Path(library).name} from weft.characterise")
    text = verilog_text(cell, cells[cell.name], source)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv=None):
    args = list(argv if argv is not None else sys.argv[1:])
    if len(args) != 2:
        print("usage: python3 -m weft.views.verilog LIBERTY FOLDER", file=sys.stderr)
        return 2
    library, folder = Path(args[0]), Path(args[1])
    try:
        for name in read_library(library)[0]:
            if name not in CELLS:
                raise VerilogError(f"{library} holds {name}, which has no cell description")
            if CELLS[name].function:
                print(f"wrote {write_verilog(CELLS[name], folder / f'{name}.v', library)}")
    except VerilogError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
