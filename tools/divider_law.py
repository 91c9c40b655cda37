#!/usr/bin/env python3
import argparse
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from licurve.kit import circuit_text, scratch_header  # noqa: E402
from licurve.sizing import (CENTRE_CODE, FIGURES_TABLE, LAW_COLUMNS, LAW_TABLE, SWEEP_COLUMNS,  # noqa: E402
                            SWEEP_TABLE, SWEEP_TEMPS_C, generator_options, read_built, read_rmatch)
from licurve.spice import SimulationError, parse_sweep_file, run_ngspice  # noqa: E402

CONFIGS = {
    "tt": "signoff/licurve.toml",
    "slow_cold": "signoff/licurve.toml",
    "fast_hot": "signoff/licurve.toml",
    "ss_low_res": "signoff/crossed.toml",
    "ff_high_res": "signoff/crossed.toml",
}
DIVIDER_FIGURES = ("ratio_27c", "exponent")
TRIM_FIGURES = ("code", "range_step_mv")
RANGE_A_LINE = "vrange rangein 0 0"
RANGE_B_LINE = "vrange rangein 0 {vdd}"
DEVICE_CURRENT = "@m.xlicurve.xmirror.{}.msky130_fd_pr__pfet_01v8_lvt[id]"


# SIGNOFF SIM
def listed_benches(root, config):
    with (root / config).open("rb") as handle:
        return {bench["name"] for bench in tomllib.load(handle).get("bench", [])}


