"""ngspice runs, one folder each, and the figures that their measures print."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from weft.characterise.corners import kit_root

WORKERS = 2

# lines of a log that make the run worthless, besides a failed measure
ERROR = re.compile(r"^\s*(?:error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|could not find|singular matrix|"
                   r"is not a valid .* line|undefined parameter|too (?:few|many) parameters",
                   re.I | re.M)
FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed\b|\bmeas\w*\s+\w+\s+(\w+).*\bfailed", re.I | re.M)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    """One deck, the figures it must print, and the words that name it in an error."""

    folder: Path
    deck: str
    figures: tuple
    what: str


def spiceinit():
    """The kit's start-up file with one thread."""
    kit = kit_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.is_file():
        raise SimulationError(f"the kit's ngspice start-up file {kit} is missing")
    return kit.read_text().rstrip("\n") + "\nset num_threads=1\n"


def read_figures(text, figures, what):
    """{name: value} of the figures a log prints; raises SimulationError on any error line,
    failed measure, missing figure or value that is no number."""
    failed = [first or second for first, second in FAILED.findall(text)]
    if failed:
        raise SimulationError(f"{what}: the measure {failed[0]} failed")
    for line in text.splitlines():
        if ERROR.search(line):
            raise SimulationError(f"{what}: ngspice reports {line.strip()[:160]!r}")
    printed = {}
    for name, value in VALUE.findall(text):
        printed.setdefault(name.lower(), value)
    found = {}
    for name in figures:
        if name not in printed:
            raise SimulationError(f"{what}: ngspice printed no {name}")
        try:
            value = float(printed[name].rstrip(","))
        except ValueError:
            raise SimulationError(f"{what}: {name} = {printed[name]!r} is no number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{what}: {name} = {printed[name]!r} is no number")
        found[name] = value
    return found


def run(job, start=None):
    """Run one deck in its own emptied folder; returns {figure: value}."""
    folder = Path(job.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(start or spiceinit())
    (folder / "deck.sp").write_text(job.deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise SimulationError(f"{job.what}: ngspice cannot be started: {error}") from error
    (folder / "ngspice.log").write_text(done.stdout)
    if done.returncode:
        raise SimulationError(f"{job.what}: ngspice exited with {done.returncode}; "
                              f"see {folder / 'ngspice.log'}")
    return read_figures(done.stdout, job.figures, job.what)


def run_all(jobs, workers=WORKERS):
    """Figures of every run in the order given, two runs at a time. At the first failure the
    runs not yet started are dropped, and the error is raised once those under way end."""
    start = spiceinit()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, job, start) for job in jobs]
        for future in as_completed(futures):
            if future.exception():
                for other in futures:
                    other.cancel()
                break
    for future in futures:
        if not future.cancelled() and future.exception():
            raise future.exception()
    return [future.result() for future in futures]
