import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

from licurve import trim
from licurve.boxtc import box_tc_ppm
from licurve.modelfit import CARD_NAME, FitError, ParameterRuns, fit_model, worst_difference
from licurve.resistor import ZERO_C_K
from licurve.spice import SimulationError, parse_print_file, parse_sweep_file, run_ngspice

OSDI = Path("build") / "licurve.osdi"
CARD_FILE = "model_card.spice"
FIGURES_FILE = "figures.txt"
COMPARE_FILE = "compare.csv"
LINE_STEP_V = 0.025

# Parameter sweeps on a 15 C grid. The comparison adds a Range B sweep halfway between those points,
# so 11 of its 23 points were never fitted. Each point costs 2 to 4 s.
PARAMETER_TEMPS_C = [-40.0 + 15.0 * k for k in range(12)]
MIDWAY_TEMPS_C = [-32.5 + 15.0 * k for k in range(11)]
COMPARE_TEMPS_C = sorted(PARAMETER_TEMPS_C + MIDWAY_TEMPS_C)
LONG_STEP_C = 0.1
LONG_A_TEMPS_C = [round(0.0 + LONG_STEP_C * k, 6) for k in range(701)]
LONG_B_TEMPS_C = [round(-40.0 + LONG_STEP_C * k, 6) for k in range(1651)]

# Ladder block beside the whole circuit, fed with currents near those of the circuit
LADDER_TOP_A = 0.4e-6
LADDER_BASE_A = 9e-6
NOISE_FREQS_HZ = [1e3 * 10 ** (k / 10) for k in range(21)]
NOISE_AT_HZ = NOISE_FREQS_HZ[10]

# TRANSISTOR DECKS
def ladder_lines():
    return ["",
            "* LADDER BLOCK",
            "vladder ladder_vdd 0 {vdd}",
            "xladder ltop lbase 0 lvref 0 0 0 0 0 ladder_vdd 0 licurve_trim",
            f"iltop 0 ltop dc {LADDER_TOP_A:g}",
            f"ilbase 0 lbase dc {LADDER_BASE_A:g}"]


def sweep_line(temps):
    step = temps[1] - temps[0]
    # Half a step past the end, so that rounding neither drops nor adds the last point
    return f"dc temp {temps[0]:g} {temps[-1] + step / 2:g} {step:g}"


CIRCUIT_VECTORS = ("v(xlicurve.e3) v(xlicurve.base) v(xlicurve.top) v(vref) v(xlicurve.a)-v(xlicurve.b) i(vsup)")


def circuit_deck(bench, code):
    control = [
        *trim.set_code_lines(code, bench.vdd),
        "op",
        *trim.core_state_lines("a", ">", "circuit.txt"),
        sweep_line(PARAMETER_TEMPS_C),
        f"wrdata circuit_a.txt {CIRCUIT_VECTORS} v(ltop) v(lbase)",
        f"alter vrange dc = {bench.vdd:.12g}",
        "op",
        *trim.core_state_lines("b", ">>", "circuit.txt"),
        sweep_line(PARAMETER_TEMPS_C),
        f"wrdata circuit_b.txt {CIRCUIT_VECTORS}",
        sweep_line(MIDWAY_TEMPS_C),
        "wrdata midway_b.txt v(vref) v(xlicurve.a)-v(xlicurve.b)",
    ]
    return trim.deck_text(bench, control, extra_lines=ladder_lines())


def small_signal_deck(bench, code, temp_c):
    control = [
        *trim.set_code_lines(code, bench.vdd),
        "op",
        *trim.core_state_lines("small", ">", "small.txt"),
        *supply_point_lines("mid"),
        f"alter vsup dc = {bench.vdd + LINE_STEP_V:.12g}",
        "op",
        *supply_point_lines("high"),
        f"alter vsup dc = {bench.vdd - LINE_STEP_V:.12g}",
        "op",
        *supply_point_lines("low"),
        f"alter vsup dc = {bench.vdd:.12g}",
        "alter vsup acmag = 1",
        "ac dec 10 1k 100k",
        "let supply_gain = -1",
        "meas ac supply_gain find vm(vref) at=10k",
        "print supply_gain >> small.txt",
        "alter vsup acmag = 0",
        "alter iout acmag = 1",
        "ac dec 10 1k 100k",
        "let z_out = -1",
        "meas ac z_out find vm(vref) at=1k",
        "print z_out >> small.txt",
        "alter iout acmag = 0",
        "alter vsup acmag = 1",
        "noise v(vref) vsup dec 10 1k 100k",
        "setplot previous",
        "wrdata noise.txt onoise_spectrum",
    ]
    extra = ["iout 0 vref dc 0 ac 0"]
    return trim.deck_text(bench, control, temp_c=temp_c, extra_lines=extra, supply_ac=True)


