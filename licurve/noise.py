import argparse
import math
import os
import sys
from pathlib import Path

from licurve import trim
from licurve.spice import SimulationError, log_grid, parse_print_file, parse_sweep_file

SPOT_HZ = 1e4
NOISE_PER_DECADE = 20
NOISE_START_HZ = 10.0
NOISE_STOP_HZ = 1e7
NOISE_HZ = log_grid(NOISE_START_HZ, NOISE_STOP_HZ, NOISE_PER_DECADE)


# SPOT DENSITY
def density_at(freqs, density, at_hz=SPOT_HZ):
    """Density at at_hz, straight on log-log axes between the two points around it."""
    freqs = [float(value) for value in freqs]
    density = [float(value) for value in density]
    if len(freqs) != len(density) or len(freqs) < 2:
        raise ValueError("the spectrum needs two or more points, each with a density")
    for value in (*freqs, *density):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"spectrum value {value!r} is not a positive finite number")
    if any(high <= low for low, high in zip(freqs, freqs[1:])):
        raise ValueError("the frequencies do not rise")
    for index in range(len(freqs) - 1):
        low, high = freqs[index], freqs[index + 1]
        if low <= at_hz <= high:
            share = math.log(at_hz / low) / math.log(high / low)
            return math.exp(math.log(density[index]) + share * math.log(density[index + 1] / density[index]))
    raise ValueError(f"{at_hz:g} Hz lies outside the spectrum")


# DECKS
def noise_deck(bench, code, temp_c, range_b):
    control = [
        *trim.set_code_lines(code, bench.vdd),
        f"alter vrange dc = {range_b * bench.vdd:.12g}",
        "op",
        *trim.core_state_lines("noise", ">", "state.txt"),
        "let vref_noise = v(vref)",
        "print vref_noise >> state.txt",
        "alter vsup acmag = 1",
        # The default sparse solver stays on because KLU breaks the noise analysis.
        f"noise v(vref) vsup dec {NOISE_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
        "setplot previous",
        "wrdata noise.txt onoise_spectrum",
    ]
    return trim.deck_text(bench, control, temp_c=temp_c, supply_ac=True)


# RESULTS
def read_noise(run_dir):
    values = parse_print_file(run_dir / "state.txt", ["core_a_noise", "core_ab_noise", "vref_noise"])
    trim.check_core_state(values, "noise")
    if abs(values["vref_noise"] - trim.TARGET_V) > trim.SWEEP_STATE_BAND_V:
        raise SimulationError(f"state.txt: VREF is {values['vref_noise']:.4f} V, not the 1.2 V state")
    spectrum = parse_sweep_file(run_dir / "noise.txt", NOISE_HZ, names=["frequency", "onoise_spectrum"])
    return [row[0] for row in spectrum]


# BENCH
def run(bench, temp_c, range_b):
    code, _ = trim.search_code(bench, trim.NOMINAL_VDD)
    trim.simulate(bench, "noise", noise_deck(bench, code, temp_c, range_b), ["state.txt", "noise.txt"], 2, temp_c)
    density = read_noise(bench.run_dir)
    return {"code": code, "vn_10k_nv": density_at(NOISE_HZ, density) * 1e9}


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python3 -m licurve.noise")
    parser.add_argument("--root", type=Path, default=Path.cwd(), help="project root holding blocks/licurve.spice")
    args = parser.parse_args(argv)
    environ = os.environ if environ is None else environ
    try:
        bench, temp_c, range_b = trim.row_bench_from_environment(environ, args.root, "noise")
        figures = run(bench, temp_c, range_b)
    except (SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"code = {figures['code']:d}")
    print(f"vn_10k_nv = {figures['vn_10k_nv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
