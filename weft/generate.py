"""Builds every cell: GDS under build/gds, and the LEF view under build/lef.

`python3 -m weft.generate [--no-views] [CELL ...]` prints the solver time of each cell,
summed over every width tried, and the widths at which no routing was found. A composed
cell's line is followed by those of its slices, whose GDS goes under build/slices.
--no-views writes the GDS alone. The Verilog views are written after characterisation,
from the Liberty (weft.views.verilog). The committed views in lef/ and verilog/ are copies
of the built ones, made with `make views`.
"""

import sys
import time
from pathlib import Path

from weft.cells import CELLS, get
from weft.checks.schematic import SchematicError, agree
from weft.layout.build import build
from weft.layout.compose import compose
from weft.layout.place import SolverError
from weft.views.lef import LefError, write_lef

ROOT = Path(__file__).resolve().parent.parent

# processor time a cell may take in its placement and routing models on one core
SOLVER_TARGET = 60.0


def _line(label, built):
    grown = ""
    if built.sites > built.least_sites:
        tried = [str(sites) for sites in range(built.least_sites, built.sites)]
        grown = f" (no routing found at {' or '.join(tried)})"
    return (f"solver: {label}: {built.sites} sites{grown}, placement {built.place_status} in "
            f"{built.place_seconds:.1f} s, routing {built.route_status} in "
            f"{built.route_seconds:.1f} s")


def solver_lines(name, cell, built):
    """The lines printed for one built cell, and its solver time, None for a cell with no
    devices. A composed cell's time is its slices' and its own routing's."""
    if cell.slices:
        lines = [_line(f"{name}: slice {part.name}", part) for part in built.parts]
        lines.append(f"solver: {name}: {built.sites} sites of {len(cell.slices)} slices, "
                     f"routing between them {built.route_status} in "
                     f"{built.route_seconds:.1f} s")
        seconds = sum(part.place_seconds + part.route_seconds for part in built.parts)
        return lines, seconds + built.route_seconds
    if cell.devices:
        return [_line(name, built)], built.place_seconds + built.route_seconds
    return [f"solver: {name}: {built.sites} sites, no devices"], None


def main(argv=None):
    args = list(argv if argv is not None else sys.argv[1:])
    views = "--no-views" not in args
    names = [arg for arg in args if arg != "--no-views"] or list(CELLS)
    build_dir = ROOT / "build"
    gds_dir = build_dir / "gds"

    solver_times = {}
    for name in names:
        cell = get(name)
        try:
            agree(cell, ROOT / "cells" / f"{name}.cdl")
        except SchematicError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        start = time.process_time()
        try:
            built = compose(cell) if cell.slices else build(cell)
        except SolverError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        built.drawing.write(gds_dir / f"{name}.gds")
        for part in built.parts:
            part.drawing.write(build_dir / "slices" / f"{part.name}.gds")
        lines, seconds = solver_lines(name, cell, built)
        print("\n".join(lines))
        if seconds is not None:
            solver_times[name] = seconds
        print(f"built: {name} in {time.process_time() - start:.1f} s")

    slow = {name: seconds for name, seconds in solver_times.items() if seconds > SOLVER_TARGET}
    if slow:
        print("solver: over the target of {:g} s a cell: {}".format(
            SOLVER_TARGET, ", ".join(f"{name} {seconds:.1f} s" for name, seconds in slow.items())))
    elif solver_times:
        print(f"solver: every cell under the target of {SOLVER_TARGET:g} s")

    if not views:
        return 0
    try:
        write_lef([CELLS[name] for name in CELLS], gds_dir, build_dir / "lef" / "weft.lef")
    except LefError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
