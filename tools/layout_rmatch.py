#!/usr/bin/env python3
import argparse
from pathlib import Path

import klayout.db as db

# LAYERS
LAYERS = {
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),  # resistor body marker
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "rpm": (86, 20),
    "psdm": (94, 20),
    "npc": (95, 20),
}

# RULES
HEAD = 2.08  # contact slot of 2.0 um and 0.08 um of poly beyond it
SLOT = 0.19
BAR_SPACE = 0.48
TRACK_PITCH = 0.5
STRAP = 0.29  # met1 over a 0.17 um mcon with 0.06 um on every side
PAD = 0.32  # met1 and met2 around a 0.15 um via1
COLUMN = 0.32  # met2 riser


# DRAWING HELPERS
class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layers[layer]).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def strap(self, x1, x2, y):
        self.box("met1", x1, y - STRAP / 2, x2, y + STRAP / 2)

    def via(self, x, y):
        self.square("via1", x, y, 0.15)
        self.square("met1", x, y, PAD)
        self.square("met2", x, y, PAD)

    def riser(self, x, y1, y2, width=COLUMN):
        self.box("met2", x - width / 2, y1, x + width / 2, y2)

    def pin(self, name, x, y, height=1.0):
        self.riser(x, y - height / 2, y + height / 2)
        self.box("met2_pin", x - COLUMN / 2, y - height / 2, x + COLUMN / 2, y + height / 2)
        self.cell.shapes(self.layers["met2_label"]).insert(db.DText(name, db.DTrans(x, y)))

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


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

    def __init__(self, canvas, x, y, width, length):
        self.canvas, self.x, self.y, self.width, self.length = canvas, x, y, width, length
        body = y + HEAD
        canvas.box("poly", x, y, x + width, body + length + HEAD)
        canvas.box("polyres", x, body, x + width, body + length)
        for offset in slot_offsets(width):
            canvas.box("licon", x + offset, body - 2.0, x + offset + SLOT, body)
            canvas.box("licon", x + offset, body + length, x + offset + SLOT, body + length + 2.0)
        canvas.box("li", x, y, x + width, body + 0.08)
        canvas.box("li", x, body + length - 0.08, x + width, body + length + HEAD)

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
            self.canvas.box("mcon", self.x + offset, y - 0.085, self.x + offset + 0.17, y + 0.085)
        self.canvas.strap(*self.pad_span(), y)
        return y


