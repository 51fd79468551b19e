"""ngspice in batch mode, one thread, in a run folder of its own; figures read from its log."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S*)(.*)$", re.IGNORECASE)
OURS = re.compile(r"^(p\d+|g\d+|f\d+|l\d+|s\d+)_")
TROUBLE = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"^\s*error", r"\bfailed!", r"timestep too small", r"singular matrix", r"could not find a valid modelname",
    r"warning from checkvalid", r"no such vector", r"gmin stepping failed", r"source stepping failed",
    r"simulation\(s\) aborted", r"unknown parameter", r"unknown subckt", r"fatal", r"transient op started")]
POINT = re.compile(r"^point (\S+)\s*$")


class SimulationError(Exception):
    pass


def spiceinit(models):
    """The kit's ngspice set-up, with one thread."""
    kit = Path(models).parent / "spinit"
    if not kit.is_file():
        raise SimulationError(f"{kit}: the kit's spinit is missing")
    return kit.read_text() + "\nset num_threads=1\n"


def run(deck, folder, models, name="deck", points=None):
    """Run a deck in folder and return its figures, or raise with the log's first sign of trouble.

    points maps the tag of each 'echo point TAG' line to what that operating point is, so trouble after
    the marker is reported against it."""
    text, log = run_log(deck, folder, models, name)
    trouble(text, log, points or {})
    return figures(text, log)


def run_log(deck, folder, models, name="deck"):
    """Run a deck in folder and return its log's text and path; a status other than 0 is an error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(models))
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    # Both streams line-buffered: block-buffered, ngspice's printed figures and markers landed after
    # the warnings of later points, and trouble was named against the wrong point.
    with open(log, "w") as output:
        try:
            status = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", f"{name}.sp"], cwd=folder,
                                    stdout=output, stderr=subprocess.STDOUT, env=environment).returncode
        except FileNotFoundError:
            raise SimulationError("stdbuf, which keeps ngspice's log in order, is not on PATH") from None
    text = log.read_text(errors="replace")
    if status != 0:
        trouble(text, log)
        raise SimulationError(f"{log}: ngspice ended with status {status}")
    return text, log


def trouble(text, source="log", points=None):
    """Raise on the first line that shows an error, a stepping failure or a fall-back to a transient op."""
    points = points or {}
    for tag, line in troubled(text):
        where = points.get(tag, tag) if tag else None
        at = f" at the operating point of {where}" if where else ""
        raise SimulationError(f"{line.strip()}{at} ({source})")


def troubled(text):
    """Each line of trouble with the tag of the point it came in, or None outside every point."""
    tag = None
    for line in text.splitlines():
        marker = POINT.match(line)
        if marker:
            tag = None if marker.group(1) == "done" else marker.group(1)
            continue
        if any(pattern.search(line) for pattern in TROUBLE):
            yield tag, line


def without(text, tags):
    """The log with the lines of the given points left out, markers and all."""
    kept, inside = [], False
    for line in text.splitlines():
        marker = POINT.match(line)
        if marker:
            inside = marker.group(1) in tags
            if inside or marker.group(1) == "done":
                continue
        if not inside:
            kept.append(line)
    return "\n".join(kept) + "\n"


def figures(text, source="log"):
    """Every 'name = value' line of ours; a value that is not a finite number is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or not OURS.match(match.group(1).lower()):
            continue
        name, value, rest = match.group(1).lower(), match.group(2), match.group(3)
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"{source}: cannot read the figure in '{line.strip()}'") from None
        if not math.isfinite(number) or (rest.strip() and not rest.lstrip().startswith(("targ=", "from=", "at="))):
            raise SimulationError(f"{source}: cannot read the figure in '{line.strip()}'")
        if name in found:
            raise SimulationError(f"{source}: {name} is printed twice")
        found[name] = number
    return found
