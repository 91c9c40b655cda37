import argparse
import math
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from licurve.spice import finite_number

PROJECT_ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/licurve.toml", "signoff/crossed.toml")
CASES = ("slow_cold", "fast_hot_low_supply", "ss_low_res", "ff_high_res", "slow_hot", "fast_cold_low_supply",
         "slow_cold_high_supply")
RANGES = ({"range_b": 0}, {"range_b": 1})
BENCH_SWEEPS = {
    "dc": None,
    "trim": None,
    "noise": RANGES,
    "psrr": None,
    "loop": RANGES,
    "startup": RANGES,
    "supply": None,
    "divider": None,
    "divloop": RANGES,
    "headroom": None,
    "falsestate": RANGES,
}
# Benches with a row judged at more than one supply, run at the case's own: without a supply named,
# signoff sim runs such a bench at the row's first
AT_CASE_SUPPLY = ("trim", "noise", "startup")
# Benches left out of the crossings, each with its reason
NOT_CROSSED = {
    "model": "the model is fitted to the transistors and judged against them at the locked corners, and its "
             "figures at a crossing would repeat the transistors' own",
}
DEFAULT_NOTE = Path("doc") / "crossings.rst"
RUN_ROOT = Path("build") / "signoff" / "crossings"
PARALLEL_RUNS = 2
# signoff sim also exits 1 when one of its own rows misses at the forced corner
READABLE_EXITS = (0, 1)

NAME = r"[A-Za-z_][A-Za-z0-9_]*"
HEADER = re.compile(rf"([^\s:]+) ([^\s:]+)((?: {NAME}=[^\s:,]+)*): (.*)")


class CrossingError(ValueError):
    pass


@dataclass(frozen=True)
class Config:
    path: str
    corners: dict
    benches: tuple
    rows: tuple


@dataclass(frozen=True)
class Run:
    bench: str
    case: str
    at: dict
    config: str | None  # None when no configuration with the case lists the bench
    corner: dict


@dataclass
class Result:
    run: Run
    figures: list = field(default_factory=list)  # (name, printed text, value)
    errors: list = field(default_factory=list)
    exit_status: int | None = None
    seconds: float = 0.0

    @property
    def failed(self):
        return bool(self.errors)


# CONFIGURATIONS
def load_config(path, root=PROJECT_ROOT):
    corners, benches, rows = {}, [], []
    queue = [path]
    while queue:
        name = queue.pop(0)
        with open(Path(root) / name, "rb") as handle:
            data = tomllib.load(handle)
        include = data.get("include", [])
        queue += [include] if isinstance(include, str) else list(include)
        corners.update((corner["name"], corner) for corner in data.get("corner", []))
        benches += [bench["name"] for bench in data.get("bench", [])]
        rows += [dict(row, source=name) for row in data.get("spec", [])]
    return Config(path, corners, tuple(benches), tuple(rows))


def plan_runs(configs, cases=CASES, sweeps=BENCH_SWEEPS):
    for config in configs:
        unplanned = [bench for bench in config.benches if bench not in sweeps and bench not in NOT_CROSSED]
        if unplanned:
            raise CrossingError(f"{config.path}: bench {unplanned[0]} has no place in the crossings plan")
    runs = []
    for case in cases:
        holders = [config for config in configs if case in config.corners]
        if not holders:
            raise CrossingError(f"no configuration has the case {case}")
        for bench, points in sweeps.items():
            listing = [config for config in holders if bench in config.benches]
            config = listing[0] if listing else None
            corner = (config or holders[0]).corners[case]
            for at in points or ({},):
                if bench in AT_CASE_SUPPLY:
                    at = {"vdd": corner["vdd"], **at}
                runs.append(Run(bench, case, dict(at), config.path if config else None, corner))
    return runs


def all_rows(configs):
    seen, rows = set(), []
    for config in configs:
        for row in config.rows:
            key = (row["source"], row["name"])
            if key not in seen:
                seen.add(key)
                rows.append(row)
    return rows


# PRINTED LINE
def same_value(text, value):
    try:
        return math.isclose(float(text), float(value), rel_tol=1e-9, abs_tol=1e-12)
    except ValueError:
        return False


def parse_figure_line(line, bench, case, at):
    match = HEADER.fullmatch(line.strip())
    if match is None:
        raise CrossingError(f"unreadable line {line.strip()!r}" if line.strip() else "printed nothing")
    printed_bench, printed_case, printed_at, body = match.groups()
    if (printed_bench, printed_case) != (bench, case):
        raise CrossingError(f"expected a line for {bench} {case}, got {line.strip()!r}")
    points = dict(item.split("=", 1) for item in printed_at.split())
    if points.keys() != at.keys() or not all(same_value(points[key], at[key]) for key in at):
        raise CrossingError(f"line is at {printed_at.strip() or 'no point'}, expected {format_at(at) or 'no point'}: "
                            f"{body.strip()}")

    figures = []
    for item in body.split(", "):
        figure = re.fullmatch(rf"({NAME})=(\S+)", item.strip())
        if figure is None:
            raise CrossingError(body.strip())
        name, text = figure.groups()
        try:
            value = finite_number(text)
        except ValueError as error:
            raise CrossingError(f"{name}: {error}") from None
        if name in (known for known, _, _ in figures):
            raise CrossingError(f"{name} printed twice")
        figures.append((name, text, value))
    return figures