def implants(canvas, x1, y1, x2, y2):
    canvas.box("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    canvas.box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    canvas.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


def join(canvas, bar, other, y):
    left, right = sorted([bar, other], key=lambda unit: unit.x)
    canvas.strap(left.pad_span()[0], right.pad_span()[1], y)


def chain(canvas, bars, index):
    """Series string over bars in the given order; enters at the first bottom head."""
    for number, bar in enumerate(bars):
        bar.contact("bottom", index)
        bar.contact("top", index)
        if number + 1 < len(bars):
            end = "top" if number % 2 == 0 else "bottom"
            join(canvas, bar, bars[number + 1], bar.track(end, index))
    exit_end = "top" if len(bars) % 2 else "bottom"
    return bars[0].track("bottom", index), bars[-1].track(exit_end, index)


def reach(canvas, bar, y, x):
    """Extend a head's strap sideways to a riser at x and drop a via there."""
    left, right = bar.pad_span()
    canvas.strap(min(left, x - PAD / 2), max(right, x + PAD / 2), y)
    canvas.via(x, y)


# SHORT ARRAY (R1 AND R_D)
SHORT_WIDTH, SHORT_LENGTH = 2.85, 1.6
SHORT_PITCH_X = SHORT_WIDTH + BAR_SPACE
SHORT_PITCH_Y = SHORT_LENGTH + 2 * HEAD + 0.6
ROWS = 12
HALF_ROW = "DDADDBDDADDBD"  # A and B are the two R1 strings, D is R_D
ROW = HALF_ROW + HALF_ROW[::-1]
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


def draw(canvas):
    x0, y0 = 0.0, 0.0
    columns = len(ROW) + 2
    x1 = x0 + columns * SHORT_PITCH_X - BAR_SPACE
    short_top = y0 + (ROWS - 1) * SHORT_PITCH_Y + SHORT_LENGTH + 2 * HEAD

    # Risers beside the short array, nearest first
    left = {"r1a": x0 - 1.0, "r1b": x0 - 1.6, "rd": x0 - 2.2, "b": x0 - 2.8, "e2": x0 - 3.4, "a": x0 - 4.0}
    right = {"r1a": x1 + 1.0, "r1b": x1 + 1.6, "rd": x1 + 2.2}
    vss_left = x0 + SHORT_WIDTH / 2
    vss_right = x1 - SHORT_WIDTH / 2

    # SHORT UNITS
    ends = {}
    for row in range(ROWS):
        y = y0 + row * SHORT_PITCH_Y
        bars = [Bar(canvas, x0 + column * SHORT_PITCH_X, y, SHORT_WIDTH, SHORT_LENGTH) for column in range(columns)]
        dummies = [bars[0], bars[-1]]
        members = {name: [] for name in STRINGS.values()}
        places = range(len(ROW)) if row % 2 == 0 else reversed(range(len(ROW)))
        for place in places:
            bar = bars[place + 1]
            if (row, place) == DROPPED:
                dummies.append(bar)
            else:
                members[STRINGS[ROW[place]]].append(bar)
        for name, string in members.items():
            ends[row, name] = string[0], string[-1], *chain(canvas, string, SHORT_TRACKS[name])
        for bar in dummies:
            bar.contact("bottom", SHORT_TRACKS["vss"])
            bar.contact("top", SHORT_TRACKS["vss"])
        for end in ("bottom", "top"):
            track = bars[0].track(end, SHORT_TRACKS["vss"])
            canvas.strap(vss_left, vss_right, track)
            canvas.via(vss_left, track)
            canvas.via(vss_right, track)
    implants(canvas, x0, y0, x1, short_top)

    # Rows alternate in direction, so each string leaves a row on the side where it enters the next
    for row in range(ROWS - 1):
        side = right if row % 2 == 0 else left
        for name in STRINGS.values():
            _, last, _, exit_y = ends[row, name]
            first, _, entry_y, _ = ends[row + 1, name]
            reach(canvas, last, exit_y, side[name])
            reach(canvas, first, entry_y, side[name])
            canvas.riser(side[name], min(exit_y, entry_y) - PAD / 2, max(exit_y, entry_y) + PAD / 2)

    # Terminals of the short array
    for name in ("r1a", "r1b"):
        first, _, entry_y, _ = ends[0, name]
        reach(canvas, first, entry_y, left["b"])
        _, last, _, exit_y = ends[ROWS - 1, name]
        reach(canvas, last, exit_y, left["e2"])
    first, _, entry_y, _ = ends[0, "rd"]
    reach(canvas, first, entry_y, left["rd"])
    canvas.pin("rd", left["rd"], entry_y - 0.3)
    _, last, _, exit_y = ends[ROWS - 1, "rd"]
    reach(canvas, last, exit_y, vss_left)
    e2_ys = [ends[ROWS - 1, name][3] for name in ("r1a", "r1b")]
    canvas.riser(left["e2"], min(e2_ys) - PAD / 2, max(e2_ys) + PAD / 2)
    canvas.pin("e2", left["e2"], max(e2_ys) + 0.5)

    # SUBSTRATE TAP
    tap_y = y0 - 1.795
    canvas.box("tap", x0, tap_y - 0.205, x1, tap_y + 0.205)
    canvas.box("psdm", x0 - 0.125, tap_y - 0.33, x1 + 0.125, tap_y + 0.33)
    canvas.box("li", x0 + 0.04, tap_y - 0.165, x1 - 0.04, tap_y + 0.165)
    steps = int((x1 - x0 - 0.5) / 0.5)
    for step in range(steps + 1):
        x = x0 + 0.25 + step * 0.5
        canvas.square("licon", x, tap_y, 0.17)
        canvas.square("mcon", x, tap_y, 0.17)
    canvas.strap(x0, x1, tap_y)
    canvas.via(vss_left, tap_y)
    canvas.via(vss_right, tap_y)
    canvas.riser(vss_right, tap_y - PAD / 2, short_top - 0.3, width=0.5)

    # LONG UNITS
    long_y = short_top + 2.0
    bars = {}
    for place in range(-1, LONG_PLACES + 1):
        x = x0 + (place + 1) * LONG_PITCH
        string = long_string(place) if 0 <= place < LONG_PLACES else "vss"
        tail = place in (LONG_PLACES - 2, LONG_PLACES - 1)
        length = TAIL_LENGTH if tail else LONG_LENGTH
        y = long_y + LONG_LENGTH - TAIL_LENGTH if tail else long_y
        bars[place] = (string, Bar(canvas, x, y, LONG_WIDTH, length))
    long_top = long_y + LONG_LENGTH + 2 * HEAD
    implants(canvas, x0, long_y, x0 + (LONG_PLACES + 2) * LONG_PITCH - BAR_SPACE, long_top)

    # The tails are top-aligned; a dummy under each keeps the column's surroundings as in the array
    vss_track = LONG_TRACKS["vss"]
    filler_length = (LONG_LENGTH - TAIL_LENGTH) - BAR_SPACE - 0.04 - 2 * HEAD
    for place in (LONG_PLACES - 2, LONG_PLACES - 1):
        string, tail = bars[place]
        filler = Bar(canvas, tail.x, long_y, LONG_WIDTH, filler_length)
        filler.contact("bottom", vss_track)
        filler.contact("top", vss_track)
        tail_end = tail.contact("bottom", vss_track)
        canvas.box("met1", tail.x + 0.03, filler.track("bottom", vss_track), tail.x + 0.32, tail_end)

    for name in ("r2a", "r2b"):
        string = [bar for place, (owner, bar) in sorted(bars.items()) if owner == name]
        entry_y, _ = chain(canvas, string, LONG_TRACKS[name])
        reach(canvas, string[0], entry_y, left["a" if name == "r2a" else "b"])
    canvas.pin("a", left["a"], bars[0][1].track("bottom", LONG_TRACKS["r2a"]) - 0.3)

    for place in (-1, LONG_PLACES):
        bar = bars[place][1]
        low = bar.contact("bottom", vss_track)
        high = bar.contact("top", vss_track)
        canvas.box("met1", bar.x + 0.03, low, bar.x + 0.32, high)
    for end in ("bottom", "top"):
        track = bars[-1][1].track(end, vss_track)
        canvas.strap(bars[-1][1].pad_span()[0], bars[LONG_PLACES][1].pad_span()[1], track)

    # b joins R1 and R2B on one riser; vss climbs from the tap to the long array
    b_low = ends[0, "r1a"][2]
    b_high = bars[1][1].track("bottom", LONG_TRACKS["r2b"])
    canvas.riser(left["b"], b_low - PAD / 2, b_high + PAD / 2)
    canvas.pin("b", left["b"], (b_low + b_high) / 2)
    vss_high = bars[-1][1].track("bottom", vss_track)
    canvas.via(vss_left, vss_high)
    canvas.riser(vss_left, tap_y - PAD / 2, vss_high + PAD / 2, width=0.5)
    canvas.pin("vss", vss_left, (short_top + long_y) / 2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default="build/layout/licurve_rmatch.gds")
    args = parser.parse_args()
    canvas = Canvas("licurve_rmatch")
    draw(canvas)
    canvas.write(args.output)


if __name__ == "__main__":
    main()
