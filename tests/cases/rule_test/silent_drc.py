"""A stand-in for run_drc.py that exits 0 and writes no result database."""

import sys

sys.exit(0)
