import argparse
import os
from pathlib import Path

import klayout.db as db

# LAYERS
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),  # resistor body marker
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "rpm": (86, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

# CUT SIZE AND SPACING, um
CUTS = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via1": (0.15, 0.17),
    "via2": (0.20, 0.20),
}


# DRAWING HELPERS
def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell, name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cut_array(cell, name, x, y, columns, rows):
    size, space = CUTS[name]
    pitch = size + space
    x0 = x - (columns * pitch - space) / 2
    y0 = y - (rows * pitch - space) / 2
    for column in range(columns):
        for row in range(rows):
            left = x0 + column * pitch
            bottom = y0 + row * pitch
            box(cell, name, left, bottom, left + size, bottom + size)


def label(cell, metal, text, x, y, pin=None):
    # pin is the half side of a pin box under the text, or None for text alone
    if pin is not None:
        cell.shapes(cell.layout().layer(*PIN[metal])).insert(db.DBox(x - pin, y - pin, x + pin, y + pin))
    cell.shapes(cell.layout().layer(*TEXT[metal])).insert(db.DText(text, db.DTrans(x, y)))


def nm(value):
    # database units, on the 5 nm manufacturing grid
    return 5 * int(round(value * 200))


# PNP ARRAY
PNP_UNIT = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_PITCH = 6.7  # kit cell abutted on its boundary
PNP_CENTRE = 3.35  # emitter centre inside the unit
EMITTER_HALF = 1.525  # half side of the emitter's met1
TAP_IN, TAP_OUT = 0.130, 0.635  # collector tap ring, from the unit edge
LI_OUT = 0.625  # collector li1 ring, inner edge

# Q1 sits in the centre column, Q3 on the diagonal and Q2 around them. The plan is point-symmetric
# about the array centre, so every device has its centroid there. Bottom row first.
PNP_PLAN = [
    "22222",
    "22132",
    "23122",
    "22222",
]
PNP_NETS = {"1": "e1", "2": "e2", "3": "e3"}

# Row 0 and row 1 drop to the channel below them, rows 2 and 3 rise to the channel above, which
# keeps the wiring point-symmetric too. Track offsets are from the channel's centre line, positive
# towards the row that feeds it.
PNP_TRACK = {"e1": 0.9, "e2": -0.1, "e3": -1.1}
PNP_TRACK_WIDTH = 0.7
PNP_STUB_WIDTH = 1.0
PNP_TRUNK = {"e3": 1.5, "e1": 3.0, "e2": 4.5}  # met3 trunk centres, from the array's side
PNP_TRUNK_WIDTH = 1.0


