"""The routed block's figures from the flow's metric files."""

import json
import shutil
from pathlib import Path

from weft.checks import block_figures

CASES = Path(__file__).parent / "cases" / "block"


def _folder(tmp_path, **changes):
    for name in (block_figures.ROUTE, block_figures.FINISH):
        shutil.copy(CASES / name, tmp_path / name)
    for key, value in changes.items():
        path = tmp_path / block_figures.ROUTE
        metrics = json.loads(path.read_text())
        metrics[key] = value
        path.write_text(json.dumps(metrics))
    return tmp_path


def test_figures_of_a_clean_block(tmp_path, capsys):
    assert block_figures.main([str(_folder(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "block: routing violations: 0" in out
    assert "block: wire length (um): 262" in out
    assert "block: utilisation (%): 39.5833" in out


def test_one_violation_fails(tmp_path):
    folder = _folder(tmp_path, detailedroute__route__drc_errors=1)
    assert block_figures.main([str(folder)]) == 1


def test_missing_metrics_file_fails(tmp_path):
    folder = _folder(tmp_path)
    (folder / block_figures.FINISH).unlink()
    assert block_figures.main([str(folder)]) == 2


def test_garbled_metrics_file_fails(tmp_path):
    folder = _folder(tmp_path)
    (folder / block_figures.ROUTE).write_text('{"detailedroute__route__drc_errors": ')
    assert block_figures.main([str(folder)]) == 2


def test_missing_figure_fails(tmp_path):
    folder = _folder(tmp_path)
    path = folder / block_figures.ROUTE
    metrics = json.loads(path.read_text())
    del metrics["detailedroute__route__wirelength"]
    path.write_text(json.dumps(metrics))
    assert block_figures.main([str(folder)]) == 2


def test_text_figure_fails(tmp_path):
    folder = _folder(tmp_path, detailedroute__route__drc_errors="0")
    assert block_figures.main([str(folder)]) == 2
