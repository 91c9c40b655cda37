#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from licurve.boxtc import box_tc_ppm  # noqa: E402
from licurve.kit import circuit_text, scratch_header, scratch_run_dir  # noqa: E402
from licurve.spice import SimulationError, parse_print_file, parse_sweep_file, run_ngspice  # noqa: E402

RANGE_A_TEMPS_C = [float(t) for t in range(0, 71)]
EXTRA_UA = [0.0, 0.04, 0.08, 0.12, 0.16, 0.2]
I_C_DEVICES = ("xmc1",)


def without_turnaround_output(cell, text):
    if cell != "mirror":
        return text
    kept = [line for line in text.splitlines() if line.split(" ")[0] not in I_C_DEVICES]
    if len(kept) != len(text.splitlines()) - len(I_C_DEVICES):
        raise SimulationError("turnaround output devices not found in licurve_mirror")
    return "\n".join(kept) + "\n"


def deck(without_correction, control):
    lines = ["* licurve curvature run", *scratch_header("tt"), ".temp 27", ".param vdd=1.8",
             circuit_text(without_turnaround_output if without_correction else None),
             "vsup sup 0 1.8", "rsup sup vdd 10", "vrange range 0 0",
             "vtrim0 trim0 0 0", "vtrim1 trim1 0 0", "vtrim2 trim2 0 0", "vtrim3 trim3 0 0",
             "vtrim4 trim4 0 1.8", "cload vref 0 5p",
             "iextra vdd xlicurve.din 0",
             "xlicurve vdd 0 vref range trim0 trim1 trim2 trim3 trim4 licurve",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option reltol=1e-6", *control,
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(run_dir, name, text):
    path = run_dir / f"{name}.spice"
    path.write_text(text)
    run_ngspice(path, run_dir / f"{name}.log")


# BOX TC WITH AND WITHOUT I_C
def box_runs(run_dir):
    figures = {}
    for name, without in (("with_ic", False), ("without_ic", True)):
        control = ["op", "dc temp 0 70 1", f"wrdata {name}.txt v(vref) v(xlicurve.a)-v(xlicurve.b)"]
        run(run_dir, name, deck(without, control))
        rows = parse_sweep_file(run_dir / f"{name}.txt", RANGE_A_TEMPS_C, columns=2)
        if any(abs(imbalance) > 5e-3 for _, imbalance in rows):
            raise SimulationError(f"{name}: core out of balance in the sweep")
        vref = [row[0] for row in rows]
        figures[f"{name}_vref_27c_v"] = vref[27]
        figures[f"{name}_tc_a_ppm"] = box_tc_ppm(RANGE_A_TEMPS_C, vref)
    return figures


# VREF AGAINST THE DIVIDER CURRENT
def divider_run(run_dir):
    control = ["op"]
    for index, extra in enumerate(EXTRA_UA):
        redirect = ">" if index == 0 else ">>"
        control += [f"alter iextra dc = {extra * 1e-6:.3e}", "op",
                    f"let vref_{index} = v(vref)",
                    f"let ic_{index} = abs(@m.xlicurve.xmirror.xmc1.msky130_fd_pr__pfet_01v8_lvt[id])",
                    f"print vref_{index} {redirect} divider.txt", f"print ic_{index} >> divider.txt"]
    run(run_dir, "divider", deck(False, control))
    indices = range(len(EXTRA_UA))
    names = [name for index in indices for name in (f"vref_{index}", f"ic_{index}")]
    values = parse_print_file(run_dir / "divider.txt", names)
    return [(values[f"ic_{index}"] * 1e6, values[f"vref_{index}"]) for index in indices]


def main():
    run_dir = scratch_run_dir("licurve_curvature_")
    try:
        figures = box_runs(run_dir)
        points = divider_run(run_dir)
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    print("divider_ua vref_v")
    for current, vref in points:
        print(f"{current:.4f} {vref:.6f}")
    rising = all(b[1] > a[1] and b[0] > a[0] for a, b in zip(points, points[1:]))
    print(f"vref_rises_with_divider = {int(rising)}")
    return 0 if rising else 1


if __name__ == "__main__":
    sys.exit(main())
