#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from licurve.noise import NOISE_HZ  # noqa: E402
from licurve.spice import SimulationError, finite_number, log_grid, parse_sweep_file, read_wrdata  # noqa: E402
from licurve.startup import RESULT_NAMES as STARTUP_NAMES, STOP_S as STARTUP_END_S  # noqa: E402
from licurve.trim import RANGE_A_TEMPS_C, RANGE_B_TEMPS_C, pick_code, read_codes, read_trimmed  # noqa: E402

CONFIG = "signoff/licurve.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
DRAWN = ("licurve_pnp", "licurve_rmatch", "licurve_inpair")
SOURCE = ("transistors: licurve_pnp, licurve_rmatch, licurve_inpair extracted (capacitance only), "
          "other cells schematic")
RANGES = {"A": "0.0", "B": "1.0"}  # range_b as signoff names the run


# The sweep of benches/psrr.sp
PSRR_HZ = log_grid(10.0, 1e8, 20)

# Start-up points are kept at least this far apart unless a node moves faster
STARTUP_STEP_S = 0.25e-6
STARTUP_STEP_V = 0.01

# SIGNOFF RUNS
BENCHES = {
    # The mismatch rows of the trim bench are left out, only the nominal curves are wanted here.
    "trim": ["--samples", "0"],
    "noise": [],
    "psrr": [],
    "startup": ["--at", "range_b=0,1"],
}


def sim_command(bench, runs_dir):
    return ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), *BENCHES[bench], "-j", "2",
            "--out", str(runs_dir / bench)]


def run_signoff(bench, runs_dir, commit):
    command = sim_command(bench, runs_dir)
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = result.stdout + result.stderr
    sys.stdout.write(output)
    (runs_dir / f"{bench}.log").write_text(output + f"exit status {result.returncode} on commit {commit}\n")
    return output, result.returncode, commit


def saved_signoff(bench, runs_dir):
    path = runs_dir / f"{bench}.log"
    if not path.is_file():
        raise SimulationError(f"no saved signoff output at {path}")
    text = path.read_text()
    match = re.search(r"^exit status (-?\d+) on commit (\S+)\n\Z", text, flags=re.M)
    if match is None:
        raise SimulationError(f"{path} does not end with the exit status and commit")
    return text[:match.start()], int(match.group(1)), match.group(2)


# SIGNOFF OUTPUT
def run_lines(output, bench):
    """Map each run's place (as signoff prints it, e.g. `tt range_b=0.0`) to the rest of its line."""
    lines = {}
    for line in output.splitlines():
        match = re.fullmatch(rf"{re.escape(bench)} (\w+(?: \w+=\S+)*): (.*)", line.strip())
        if match:
            lines[match.group(1)] = match.group(2)
    return lines


def figures_of(text):
    figures = {}
    for item in text.split(","):
        match = re.fullmatch(r"\s*(\w+)=(\S+)\s*", item)
        if match is None:
            return None
        try:
            figures[match.group(1)] = finite_number(match.group(2))
        except ValueError:
            return None
    return figures


def missed_rows(output):
    return list(dict.fromkeys(re.findall(r"^row (\w+), missed", output, flags=re.M)))


def signoff_failures(output, status, bench):
    # A missed row also makes signoff exit with 1, which is no failure of the run itself
    failures = [f"{bench} {place}: {text}" for place, text in run_lines(output, bench).items()
                if figures_of(text) is None]
    if status != 0 and not failures and not missed_rows(output):
        failures.append(f"{bench}: signoff sim exited with status {status}, though every run gave figures")
    return failures


def check_source(output):
    match = re.search(r"Schematic of ([\w, ]+); runs in", output)
    if match is None:
        raise SimulationError("signoff did not say which cells ran from their schematics")
    schematic = {name.strip() for name in match.group(1).split(",")}
    drawn = sorted(schematic.intersection(DRAWN))
    if drawn:
        raise SimulationError(f"{', '.join(drawn)} ran from the schematic, not the extracted netlist")


def run_folder(runs_dir, bench, place):
    return runs_dir / bench / "spec" / bench / place.replace(" ", "_").replace("=", "_")


