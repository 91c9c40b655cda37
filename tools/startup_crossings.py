#!/usr/bin/env python3
"""Start-up at every crossing of supply and temperature, and the check of the bench's time step.

The start-up bench runs, at the code of the trim search, in both ranges:
- with tt, ss (R and C high) and ff (R and C low) transistors at 1.71 and 1.89 V and at -40, 27 and
  125 C, from the sign-off corners tt, slow_cold and fast_hot with their supply and temperature set;
- at slow_cold_high_supply (ss, -40 C) at 1.80, 1.85 and 1.89 V, once at the bench's maximum step
  and once at half of it.
Every run must settle within the row's 20 us, and halving the step must move no figure by 0.5 us
or more. The figures go to doc/data/startup_crossings.csv, failures too.
"""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from licurve.crossings import HEADER, CrossingError, load_config, parse_figure_line  # noqa: E402
from licurve.spice import finite_number  # noqa: E402
from licurve.startup import MAX_STEP_S  # noqa: E402

LIMIT_US = 20.0
STEP_LIMIT_US = 0.5
STEP_NS = MAX_STEP_S * 1e9
OUTPUT = Path("doc") / "data" / "startup_crossings.csv"
RUN_ROOT = Path("build") / "startup_crossings"
SWEEPS = [
    ("crossings", "signoff/licurve.toml", ["tt", "slow_cold", "fast_hot"],
     {"temp": "-40,27,125", "vdd": "1.71,1.89", "range_b": "0,1"}),
    ("step", "signoff/crossed.toml", ["slow_cold_high_supply"],
     {"vdd": "1.8,1.85,1.89", "range_b": "0,1", "max_step_ns": f"{STEP_NS:g},{STEP_NS / 2:g}"}),
]
COLUMNS = ["sweep", "corner", "process", "temp_c", "vdd_v", "range", "max_step_ns", "code", "settle_us"]


class StartupRunError(ValueError):
    pass


def sim_command(config, corners, at, out, jobs):
    command = ["signoff", "sim", config, "startup", "--corner", ",".join(corners), "--samples", "0"]
    for key, values in at.items():
        command += ["--at", f"{key}={values}"]
    return command + ["-j", str(jobs), "--out", str(out)]


def expected_count(corners, at):
    count = len(corners)
    for values in at.values():
        count *= len(values.split(","))
    return count


# PRINTED LINES
def read_lines(output, sweep, corners_by_name, count):
    """One record for each run line of signoff sim's output, which must hold count of them."""
    records, errors = [], []
    for line in output.splitlines():
        match = HEADER.fullmatch(line.strip())
        if match is None or match.group(1) != "startup":
            continue
        _, corner_name, points_text, body = match.groups()
        if corner_name not in corners_by_name:
            raise StartupRunError(f"a line names the corner {corner_name!r}, which the sweep does not run")
        corner = corners_by_name[corner_name]
        points = dict(item.split("=", 1) for item in points_text.split())
        try:
            figures = {name: value for name, _, value in parse_figure_line(line, "startup", corner_name, points)}
        except CrossingError:
            figures = {}
        record = {
            "sweep": sweep,
            "corner": corner_name,
            "process": corner["process"],
            "temp_c": finite_number(points.get("temp", corner["temp"])),
            "vdd_v": finite_number(points.get("vdd", corner["vdd"])),
            "range": "B" if finite_number(points.get("range_b", "0")) else "A",
            "max_step_ns": finite_number(points.get("max_step_ns", STEP_NS)),
        }
        if "settle_us" not in figures or "code" not in figures:
            errors.append(line.strip())
            record.update(code="", settle_us="failed")
        else:
            record.update(code=int(figures["code"]), settle_us=figures["settle_us"])
        records.append(record)
    if len(records) != count:
        raise StartupRunError(f"{sweep}: {len(records)} run lines where {count} runs were asked for")
    return records, errors


# JUDGEMENT
def step_moves(records):
    """Settling at the full step less that at half of it, for each point that has both."""
    pairs = {}
    for record in records:
        if record["sweep"] != "step" or record["settle_us"] == "failed":
            continue
        key = (record["corner"], record["temp_c"], record["vdd_v"], record["range"])
        pairs.setdefault(key, {})[record["max_step_ns"]] = record["settle_us"]
    moves = {}
    for key, by_step in pairs.items():
        if set(by_step) != {STEP_NS, STEP_NS / 2}:
            raise StartupRunError(f"{key}: runs at steps {sorted(by_step)} ns, not {STEP_NS:g} and {STEP_NS / 2:g}")
        moves[key] = by_step[STEP_NS] - by_step[STEP_NS / 2]
    return moves


def judge(records, errors):
    problems = list(errors)
    judged = [record for record in records if record["settle_us"] != "failed"]
    problems += [f"{record['corner']} {record['temp_c']:g} C {record['vdd_v']:g} V range {record['range']} "
                 f"step {record['max_step_ns']:g} ns: {record['settle_us']:.3f} us over {LIMIT_US:g} us"
                 for record in judged if record["settle_us"] > LIMIT_US]
    moves = step_moves(records)
    if not moves:
        problems.append("no point was run at both steps")
    problems += [f"{key}: halving the step moves the settling by {move:+.3f} us"
                 for key, move in moves.items() if abs(move) >= STEP_LIMIT_US]
    return problems, moves


# RECORD
def cell(column, value):
    if column == "settle_us" and isinstance(value, float):
        return f"{value:.4f}"
    return f"{value:g}" if isinstance(value, float) else str(value)


def write_record(path, records, problems, commit):
    lines = [f"# generated by make startup-crossings (tools/startup_crossings.py) on commit {commit}, do not edit",
             "# drawn cells extracted, other cells schematic; code from the trim search at 27 C and 1.8 V"]
    lines += [f"# failed: {problem}" for problem in problems]
    lines.append(",".join(COLUMNS))
    lines += [",".join(cell(column, record[column]) for column in COLUMNS) for record in records]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def commit_name():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "blocks", "licurve", "signoff"], cwd=ROOT,
                           capture_output=True, text=True)
    if done.returncode != 0 or dirty.returncode != 0:
        raise StartupRunError("git could not name the commit")
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/startup_crossings.py")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    records, errors = [], []
    try:
        commit = commit_name()
        for sweep, config, corners, at in SWEEPS:
            corners_by_name = load_config(config).corners
            command = sim_command(config, corners, at, RUN_ROOT / sweep, args.jobs)
            print(" ".join(command), flush=True)
            done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
            sys.stdout.write(done.stdout + done.stderr)
            found, failed = read_lines(done.stdout, sweep, corners_by_name, expected_count(corners, at))
            records += found
            errors += failed
            if done.returncode not in (0, 1):
                errors.append(f"signoff sim exited with status {done.returncode} on the {sweep} sweep")
        problems, moves = judge(records, errors)
    except (StartupRunError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_record(ROOT / args.output, records, problems, commit)
    judged = [record["settle_us"] for record in records if record["settle_us"] != "failed"]
    print(f"worst_settle_us = {max(judged):.3f}" if judged else "worst_settle_us = none")
    print(f"largest_step_move_us = {max(abs(move) for move in moves.values()):.3f}" if moves else
          "largest_step_move_us = none")
    for problem in problems:
        print(f"failed: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
