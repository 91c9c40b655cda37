import argparse
import os

import klayout.db as db

# LAYERS
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

# CUT SIZE AND SPACING
CUTS = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via1": (0.15, 0.17),
    "via2": (0.20, 0.20),
}


# DRAWING HELPERS
def nm(value):
    # database units, on the 5 nm manufacturing grid
    return 5 * int(round(value * 200))


class Shapes:
    def __init__(self):
        self.regions = {name: db.Region() for name in LAYERS}

    def box(self, layer, x0, y0, x1, y1):
        self.regions[layer].insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def cuts(self, layer, x0, y0, x1, y1):
        # Fill the box with as many cuts as fit, centred, so the enclosure is set by the box.
        size, space = CUTS[layer]
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
        bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                x = round((left + column * pitch) * 200) / 200
                y = round((bottom + row * pitch) * 200) / 200
                self.box(layer, x, y, x + size, y + size)

    def write(self, layout, cell, trans=db.Trans()):
        for name, region in self.regions.items():
            index = layout.layer(*LAYERS[name])
            cell.shapes(index).insert(region.merged().transformed(trans))


def label(layout, cell, layer, text, x, y, half=0.3):
    cell.shapes(layout.layer(*PIN[layer])).insert(db.Box(nm(x - half), nm(y - half), nm(x + half), nm(y + half)))
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


# DEVICE AND FLOORPLAN
LENGTH = 3.0            # gate length of every finger
WIDTH = 25.0            # twelve fingers per device make w=300
STRIP = 0.8             # source or drain strip between two gates
DUMMY_GAP = 0.6         # diffusion break before each dummy finger
ROW_GAP = 1.8           # between the two rows, holds the middle tap
PATTERN = "ABBAABBAABBA"  # upper row, the lower row is this row turned by 180 degrees
TRUNK = 0.8             # width of the gate trunks and the met3 straps

# The lower row is the upper row turned about the cell's centre, which swaps A and B and da and
# db, so both devices share one centroid and see the same wiring.


def strip_nets(pattern):
    nets = []
    for index in range(len(pattern) + 1):
        left = pattern[index - 1] if index > 0 else None
        right = pattern[index] if index < len(pattern) else None
        if left and right and left != right:
            nets.append("tail")
        else:
            nets.append("da" if (left or right) == "A" else "db")
    return nets