def draw_pnp(layout):
    kit_gds = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp"
               / f"{PNP_UNIT}.gds")
    layout.read(str(kit_gds))
    unit = layout.cell(PNP_UNIT)
    top = layout.create_cell("licurve_pnp")

    rows = len(PNP_PLAN) + 2
    columns = len(PNP_PLAN[0]) + 2
    width = columns * PNP_PITCH
    height = rows * PNP_PITCH

    # UNITS AND DUMMY RING
    for column in range(columns):
        for row in range(rows):
            x, y = column * PNP_PITCH, row * PNP_PITCH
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
        x = column * PNP_PITCH
        box(top, "tap", x - TAP_OUT, TAP_IN, x + TAP_OUT, height - TAP_IN)
        box(top, "li1", x - LI_OUT, TAP_IN, x + LI_OUT, height - TAP_IN)
    for row in range(1, rows):
        y = row * PNP_PITCH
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
    for step in range(int((width - 2) / 0.36)):
        x = 1.0 + step * 0.36
        cut_array(top, "mcon", x, middle, 1, 1)
        cut_array(top, "mcon", x, height - middle, 1, 1)
    for step in range(int((height - 2) / 0.36)):
        y = 1.0 + step * 0.36
        cut_array(top, "mcon", middle, y, 1, 1)
        cut_array(top, "mcon", width - middle, y, 1, 1)
    label(top, "met1", "vss", width / 2, middle)

    # EMITTER STUBS AND CHANNEL BUSES
    channels = {}
    for plan_row, line in enumerate(PNP_PLAN):
        row = plan_row + 1
        down = plan_row < len(PNP_PLAN) / 2
        channel = row if down else row + 1
        sign = 1 if down else -1
        for plan_column, device in enumerate(line):
            net = PNP_NETS[device]
            channels.setdefault(channel, set()).add((net, sign))
            x = (plan_column + 1) * PNP_PITCH + PNP_CENTRE
            track = channel * PNP_PITCH + sign * PNP_TRACK[net]
            pad_edge = row * PNP_PITCH + PNP_CENTRE - sign * EMITTER_HALF
            end = track - sign * PNP_TRACK_WIDTH / 2
            box(top, "met1", x - PNP_STUB_WIDTH / 2, pad_edge, x + PNP_STUB_WIDTH / 2, end)
            cut_array(top, "via1", x, track, 2, 2)

    for channel, members in channels.items():
        for net, sign in members:
            y = channel * PNP_PITCH + sign * PNP_TRACK[net]
            left = PNP_TRUNK[net] - PNP_TRUNK_WIDTH / 2
            box(top, "met2", left, y - PNP_TRACK_WIDTH / 2, width - left, y + PNP_TRACK_WIDTH / 2)
            cut_array(top, "via2", PNP_TRUNK[net], y, 2, 1)
            cut_array(top, "via2", width - PNP_TRUNK[net], y, 2, 1)

    # TRUNKS ON MET3
    for net, offset in PNP_TRUNK.items():
        ends = [channel * PNP_PITCH + sign * PNP_TRACK[net] for channel, members in channels.items()
                for name, sign in members if name == net]
        bottom = min(ends) - PNP_TRACK_WIDTH / 2
        top_end = max(ends) + PNP_TRACK_WIDTH / 2
        for x in (offset, width - offset):
            box(top, "met3", x - PNP_TRUNK_WIDTH / 2, bottom, x + PNP_TRUNK_WIDTH / 2, top_end)
        label(top, "met3", net, offset, (bottom + top_end) / 2)
    return top


# RESISTOR UNITS
HEAD = 2.08  # contact slot of 2.0 um and 0.08 um of poly beyond it
SLOT = 0.19
BAR_SPACE = 0.48
TRACK_PITCH = 0.5
STRAP = 0.29  # met1 over a 0.17 um mcon with 0.06 um on every side
PAD = 0.32  # met1 and met2 around a 0.15 um via1
COLUMN = 0.32  # met2 riser


def strap(cell, x1, x2, y):
    box(cell, "met1", x1, y - STRAP / 2, x2, y + STRAP / 2)


def via(cell, x, y):
    square(cell, "via1", x, y, 0.15)
    square(cell, "met1", x, y, PAD)
    square(cell, "met2", x, y, PAD)


def riser(cell, x, y1, y2, width=COLUMN):
    box(cell, "met2", x - width / 2, y1, x + width / 2, y2)


def riser_pin(cell, name, x, y, height=1.0):
    riser(cell, x, y - height / 2, y + height / 2)
    cell.shapes(cell.layout().layer(*PIN["met2"])).insert(
        db.DBox(x - COLUMN / 2, y - height / 2, x + COLUMN / 2, y + height / 2))
    label(cell, "met2", name, x, y)


def slot_offsets(width):
    # Slots of 0.19 um at 0.52 um spacing, centred, as the kit's generator draws them
    count = max(int((width - 0.53 + 0.52) / (SLOT + 0.52) + 1e-9), 1)
    span = count * SLOT + (count - 1) * 0.52
    start = (width - span) / 2
    return [start + index * (SLOT + 0.52) for index in range(count)]


def mcon_offsets(width):
    count = max(int((width - 0.47) / 0.36), 0) + 1
    span = (count - 1) * 0.36 + 0.17
    start = (width - span) / 2
    return [start + index * 0.36 for index in range(count)]


