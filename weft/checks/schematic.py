"""Reading of a hand-written schematic, cells/CELL.cdl, and its agreement with the cell.

The schematic is never made from the description, so the two are compared only where
the views must agree: the subcircuit's name and port order, which the LEF and LVS share,
and the number of devices of each kit kind. Anything the reader cannot parse fails.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd"}


class SchematicError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)


def _lines(text):
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise SchematicError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
            continue
        joined.append((number, line))
    return joined


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: schematic is missing")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise SchematicError(f"{path}: not a text file ({error})") from None

    circuit = None
    ended = False
    for number, line in _lines(text):
        words = line.split()
        head = words[0].upper()
        where = f"{path}:{number}"
        if head == ".SUBCKT":
            if circuit is not None:
                raise SchematicError(f"{where}: a second .SUBCKT; one cell a file")
            if len(words) < 2:
                raise SchematicError(f"{where}: .SUBCKT without a name")
            circuit = Subcircuit(words[1], words[2:])
        elif head == ".ENDS":
            if circuit is None:
                raise SchematicError(f"{where}: .ENDS before .SUBCKT")
            ended = True
        elif circuit is None or ended:
            raise SchematicError(f"{where}: '{line}' lies outside the subcircuit")
        elif head[0] in "MXR":
            circuit.devices.append(_device(words, where))
        else:
            raise SchematicError(f"{where}: cannot read '{line}'")
    if circuit is None:
        raise SchematicError(f"{path}: no .SUBCKT")
    if not ended:
        raise SchematicError(f"{path}: no .ENDS")
    return circuit


def _device(words, where):
    nodes = [word for word in words[1:] if "=" not in word]
    params = [word for word in words[1:] if "=" in word]
    for word in params:
        if not re.fullmatch(r"[A-Za-z_$][\w$]*=[\w.+\-]+", word):
            raise SchematicError(f"{where}: cannot read parameter '{word}'")
    if not nodes:
        raise SchematicError(f"{where}: device {words[0]} has no model")
    model = nodes[-1]
    if model not in KIT_DEVICES:
        raise SchematicError(f"{where}: {words[0]} uses {model}, which is no kit device here")
    expected = {"nmos": 4, "pmos": 4, "rppd": 3}[KIT_DEVICES[model]]
    if len(nodes) - 1 != expected:
        raise SchematicError(f"{where}: {words[0]} has {len(nodes) - 1} nodes, {model} takes {expected}")
    return (words[0], KIT_DEVICES[model], nodes[:-1], dict(p.split("=", 1) for p in params))


def agree(cell, path):
    """Fail unless the schematic and the description agree on ports and device kinds."""
    circuit = parse(path)
    if circuit.name != cell.name:
        raise SchematicError(f"{path}: subcircuit {circuit.name}, cell {cell.name}")
    if circuit.ports != cell.ports:
        raise SchematicError(f"{path}: ports {' '.join(circuit.ports)}, "
                             f"the cell has {' '.join(cell.ports)}")
    drawn = {}
    for device in cell.devices:
        count = device.segments if device.kind == "rppd" else device.fingers
        drawn[device.kind] = drawn.get(device.kind, 0) + count
    written = {}
    for _, kind, _, _ in circuit.devices:
        written[kind] = written.get(kind, 0) + 1
    if drawn != written:
        raise SchematicError(f"{path}: devices {written}, the cell draws {drawn}")
    return circuit


def simulated(paths):
    """The text of hand schematics as ngspice takes them, each kit MOSFET written as the
    subcircuit instance that the kit's models are; a schematic that does not parse fails."""
    lines = []
    for path in paths:
        parse(path)
        for line in Path(path).read_text().splitlines():
            line = line.strip()
            lines.append("X" + line if line[:1] in ("M", "m") else line)
    return "\n".join(lines) + "\n"