def draw_half():
    shapes = Shapes()
    fingers = len(PATTERN)
    active = STRIP + fingers * (LENGTH + STRIP)
    x_left = -active / 2
    y_bottom = ROW_GAP / 2
    y_top = y_bottom + WIDTH

    # gate contact rows, near one for A, far one for B
    near = y_top + 0.7
    far = y_top + 2.0
    contact_row = {"A": near, "B": far}

    # dummy islands and trunks
    dummy = 2 * STRIP + LENGTH
    dummy_left = x_left - DUMMY_GAP - dummy
    trunk_left = dummy_left - 0.4 - TRUNK
    ring_inner = trunk_left - 1.0

    # DIFFUSION AND IMPLANT
    shapes.box("diff", x_left, y_bottom, -x_left, y_top)
    for x0 in (dummy_left, -x_left + DUMMY_GAP):
        shapes.box("diff", x0, y_bottom, x0 + dummy, y_top)
    shapes.box("nsdm", dummy_left - 0.125, y_bottom - 0.125, -dummy_left + 0.125, y_top + 0.125)

    # SOURCE AND DRAIN STRIPS
    nets = strip_nets(PATTERN)
    step = round(WIDTH / 3, 1)
    bus_y = {"da": y_bottom + WIDTH / 2 + step, "tail": y_bottom + WIDTH / 2, "db": y_bottom + WIDTH / 2 - step}
    for index, net in enumerate(nets):
        x0 = x_left + index * (LENGTH + STRIP)
        centre = x0 + STRIP / 2
        shapes.cuts("licon", centre - 0.085, y_bottom + 0.1, centre + 0.085, y_top - 0.1)
        shapes.box("li1", centre - 0.25, y_bottom, centre + 0.25, y_top)
        shapes.cuts("mcon", centre - 0.085, y_bottom + 0.1, centre + 0.085, y_top - 0.1)
        shapes.box("met1", centre - 0.25, y_bottom, centre + 0.25, y_top)
        y = bus_y[net]
        shapes.cuts("via1", centre - 0.075, y - 0.3, centre + 0.075, y + 0.3)

    # SOURCE AND DRAIN BUSES
    for net, y in bus_y.items():
        shapes.box("met2", x_left, y - 0.5, -x_left, y + 0.5)

    # Each met3 strap runs from its bus to the centre line, where it meets the turned copy of the
    # other drain's strap, so da and db each join their own bus in both rows.
    strap_x = {"da": -2 * (LENGTH + STRIP), "tail": 0.0, "db": 2 * (LENGTH + STRIP)}
    for net, x in strap_x.items():
        y = bus_y[net]
        shapes.box("met3", x - TRUNK / 2, -0.4, x + TRUNK / 2, y + 0.5)
        shapes.cuts("via2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    # GATES
    npc_x = -dummy_left + 0.2
    for row_y in (near, far):
        shapes.box("npc", -npc_x, row_y - 0.3, npc_x, row_y + 0.3)
    for index, device in enumerate(PATTERN):
        x0 = x_left + STRIP + index * (LENGTH + STRIP)
        row_y = contact_row[device]
        shapes.box("poly", x0, y_bottom - 0.2, x0 + LENGTH, row_y + 0.35)
        shapes.cuts("licon", x0 + 0.2, row_y - 0.085, x0 + LENGTH - 0.2, row_y + 0.085)
        shapes.box("li1", x0 + 0.2, row_y - 0.25, x0 + LENGTH - 0.2, row_y + 0.25)
        shapes.cuts("mcon", x0 + 0.2, row_y - 0.085, x0 + LENGTH - 0.2, row_y + 0.085)

    # GATE BUSES AND TRUNKS
    # Both buses span the cell, and each drops to its own trunk alone: a on the left, b on the right.
    for device, row_y in contact_row.items():
        shapes.box("met1", trunk_left, row_y - 0.4, -trunk_left, row_y + 0.4)
        x = trunk_left + TRUNK / 2 if device == "A" else -trunk_left - TRUNK / 2
        shapes.box("met2", x - TRUNK / 2, -0.4, x + TRUNK / 2, row_y + 0.4)
        shapes.cuts("via1", x - 0.25, row_y - 0.25, x + 0.25, row_y + 0.25)

    # DUMMY FINGERS
    # Gate, source and drain go to vss on li1, which passes under the gate buses to the ring.
    for x0 in (dummy_left, -x_left + DUMMY_GAP):
        gate = x0 + STRIP
        for centre in (x0 + STRIP / 2, x0 + dummy - STRIP / 2):
            shapes.cuts("licon", centre - 0.085, y_bottom + 0.1, centre + 0.085, y_top - 0.1)
            shapes.box("li1", centre - 0.25, y_bottom, centre + 0.25, near + 0.25)
        shapes.box("poly", gate, y_bottom - 0.2, gate + LENGTH, near + 0.35)
        shapes.cuts("licon", gate + 0.2, near - 0.085, gate + LENGTH - 0.2, near + 0.085)
        outer = ring_inner - 0.3 if x0 < 0 else -ring_inner + 0.3
        shapes.box("li1", min(outer, x0 + 0.15), near - 0.25, max(outer, x0 + dummy - 0.15), near + 0.25)

    return shapes, ring_inner, far + 1.1, strap_x, trunk_left


def draw_ring(shapes, x_inner, y_inner):
    # P+ tap ring on vss, contacted all round up to met1. The strip across the middle keeps every
    # finger within the 15 um latch-up distance of a tap (LU.2).
    width = 0.6
    sides = [
        (-x_inner - width, -y_inner - width, -x_inner, y_inner + width),
        (x_inner, -y_inner - width, x_inner + width, y_inner + width),
        (-x_inner, -y_inner - width, x_inner, -y_inner),
        (-x_inner, y_inner, x_inner, y_inner + width),
        (-x_inner, -width / 2, x_inner, width / 2),
    ]
    for x0, y0, x1, y1 in sides:
        shapes.box("tap", x0, y0, x1, y1)
        shapes.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        shapes.box("li1", x0, y0, x1, y1)
        shapes.box("met1", x0, y0, x1, y1)
    for x0, y0, x1, y1 in sides[:2]:
        shapes.cuts("licon", x0 + 0.1, y0 + 0.3, x1 - 0.1, y1 - 0.3)
        shapes.cuts("mcon", x0 + 0.1, y0 + 0.3, x1 - 0.1, y1 - 0.3)
    for x0, y0, x1, y1 in sides[2:]:
        shapes.cuts("licon", x0 + 0.3, y0 + 0.1, x1 - 0.3, y1 - 0.1)
        shapes.cuts("mcon", x0 + 0.3, y0 + 0.1, x1 - 0.3, y1 - 0.1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default="build/layout/licurve_inpair.gds")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("licurve_inpair")

    half, ring_x, ring_y, strap_x, trunk_left = draw_half()
    half.write(layout, cell)
    half.write(layout, cell, db.Trans.R180)

    ring = Shapes()
    draw_ring(ring, -ring_x, ring_y)
    ring.write(layout, cell)

    # PORTS
    label(layout, cell, "met2", "a", trunk_left + TRUNK / 2, 0)
    label(layout, cell, "met2", "b", -trunk_left - TRUNK / 2, 0)
    label(layout, cell, "met3", "da", strap_x["da"], 10)
    label(layout, cell, "met3", "db", strap_x["db"], -10)
    label(layout, cell, "met3", "tail", strap_x["tail"], 0)
    label(layout, cell, "met1", "vss", ring_x - 0.3, 0)

    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    layout.write(args.output)


if __name__ == "__main__":
    main()
