import math
import re
import shutil
import subprocess
from pathlib import Path

# Any of these in the log means a result that must not be read. A failed gmin or source stepping
# step alone is not one: ngspice goes on to the next method, and only when all of them fail does it
# abort the analysis or fall back to a transient operating point, which these catch.
LOG_FAILURES = re.compile(
    r"error|abort|interrupted|not available|singular|timestep too small|no convergence"
    r"|iteration limit|transient op started|cannot|can't|no such",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


def run_ngspice(deck_path, log_path):
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice is not on PATH")
    deck_path = Path(deck_path)
    log_path = Path(log_path)
    result = subprocess.run(
        [executable, "-b", "-o", str(log_path), str(deck_path)],
        cwd=deck_path.parent,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
    )
    log_text = log_path.read_text(errors="replace") if log_path.exists() else ""
    problems = [line.strip() for line in (log_text + "\n" + result.stdout + "\n" + result.stderr).splitlines()
                if LOG_FAILURES.search(line)]
    if result.returncode != 0:
        problems.insert(0, f"ngspice exited with status {result.returncode}")
    if not log_text:
        problems.append(f"no ngspice log at {log_path}")
    if problems:
        raise SimulationError(f"{deck_path.name}: " + "; ".join(problems[:10]))
    return log_text


def parse_print_file(path, names):
    """Read `name = value` lines written by ngspice print and return the named values."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing result file {path}")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([A-Za-z_][\w()]*)\s*=\s*(\S+)\s*", line)
        if match is None:
            raise SimulationError(f"{path}:{number}: unreadable line {line!r}")
        name, text = match.groups()
        value = _number(text, path, number)
        if name in values:
            raise SimulationError(f"{path}:{number}: {name} appears twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{path}: missing {', '.join(missing)}")
    return {name: values[name] for name in names}


def read_wrdata(path, columns=1, names=None):
    """Rows of a wrdata table with a header line, each the scale and then `columns` values."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing result file {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise SimulationError(f"{path}: empty")
    if names is not None and lines[0].split() != list(names):
        raise SimulationError(f"{path}: columns {lines[0].split()} where {list(names)} were expected")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns + 1:
            raise SimulationError(f"{path}:{number}: expected {columns + 1} fields, got {len(fields)}")
        rows.append([_number(field, path, number) for field in fields])
    return rows


def parse_sweep_file(path, expected_scale, columns=1, names=None):
    """Read a wrdata table with a header line and check its scale against the expected points."""
    rows = read_wrdata(path, columns, names)
    if len(rows) != len(expected_scale):
        raise SimulationError(f"{path}: {len(rows)} points, expected {len(expected_scale)}")
    for row, expected in zip(rows, expected_scale):
        if abs(row[0] - expected) > 1e-6 * max(1.0, abs(expected)):
            raise SimulationError(f"{path}: scale point {row[0]} where {expected} was expected")
    return [row[1:] for row in rows]


def log_grid(start, stop, per_decade):
    """Frequencies of an ngspice dec sweep from start to stop."""
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def finite_number(text):
    """Return text as a finite float, or raise ValueError."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ValueError(f"{text!r} is not a finite number")
    return value


def _number(text, path, number):
    try:
        return finite_number(text)
    except ValueError as error:
        raise SimulationError(f"{path}:{number}: {error}") from None