def required_figures(rows, bench):
    names = []
    for row in rows:
        owner, _, name = row["figure"].partition(".")
        if owner == bench and name not in names:
            names.append(name)
    return names


# LIMITS
def row_applies(row, bench, figure, case, at):
    if row["figure"] != f"{bench}.{figure}" or "statistic" in row:
        return False
    if "corners" in row and case not in row["corners"]:
        return False
    # Rows judged at both ends of the supply are applied at the case's own supply
    for key, values in row.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        if key != "vdd" and key in at and not any(same_value(value, at[key]) for value in values):
            return False
    return True


def verdict(row, value):
    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    word = "met" if met else "missed"
    return f"{word} (stretch)" if row.get("stretch") else word


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        bound = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        bound = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        bound = f"at most {row['max']:g}{unit}"
    else:
        bound = "no bound"
    return f"{Path(row['source']).name.split('.')[0]}.{row['name']}: {bound}"


# RUNS
def format_at(at):
    return ",".join(f"{key}={value:g}" for key, value in at.items())


def run_folder(run):
    suffix = "".join(f"_{key}{value:g}" for key, value in run.at.items() if key != "vdd")
    return RUN_ROOT / run.case / f"{run.bench}{suffix}"


def sim_command(run):
    command = ["signoff", "sim", run.config, run.bench, "--corner", run.case, "--samples", "0"]
    for key, value in run.at.items():
        command += ["--at", f"{key}={value:g}"]
    return command + ["-j", "1", "--out", str(run_folder(run))]


def read_output(run, exit_status, stdout, stderr, rows):
    result = Result(run, exit_status=exit_status)
    lines = stdout.splitlines()
    try:
        result.figures = parse_figure_line(lines[0] if lines else "", run.bench, run.case, run.at)
    except CrossingError as error:
        result.errors.append(str(error))
    if exit_status not in READABLE_EXITS:
        last = (stderr.strip().splitlines() or ["no message"])[-1]
        result.errors.append(f"signoff sim exited with status {exit_status}: {last}")
    if result.figures:
        printed = {name for name, _, _ in result.figures}
        result.errors += [f"{name} not printed" for name in required_figures(rows, run.bench) if name not in printed]
    return result


def simulate(run, rows, root=PROJECT_ROOT):
    if run.config is None:
        return Result(run, errors=[f"no configuration that has {run.case} lists {run.bench}"])
    start = time.monotonic()
    try:
        done = subprocess.run(sim_command(run), cwd=root, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        result = Result(run, errors=[f"signoff sim could not start: {error}"])
    else:
        result = read_output(run, done.returncode, done.stdout, done.stderr, rows)
    result.seconds = time.monotonic() - start
    return result


def run_all(runs, rows, root=PROJECT_ROOT):
    # Start the trim searches first: they take minutes where the decks take seconds
    order = sorted(range(len(runs)), key=lambda index: runs[index].bench != "trim")
    results = [None] * len(runs)
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {pool.submit(simulate, runs[index], rows, root): index for index in order}
        for future in as_completed(futures):
            results[futures[future]] = future.result()
            report_progress(future.result())
    return results


def report_progress(result):
    run = result.run
    label = " ".join(filter(None, [run.bench, run.case, format_at(run.at)]))
    state = "failed: " + "; ".join(result.errors) if result.failed else "done"
    print(f"{label}: {state} ({result.seconds:.0f} s)", flush=True)


# NOTE
def literal(text):
    text = " ".join(str(text).replace("`", "'").split())
    return f"``{text}``" if text else ""


def bench_label(run):
    points = format_at({key: value for key, value in run.at.items() if key != "vdd"})
    return f"{run.bench}, {points}" if points else run.bench


def corner_text(corner):
    parts = [f"{corner['process']} transistors"]
    res, cap = corner.get("res"), corner.get("cap")
    if res and res == cap:
        parts.append(f"{res} resistance and capacitance")
    else:
        parts += [f"{value} {name}" for name, value in (("resistance", res), ("capacitance", cap)) if value]
    return ", ".join(parts) + f", {corner['vdd']:g} V and {corner['temp']:g} C"


def table_rows(result, rows):
    run = result.run
    lines = []
    printed = set()
    for name, text, value in result.figures:
        printed.add(name)
        applying = [row for row in rows if row_applies(row, run.bench, name, run.case, run.at)]
        for row in applying or [None]:
            lines.append([bench_label(run), literal(name), text,
                          limit_text(row) if row else "", verdict(row, value) if row else ""])
    for name in required_figures(rows, run.bench):
        if result.figures and name not in printed:
            applying = [row for row in rows if row_applies(row, run.bench, name, run.case, run.at)]
            for row in applying or [None]:
                lines.append([bench_label(run), literal(name), "missing", limit_text(row) if row else "", "failed"])
    if not result.figures:
        value = "not run" if run.config is None else "no figures"
        lines.append([bench_label(run), "", value, "", "failed"])
    return lines


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines


def git_state(root=PROJECT_ROOT, note=DEFAULT_NOTE):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True)
    if commit.returncode != 0 or status.returncode != 0:
        raise CrossingError("git could not name the commit: " + (commit.stderr or status.stderr).strip())
    changed = [line[3:] for line in status.stdout.splitlines() if line[3:] != str(note)]
    return commit.stdout.strip(), changed


