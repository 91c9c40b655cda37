import argparse
import os
from pathlib import Path

import klayout.db as db

# LAYERS
LAYERS = {
    "tap": (65, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
}

# CUT SIZES AND SPACINGS, um
CUTS = {
    "mcon": (0.17, 0.19),
    "via1": (0.15, 0.17),
    "via2": (0.20, 0.20),
}


# DRAWING HELPERS
def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(x1, y1, x2, y2))


def cuts(cell, name, x, y, columns, rows):
    size, space = CUTS[name]
    pitch = size + space
    x0 = x - (columns * pitch - space) / 2
    y0 = y - (rows * pitch - space) / 2
    for column in range(columns):
        for row in range(rows):
            left = x0 + column * pitch
            bottom = y0 + row * pitch
            box(cell, name, left, bottom, left + size, bottom + size)


def label(cell, name, text, x, y):
    cell.shapes(layer(cell.layout(), name)).insert(db.DText(text, x, y))


def kit_cell(layout, path, name):
    layout.read(str(path))
    return layout.cell(name)


# PNP ARRAY
UNIT = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PITCH = 6.7  # kit cell abutted on its boundary
CENTRE = 3.35  # emitter centre inside the unit
EMITTER_HALF = 1.525  # half side of the emitter's met1
TAP_IN, TAP_OUT = 0.130, 0.635  # collector tap ring, from the unit edge
LI_OUT = 0.625  # collector li1 ring, inner edge

# Q1 sits in the centre column, Q3 on the diagonal and Q2 around them. The plan is point-symmetric
# about the array centre, so every device has its centroid there. Bottom row first.
PLAN = [
    "22222",
    "22132",
    "23122",
    "22222",
]
NETS = {"1": "e1", "2": "e2", "3": "e3"}

# ROUTING
# Row 0 and row 1 drop to the channel below them, rows 2 and 3 rise to the channel above, which
# keeps the wiring point-symmetric too. Track offsets are from the channel's centre line, positive
# towards the row that feeds it.
TRACK = {"e1": 0.9, "e2": -0.1, "e3": -1.1}
TRACK_WIDTH = 0.7
STUB_WIDTH = 1.0
TRUNK = {"e3": 1.5, "e1": 3.0, "e2": 4.5}  # met3 trunk centres, from the array's side
TRUNK_WIDTH = 1.0


def draw(layout):
    pdk_root = Path(os.environ["PDK_ROOT"])
    unit = kit_cell(
        layout,
        pdk_root / "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp" / f"{UNIT}.gds",
        UNIT,
    )
    top = layout.create_cell("licurve_pnp")

    rows = len(PLAN) + 2
    columns = len(PLAN[0]) + 2
    width = columns * PITCH
    height = rows * PITCH

    # UNITS AND DUMMY RING
    for column in range(columns):
        for row in range(rows):
            x, y = column * PITCH, row * PITCH
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))

            # base ring to collector ring on li1, in every unit
            box(top, "li1", x + 0.600, y + 3.100, x + 0.970, y + 3.600)
            box(top, "li1", x + 5.730, y + 3.100, x + 6.100, y + 3.600)

            # dummy emitter to its base ring
            if column in (0, columns - 1) or row in (0, rows - 1):
                box(top, "li1", x + 1.280, y + 3.100, x + 1.640, y + 3.600)
                box(top, "li1", x + 5.060, y + 3.100, x + 5.420, y + 3.600)

    # COLLECTOR RINGS MERGED
    # Abutted units leave 0.26 um between their tap rings, under the tap spacing, so the gap
    # is filled with tap and li1 along every inner boundary.
    for column in range(1, columns):
        x = column * PITCH
        box(top, "tap", x - TAP_OUT, TAP_IN, x + TAP_OUT, height - TAP_IN)
        box(top, "li1", x - LI_OUT, TAP_IN, x + LI_OUT, height - TAP_IN)
    for row in range(1, rows):
        y = row * PITCH
        box(top, "tap", TAP_IN, y - TAP_OUT, width - TAP_IN, y + TAP_OUT)
        box(top, "li1", TAP_IN, y - LI_OUT, width - TAP_IN, y + LI_OUT)

    # VSS RING ON MET1
    inner, outer = 0.18, 0.58
    middle = (inner + outer) / 2
    for x1, y1, x2, y2 in (
        (inner, inner, width - inner, outer),
        (inner, height - outer, width - inner, height - inner),
        (inner, inner, outer, height - inner),
        (width - outer, inner, width - inner, height - inner),
    ):
        box(top, "met1", x1, y1, x2, y2)
    count = int((width - 2) / 0.36)
    for step in range(count):
        x = 1.0 + step * 0.36
        cuts(top, "mcon", x, middle, 1, 1)
        cuts(top, "mcon", x, height - middle, 1, 1)
    count = int((height - 2) / 0.36)
    for step in range(count):
        y = 1.0 + step * 0.36
        cuts(top, "mcon", middle, y, 1, 1)
        cuts(top, "mcon", width - middle, y, 1, 1)
    label(top, "met1_label", "vss", width / 2, middle)

    # EMITTER STUBS AND CHANNEL BUSES
    channels = {}
    for plan_row, line in enumerate(PLAN):
        row = plan_row + 1
        down = plan_row < len(PLAN) / 2
        channel = row if down else row + 1
        sign = 1 if down else -1
        for plan_column, device in enumerate(line):
            net = NETS[device]
            channels.setdefault(channel, set()).add((net, sign))
            x = (plan_column + 1) * PITCH + CENTRE
            track = channel * PITCH + sign * TRACK[net]
            pad_edge = row * PITCH + CENTRE - sign * EMITTER_HALF
            end = track - sign * TRACK_WIDTH / 2
            box(top, "met1", x - STUB_WIDTH / 2, min(pad_edge, end), x + STUB_WIDTH / 2, max(pad_edge, end))
            cuts(top, "via1", x, track, 2, 2)

    for channel, members in channels.items():
        for net, sign in members:
            y = channel * PITCH + sign * TRACK[net]
            left = TRUNK[net] - TRUNK_WIDTH / 2
            box(top, "met2", left, y - TRACK_WIDTH / 2, width - left, y + TRACK_WIDTH / 2)
            cuts(top, "via2", TRUNK[net], y, 2, 1)
            cuts(top, "via2", width - TRUNK[net], y, 2, 1)

    # TRUNKS ON MET3
    for net, offset in TRUNK.items():
        ends = [channel * PITCH + sign * TRACK[net] for channel, members in channels.items()
                for name, sign in members if name == net]
        bottom = min(ends) - TRACK_WIDTH / 2
        top_end = max(ends) + TRACK_WIDTH / 2
        for x in (offset, width - offset):
            box(top, "met3", x - TRUNK_WIDTH / 2, bottom, x + TRUNK_WIDTH / 2, top_end)
        label(top, "met3_label", net, offset, (bottom + top_end) / 2)

    return top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", type=Path, default=Path("build/layout/licurve_pnp.gds"))
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = draw(layout)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.output))
    print(f"{top.name}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, {args.output}")


if __name__ == "__main__":
    main()
