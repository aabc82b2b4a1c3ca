"""Running ngspice and reading what it prints."""

import math
import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
FAILURES = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|unable to open|undefined parameter|too (few|many) parameters|could not find a valid modelname|"
    r"meas\w*\s+\S+\s+\S+.*failed",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


def run(deck, log, timeout_minutes=30):
    """Run one deck in batch mode in its own folder and return the log text."""
    deck, log = Path(deck), Path(log)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT,
                                  env=environment, timeout=timeout_minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck}: ngspice did not finish in {timeout_minutes} minutes") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exit code {done.returncode}, see {log}")
    check(text, str(deck))
    return text


def check(text, source="log"):
    """Raise on any line that voids a run."""
    if found := FAILURES.search(text):
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise SimulationError(f"{source}: {line.strip()}")


def values(text, names):
    """The named results, each printed exactly once as 'name = number'."""
    found = {}
    for line in text.splitlines():
        if match := VALUE_LINE.match(line):
            name = match[1].lower()
            if name in names:
                if name in found:
                    raise SimulationError(f"{name} is printed twice")
                found[name] = float(match[2])
    if missing := [name for name in names if name not in found]:
        raise SimulationError(f"no value for {', '.join(missing)}")
    if bad := [name for name, value in found.items() if not math.isfinite(value)]:
        raise SimulationError(f"{', '.join(bad)} is not a finite number")
    return found


def table(path, columns):
    """A wrdata file written with wr_singlescale: time, then one column a saved vector. Returns one list a column."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns + 1:
            raise SimulationError(f"{path}:{number}: {len(words)} fields where {columns + 1} were written")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise SimulationError(f"{path}: fewer than two rows")
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise SimulationError(f"{path}: time runs backwards")
    if not all(map(math.isfinite, (value for row in rows for value in row))):
        raise SimulationError(f"{path}: a value is not finite")
    return [list(column) for column in zip(*rows)]
