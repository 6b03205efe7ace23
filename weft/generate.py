"""Builds every cell: GDS under build/gds, and the LEF view under build/lef.

`python3 -m weft.generate [--no-views] [--rules TABLE] [CELL ...]` prints the solver time of
each cell, summed over every width tried, and the widths at which no routing was found. A
composed cell's line is followed by those of its slices, whose GDS goes under build/slices.
--no-views writes the GDS alone, and --rules reads another rule table than
rules/sg13g2.toml. An unknown cell or a rule table that cannot be drawn from is reported on
one line with exit status 2, before any cell is built. The Verilog views are written after
characterisation, from the Liberty (weft.views.verilog). The committed views in lef/ and
verilog/ are copies of the built ones, made with `make views`.
"""

import argparse
import sys
import time
from pathlib import Path

from weft import rules
from weft.cells import CELLS, get
from weft.checks.schematic import SchematicError, agree
from weft.layout.build import build
from weft.layout.compose import compose
from weft.layout.place import SolverError
from weft.rules import RuleError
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


def _error(message, status):
    print(f"error: {message}", file=sys.stderr)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m weft.generate")
    parser.add_argument("cells", nargs="*", help="cells to build (default: every cell)")
    parser.add_argument("--no-views", dest="views", action="store_false",
                        help="write the GDS alone")
    parser.add_argument("--rules", default=rules.TABLE, help="the rule table")
    args = parser.parse_args(argv)
    build_dir = ROOT / "build"
    gds_dir = build_dir / "gds"

    # an unknown cell or a bad rule table stops the run before any cell is built
    try:
        cells = {name: get(name) for name in args.cells or list(CELLS)}
        rules.use(args.rules)
    except KeyError as error:
        return _error(error.args[0], 2)
    except RuleError as error:
        return _error(error, 2)

    solver_times = {}
    for name, cell in cells.items():
        start = time.process_time()
        try:
            agree(cell, ROOT / "cells" / f"{name}.cdl")
            built = compose(cell) if cell.slices else build(cell)
        except (SchematicError, SolverError) as error:
            return _error(error, 1)
        except RuleError as error:
            return _error(error, 2)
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

    if not args.views:
        return 0
    try:
        write_lef([CELLS[name] for name in CELLS], gds_dir, build_dir / "lef" / "weft.lef")
    except LefError as error:
        return _error(error, 1)
    except RuleError as error:
        return _error(error, 2)
    return 0


if __name__ == "__main__":
    sys.exit(main())
