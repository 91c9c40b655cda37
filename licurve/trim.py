import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from licurve.boxtc import box_tc_ppm
from licurve.spice import SimulationError, finite_number, parse_print_file, parse_sweep_file, run_ngspice

TARGET_V = 1.200
# The tester trims every die once, at 27 C and the nominal supply, and the die keeps that code.
NOMINAL_VDD = 1.8
CODES = range(32)
CENTRE_CODE = 16
TRIM_TEMP_C = 27
C_LOAD_F = 5e-12
# Each sweep point costs about as much as an op with the mismatch models. On 52 samples swept on
# a 1 C grid, these steps read the box at most 0.007 ppm/C (A) and 0.016 ppm/C (B) low.
RANGE_A_STEP_C = 5.0
RANGE_B_STEP_C = 5.0
RANGE_A_TEMPS_C = [0.0 + RANGE_A_STEP_C * k for k in range(15)]
RANGE_B_TEMPS_C = [-40.0 + RANGE_B_STEP_C * k for k in range(34)]
REPEAT_TOLERANCE_V = 1e-6
SWEEP_MATCH_TOLERANCE_V = 5e-6
# The 1.2 V state at 27 C: Q1's emitter well above the R2-only state, amplifier inputs balanced.
CORE_MIN_A_V = 0.4
CORE_MAX_IMBALANCE_V = 5e-3
# Every point of a temperature sweep must stay in the 1.2 V state: a sweep step that falls into
# another solution of the core reads far from 1.2 V.
SWEEP_STATE_BAND_V = 0.1
TOP_CELL = Path("blocks") / "licurve.spice"


@dataclass(frozen=True)
class Bench:
    header: Path
    netlist: Path
    top_cell: Path
    run_dir: Path
    vdd: float
    title: str


# CODE SEARCH
def pick_code(table, target=TARGET_V):
    rows = list(table)
    if not rows:
        raise ValueError("empty code table")
    codes = [code for code, _ in rows]
    if len(set(codes)) != len(codes):
        raise ValueError("code table holds a code twice")
    for code, volts in rows:
        if not math.isfinite(volts):
            raise ValueError(f"code {code} has no finite voltage")
    return min(rows, key=lambda row: (abs(row[1] - target), row[0]))[0]


def spans_mv(table):
    volts = dict(table)
    missing = [code for code in (0, CENTRE_CODE, 31) if code not in volts]
    if missing:
        raise ValueError(f"code table lacks codes {missing}")
    down = (volts[CENTRE_CODE] - volts[0]) * 1e3
    up = (volts[31] - volts[CENTRE_CODE]) * 1e3
    return down, up


# DECKS
def code_bits(code):
    if code not in CODES:
        raise ValueError(f"trim code {code} out of range")
    return [(code >> bit) & 1 for bit in range(5)]


def set_code_lines(code, vdd):
    return [f"alter vtrim{bit} dc = {level * vdd:.12g}" for bit, level in enumerate(code_bits(code))]


def pin_lines(supply_ac=False):
    # The control lines set RANGE and the code with alter
    lines = [
        "vsup sup 0 dc {vdd} ac 0" if supply_ac else "vsup sup 0 {vdd}",
        "rsup sup vdd 10",
        "vrange range_drive 0 0",
        "rrange range_drive range 1k",
    ]
    for bit in range(5):
        lines += [f"vtrim{bit} trim{bit}_drive 0 0", f"rtrim{bit} trim{bit}_drive trim{bit} 1k"]
    return lines


def deck_text(bench, control_lines, temp_c=TRIM_TEMP_C, extra_lines=(), supply_ac=False, pins=None):
    lines = [
        f"* {bench.title}",
        f".include {bench.header}",
        f".temp {temp_c:g}",
        f".include {bench.netlist}",
        f".include {bench.top_cell}",
        "",
        "* SUPPLY AND PINS",
        *(pin_lines(supply_ac) if pins is None else pins),
    ]
    lines += [
        f"cload vref 0 {C_LOAD_F:g}",
        *extra_lines,
        "",
        "xlicurve vdd 0 vref range trim0 trim1 trim2 trim3 trim4 licurve",
        "",
        *control_block(control_lines),
    ]
    return "\n".join(lines) + "\n"


def control_block(control_lines, first_lines=()):
    return [".control", *first_lines, "set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
            "option reltol=1e-6", *control_lines, ".endc", ".end"]


def core_state_lines(suffix, redirect, path):
    return [f"let core_a_{suffix} = v(xlicurve.a)",
            f"let core_ab_{suffix} = v(xlicurve.a) - v(xlicurve.b)",
            f"print core_a_{suffix} {redirect} {path}",
            f"print core_ab_{suffix} >> {path}"]


def tap_node(code):
    # The mux carries no DC current, so VREF at a code is the voltage of the tap it selects. The
    # string runs from the ladder's base (code 0) to TOP (code 31).
    if code == 0:
        return "v(xlicurve.base)"
    if code == CODES[-1]:
        return "v(xlicurve.top)"
    return f"v(xlicurve.xtrim.tap{code})"


