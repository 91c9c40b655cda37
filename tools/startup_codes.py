#!/usr/bin/env python3
"""Start-up at slow_cold with the end codes 0 and 31, both ranges, drawn cells extracted."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from licurve import startup, trim  # noqa: E402
from licurve.kit import LEAF_CELLS, scratch_header, scratch_run_dir  # noqa: E402
from licurve.spice import SimulationError  # noqa: E402

DRAWN = ("pnp", "rmatch", "inpair")
CORNER = "ss"
TEMP_C = -40
VDD = 1.71


def cell_includes():
    lines = []
    for cell in LEAF_CELLS:
        folder = ROOT / "build" / "extracted" if cell in DRAWN else ROOT / "blocks"
        path = folder / f"licurve_{cell}.spice"
        if not path.is_file():
            raise SimulationError(f"{path} not found (make extracted draws and extracts the drawn cells)")
        lines.append(f".include {path}")
    return lines


def main():
    run_dir = scratch_run_dir("licurve_startup_codes_")
    try:
        header = run_dir / "header.spice"
        header.write_text("\n".join(scratch_header(CORNER)) + "\n")
        netlist = run_dir / "cells.spice"
        netlist.write_text("\n".join(cell_includes()) + "\n")
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    worst = 0.0
    for code in (0, 31):
        for range_b in (0, 1):
            name = f"code{code}_range{range_b}"
            folder = run_dir / name
            folder.mkdir(exist_ok=True)
            bench = trim.Bench(header, netlist, ROOT / trim.TOP_CELL, folder, VDD,
                               f"licurve start-up, slow_cold, code {code}, range_b {range_b}")
            try:
                trim.simulate(bench, "startup", startup.startup_deck(bench, code, TEMP_C, range_b),
                              ["state.txt", "startup.txt"], 2, TEMP_C)
                settle = startup.read_startup(folder) * 1e6
            except SimulationError as error:
                print(f"error: {name}: {error}", file=sys.stderr)
                return 1
            worst = max(worst, settle)
            print(f"{name}_settle_us = {settle:.3f}")
    print(f"worst_settle_us = {worst:.3f}")
    return 0 if worst <= 20 else 1


if __name__ == "__main__":
    sys.exit(main())