def supply_point_lines(name):
    return [f"let vref_{name} = v(vref)", f"let idd_{name} = -i(vsup)",
            f"print vref_{name} >> small.txt", f"print idd_{name} >> small.txt"]


# MODEL DECK
def model_deck_text(osdi, card, vdd, code, temp_c, control_lines, title="licurve Verilog-A model"):
    lines = [
        f"* {title}",
        f".temp {temp_c:g}",
        card.spice().rstrip(),
        "",
        "* SUPPLY AND PINS",
        f"vsup sup 0 dc {vdd:.12g} ac 1",
        "rsup sup vdd 10",
        "vrange range_drive 0 0",
        "rrange range_drive range 1k",
    ]
    for bit, level in enumerate(trim.code_bits(code)):
        lines += [f"vtrim{bit} trim{bit}_drive 0 {level * vdd:.12g}", f"rtrim{bit} trim{bit}_drive trim{bit} 1k"]
    lines += [
        f"cload vref 0 {trim.C_LOAD_F:g}",
        "",
        f"nlicurve vdd 0 vref range trim0 trim1 trim2 trim3 trim4 {CARD_NAME}",
        "",
        *trim.control_block(control_lines, [f"pre_osdi {osdi}"]),
    ]
    return "\n".join(lines) + "\n"


def model_deck(osdi, card, vdd, code, temp_c):
    control = [
        "op",
        "let idd_ua = -i(vsup)*1e6",
        "print idd_ua > model.txt",
        "ac dec 10 1k 100k",
        "let model_gain = -1",
        "meas ac model_gain find vm(vref) at=10k",
        "print model_gain >> model.txt",
        "noise v(vref) vsup dec 10 1k 100k",
        "setplot previous",
        "wrdata model_noise.txt onoise_spectrum",
        sweep_line(LONG_A_TEMPS_C),
        "wrdata model_a.txt v(vref)",
        f"alter vrange dc = {vdd:.12g}",
        sweep_line(LONG_B_TEMPS_C),
        "wrdata model_b.txt v(vref)",
        sweep_line(COMPARE_TEMPS_C),
        "wrdata model_compare.txt v(vref)",
    ]
    return model_deck_text(osdi, card, vdd, code, temp_c, control)


# RESULTS
def read_circuit(run_dir, temps):
    values = parse_print_file(run_dir / "circuit.txt", ["core_a_a", "core_ab_a", "core_a_b", "core_ab_b"])
    trim.check_core_state(values, "a")
    trim.check_core_state(values, "b")
    columns = {}
    for name, count in (("a", 8), ("b", 6)):
        rows = np.array(parse_sweep_file(run_dir / f"circuit_{name}.txt", temps, columns=count))
        trim.check_sweep_state(f"circuit_{name}.txt", temps, rows[:, 3], rows[:, 4])
        columns[name] = rows
    return columns


def read_compare(run_dir, columns):
    rows = np.array(parse_sweep_file(run_dir / "midway_b.txt", MIDWAY_TEMPS_C, columns=2))
    trim.check_sweep_state("midway_b.txt", MIDWAY_TEMPS_C, rows[:, 0], rows[:, 1])
    volts = dict(zip(MIDWAY_TEMPS_C, rows[:, 0]))
    volts.update(zip(PARAMETER_TEMPS_C, columns["b"][:, 3]))
    return np.array([volts[temp] for temp in COMPARE_TEMPS_C])


def read_small_signal(run_dir):
    names = ["core_a_small", "core_ab_small", "vref_mid", "vref_high", "vref_low", "idd_mid", "idd_high",
             "idd_low", "supply_gain", "z_out"]
    values = parse_print_file(run_dir / "small.txt", names)
    trim.check_core_state(values, "small")
    for name in ("supply_gain", "z_out"):
        if values[name] <= 0:
            raise SimulationError(f"small.txt: {name} was not measured")
    if abs(values["vref_mid"] - trim.TARGET_V) > trim.SWEEP_STATE_BAND_V:
        raise SimulationError(f"small.txt: VREF is {values['vref_mid']:.4f} V, not the 1.2 V state")
    density = np.array(parse_sweep_file(run_dir / "noise.txt", NOISE_FREQS_HZ, columns=1))[:, 0]
    return values, density


def read_model(run_dir):
    values = parse_print_file(run_dir / "model.txt", ["idd_ua", "model_gain"])
    if values["model_gain"] <= 0:
        raise SimulationError("model.txt: model_gain was not measured")
    density = np.array(parse_sweep_file(run_dir / "model_noise.txt", NOISE_FREQS_HZ, columns=1))[:, 0]
    values["model_noise"] = float(density[NOISE_FREQS_HZ.index(NOISE_AT_HZ)])
    sweeps = {}
    for name, temps in (("model_a", LONG_A_TEMPS_C), ("model_b", LONG_B_TEMPS_C), ("model_compare", COMPARE_TEMPS_C)):
        sweeps[name] = np.array(parse_sweep_file(run_dir / f"{name}.txt", temps, columns=1))[:, 0]
    return values, sweeps


