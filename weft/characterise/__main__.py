"""python3 -m weft.characterise [CORNER ...] writes build/lib/weft_CORNER.lib for each corner.

An unknown corner, or a cell of the configuration that WEFT does not describe, is reported
on one line with exit status 2 before anything is simulated."""

import argparse
import sys
from pathlib import Path

from weft.characterise import decks
from weft.characterise.corners import ROOT, read_corners
from weft.characterise.library import (CONFIG, ERRORS, CharacteriseError, CornerBuild,
                                       UnknownName, lef_areas, library_cells)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m weft.characterise")
    parser.add_argument("corners", nargs="*", help="corners of the limits file (default: all)")
    parser.add_argument("--config", default=CONFIG, help="the configuration naming the cells")
    parser.add_argument("--extracted", default=ROOT / "build" / "extracted")
    parser.add_argument("--lef", default=ROOT / "build" / "lef" / "weft.lef")
    parser.add_argument("--work", default=ROOT / "build" / "characterise")
    parser.add_argument("--out", default=ROOT / "build" / "lib")
    args = parser.parse_args(argv)
    try:
        corners = read_corners()
        unknown = [name for name in args.corners if name not in corners]
        if unknown:
            raise UnknownName(f"no corner {' '.join(unknown)}; the limits give "
                              f"{' '.join(corners)}")
        names = library_cells(args.config)
        areas = lef_areas(args.lef)
        netlists = decks.Netlists(Path(args.extracted))
        for name in args.corners or list(corners):
            build = CornerBuild(corners[name], netlists, args.work)
            text, count = build.build(names, areas)
            path = Path(args.out) / f"weft_{name}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            for note in build.notes:
                print(f"characterise: {name}: {note}")
            print(f"characterise: {name}: {count} runs, wrote {path}")
    except UnknownName as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except (CharacteriseError, KeyError, *ERRORS) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
