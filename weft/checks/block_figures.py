"""Figures of the routed block from the flow's metrics: routing violations, wire length and utilisation.

The detailed router's and the final report's metric files are read from the flow's log
folder. A missing file or figure fails, and so does any routing violation.

    python3 -m weft.checks.block_figures LOG_FOLDER
"""

import json
import sys
from pathlib import Path

ROUTE = "5_2_route.json"
FINISH = "6_report.json"
FIGURES = (
    ("routing violations", ROUTE, "detailedroute__route__drc_errors"),
    ("wire length (um)", ROUTE, "detailedroute__route__wirelength"),
    ("utilisation (%)", FINISH, "finish__design__instance__utilization"),
    ("instances", FINISH, "finish__design__instance__count"),
)


class FigureError(Exception):
    pass


def _metrics(path):
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FigureError(f"{path} is not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FigureError(f"{path} holds no metrics table")
    return metrics


def figures(folder):
    folder = Path(folder)
    files = {name: _metrics(folder / name) for name in (ROUTE, FINISH)}
    result = {}
    for label, name, key in FIGURES:
        value = files[name].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FigureError(f"{folder / name} has no number for {key}")
        result[label] = value * 100 if label.startswith("utilisation") else value
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m weft.checks.block_figures LOG_FOLDER", file=sys.stderr)
        return 2
    try:
        found = figures(argv[0])
    except FigureError as error:
        print(f"block: {error}", file=sys.stderr)
        return 2
    for label, value in found.items():
        print(f"block: {label}: {value:g}")
    if found["routing violations"] != 0:
        print(f"block: {found['routing violations']:g} routing violations", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
