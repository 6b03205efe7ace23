"""A stand-in for run_drc.py that writes the GDS path it was given into its run folder."""

import sys
from pathlib import Path

path = [arg.split("=", 1)[1] for arg in sys.argv[1:] if arg.startswith("--path=")][0]
Path("path.txt").write_text(path)
sys.exit(0 if Path(path).is_file() else 1)
