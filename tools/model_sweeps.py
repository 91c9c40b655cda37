import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from licurve import trim  # noqa: E402
from licurve.boxtc import box_tc_ppm  # noqa: E402
from licurve.model import (CARD_FILE, COMPARE_FILE, FIGURES_FILE, NOISE_FREQS_HZ, OSDI, model_deck_text,  # noqa: E402
                           sweep_line)
from licurve.modelfit import FitError, ModelCard  # noqa: E402
from licurve.spice import SimulationError, parse_print_file, parse_sweep_file, run_ngspice  # noqa: E402
from tools.datasheet_data import commit_name  # noqa: E402

CONFIG = "signoff/licurve.toml"
LIMITS = ROOT / "signoff" / "licurve.limits.toml"
RUN_ROOT = ROOT / "build" / "signoff" / "licurve.sim.model" / "spec" / "model"
WORK = ROOT / "build" / "model_sweeps"
OUT = ROOT / "doc" / "data"
CARDS = ROOT / "model"

CODES = (0, 16, 31)
TEMPS_C = [round(-40.0 + 0.1 * k, 6) for k in range(1651)]
RANGE_A_C = (0.0, 70.0)
FREQS_HZ = [10.0 * 10 ** (k / 20) for k in range(141)]  # 10 Hz to 100 MHz
NOISE_SWEEP_HZ = [1.0 * 10 ** (k / 20) for k in range(141)]  # 1 Hz to 10 MHz
SUPPLY_V = [round(1.6 + 0.01 * k, 6) for k in range(41)]
FIGURE_NAMES = ["code", "vref_err_mv", "tc_a_ppm", "tc_b_ppm", "vn_10k_nv", "psrr_10k_db", "idd_ua"]