def paragraph(text, width=100):
    return textwrap.fill(text, width=width, break_long_words=False, break_on_hyphens=False).splitlines()


def run_notes(result):
    label = bench_label(result.run)
    if result.run.config is None:
        return [f"- {label} failed. It was not run, because no configuration that has {result.run.case} "
                f"lists {result.run.bench}."]
    if result.failed:
        return [f"- {label} failed: {literal(error)}" for error in result.errors]
    if result.exit_status:
        return [f"- {label} printed every figure and exited with status {result.exit_status}."]
    return []


def note_text(results, rows, commit, changed, minutes):
    cases = list(dict.fromkeys(result.run.case for result in results))
    tree = "a clean tree" if not changed else "a tree with uncommitted changes in " + ", ".join(
        literal(path) for path in changed)
    lines = ["Crossings run", "=============", ""]
    lines += paragraph(
        "The sign-off corners pair slow transistors with high resistance and fast transistors with low "
        "resistance. Before the corners count as closed, every testbench is run once, without mismatch, at the "
        "crossings that the specification's ranges allow. These are slow and cold, slow and hot, fast and hot "
        "and fast and cold at the low supply, slow and cold at the high supply, and each transistor corner "
        "against the opposite resistor corner.")
    lines += [""] + paragraph(
        f"This note was written by ``make crossings`` on commit ``{commit}``, from {tree}. Each run is one "
        f"``signoff sim`` on one core, two runs went at a time, and the whole set took {minutes:.1f} minutes. "
        "A run fails when it prints no figure line, an unreadable one, or a line without a figure that a row "
        "names, and a bench that no configuration with the case lists fails without being run.")
    lines += [""]

    summary = []
    for case in cases:
        case_results = [result for result in results if result.run.case == case]
        failed = [result for result in case_results if result.failed]
        summary.append([case, str(len(case_results)), str(len(case_results) - len(failed)), str(len(failed)),
                        str(sum(result.run.config is None for result in failed))])
    lines += list_table(["Case", "Runs", "Read", "Failed", "Not run"], summary, [30, 10, 10, 10, 10])

    lines += [""] + paragraph(
        "Limits are the rows of the configurations. A row applies at a case when it names no corners or names "
        "that case, and a row judged at both ends of the supply range is applied at the case's own supply, "
        "which is also where the trim search runs. Rows of a mismatch run are applied to the nominal die. "
        "A figure with no row is shown without a verdict. Note that ``signoff sim`` exits with status 1 when "
        "one of its own rows misses at the forced corner, so a run with status 1 and every figure printed "
        "is read, and its status is listed under the table.")

    for case in cases:
        case_results = [result for result in results if result.run.case == case]
        holders = sorted({result.run.config for result in case_results if result.run.config})
        sources = " and ".join(literal(path) for path in holders) or "no configuration"
        lines += ["", case, "-" * len(case), ""]
        lines += paragraph(f"The case has {corner_text(case_results[0].run.corner)}. Its runs come from {sources}.")
        lines += [""]
        body = [cells for result in case_results for cells in table_rows(result, rows)]
        lines += list_table(["Bench", "Figure", "Value", "Limit", "Verdict"], body, [14, 18, 12, 40, 16])
        notes = [line for result in case_results for line in run_notes(result)]
        if notes:
            lines += ["", *notes]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m licurve.crossings")
    parser.add_argument("--output", type=Path, default=DEFAULT_NOTE, help="note to write, from the project root")
    args = parser.parse_args(argv)

    try:
        commit, changed = git_state(note=args.output)
        configs = [load_config(path) for path in CONFIGS]
        runs = plan_runs(configs)
    except (CrossingError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    rows = all_rows(configs)

    start = time.monotonic()
    results = run_all(runs, rows)
    minutes = (time.monotonic() - start) / 60

    output = PROJECT_ROOT / args.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(note_text(results, rows, commit, changed, minutes))
    failed = sum(result.failed for result in results)
    print(f"wrote {args.output}: {len(results)} runs, {failed} failed, {minutes:.1f} minutes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