class Bar:
    """One straight res_high_po unit: body of `length` between two contact heads."""

    def __init__(self, cell, x, y, width, length):
        self.cell, self.x, self.y, self.width, self.length = cell, x, y, width, length
        body = y + HEAD
        box(cell, "poly", x, y, x + width, body + length + HEAD)
        box(cell, "polyres", x, body, x + width, body + length)
        for offset in slot_offsets(width):
            box(cell, "licon", x + offset, body - 2.0, x + offset + SLOT, body)
            box(cell, "licon", x + offset, body + length, x + offset + SLOT, body + length + 2.0)
        box(cell, "li1", x, y, x + width, body + 0.08)
        box(cell, "li1", x, body + length - 0.08, x + width, body + length + HEAD)

    def track(self, end, index):
        if end == "bottom":
            return self.y + 0.3 + index * TRACK_PITCH
        return self.y + self.length + 2.36 + index * TRACK_PITCH

    def pad_span(self):
        offsets = mcon_offsets(self.width)
        return self.x + offsets[0] - 0.06, self.x + offsets[-1] + 0.17 + 0.06

    def contact(self, end, index):
        y = self.track(end, index)
        for offset in mcon_offsets(self.width):
            box(self.cell, "mcon", self.x + offset, y - 0.085, self.x + offset + 0.17, y + 0.085)
        strap(self.cell, *self.pad_span(), y)
        return y


