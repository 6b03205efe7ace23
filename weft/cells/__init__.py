"""Cell descriptions, one module a cell family."""

from weft.cells import bias, buffer, converter, dynamic, flop, latch, tapfill

CELLS = {}
for family in (buffer, bias, tapfill, converter, latch, flop, dynamic):
    for cell in family.cells():
        CELLS[cell.name] = cell


def get(name):
    try:
        return CELLS[name]
    except KeyError:
        raise KeyError(f"no cell named {name}; WEFT has {', '.join(sorted(CELLS))}") from None