# BENCH
def parameter_runs(bench, code, columns, small, density, temp_c):
    a, b = columns["a"], columns["b"]
    temps_k = np.asarray(PARAMETER_TEMPS_C) + ZERO_C_K
    ladder_top, ladder_base = a[:, 6], a[:, 7]
    return ParameterRuns(
        ladder_temps_k=temps_k,
        r_base=ladder_base / (LADDER_BASE_A + LADDER_TOP_A),
        r_string=(ladder_top - ladder_base) / LADDER_TOP_A,
        temps_k=temps_k,
        e3={"a": a[:, 0], "b": b[:, 0]},
        base={"a": a[:, 1], "b": b[:, 1]},
        top={"a": a[:, 2], "b": b[:, 2]},
        idd=-a[:, 5],
        code=code,
        vdd=bench.vdd,
        line=(small["vref_high"] - small["vref_low"]) / (2 * LINE_STEP_V),
        gdd=(small["idd_high"] - small["idd_low"]) / (2 * LINE_STEP_V),
        small_signal_temp_k=temp_c + ZERO_C_K,
        z_out=small["z_out"],
        supply_gain_10k=small["supply_gain"],
        noise_freqs_hz=np.asarray(NOISE_FREQS_HZ),
        noise_density=density,
        c_load=trim.C_LOAD_F,
    )


def run(bench, osdi, temp_c):
    if not osdi.is_file():
        raise SimulationError(f"{osdi} not found: make model compiles it")

    code, _ = trim.search_code(bench)

    trim.simulate(bench, "circuit", circuit_deck(bench, code),
                  ["circuit.txt", "circuit_a.txt", "circuit_b.txt", "midway_b.txt"], 5)
    columns = read_circuit(bench.run_dir, PARAMETER_TEMPS_C)
    transistors = read_compare(bench.run_dir, columns)

    trim.simulate(bench, "small", small_signal_deck(bench, code, temp_c), ["small.txt", "noise.txt"], 6, temp_c)
    small, density = read_small_signal(bench.run_dir)

    report = fit_model(parameter_runs(bench, code, columns, small, density, temp_c))
    (bench.run_dir / CARD_FILE).write_text(report.card.spice())

    deck = bench.run_dir / "model.spice"
    for name in ("model.txt", "model_noise.txt", "model_a.txt", "model_b.txt", "model_compare.txt"):
        (bench.run_dir / name).unlink(missing_ok=True)
    deck.write_text(model_deck(osdi, report.card, bench.vdd, code, temp_c))
    run_ngspice(deck, bench.run_dir / "model.log")
    values, sweeps = read_model(bench.run_dir)

    error, error_temp = worst_difference(COMPARE_TEMPS_C, sweeps["model_compare"], transistors)
    write_compare(bench.run_dir / COMPARE_FILE, transistors, sweeps["model_compare"])
    return {
        "code": code,
        "vref_err_mv": error * 1e3,
        "err_temp_c": error_temp,
        "fit_residual_mv": report.vref_residual_v * 1e3,
        "tc_a_ppm": box_tc_ppm(LONG_A_TEMPS_C, sweeps["model_a"]),
        "tc_b_ppm": box_tc_ppm(LONG_B_TEMPS_C, sweeps["model_b"]),
        "vn_10k_nv": values["model_noise"] * 1e9,
        "psrr_10k_db": -20.0 * math.log10(values["model_gain"]),
        "idd_ua": values["idd_ua"],
    }


def write_compare(path, transistors, model):
    lines = ["temp_c,transistors_v,model_v"]
    lines += [f"{temp:g},{a:.9f},{b:.9f}" for temp, a, b in zip(COMPARE_TEMPS_C, transistors, model)]
    path.write_text("\n".join(lines) + "\n")


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        lines.append(f"{name} = {value:d}" if name == "code" else f"{name} = {value:.4f}")
    return lines


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python3 -m licurve.model")
    parser.add_argument("--root", type=Path, default=Path.cwd(), help="project root holding blocks/ and build/")
    args = parser.parse_args(argv)
    environ = os.environ if environ is None else environ
    try:
        bench = trim.bench_from_environment(environ, args.root)
        temp_c = trim.temperature_from_environment(environ)
        corner = environ.get("SIGNOFF_CORNER", "unnamed")
        bench = dataclasses.replace(bench, title=f"licurve model bench, corner {corner}, vdd {bench.vdd:g} V")
        figures = run(bench, (Path(args.root) / OSDI).resolve(), temp_c)
        text = "\n".join(format_figures(figures)) + "\n"
        (bench.run_dir / FIGURES_FILE).write_text(text)
    except (SimulationError, FitError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