def implants(cell, x1, y1, x2, y2):
    box(cell, "rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    box(cell, "psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    box(cell, "npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


def join(cell, bar, other, y):
    left, right = sorted([bar, other], key=lambda unit: unit.x)
    strap(cell, left.pad_span()[0], right.pad_span()[1], y)


def chain(cell, bars, index):
    """Series string over bars in the given order; enters at the first bottom head."""
    for number, bar in enumerate(bars):
        bar.contact("bottom", index)
        bar.contact("top", index)
        if number + 1 < len(bars):
            end = "top" if number % 2 == 0 else "bottom"
            join(cell, bar, bars[number + 1], bar.track(end, index))
    exit_end = "top" if len(bars) % 2 else "bottom"
    return bars[0].track("bottom", index), bars[-1].track(exit_end, index)


def reach(cell, bar, y, x):
    """Extend a head's strap sideways to a riser at x and drop a via there."""
    left, right = bar.pad_span()
    strap(cell, min(left, x - PAD / 2), max(right, x + PAD / 2), y)
    via(cell, x, y)


# SHORT ARRAY (R1 AND R_D)
SHORT_WIDTH, SHORT_LENGTH = 2.85, 1.6
SHORT_PITCH_X = SHORT_WIDTH + BAR_SPACE
SHORT_PITCH_Y = SHORT_LENGTH + 2 * HEAD + 0.6
SHORT_ROWS = 12
HALF_ROW = "DDADDBDDADDBD"  # A and B are the two R1 strings, D is R_D
SHORT_ROW = HALF_ROW + HALF_ROW[::-1]
STRINGS = {"A": "r1a", "B": "r1b", "D": "rd"}
SHORT_TRACKS = {"r1a": 0, "r1b": 1, "rd": 2, "vss": 3}
DROPPED = (5, 12)  # 216 places hold the 215 units of R_D, so one place near the centre is a dummy

# LONG ARRAY (R2A AND R2B)
LONG_WIDTH, LONG_LENGTH, TAIL_LENGTH = 0.35, 50.0, 31.0
LONG_PITCH = LONG_WIDTH + BAR_SPACE
LONG_PLACES = 84
LONG_TRACKS = {"r2a": 0, "r2b": 1, "vss": 2}


def long_string(place):
    # Left half ABAB, right half BABA: the same centroid for both strings
    even = place % 2 == 0
    if place < LONG_PLACES // 2:
        return "r2a" if even else "r2b"
    return "r2b" if even else "r2a"


def draw_rmatch(layout):
    cell = layout.create_cell("licurve_rmatch")
    x0, y0 = 0.0, 0.0
    columns = len(SHORT_ROW) + 2
    x1 = x0 + columns * SHORT_PITCH_X - BAR_SPACE
    short_top = y0 + (SHORT_ROWS - 1) * SHORT_PITCH_Y + SHORT_LENGTH + 2 * HEAD

    # Risers beside the short array, nearest first
    left = {"r1a": x0 - 1.0, "r1b": x0 - 1.6, "rd": x0 - 2.2, "b": x0 - 2.8, "e2": x0 - 3.4, "a": x0 - 4.0}
    right = {"r1a": x1 + 1.0, "r1b": x1 + 1.6, "rd": x1 + 2.2}
    vss_left = x0 + SHORT_WIDTH / 2
    vss_right = x1 - SHORT_WIDTH / 2

    # SHORT UNITS
    ends = {}
    for row in range(SHORT_ROWS):
        y = y0 + row * SHORT_PITCH_Y
        bars = [Bar(cell, x0 + column * SHORT_PITCH_X, y, SHORT_WIDTH, SHORT_LENGTH) for column in range(columns)]
        dummies = [bars[0], bars[-1]]
        members = {name: [] for name in STRINGS.values()}
        places = range(len(SHORT_ROW)) if row % 2 == 0 else reversed(range(len(SHORT_ROW)))
        for place in places:
            bar = bars[place + 1]
            if (row, place) == DROPPED:
                dummies.append(bar)
            else:
                members[STRINGS[SHORT_ROW[place]]].append(bar)
        for name, string in members.items():
            ends[row, name] = string[0], string[-1], *chain(cell, string, SHORT_TRACKS[name])
        for bar in dummies:
            bar.contact("bottom", SHORT_TRACKS["vss"])
            bar.contact("top", SHORT_TRACKS["vss"])
        for end in ("bottom", "top"):
            track = bars[0].track(end, SHORT_TRACKS["vss"])
            strap(cell, vss_left, vss_right, track)
            via(cell, vss_left, track)
            via(cell, vss_right, track)
    implants(cell, x0, y0, x1, short_top)

    # Rows alternate in direction, so each string leaves a row on the side where it enters the next
    for row in range(SHORT_ROWS - 1):
        side = right if row % 2 == 0 else left
        for name in STRINGS.values():
            _, last, _, exit_y = ends[row, name]
            first, _, entry_y, _ = ends[row + 1, name]
            reach(cell, last, exit_y, side[name])
            reach(cell, first, entry_y, side[name])
            riser(cell, side[name], min(exit_y, entry_y) - PAD / 2, max(exit_y, entry_y) + PAD / 2)

    # Terminals of the short array
    for name in ("r1a", "r1b"):
        first, _, entry_y, _ = ends[0, name]
        reach(cell, first, entry_y, left["b"])
        _, last, _, exit_y = ends[SHORT_ROWS - 1, name]
        reach(cell, last, exit_y, left["e2"])
    first, _, entry_y, _ = ends[0, "rd"]
    reach(cell, first, entry_y, left["rd"])
    riser_pin(cell, "rd", left["rd"], entry_y - 0.3)
    _, last, _, exit_y = ends[SHORT_ROWS - 1, "rd"]
    reach(cell, last, exit_y, vss_left)
    e2_ys = [ends[SHORT_ROWS - 1, name][3] for name in ("r1a", "r1b")]
    riser(cell, left["e2"], min(e2_ys) - PAD / 2, max(e2_ys) + PAD / 2)
    riser_pin(cell, "e2", left["e2"], max(e2_ys) + 0.5)

    # SUBSTRATE TAP
    tap_y = y0 - 1.795
    box(cell, "tap", x0, tap_y - 0.205, x1, tap_y + 0.205)
    box(cell, "psdm", x0 - 0.125, tap_y - 0.33, x1 + 0.125, tap_y + 0.33)
    box(cell, "li1", x0 + 0.04, tap_y - 0.165, x1 - 0.04, tap_y + 0.165)
    for step in range(int((x1 - x0 - 0.5) / 0.5) + 1):
        x = x0 + 0.25 + step * 0.5
        square(cell, "licon", x, tap_y, 0.17)
        square(cell, "mcon", x, tap_y, 0.17)
    strap(cell, x0, x1, tap_y)
    via(cell, vss_left, tap_y)
    via(cell, vss_right, tap_y)
    riser(cell, vss_right, tap_y - PAD / 2, short_top - 0.3, width=0.5)

    # LONG UNITS
    long_y = short_top + 2.0
    bars = {}
    for place in range(-1, LONG_PLACES + 1):
        x = x0 + (place + 1) * LONG_PITCH
        string = long_string(place) if 0 <= place < LONG_PLACES else "vss"
        tail = place in (LONG_PLACES - 2, LONG_PLACES - 1)
        length = TAIL_LENGTH if tail else LONG_LENGTH
        y = long_y + LONG_LENGTH - TAIL_LENGTH if tail else long_y
        bars[place] = (string, Bar(cell, x, y, LONG_WIDTH, length))
    long_top = long_y + LONG_LENGTH + 2 * HEAD
    implants(cell, x0, long_y, x0 + (LONG_PLACES + 2) * LONG_PITCH - BAR_SPACE, long_top)

    # The tails are top-aligned; a dummy under each keeps the column's surroundings as in the array
    vss_track = LONG_TRACKS["vss"]
    filler_length = (LONG_LENGTH - TAIL_LENGTH) - BAR_SPACE - 0.04 - 2 * HEAD
    for place in (LONG_PLACES - 2, LONG_PLACES - 1):
        string, tail = bars[place]
        filler = Bar(cell, tail.x, long_y, LONG_WIDTH, filler_length)
        filler.contact("bottom", vss_track)
        filler.contact("top", vss_track)
        tail_end = tail.contact("bottom", vss_track)
        box(cell, "met1", tail.x + 0.03, filler.track("bottom", vss_track), tail.x + 0.32, tail_end)

    for name in ("r2a", "r2b"):
        string = [bar for place, (owner, bar) in sorted(bars.items()) if owner == name]
        entry_y, _ = chain(cell, string, LONG_TRACKS[name])
        reach(cell, string[0], entry_y, left["a" if name == "r2a" else "b"])
    riser_pin(cell, "a", left["a"], bars[0][1].track("bottom", LONG_TRACKS["r2a"]) - 0.3)

    for place in (-1, LONG_PLACES):
        bar = bars[place][1]
        low = bar.contact("bottom", vss_track)
        high = bar.contact("top", vss_track)
        box(cell, "met1", bar.x + 0.03, low, bar.x + 0.32, high)
    for end in ("bottom", "top"):
        track = bars[-1][1].track(end, vss_track)
        strap(cell, bars[-1][1].pad_span()[0], bars[LONG_PLACES][1].pad_span()[1], track)

    # b joins R1 and R2B on one riser; vss climbs from the tap to the long array
    b_low = ends[0, "r1a"][2]
    b_high = bars[1][1].track("bottom", LONG_TRACKS["r2b"])
    riser(cell, left["b"], b_low - PAD / 2, b_high + PAD / 2)
    riser_pin(cell, "b", left["b"], (b_low + b_high) / 2)
    vss_high = bars[-1][1].track("bottom", vss_track)
    via(cell, vss_left, vss_high)
    riser(cell, vss_left, tap_y - PAD / 2, vss_high + PAD / 2, width=0.5)
    riser_pin(cell, "vss", vss_left, (short_top + long_y) / 2)
    return cell


# INPUT PAIR
class Shapes:
    """Boxes on the 5 nm grid, merged per layer and written once, so a half can be turned."""

    def __init__(self):
        self.regions = {name: db.Region() for name in LAYERS}

    def box(self, name, x0, y0, x1, y1):
        self.regions[name].insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def cuts(self, name, x0, y0, x1, y1):
        # Fill the box with as many cuts as fit, centred, so the enclosure is set by the box.
        size, space = CUTS[name]
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
        bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                x = round((left + column * pitch) * 200) / 200
                y = round((bottom + row * pitch) * 200) / 200
                self.box(name, x, y, x + size, y + size)

    def write(self, cell, trans=db.Trans()):
        for name, region in self.regions.items():
            cell.shapes(layer(cell, name)).insert(region.merged().transformed(trans))


FINGER_LENGTH = 3.0     # gate length of every finger
FINGER_WIDTH = 25.0     # twelve fingers per device make w=300
STRIP = 0.8             # source or drain strip between two gates
DUMMY_GAP = 0.6         # diffusion break before each dummy finger
ROW_GAP = 1.8           # between the two rows, holds the middle tap
PATTERN = "ABBAABBAABBA"  # upper row, the lower row is this row turned by 180 degrees
GATE_TRUNK = 0.8        # width of the gate trunks and the met3 straps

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


def draw_pair_half():
    shapes = Shapes()
    fingers = len(PATTERN)
    active = STRIP + fingers * (FINGER_LENGTH + STRIP)
    x_left = -active / 2
    y_bottom = ROW_GAP / 2
    y_top = y_bottom + FINGER_WIDTH

    # gate contact rows, near one for A, far one for B
    near = y_top + 0.7
    far = y_top + 2.0
    contact_row = {"A": near, "B": far}

    # dummy islands and trunks
    dummy = 2 * STRIP + FINGER_LENGTH
    dummy_left = x_left - DUMMY_GAP - dummy
    trunk_left = dummy_left - 0.4 - GATE_TRUNK
    ring_inner = trunk_left - 1.0

    # DIFFUSION AND IMPLANT
    shapes.box("diff", x_left, y_bottom, -x_left, y_top)
    for x0 in (dummy_left, -x_left + DUMMY_GAP):
        shapes.box("diff", x0, y_bottom, x0 + dummy, y_top)
    shapes.box("nsdm", dummy_left - 0.125, y_bottom - 0.125, -dummy_left + 0.125, y_top + 0.125)

    # SOURCE AND DRAIN STRIPS
    nets = strip_nets(PATTERN)
    step = round(FINGER_WIDTH / 3, 1)
    bus_y = {"da": y_bottom + FINGER_WIDTH / 2 + step, "tail": y_bottom + FINGER_WIDTH / 2,
             "db": y_bottom + FINGER_WIDTH / 2 - step}
    for index, net in enumerate(nets):
        x0 = x_left + index * (FINGER_LENGTH + STRIP)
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
    strap_x = {"da": -2 * (FINGER_LENGTH + STRIP), "tail": 0.0, "db": 2 * (FINGER_LENGTH + STRIP)}
    for net, x in strap_x.items():
        y = bus_y[net]
        shapes.box("met3", x - GATE_TRUNK / 2, -0.4, x + GATE_TRUNK / 2, y + 0.5)
        shapes.cuts("via2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    # GATES
    npc_x = -dummy_left + 0.2
    for row_y in (near, far):
        shapes.box("npc", -npc_x, row_y - 0.3, npc_x, row_y + 0.3)
    for index, device in enumerate(PATTERN):
        x0 = x_left + STRIP + index * (FINGER_LENGTH + STRIP)
        row_y = contact_row[device]
        shapes.box("poly", x0, y_bottom - 0.2, x0 + FINGER_LENGTH, row_y + 0.35)
        shapes.cuts("licon", x0 + 0.2, row_y - 0.085, x0 + FINGER_LENGTH - 0.2, row_y + 0.085)
        shapes.box("li1", x0 + 0.2, row_y - 0.25, x0 + FINGER_LENGTH - 0.2, row_y + 0.25)
        shapes.cuts("mcon", x0 + 0.2, row_y - 0.085, x0 + FINGER_LENGTH - 0.2, row_y + 0.085)

    # GATE BUSES AND TRUNKS
    # Both buses span the cell, and each drops to its own trunk alone: a on the left, b on the right.
    for device, row_y in contact_row.items():
        shapes.box("met1", trunk_left, row_y - 0.4, -trunk_left, row_y + 0.4)
        x = trunk_left + GATE_TRUNK / 2 if device == "A" else -trunk_left - GATE_TRUNK / 2
        shapes.box("met2", x - GATE_TRUNK / 2, -0.4, x + GATE_TRUNK / 2, row_y + 0.4)
        shapes.cuts("via1", x - 0.25, row_y - 0.25, x + 0.25, row_y + 0.25)

    # DUMMY FINGERS
    # Gate, source and drain go to vss on li1, which passes under the gate buses to the ring.
    for x0 in (dummy_left, -x_left + DUMMY_GAP):
        gate = x0 + STRIP
        for centre in (x0 + STRIP / 2, x0 + dummy - STRIP / 2):
            shapes.cuts("licon", centre - 0.085, y_bottom + 0.1, centre + 0.085, y_top - 0.1)
            shapes.box("li1", centre - 0.25, y_bottom, centre + 0.25, near + 0.25)
        shapes.box("poly", gate, y_bottom - 0.2, gate + FINGER_LENGTH, near + 0.35)
        shapes.cuts("licon", gate + 0.2, near - 0.085, gate + FINGER_LENGTH - 0.2, near + 0.085)
        outer = ring_inner - 0.3 if x0 < 0 else -ring_inner + 0.3
        shapes.box("li1", min(outer, x0 + 0.15), near - 0.25, max(outer, x0 + dummy - 0.15), near + 0.25)

    return shapes, ring_inner, far + 1.1, strap_x, trunk_left


def draw_pair_ring(shapes, x_inner, y_inner):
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


def draw_inpair(layout):
    cell = layout.create_cell("licurve_inpair")
    half, ring_x, ring_y, strap_x, trunk_left = draw_pair_half()
    half.write(cell)
    half.write(cell, db.Trans.R180)

    ring = Shapes()
    draw_pair_ring(ring, -ring_x, ring_y)
    ring.write(cell)

    # PORTS
    label(cell, "met2", "a", nm(trunk_left + GATE_TRUNK / 2) / 1000, 0, pin=0.3)
    label(cell, "met2", "b", nm(-trunk_left - GATE_TRUNK / 2) / 1000, 0, pin=0.3)
    label(cell, "met3", "da", strap_x["da"], 10, pin=0.3)
    label(cell, "met3", "db", strap_x["db"], -10, pin=0.3)
    label(cell, "met3", "tail", strap_x["tail"], 0, pin=0.3)
    label(cell, "met1", "vss", nm(ring_x - 0.3) / 1000, 0, pin=0.3)
    return cell


# MAIN
CELLS = {"licurve_pnp": draw_pnp, "licurve_rmatch": draw_rmatch, "licurve_inpair": draw_inpair}


def main():
    parser = argparse.ArgumentParser(prog="python3 tools/layout.py")
    parser.add_argument("--output-dir", type=Path, default=Path("build/layout"))
    parser.add_argument("cells", nargs="*", metavar="CELL", help=f"cells to draw, default all of {', '.join(CELLS)}")
    args = parser.parse_args()
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"no cell named {unknown[0]}")

    args.output_dir.mkdir(parents=True, exist_ok=True)
    for name in args.cells or CELLS:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = CELLS[name](layout)
        path = args.output_dir / f"{name}.gds"
        layout.write(str(path))
        box_um = cell.dbbox()
        print(f"{name}: {box_um.width():.2f} x {box_um.height():.2f} um, {path}")


if __name__ == "__main__":
    main()
