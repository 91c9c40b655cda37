import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from licurve.spice import finite_number  # noqa: E402
from tools.layout import CELLS  # noqa: E402

BLOCKS = ROOT / "blocks"
GDS = ROOT / "build" / "layout"
CELL_FILES = sorted(path for path in BLOCKS.glob("licurve_*.spice"))
# A MIM capacitor needs its own clearance and is counted as its plate plus a fifth
MIM_FACTOR = 1.2
KINDS = ("mos", "resistor", "mim", "pnp")


class AreaError(ValueError):
    pass


# DEVICE AREA
def parameters(words):
    values = {}
    for word in words:
        key, sep, text = word.partition("=")
        if sep:
            values[key.lower()] = finite_number(text)
    return values


def device_areas(text, name="netlist"):
    """Plate or channel-and-junction area of each device kind in a subcircuit, in um2."""
    areas = dict.fromkeys(KINDS, 0.0)
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        values = parameters(words)
        try:
            if "fet" in model:
                areas["mos"] += values["w"] * values["l"] + values["ad"] + values["as"]
            elif "res_" in model:
                areas["resistor"] += values["w"] * values["l"]
            elif "cap_mim" in model:
                areas["mim"] += values["w"] * values["l"]
            elif "pnp" in model:
                size = re.search(r"W(\d+)p(\d+)L(\d+)p(\d+)", model)
                if size is None:
                    raise AreaError(f"{name}:{number}: pnp without its size in the name")
                width = float(f"{size[1]}.{size[2]}")
                length = float(f"{size[3]}.{size[4]}")
                areas["pnp"] += width * length
            else:
                raise AreaError(f"{name}:{number}: unknown device {model}")
        except KeyError as missing:
            raise AreaError(f"{name}:{number}: {model} lacks {missing}") from None
    return areas


# DRAWN CELLS
def drawn_area(cell, gds_folder=GDS):
    import klayout.db as db

    path = Path(gds_folder) / f"{cell}.gds"
    if not path.is_file():
        raise AreaError(f"{path} not found: make layout draws it")
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.width() * box.height()


def factors(drawn, devices):
    """Drawn area over device area: resistors from licurve_rmatch, MOS from licurve_inpair."""
    result = {}
    for kind, cell in (("resistor", "licurve_rmatch"), ("mos", "licurve_inpair")):
        device = devices[cell][kind]
        if device <= 0:
            raise AreaError(f"{cell} holds no {kind} area")
        result[kind] = drawn[cell] / device
    result["mim"] = MIM_FACTOR
    return result


def estimate(devices, scale):
    return sum(devices[kind] * scale[kind] for kind in ("mos", "resistor", "mim"))


def main():
    devices = {path.stem: device_areas(path.read_text(), path.name) for path in CELL_FILES}
    drawn = {cell: drawn_area(cell) for cell in CELLS}
    scale = factors(drawn, devices)
    print(f"factors: resistor {scale['resistor']:.2f}, mos {scale['mos']:.2f}, mim {scale['mim']:.2f}")
    print("cell,mos_um2,resistor_um2,mim_um2,pnp_um2,area_um2,source")
    total = 0.0
    for cell, areas in devices.items():
        if cell in drawn:
            area, source = drawn[cell], "drawn"
        else:
            area, source = estimate(areas, scale), "estimated"
        total += area
        print(f"{cell},{areas['mos']:.0f},{areas['resistor']:.0f},{areas['mim']:.0f},{areas['pnp']:.0f},"
              f"{area:.0f},{source}")
    print(f"total,,,,,{total:.0f},cells only, routing between them not counted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