def codes_deck(bench, supply_v=None):
    # The search runs at the bench's own supply unless another is named
    control = [*set_code_lines(CENTRE_CODE, bench.vdd if supply_v is None else supply_v), "op"]
    if supply_v is not None:
        control.insert(0, f"alter vsup dc = {supply_v:.12g}")
    for code in CODES:
        redirect = ">" if code == 0 else ">>"
        control += [f"let code_{code} = {tap_node(code)}", f"print code_{code} {redirect} codes.txt"]
    # VREF through the mux at the centre code must equal its tap
    control += [f"let vref_{CENTRE_CODE} = v(vref)", f"print vref_{CENTRE_CODE} >> codes.txt",
                *core_state_lines("search", ">>", "codes.txt")]
    return deck_text(bench, control)


def trimmed_deck(bench, code):
    control = [
        *set_code_lines(code, bench.vdd),
        "op",
        "let vref_a = v(vref)",
        "print vref_a > trimmed.txt",
        *core_state_lines("a", ">>", "trimmed.txt"),
        f"dc temp {RANGE_A_TEMPS_C[0]:g} {RANGE_A_TEMPS_C[-1]:g} {RANGE_A_STEP_C:g}",
        "wrdata sweep_a.txt v(vref) v(xlicurve.a)-v(xlicurve.b)",
        f"alter vrange dc = {bench.vdd:.12g}",
        "op",
        "let vref_b = v(vref)",
        "print vref_b >> trimmed.txt",
        *core_state_lines("b", ">>", "trimmed.txt"),
        f"dc temp {RANGE_B_TEMPS_C[0]:g} {RANGE_B_TEMPS_C[-1]:g} {RANGE_B_STEP_C:g}",
        "wrdata sweep_b.txt v(vref) v(xlicurve.a)-v(xlicurve.b)",
    ]
    return deck_text(bench, control)


# RESULTS
def check_core_state(values, suffix):
    a = values[f"core_a_{suffix}"]
    imbalance = values[f"core_ab_{suffix}"]
    if a < CORE_MIN_A_V or abs(imbalance) > CORE_MAX_IMBALANCE_V:
        raise SimulationError(f"core not in the 1.2 V state ({suffix}): a = {a:.4f} V, a - b = {imbalance * 1e3:.2f} mV")


def read_codes(path):
    names = [f"code_{code}" for code in CODES] + [f"vref_{CENTRE_CODE}", "core_a_search", "core_ab_search"]
    values = parse_print_file(path, names)
    check_core_state(values, "search")
    table = [(code, values[f"code_{code}"]) for code in CODES]
    through_mux = values[f"vref_{CENTRE_CODE}"]
    tap = values[f"code_{CENTRE_CODE}"]
    if abs(through_mux - tap) > REPEAT_TOLERANCE_V:
        raise SimulationError(f"tap {CENTRE_CODE} reads {tap:.9f} V but VREF at code {CENTRE_CODE} reads "
                              f"{through_mux:.9f} V")
    return table


def check_sweep_state(label, temps, vref, imbalance):
    for temp, volts, offset in zip(temps, vref, imbalance):
        if abs(volts - TARGET_V) > SWEEP_STATE_BAND_V or abs(offset) > CORE_MAX_IMBALANCE_V:
            raise SimulationError(f"{label}: at {temp:g} C VREF is {volts:.4f} V and a - b is "
                                  f"{offset * 1e3:.2f} mV, not the 1.2 V state")


def read_state_sweep(path, temps):
    path = Path(path)
    rows = parse_sweep_file(path, temps, columns=2)
    vref = [volts for volts, _ in rows]
    check_sweep_state(path.name, temps, vref, [offset for _, offset in rows])
    return vref


def at_temperature(temps, values, temp):
    # Linear between the two grid points around temp, which is exact on the grid
    for index in range(len(temps) - 1):
        low, high = temps[index], temps[index + 1]
        if low <= temp <= high:
            share = (temp - low) / (high - low)
            return values[index] + share * (values[index + 1] - values[index])
    raise ValueError(f"{temp:g} C lies outside the sweep")


def read_trimmed(run_dir):
    values = parse_print_file(run_dir / "trimmed.txt",
                              ["vref_a", "vref_b", "core_a_a", "core_ab_a", "core_a_b", "core_ab_b"])
    check_core_state(values, "a")
    check_core_state(values, "b")
    sweep_a = read_state_sweep(run_dir / "sweep_a.txt", RANGE_A_TEMPS_C)
    sweep_b = read_state_sweep(run_dir / "sweep_b.txt", RANGE_B_TEMPS_C)
    for name, sweep, temps in (("vref_a", sweep_a, RANGE_A_TEMPS_C), ("vref_b", sweep_b, RANGE_B_TEMPS_C)):
        at_trim = at_temperature(temps, sweep, TRIM_TEMP_C)
        if abs(at_trim - values[name]) > SWEEP_MATCH_TOLERANCE_V:
            raise SimulationError(f"{name} is {values[name]:.6f} V by op but {at_trim:.6f} V in the sweep at "
                                  f"{TRIM_TEMP_C} C")
    return values["vref_a"], values["vref_b"], sweep_a, sweep_b