def signoff_sim(root, config, bench, corner, names, extra=()):
    if bench not in listed_benches(root, config):
        raise SimulationError(f"{config} does not list the {bench} bench")
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", *extra]
    print(f"{root}: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=root, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    # Exit status 1 also follows a row that misses its limit, which is the design's business here
    missed = re.search(r"^row \w+, missed on", result.stdout, flags=re.M)
    if result.returncode not in (0, 1) or (result.returncode == 1 and not missed):
        raise SimulationError(f"{' '.join(command)} exited with {result.returncode}: "
                              f"{(result.stdout + result.stderr).strip()[-400:]}")

    # One summary line per run, "bench corner: name=value, name=value"
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(lines) != 1:
        raise SimulationError(f"{' '.join(command)}: expected one result line for {corner}, got {len(lines)}")
    figures = {}
    for item in lines[0].split(": ", 1)[1].split(", "):
        match = re.fullmatch(r"(\w+)=(\S+)", item.strip())
        if match is None:
            raise SimulationError(f"unreadable figure {item!r} in {lines[0]!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{match.group(1)} is not a number in {lines[0]!r}") from None
        if value != value or abs(value) == float("inf"):
            raise SimulationError(f"{match.group(1)} is not finite in {lines[0]!r}")
        figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{lines[0]!r} lacks {', '.join(missing)}")
    return {name: figures[name] for name in names}


# SCRATCH COPIES
EXTRACTED_CELL = re.compile(r'^\[\[cell\]\]\nname = "(\w+)"\nnetlist = "build/extracted/\1\.spice"\n', re.M)


def scratch_copy(run_dir, name, rd_units=None, range_b=False):
    root = run_dir / name
    if root.exists():
        shutil.rmtree(root)
    for folder in ("blocks", "benches", "signoff"):
        shutil.copytree(ROOT / folder, root / folder)

    # The copy simulates its own schematics, because its R_D may differ from the drawn cell
    for config in (root / "signoff").glob("*.toml"):
        text = EXTRACTED_CELL.sub("", config.read_text())
        if "build/extracted" in text:
            raise SimulationError(f"{config} still names an extracted netlist")
        config.write_text(text)

    if rd_units is not None:
        cell = ROOT / "blocks" / "licurve_rmatch.spice"
        options = generator_options(cell, "gen_rmatch.py", {"r1_units": str, "r2_units": str, "rd_units": str,
                                                             "r2_tail_um": str, "r1_parallel": str})
        options["rd_units"] = str(rd_units)
        flags = [item for key, value in options.items() for item in (f"--{key.replace('_', '-')}", value)]
        output = root / "blocks" / "licurve_rmatch.spice"
        subprocess.run([sys.executable, str(ROOT / "tools" / "gen_rmatch.py"), *flags, "--output", str(output)],
                       cwd=ROOT, check=True)
        if read_rmatch(output)[3] != rd_units:
            raise SimulationError(f"{output} does not hold {rd_units} R_D units")

    if range_b:
        bench = root / "benches" / "divider.sp"
        text = bench.read_text()
        if text.splitlines().count(RANGE_A_LINE) != 1:
            raise SimulationError(f"{bench} has no single line {RANGE_A_LINE!r}")
        bench.write_text(text.replace(RANGE_A_LINE + "\n", RANGE_B_LINE + "\n"))
    return root


# CIRCUIT SWEEP
def sweep_deck(blocks):
    def own_rmatch(cell, text):
        return (blocks / "licurve_rmatch.spice").read_text() if cell == "rmatch" else text

    currents = [DEVICE_CURRENT.format(device) for device in ("xca", "xcob", "xmc1")]
    bits = [(CENTRE_CODE >> bit) & 1 for bit in range(5)]
    lines = [
        "* licurve circuit sweep, Range A, code 16",
        *scratch_header("tt"),
        ".temp 27",
        ".param vdd=1.8",
        circuit_text(own_rmatch),
        "vsup sup 0 1.8",
        "rsup sup vdd 1",
        "vrange range 0 0",
        *[f"vtrim{bit} trim{bit} 0 {1.8 * bits[bit]:g}" for bit in range(5)],
        "cload vref 0 5p",
        "xlicurve vdd 0 vref range trim0 trim1 trim2 trim3 trim4 licurve",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "option reltol=1e-6",
        f"save vref xlicurve.a xlicurve.b xlicurve.e3 {' '.join(currents)}",
        "op",
        f"dc temp {SWEEP_TEMPS_C[0]:g} {SWEEP_TEMPS_C[-1]:g} 1",
        "wrdata sweep.txt v(vref) v(xlicurve.a) v(xlicurve.b) v(xlicurve.e3) " + " ".join(currents),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def circuit_sweep(run_dir, blocks, rd_units):
    # Only the R_D cell may differ from the blocks, so the sweep's rmatch must hold rd_units
    if read_rmatch(blocks / "licurve_rmatch.spice")[3] != rd_units:
        raise SimulationError(f"{blocks} does not hold {rd_units} R_D units")
    folder = run_dir / f"sweep_{rd_units}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "sweep.spice"
    deck.write_text(sweep_deck(blocks))
    print(f"{deck}: ngspice", flush=True)
    run_ngspice(deck, folder / "sweep.log")
    rows = []
    for temp, (vref, va, vb, e3, core, out, divider) in zip(
            SWEEP_TEMPS_C, parse_sweep_file(folder / "sweep.txt", SWEEP_TEMPS_C, columns=7)):
        if va < 0.4 or abs(va - vb) > 5e-3 or min(core, out, divider) <= 0:
            raise SimulationError(f"circuit sweep left the operating state at {temp:g} C")
        rows.append((rd_units, temp, vref, va, vb, e3, core, out, divider))
    return rows


# TABLES
def header(command, digest):
    return [f"# made by {command}", f"# circuit {digest}"]


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(prog="python3 tools/divider_law.py")
    parser.add_argument("--rd-span", type=int, default=45, help="R_D units on each side of the built R_D")
    parser.add_argument("--run-dir", type=Path, help="folder for the scratch copies, default a new temporary folder")
    args = parser.parse_args()
    command = shlex.join(["python3", "tools/divider_law.py", *sys.argv[1:]])
    run_dir = (args.run_dir or Path(tempfile.mkdtemp(prefix="licurve_law_"))).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    built = read_built()
    if not 0 < args.rd_span < built.rd_units:
        parser.error(f"--rd-span must lie between 0 and {built.rd_units}")
    law = []
    sweep = []
    try:
        trim = signoff_sim(ROOT, CONFIGS["tt"], "trim", "tt", TRIM_FIGURES, ["--samples", "0"])

        # Built R_D at every corner
        for corner, config in CONFIGS.items():
            figures = signoff_sim(ROOT, config, "divider", corner, DIVIDER_FIGURES)
            law.append((corner, built.rd_units, "a", figures["ratio_27c"], figures["exponent"]))

        # R_D on each side at tt, and Range B at the built R_D
        for rd_units in (built.rd_units - args.rd_span, built.rd_units + args.rd_span):
            root = scratch_copy(run_dir, f"rd_{rd_units}", rd_units=rd_units)
            figures = signoff_sim(root, CONFIGS["tt"], "divider", "tt", DIVIDER_FIGURES)
            law.append(("tt", rd_units, "a", figures["ratio_27c"], figures["exponent"]))
            sweep += circuit_sweep(run_dir, root / "blocks", rd_units)
        sweep += circuit_sweep(run_dir, ROOT / "blocks", built.rd_units)
        root = scratch_copy(run_dir, "range_b", range_b=True)
        figures = signoff_sim(root, CONFIGS["tt"], "divider", "tt", DIVIDER_FIGURES)
        law.append(("tt", built.rd_units, "b", figures["ratio_27c"], figures["exponent"]))
    except (SimulationError, subprocess.CalledProcessError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # The blocks must not have moved while the runs went on
    if read_built().digest != built.digest:
        print("error: blocks changed during the runs", file=sys.stderr)
        return 1

    rows = [",".join(LAW_COLUMNS)]
    rows += [f"{corner},{rd},{section},{ratio:.6g},{exponent:.6g}" for corner, rd, section, ratio, exponent in law]
    write(LAW_TABLE, header(command, built.digest) + rows)
    write(FIGURES_TABLE, header(command, built.digest) + [
        "name,value", f"trim_code,{trim['code']:g}", f"range_step_mv,{trim['range_step_mv']:.6g}"])
    rows = [",".join(SWEEP_COLUMNS)]
    rows += [f"{row[0]},{row[1]:g}," + ",".join(f"{value:.10g}" for value in row[2:]) for row in sorted(sweep)]
    write(SWEEP_TABLE, header(command, built.digest) + rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