def locked_corners():
    with LIMITS.open("rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {corner["name"]: (float(corner["vdd"]), float(corner["temp"])) for corner in corners}


CORNERS = locked_corners()


def header(revision, what, failures=()):
    # Same comment keys as the transistor curves of make datasheet-data, so that one reader serves both
    lines = [
        f"# content: {what}",
        "# command: make model-sweeps",
        f"# run: signoff sim {CONFIG} model --corner {','.join(CORNERS)} -j 3, then ngspice on model/licurve.va "
        "with each corner's fitted card",
        f"# commit: {revision}",
        "# source: Verilog-A model fitted at each corner to the transistors (drawn cells extracted, others schematic)",
    ]
    return lines + [f"# failed: {corner}: {reason}" for corner, reason in failures]


# MODEL RUNS
def sweep_deck(osdi, card, vdd, code, temp_c):
    control = []
    for range_b in (0, 1):
        control.append(f"alter vrange dc = {range_b * vdd:.12g}")
        for sweep_code in CODES:
            control += [*trim.set_code_lines(sweep_code, vdd), sweep_line(TEMPS_C),
                        f"wrdata temp_{range_b}_{sweep_code}.txt v(vref)"]
    control += [
        "alter vrange dc = 0",
        *trim.set_code_lines(code, vdd),
        "ac dec 20 10 100meg",
        "let rejection = -vdb(vref)",
        "wrdata psrr.txt rejection",
        "noise v(vref) vsup dec 20 1 10meg",
        "setplot previous",
        "wrdata noise.txt onoise_spectrum",
        f"dc vsup {SUPPLY_V[0]:g} {SUPPLY_V[-1] + 0.005:g} 0.01",
        "wrdata supply.txt v(vref)",
    ]
    return model_deck_text(osdi, card, vdd, code, temp_c, control, title="licurve Verilog-A model, long sweeps")


def column(path, scale):
    return np.array(parse_sweep_file(path, scale, columns=1))[:, 0]


def run_corner(corner, osdi):
    vdd, temp_c = CORNERS[corner]
    folder = RUN_ROOT / corner
    card = ModelCard.from_spice((folder / CARD_FILE).read_text())
    figures = parse_print_file(folder / FIGURES_FILE, FIGURE_NAMES)
    code = int(figures["code"])
    compare = np.genfromtxt(folder / COMPARE_FILE, delimiter=",", names=True)
    if compare.size == 0 or not np.all(np.isfinite(compare["model_v"])):
        raise SimulationError(f"{folder / COMPARE_FILE} is empty or garbled")
    transistor_noise = column(folder / "noise.txt", NOISE_FREQS_HZ)

    work = WORK / corner
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("*.txt"):
        old.unlink()
    deck = work / "sweeps.spice"
    deck.write_text(sweep_deck(osdi, card, vdd, code, temp_c))
    run_ngspice(deck, work / "sweeps.log")
    temps = {(range_b, sweep_code): column(work / f"temp_{range_b}_{sweep_code}.txt", TEMPS_C)
             for range_b in (0, 1) for sweep_code in CODES}
    return {
        "card": card,
        "code": code,
        "figures": figures,
        "compare": compare,
        "temps": temps,
        "psrr": column(work / "psrr.txt", FREQS_HZ),
        "noise": column(work / "noise.txt", NOISE_SWEEP_HZ),
        "transistor_noise": transistor_noise,
        "supply": column(work / "supply.txt", SUPPLY_V),
    }


# RECORDS
def box(temps, volts, low, high):
    pick = (np.asarray(temps) >= low - 1e-9) & (np.asarray(temps) <= high + 1e-9)
    return box_tc_ppm(np.asarray(temps)[pick], volts[pick])


def card_lines(card, per_line=4):
    words = card.spice().split()
    entries = words[3:]
    return [" ".join(words[:3])] + ["+ " + " ".join(entries[k:k + per_line]) for k in range(0, len(entries), per_line)]


def write(name, lines):
    (OUT / name).write_text("\n".join(lines) + "\n")


def record(results, failures, revision):
    OUT.mkdir(parents=True, exist_ok=True)
    good = [corner for corner in CORNERS if corner in results]
    failed = sorted(failures.items())

    for corner in good:
        lines = [f"* Model card of Licurve at {corner}, fitted by the model bench to the transistors at that corner.",
                 f"* Made by make model-sweeps (tools/model_sweeps.py) on commit {revision}. Load model/licurve.va",
                 "* compiled by OpenVAF (make model) with pre_osdi, then place nNAME vdd vss vref range trim0 trim1",
                 f"* trim2 trim3 trim4 {results[corner]['card'].spice().split()[1]}.",
                 *card_lines(results[corner]["card"])]
        (CARDS / f"licurve_{corner}.lib").write_text("\n".join(lines) + "\n")

    names = [f"{'ab'[range_b]}_code{code}_v" for range_b in (0, 1) for code in CODES]
    for corner in good:
        lines = header(revision, f"VREF of the model against temperature at {corner}, both ranges, codes 0, 16 "
                                 "and 31", failed)
        lines.append("temp_c," + ",".join(names))
        temps = results[corner]["temps"]
        for index, temp in enumerate(TEMPS_C):
            values = ",".join(f"{temps[(range_b, code)][index]:.6f}" for range_b in (0, 1) for code in CODES)
            lines.append(f"{temp:.1f},{values}")
        write(f"model_vref_temp_{corner}.csv", lines)

    lines = header(revision, "Supply rejection of the model, VDD to VREF, Range A, trimmed code, corner "
                             "temperature", failed)
    lines.append("corner,freq_hz,psrr_db")
    for corner in good:
        lines += [f"{corner},{freq:.6g},{value:.3f}" for freq, value in zip(FREQS_HZ, results[corner]["psrr"])]
    write("model_psrr.csv", lines)

    lines = header(revision, "Output noise, Range A, trimmed code, corner temperature; the transistors' own "
                             ".noise from the model bench stands beside the model from 1 to 100 kHz", failed)
    lines.append("corner,source,freq_hz,noise_nv")
    for corner in good:
        lines += [f"{corner},model,{freq:.6g},{value * 1e9:.2f}"
                  for freq, value in zip(NOISE_SWEEP_HZ, results[corner]["noise"])]
        lines += [f"{corner},transistors,{freq:.6g},{value * 1e9:.2f}"
                  for freq, value in zip(NOISE_FREQS_HZ, results[corner]["transistor_noise"])]
    write("model_noise.csv", lines)

    lines = header(revision, "VREF of the model against supply, Range A, trimmed code, corner temperature", failed)
    lines.append("corner,vdd_v,vref_v")
    for corner in good:
        lines += [f"{corner},{vdd:.2f},{value:.6f}" for vdd, value in zip(SUPPLY_V, results[corner]["supply"])]
    write("model_supply.csv", lines)

    lines = header(revision, "Range B at the trimmed code, transistors and model, from the model bench", failed)
    lines.append("corner,temp_c,transistors_v,model_v")
    for corner in good:
        compare = results[corner]["compare"]
        lines += [f"{corner},{row['temp_c']:g},{row['transistors_v']:.6f},{row['model_v']:.6f}" for row in compare]
    write("model_compare.csv", lines)

    lines = header(revision, "Box TC of the model for each range and code, and the model bench's figures; "
                             "a corner that failed says why", failed)
    lines.append("corner,status,code,vref_err_mv,tc_a_ppm,tc_b_ppm,vn_10k_nv,psrr_10k_db,idd_ua,"
                 + ",".join(f"box_{'ab'[range_b]}_code{code}_ppm" for range_b in (0, 1) for code in CODES))
    for corner in CORNERS:
        if corner in failures:
            lines.append(f"{corner},failed: {failures[corner].replace(',', ';')}" + "," * 14)
            continue
        result = results[corner]
        figures = result["figures"]
        boxes = []
        for range_b in (0, 1):
            low, high = RANGE_A_C if range_b == 0 else (TEMPS_C[0], TEMPS_C[-1])
            boxes += [f"{box(TEMPS_C, result['temps'][(range_b, code)], low, high):.3f}" for code in CODES]
        lines.append(f"{corner},ok,{result['code']}," + ",".join(
            f"{figures[name]:.4f}" for name in FIGURE_NAMES[1:]) + "," + ",".join(boxes))
    write("model_summary.csv", lines)


def main():
    revision = commit_name()
    osdi = (ROOT / OSDI).resolve()
    WORK.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(CORNERS), "-j", "3"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (WORK / "signoff_sim.log").write_text(done.stdout + done.stderr)
    print(done.stdout, end="")

    results, failures = {}, {}
    for corner in CORNERS:
        try:
            results[corner] = run_corner(corner, osdi)
        except (SimulationError, FitError, ValueError, OSError) as error:
            failures[corner] = str(error).splitlines()[0]
    record(results, failures, revision)
    for corner, reason in failures.items():
        print(f"error: {corner}: {reason}", file=sys.stderr)
    # signoff sim exits 1 when one of the model's own rows misses, which the summary records
    if done.returncode not in (0, 1):
        print(f"error: signoff sim exited with {done.returncode}", file=sys.stderr)
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