def check_temperatures(log_text, count, temp_c=TRIM_TEMP_C):
    # Every analysis must start from the deck's own temperature, whatever the corner's .temp says.
    found = re.findall(r"Doing analysis at TEMP = (\S+)", log_text)
    if len(found) != count:
        raise SimulationError(f"log shows {len(found)} analyses, expected {count}")
    wrong = [text for text in found if abs(float(text) - temp_c) > 1e-9]
    if wrong:
        raise SimulationError(f"analysis at {wrong[0]} C instead of {temp_c:g} C")


def simulate(bench, name, text, results, analyses, temp_c=TRIM_TEMP_C):
    for result in results:
        (bench.run_dir / result).unlink(missing_ok=True)
    deck = bench.run_dir / f"{name}.spice"
    deck.write_text(text)
    log_text = run_ngspice(deck, bench.run_dir / f"{name}.log")
    check_temperatures(log_text, analyses, temp_c)


def search_code(bench, supply_v=None):
    simulate(bench, "codes", codes_deck(bench, supply_v), ["codes.txt"], 1)
    table = read_codes(bench.run_dir / "codes.txt")
    return pick_code(table), table


def search(bench):
    code, table = search_code(bench)

    simulate(bench, "trimmed", trimmed_deck(bench, code), ["trimmed.txt", "sweep_a.txt", "sweep_b.txt"], 4)
    vref_a, vref_b, sweep_a, sweep_b = read_trimmed(bench.run_dir)

    # The second run must rebuild the same die from the same seed
    if abs(vref_a - dict(table)[code]) > REPEAT_TOLERANCE_V:
        raise SimulationError(f"code {code} read {dict(table)[code]:.9f} V in the search but {vref_a:.9f} V "
                              "in the trimmed run, the die changed")

    down, up = spans_mv(table)
    return {
        "vref_v": vref_a,
        "code": code,
        "span_down_mv": down,
        "span_up_mv": up,
        "tc_a_ppm": box_tc_ppm(RANGE_A_TEMPS_C, sweep_a),
        "tc_b_ppm": box_tc_ppm(RANGE_B_TEMPS_C, sweep_b),
        "range_step_mv": (vref_b - vref_a) * 1e3,
    }


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if name == "code":
            lines.append(f"{name} = {value:d}")
        elif name == "vref_v":
            lines.append(f"{name} = {value:.7f}")
        else:
            lines.append(f"{name} = {value:.4f}")
    return lines


# ENVIRONMENT
def _required(environ, name):
    value = environ.get(name, "").strip()
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def bench_from_environment(environ, root):
    header = Path(_required(environ, "SIGNOFF_HEADER")).resolve()
    netlist = Path(_required(environ, "SIGNOFF_NETLIST")).resolve()
    run_dir = Path(_required(environ, "SIGNOFF_DIR")).resolve()
    vdd_text = _required(environ, "SIGNOFF_VDD")
    try:
        vdd = float(vdd_text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_VDD {vdd_text!r} is not a number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise SimulationError(f"SIGNOFF_VDD {vdd_text!r} is not a positive supply")
    top_cell = (Path(root) / TOP_CELL).resolve()
    for path in (header, netlist, top_cell):
        if not path.is_file():
            raise SimulationError(f"{path} not found")
    run_dir.mkdir(parents=True, exist_ok=True)
    corner = environ.get("SIGNOFF_CORNER", "unnamed")
    seed = environ.get("SIGNOFF_SEED", "none")
    title = f"licurve trim search, corner {corner}, seed {seed}, vdd {vdd:g} V"
    return Bench(header, netlist, top_cell, run_dir, vdd, title)


def temperature_from_environment(environ):
    text = environ.get("SIGNOFF_TEMP", "").strip()
    if not text:
        raise SimulationError("SIGNOFF_TEMP is not set")
    try:
        return finite_number(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_TEMP {text!r} is not a temperature") from None


def range_from_environment(environ):
    # Rows without a range_b point judge Range A
    text = environ.get("SIGNOFF_RANGE_B", "0").strip()
    if text not in ("0", "1", "0.0", "1.0"):
        raise SimulationError(f"SIGNOFF_RANGE_B {text!r} is neither 0 nor 1")
    return int(float(text))


def row_bench_from_environment(environ, root, label):
    """Bench, temperature and range of one run of a row, for the benches that search the code first."""
    bench = bench_from_environment(environ, root)
    temp_c = temperature_from_environment(environ)
    range_b = range_from_environment(environ)
    corner = environ.get("SIGNOFF_CORNER", "unnamed")
    title = f"licurve {label} bench, corner {corner}, vdd {bench.vdd:g} V, range_b {range_b}"
    return replace(bench, title=title), temp_c, range_b


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python3 -m licurve.trim")
    parser.add_argument("--root", type=Path, default=Path.cwd(), help="project root holding blocks/licurve.spice")
    args = parser.parse_args(argv)
    try:
        bench = bench_from_environment(os.environ if environ is None else environ, args.root)
        figures = search(bench)
    except (SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
