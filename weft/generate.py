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
            print(f"solver: {name}: slice {part.name}: {part.sites} sites, placement "
                  f"{part.place_status} in {part.place_seconds:.1f} s, routing "
                  f"{part.route_status} in {part.route_seconds:.1f} s")
        if cell.slices:
            solver_times[name] = sum(part.place_seconds + part.route_seconds
                                     for part in built.parts) + built.route_seconds
            print(f"solver: {name}: {built.sites} sites of {len(cell.slices)} slices, routing "
                  f"between them {built.route_status} in {built.route_seconds:.1f} s")
        elif cell.devices:
            solver_times[name] = built.place_seconds + built.route_seconds
            grown = ""
            if built.sites > built.least_sites:
                tried = [str(sites) for sites in range(built.least_sites, built.sites)]
                grown = f" (no routing found at {' or '.join(tried)})"
            print(f"solver: {name}: {built.sites} sites{grown}, placement "
                  f"{built.place_status} in {built.place_seconds:.1f} s, routing "
                  f"{built.route_status} in {built.route_seconds:.1f} s")
        else:
            print(f"solver: {name}: {built.sites} sites, no devices")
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