def checked_run(lines, runs_dir, bench, place):
    text = lines.get(place)
    if text is None:
        raise SimulationError("signoff printed no result for this run")
    figures = figures_of(text)
    if figures is None:
        raise SimulationError(text)
    folder = run_folder(runs_dir, bench, place)
    if not folder.is_dir():
        raise SimulationError(f"no run folder {folder}")
    return figures, folder


# RESULT FILES
def read_curve(path, names, scale):
    """Rows of a wrdata file on a known scale, the scale first."""
    rows = parse_sweep_file(path, scale, columns=len(names) - 1, names=names)
    return [(point, *row) for point, row in zip(scale, rows)]


def read_transient(path, names, end):
    """Rows of a wrdata file of a transient, whose time points are not known beforehand."""
    rows = [tuple(row) for row in read_wrdata(path, columns=len(names) - 1, names=names)]
    for index, (previous, row) in enumerate(zip(rows, rows[1:]), start=3):
        if row[0] <= previous[0]:
            raise SimulationError(f"{path}:{index}: time {row[0]:g} does not follow {previous[0]:g}")
    if len(rows) < 2:
        raise SimulationError(f"{path}: {len(rows)} points")
    if abs(rows[-1][0] - end) > 1e-6 * end:
        raise SimulationError(f"{path}: ends at {rows[-1][0]:g} s, not {end:g} s")
    return rows


def read_noise(folder):
    rows = read_curve(folder / "noise.txt", ["frequency", "onoise_spectrum"], NOISE_HZ)
    if any(density <= 0 for _, density in rows):
        raise SimulationError(f"{folder / 'noise.txt'}: a density is not positive")
    return [(freq, density * 1e9) for freq, density in rows]


def read_psrr(folder):
    return read_curve(folder / "psrr.txt", ["frequency", "rejection_db"], PSRR_HZ)


def read_startup(folder):
    return read_transient(folder / "startup.txt", STARTUP_NAMES, STARTUP_END_S)


def read_trim(folder, figures):
    table = read_codes(folder / "codes.txt")
    code = pick_code(table)
    if figures.get("code") != code:
        raise SimulationError(f"the bench printed code {figures.get('code')} but codes.txt picks code {code}")
    _, _, sweep_a, sweep_b = read_trimmed(folder)
    return table, code, {"A": list(zip(RANGE_A_TEMPS_C, sweep_a)), "B": list(zip(RANGE_B_TEMPS_C, sweep_b))}


def decimate(rows, min_step, max_change):
    """Keep the first and last rows, and a row once time or any node has moved far enough."""
    kept = [rows[0]]
    for row in rows[1:-1]:
        last = kept[-1]
        if row[0] - last[0] >= min_step or any(abs(a - b) >= max_change for a, b in zip(row[1:], last[1:])):
            kept.append(row)
    kept.append(rows[-1])
    return kept


# CSV FILES
def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise SimulationError("git could not name the commit")
    return head.stdout.strip() + ("-dirty" if status.stdout.strip() else "")


