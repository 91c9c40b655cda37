import argparse
import math
import os
import sys
from pathlib import Path

from licurve import trim
from licurve.spice import SimulationError, finite_number, parse_print_file, read_wrdata

RAMP_S = 10e-6
STOP_S = 60e-6
PRINT_STEP_S = 20e-9
# At ss, -40 C and 1.80 to 1.89 V a 50 ns step read the settling up to 7 us short. From 10 ns to 5 ns
# it moves by less than 0.5 us (make startup-crossings runs both).
MAX_STEP_S = 10e-9
BAND = 0.01
# Settling later than this leaves too little of the run after it to show that VREF stays in the band
LATEST_SETTLE_S = STOP_S - RAMP_S - 20e-6
RESULT_NAMES = ["time", "v(vref)", "v(vdd)"]


# SETTLING
def settle_time_s(times, vref, final_v, ramp_end_s=RAMP_S, stop_s=STOP_S, band=BAND):
    """Time after ramp_end_s at which VREF last leaves final_v by more than band times final_v.

    The crossing of the band's edge is read on a straight line between the samples around it.
    """
    times = [float(value) for value in times]
    vref = [float(value) for value in vref]
    if len(times) != len(vref) or len(times) < 2:
        raise ValueError("the transient needs two or more points, each with a voltage")
    for value in (*times, *vref, final_v):
        if not math.isfinite(value):
            raise ValueError(f"transient value {value!r} is not finite")
    if final_v <= 0:
        raise ValueError(f"final value {final_v!r} is not positive")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("the times do not rise")
    if abs(times[-1] - stop_s) > 1e-6 * stop_s:
        raise ValueError(f"the transient ends at {times[-1]:g} s, not {stop_s:g} s")
    tolerance = band * final_v
    outside = [index for index, volts in enumerate(vref) if abs(volts - final_v) > tolerance]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(vref) - 1:
        raise ValueError(f"VREF ends at {vref[-1]:.4f} V, outside {band:.0%} of {final_v:.4f} V")
    edge = final_v + math.copysign(tolerance, vref[last] - final_v)
    share = (edge - vref[last]) / (vref[last + 1] - vref[last])
    crossing = times[last] + share * (times[last + 1] - times[last])
    return max(0.0, crossing - ramp_end_s)


# DECK
def ramp_source(name, node, level):
    return f"{name} {node} 0 dc {level:.12g} pwl(0 0 {RAMP_S:g} {level:.12g})"


def ramp_pins(vdd, range_b, code):
    # The supply ramps from 0 V in 10 us. RANGE and the code pins that are high ramp with it, each
    # through 1 kOhm; the pins that are low sit at ground.
    lines = [ramp_source("vsup", "sup", vdd), "rsup sup vdd 1",
             ramp_source("vrange", "range_drive", range_b * vdd), "rrange range_drive range 1k"]
    for bit, level in enumerate(trim.code_bits(code)):
        lines += [ramp_source(f"vtrim{bit}", f"trim{bit}_drive", level * vdd), f"rtrim{bit} trim{bit}_drive trim{bit} 1k"]
    return lines


def startup_deck(bench, code, temp_c, range_b, max_step_s=MAX_STEP_S):
    control = [
        # The final value is the operating point at the same code, range, supply and temperature
        "op",
        *trim.core_state_lines("op", ">", "state.txt"),
        "let vref_op = v(vref)",
        "print vref_op >> state.txt",
        # The simulator's default tolerance for the transient, with the step above
        "option reltol=1e-3",
        # uic starts every node and capacitor at 0 V, so the start-up circuit must bring the core up
        f"tran {PRINT_STEP_S:g} {STOP_S:g} 0 {max_step_s:g} uic",
        "let last = length(time) - 1",
        "let core_a_end = v(xlicurve.a)[last]",
        "let core_ab_end = v(xlicurve.a)[last] - v(xlicurve.b)[last]",
        "print core_a_end >> state.txt",
        "print core_ab_end >> state.txt",
        "wrdata startup.txt v(vref) v(vdd)",
    ]
    return trim.deck_text(bench, control, temp_c=temp_c, pins=ramp_pins(bench.vdd, range_b, code))


# RESULTS
def read_startup(run_dir):
    values = parse_print_file(run_dir / "state.txt",
                              ["core_a_op", "core_ab_op", "vref_op", "core_a_end", "core_ab_end"])
    trim.check_core_state(values, "op")
    if abs(values["vref_op"] - trim.TARGET_V) > trim.SWEEP_STATE_BAND_V:
        raise SimulationError(f"state.txt: VREF is {values['vref_op']:.4f} V at the operating point, "
                              "not the 1.2 V state")
    trim.check_core_state(values, "end")
    rows = read_wrdata(run_dir / "startup.txt", columns=2, names=RESULT_NAMES)
    times = [row[0] for row in rows]
    vref = [row[1] for row in rows]
    try:
        settle = settle_time_s(times, vref, values["vref_op"])
    except ValueError as error:
        raise SimulationError(f"startup.txt: {error}") from None
    if settle > LATEST_SETTLE_S:
        raise SimulationError(f"startup.txt: VREF settles {settle * 1e6:.2f} us after the ramp, too late in the "
                              "run to show that it stays")
    return settle


# BENCH
def run(bench, temp_c, range_b, max_step_s=MAX_STEP_S):
    code, _ = trim.search_code(bench, trim.NOMINAL_VDD)
    trim.simulate(bench, "startup", startup_deck(bench, code, temp_c, range_b, max_step_s),
                  ["state.txt", "startup.txt"], 2, temp_c)
    return {"code": code, "settle_us": read_startup(bench.run_dir) * 1e6}


def max_step_from_environment(environ):
    # make startup-crossings halves the step with --at max_step_ns=5
    text = environ.get("SIGNOFF_MAX_STEP_NS", "").strip()
    if not text:
        return MAX_STEP_S
    try:
        step_ns = finite_number(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_MAX_STEP_NS {text!r} is not a number") from None
    if not 0 < step_ns <= MAX_STEP_S * 1e9:
        raise SimulationError(f"SIGNOFF_MAX_STEP_NS {text!r} is not a step of at most {MAX_STEP_S * 1e9:g} ns")
    return step_ns * 1e-9


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python3 -m licurve.startup")
    parser.add_argument("--root", type=Path, default=Path.cwd(), help="project root holding blocks/licurve.spice")
    args = parser.parse_args(argv)
    environ = os.environ if environ is None else environ
    try:
        bench, temp_c, range_b = trim.row_bench_from_environment(environ, args.root, "start-up")
        max_step_s = max_step_from_environment(environ)
        figures = run(bench, temp_c, range_b, max_step_s)
    except (SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"code = {figures['code']:d}")
    print(f"settle_us = {figures['settle_us']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
