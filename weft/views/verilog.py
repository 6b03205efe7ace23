"""The Verilog view, written from the cell description and the built Liberty.

A cell whose description has a function ({"Y": "A", "Y_N": "!A"}) gets verilog/CELL.v: one
`assign` per output and a specify block whose path delays are one entry of the Liberty's
cell_rise and cell_fall tables. The kit's sg13g2_stdcell.v has no supply ports at all, so VDD,
VSS and VBN appear only when USE_POWER_PINS is defined, as the usual `ifdef guard does it.
Cells with no function (tap, fill, bias) get no Verilog.

`python3 -m weft.views.verilog LIBERTY FOLDER` writes the model of every cell of the Liberty
that has a function.
"""

import re
import sys
from pathlib import Path

from weft import template
from weft.cells import CELLS
from weft.characterise.liberty import LibertyError, read_text, values_of

DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
SUPPLY_USES = ("POWER", "GROUND")
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(1'b[01]|[01])|([!~&|^()]))")

# Specify delays are the entry at the second input transition (20 ps) and the third load.
# A full-swing input is timed at 83.33% of VDD, so an inverter behind it has switched
# before a slow edge crosses there, and its delays turn negative from about 50 ps up.
ENTRY = (1, 2)


class VerilogError(Exception):
    pass


def is_supply(pin):
    return pin.use in SUPPLY_USES or pin.name in (*template.POWER_PINS, template.BIAS_PIN)


def expression(cell, output, text):
    """A function expression as Verilog: pin names, 0/1, ! or ~, &, |, ^ and parentheses."""
    inputs = {pin.name for pin in cell.pins if not is_supply(pin) and pin.direction != "OUTPUT"}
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
            out.append(name)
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


def library_delays(path):
    """({cell: {(input, output): (rise, fall)}} in ns at ENTRY, (transition, load)) from a
    Liberty file; raises VerilogError."""
    path = Path(path)
    try:
        library = read_text(path.read_text())
        template_group = library.one("lu_table_template")
        indices = [float(template_group.attributes[key][0].split(",")[at])
                   for key, at in zip(("index_1", "index_2"), ENTRY)]
        row, column = ENTRY
        delays = {}
        for cell in library.all("cell"):
            found = {}
            for pin in cell.all("pin"):
                for timing in pin.all("timing"):
                    related = timing.attributes["related_pin"]
                    found[related, pin.names[0]] = tuple(
                        values_of(timing.one(f"cell_{edge}"))[row][column]
                        for edge in ("rise", "fall"))
            delays[cell.names[0]] = found
    except (OSError, LibertyError, KeyError, IndexError, ValueError) as error:
        raise VerilogError(f"cannot take delays from {path}: {error}") from error
    return delays, tuple(indices)


def specify_lines(cell, delays):
    outputs = [pin.name for pin in cell.pins if pin.direction == "OUTPUT" and not is_supply(pin)]
    inputs = [pin.name for pin in cell.pins if pin.direction == "INPUT" and not is_supply(pin)]
    lines = ["    specify"]
    for output in outputs:
        for name in inputs:
            if (name, output) not in delays:
                continue
            rise, fall = delays[name, output]
            if rise <= 0 or fall <= 0:
                raise VerilogError(f"{cell.name}: the delay from {name} to {output} is "
                                   f"{rise:g} / {fall:g} ns, which a specify path cannot hold")
            lines.append(f"        ({name} => {output}) = ({rise:.4f}, {fall:.4f});")
    if len(lines) == 1:
        raise VerilogError(f"{cell.name}: the Liberty gives no delay to its outputs")
    return lines + ["    endspecify"]


def verilog_text(cell, delays, source):
    """The model of a cell with a function; delays are {(input, output): (rise, fall)} in ns,
    and source says which Liberty entry they are."""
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
    for name in outputs:
        lines.append(f"    assign {name} = {expression(cell, name, cell.function[name])};")
    lines += [""] + specify_lines(cell, delays)
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_verilog(cell, path, library):
    """Write the model of a cell with a function, its delays from the Liberty file library;
    raises VerilogError."""
    delays, (transition, load) = library_delays(library)
    if cell.name not in delays:
        raise VerilogError(f"{cell.name} is not in {library}")
    source = (f"the cell_rise and cell_fall entries at input transition {transition:g} ns "
              f"and load {load:g} fF of {Path(library).name} from weft.characterise")
    text = verilog_text(cell, delays[cell.name], source)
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
        for name in library_delays(library)[0]:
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