def write_csv(path, header, columns, rows, failures):
    lines = [f"# {line}" for line in header]
    lines += [f"# failed: {failure}" for failure in failures]
    lines.append(",".join(columns))
    lines += [",".join(row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path} ({len(rows)} rows{', with failures' if failures else ''})")


class Collector:
    def __init__(self, runs_dir, simulate):
        self.runs_dir = runs_dir
        self.simulate = simulate
        self.commit = commit_name() if simulate else None
        self.failures = {}
        self.notes = {}
        self.commits = {}

    def bench(self, bench):
        failures = self.failures.setdefault(bench, [])
        try:
            if self.simulate:
                output, status, self.commits[bench] = run_signoff(bench, self.runs_dir, self.commit)
            else:
                output, status, self.commits[bench] = saved_signoff(bench, self.runs_dir)
            check_source(output)
        except (SimulationError, OSError) as error:
            failures.append(f"{bench}: {error}")
            return {}
        failures += signoff_failures(output, status, bench)
        missed = missed_rows(output)
        if missed:
            self.notes[bench] = [f"rows missed in this run: {', '.join(missed)} (signoff sim exit status {status})"]
        return run_lines(output, bench)

    def read(self, bench, lines, place, reader):
        try:
            figures, folder = checked_run(lines, self.runs_dir, bench, place)
            return reader(figures, folder)
        except (SimulationError, ValueError, OSError) as error:
            failure = f"{bench} {place}: {error}"
            if failure not in self.failures[bench]:
                self.failures[bench].append(failure)
            return None

    def header(self, bench):
        return ["command: make datasheet-data",
                "run: " + " ".join(sim_command(bench, self.runs_dir)),
                f"commit: {self.commits.get(bench, 'unknown')}",
                f"source: {SOURCE}", *self.notes.get(bench, [])]


# TABLES
def trim_tables(collector, data_dir):
    lines = collector.bench("trim")
    temp_rows, code_rows = [], []
    for corner in CORNERS:
        result = collector.read("trim", lines, corner, lambda figures, folder: read_trim(folder, figures))
        if result is None:
            continue
        table, code, sweeps = result
        code_rows += [(corner, f"{entry:d}", f"{volts:.7f}") for entry, volts in table]
        for range_name, sweep in sweeps.items():
            temp_rows += [(corner, range_name, f"{code:d}", f"{temp:g}", f"{volts:.7f}") for temp, volts in sweep]
    header = collector.header("trim")
    failures = collector.failures["trim"]
    write_csv(data_dir / "transistor_vref_temp.csv", header, ["corner", "range", "code", "temp_c", "vref_v"],
              temp_rows, failures)
    write_csv(data_dir / "transistor_trim_codes.csv", header, ["corner", "code", "vref_v"], code_rows, failures)


def curve_table(collector, data_dir, bench, reader, columns, formats):
    lines = collector.bench(bench)
    rows = []
    for corner in CORNERS:
        curve = collector.read(bench, lines, corner, lambda figures, folder: reader(folder))
        if curve is not None:
            rows += [(corner, *(form.format(value) for form, value in zip(formats, row))) for row in curve]
    write_csv(data_dir / f"transistor_{bench}.csv", collector.header(bench), ["corner", *columns], rows,
              collector.failures[bench])


def startup_table(collector, data_dir):
    lines = collector.bench("startup")
    rows = []
    for corner in CORNERS:
        for range_name, range_b in RANGES.items():
            curve = collector.read("startup", lines, f"{corner} range_b={range_b}",
                                   lambda figures, folder: read_startup(folder))
            if curve is None:
                continue
            for time, vref, vdd in decimate(curve, STARTUP_STEP_S, STARTUP_STEP_V):
                rows.append((corner, range_name, f"{time * 1e6:.4f}", f"{vref:.6f}", f"{vdd:.6f}"))
    write_csv(data_dir / "transistor_startup.csv", collector.header("startup"),
              ["corner", "range", "time_us", "vref_v", "vdd_v"], rows, collector.failures["startup"])


def main():
    parser = argparse.ArgumentParser(prog="python3 tools/datasheet_data.py")
    parser.add_argument("--runs-dir", type=Path, default=Path("build/datasheet"))
    parser.add_argument("--data-dir", type=Path, default=Path("doc/data"))
    parser.add_argument("--no-sim", action="store_true", help="read the runs already in --runs-dir")
    args = parser.parse_args()

    # signoff runs in the project root, so the folders are taken from there too
    os.chdir(ROOT)
    args.runs_dir.mkdir(parents=True, exist_ok=True)
    args.data_dir.mkdir(parents=True, exist_ok=True)
    try:
        collector = Collector(args.runs_dir, not args.no_sim)
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    trim_tables(collector, args.data_dir)
    curve_table(collector, args.data_dir, "noise", read_noise, ["freq_hz", "noise_nv_rthz"], ["{:.6g}", "{:.5g}"])
    curve_table(collector, args.data_dir, "psrr", read_psrr, ["freq_hz", "rejection_db"], ["{:.6g}", "{:.4f}"])
    startup_table(collector, args.data_dir)

    failures = [failure for bench in collector.failures.values() for failure in bench]
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
