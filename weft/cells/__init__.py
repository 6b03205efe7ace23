"""Cell descriptions, one module a cell family."""

from weft.cells import bias, buffer, converter, dynamic, flop, latch, tapfill

CELLS = {}
for family in (buffer, bias, tapfill, converter, latch, flop):
    for cell in family.cells():
        CELLS[cell.name] = cell

# Cells that are described and simulated from their schematic but not yet drawn, so the
# library's builds and checks leave them out; signoff/pending holds each with its reason
PLANNED = {cell.name: cell for cell in dynamic.cells()}


def get(name):
    try:
        return CELLS[name] if name in CELLS else PLANNED[name]
    except KeyError:
        raise KeyError(f"no cell named {name}; WEFT has {', '.join(sorted(CELLS))}") from None
