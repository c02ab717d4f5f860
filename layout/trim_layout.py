#!/usr/bin/env python3
# Ludref trim layout

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "ip" / "ludref_trim.spice"
OUTPUT = ROOT / "build" / "gds" / "ludref_trim.gds"
CELL_NAME = "ludref_trim"

sys.path.insert(0, str(ROOT / "ip"))
sys.path.insert(0, str(ROOT / "layout"))
import ludref_trim  # noqa: E402
from dvcc_layout import read_netlist, spice_value  # noqa: E402
from kit import (ACTIVE, CONTACT, LABEL_DATATYPE, METAL1, METAL2, METAL3, POLY, PSD, THICK_OXIDE, VIA1,  # noqa: E402
                 RING_WIDTH, VIA2, PCellVariants, kit_library, snap, substrate_ring)

# String field
# Units sit at the core's 1.9 um pitch. Rows are stacked with their pSD
# abutting, which leaves 0.36 um of poly and Metal1 between facing heads.
UNIT_PITCH = 1.9
SEGMENTS_PER_ROW = 13
FIELD_TO_RING = 1.2

# Tap slots
# Every tap rises to the tree on its own Metal3 line. Taps of different rows
# at the same place along the row are offset by row, so that the taps of up
# to three rows stay 0.55 um apart.
SLOT_PITCH = 0.55
SLOT_WIDTH = 0.26

# Tree
# A pair is one nmosHV with two fingers: child 0, the TB finger, the parent,
# the T finger and child 1. Its TB gate is contacted above the active and
# its T gate below.
PAIR_GAP = 1.04
GATE_LIFT = 0.3
CONTACT_SIZE = 0.16
POLY_ENCLOSURE = 0.07
GATE_PAD = (0.3, 0.36)
TRACK_WIDTH = 0.24
TAP_TRACK_PITCH = 0.5
TRACK_SPACE = 0.3
GATE_TRACK_PITCH = 0.65
CHANNEL_TRACK_PITCH = 0.5
CHANNEL_GAP = 0.6
OXIDE_MARGIN = 0.4

# Vias and pads
VIA_SIZE = 0.19
VIA_LANDING = (0.26, 0.36)
# the stack's Metal2 is flat, so stacks on facing heads of two rows keep their space
VIA_STACK_PAD = (0.6, 0.26)
TRACK_END = 0.2
PORT_PAD = 1.0


class Canvas:
    def __init__(self):
        self.db, self.library = kit_library()
        self.layout = self.db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(CELL_NAME)
        self.variant = PCellVariants(self.library, self.layout)

    def boxes(self, pcell, params, layer):
        cell = self.layout.cell(self.variant(pcell, params))
        region = self.db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return sorted((box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001)
                      for box in (polygon.bbox() for polygon in region.each()))

    def place(self, pcell, params, x, y):
        self.cell.insert(self.db.DCellInstArray(self.variant(pcell, params), self.db.DTrans(x, y)))

    def rect(self, layer, x1, y1, x2, y2):
        box = self.db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def centred(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def horizontal(self, layer, x1, x2, y, width=TRACK_WIDTH):
        low, high = sorted((x1, x2))
        self.rect(layer, low - TRACK_END, y - width / 2, high + TRACK_END, y + width / 2)

    def vertical(self, layer, x, y1, y2, width):
        self.rect(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def via1(self, x, y):
        self.centred(VIA1, x, y, VIA_SIZE, VIA_SIZE)
        self.centred(METAL1, x, y, *VIA_LANDING)

    def via2(self, x, y):
        self.centred(VIA2, x, y, VIA_SIZE, VIA_SIZE)

    def stack(self, x, y):
        # Metal1 to Metal3, on a strap or ring that carries the Metal1 landing
        self.centred(VIA1, x, y, VIA_SIZE, VIA_SIZE)
        self.centred(METAL2, x, y, *VIA_STACK_PAD)
        self.centred(VIA2, x, y, VIA_SIZE, VIA_SIZE)

    def label(self, layer, text, x, y):
        index = self.layout.layer(layer[0], LABEL_DATATYPE)
        self.cell.shapes(index).insert(self.db.DText(text, self.db.DTrans(x, y)))


# Sizes from the netlist

def sizes():
    _, devices = read_netlist(NETLIST, CELL_NAME)
    resistors = [device for device in devices.values() if device.model == "rppd"]
    switches = [device for device in devices.values() if device.model == "sg13_hv_nmos"]
    expected = (ludref_trim.SEGMENTS * ludref_trim.PARALLEL, 2 * (2 ** ludref_trim.BITS - 1))
    if (len(resistors), len(switches)) != expected:
        sys.exit(f"trim_layout: {NETLIST.name} holds {len(resistors)} units and {len(switches)} switches, "
                 f"the generator {expected[0]} and {expected[1]}; run make schematics")
    units = {(device.params["w"], device.params["l"]) for device in resistors}
    widths = {(device.params["w"], device.params["l"]) for device in switches}
    if len(units) != 1 or len(widths) != 1:
        sys.exit("trim_layout: the string needs one unit size and the tree one switch size")
    (unit_w, unit_l), = units
    (switch_w, switch_l), = widths
    unit = {"w": unit_w, "l": unit_l, "b": "0"}
    switch = {"w": f"{2 * spice_value(switch_w) * 1e6:g}u", "l": switch_l, "ng": "2"}
    return unit, switch


# String

class String:
    """Segments of two units side by side, in rows that turn at the ends.

    Row 0 runs from right to left. The taps then meet the tree's level 1
    pairs in nearly the same order along x, so that the tap channel needs
    half the tracks.
    """

    def __init__(self, canvas, unit, x0, y0):
        self.canvas = canvas
        self.unit = unit
        self.per_row = SEGMENTS_PER_ROW
        assert self.per_row % 2, "an odd segment count per row ends each row at the top strap"
        self.columns = 2 * self.per_row
        self.rows = -(-ludref_trim.SEGMENTS // self.per_row)
        heads = canvas.boxes("rppd", unit, METAL1)
        self.head = {"bottom": heads[0], "top": heads[-1]}
        extent = canvas.boxes("rppd", unit, PSD)[0]
        assert abs(spice_value(unit["w"]) - 1e-6) < 1e-12, "the unit pitch is drawn for a 1 um wide unit"
        self.row_pitch = extent[3] - extent[1]
        self.x0 = x0 - extent[0]
        self.y0 = y0 - extent[1]
        self.box = (x0, y0, self.unit_x(self.columns) + extent[2], self.row_y(self.rows - 1) + extent[3])

    def unit_x(self, column):
        # column -1 and self.columns hold the end dummies
        return self.x0 + (column + 1) * UNIT_PITCH

    def row_y(self, row):
        return self.y0 + row * self.row_pitch

    def head_y(self, row, side):
        box = self.head[side]
        return self.row_y(row) + (box[1] + box[3]) / 2

    def head_span(self, column):
        box = self.head["bottom"]
        return self.unit_x(column) + box[0], self.unit_x(column) + box[2]

    def place(self, segment):
        """Row, columns and the sides of the lower and upper nodes of segment 1, 2, ..."""
        row, position = divmod(segment - 1, self.per_row)
        slot = position if row % 2 == 1 else self.per_row - 1 - position
        sides = ("bottom", "top") if position % 2 == 0 else ("top", "bottom")
        return row, (2 * slot, 2 * slot + 1), sides

    def draw(self):
        canvas = self.canvas
        for row in range(self.rows):
            for column in range(-1, self.columns + 1):
                canvas.place("rppd", self.unit, self.unit_x(column), self.row_y(row))

        # collect each node's heads by row and side
        heads = {}
        for segment in range(1, ludref_trim.SEGMENTS + 1):
            row, columns, (lower, upper) = self.place(segment)
            for node, side in ((segment - 1, lower), (segment, upper)):
                heads.setdefault(node, {}).setdefault((row, side), set()).update(columns)

        # strap each node's heads, and join a node that turns into the next row
        straps = {}
        for node, groups in heads.items():
            for (row, side), columns in groups.items():
                left = self.head_span(min(columns))[0]
                right = self.head_span(max(columns))[1]
                box = self.head[side]
                canvas.rect(METAL1, left, self.row_y(row) + box[1], right, self.row_y(row) + box[3])
                straps.setdefault(node, []).append((row, side, left, right))
            if len(groups) == 2:
                row = min(row for row, _ in groups)
                columns = groups[row, "top"]
                left, right = self.head_span(min(columns))[0], self.head_span(max(columns))[1]
                canvas.rect(METAL1, left, self.head_y(row, "top"), right, self.head_y(row + 1, "bottom"))

        # short the fill units of the last row with the end dummy beside them
        used = {column for node in heads.values() for (row, _), columns in node.items()
                if row == self.rows - 1 for column in columns}
        fill = [column for column in range(self.columns) if column not in used]
        if fill:
            dummy = self.columns if max(fill) == self.columns - 1 else -1
            low, high = min(fill + [dummy]), max(fill + [dummy])
            row = self.rows - 1
            canvas.rect(METAL1, self.head_span(low)[0], self.row_y(row) + self.head["bottom"][1],
                        self.head_span(high)[1], self.row_y(row) + self.head["top"][3])

        print(f"  string: {self.rows} rows of {self.per_row} segments, {ludref_trim.SEGMENTS} segments "
              f"of {ludref_trim.PARALLEL} units, {len(fill)} fill units and {2 * self.rows} end dummies")
        return straps, len(fill)

    def dummy_lines(self, ring_top):
        # Metal1 down each dummy column to the ring below
        top = self.row_y(self.rows - 1) + self.head["top"][3]
        for column in (-1, self.columns):
            left, right = self.head_span(column)
            self.canvas.rect(METAL1, left, ring_top, right, top)


def tap_slots(string, straps):
    """Tap number -> (node, x, y) of its via stack, on the strap in its lowest row."""
    taps = {}
    for tap in range(2 ** ludref_trim.BITS):
        node = ludref_trim.TAP_BASE + tap
        row, side, left, right = min(straps[node])
        taps[tap] = (node, row, side, left, right)
    rows = sorted({row for _, row, *_ in taps.values()})
    slots = {}
    for tap, (node, row, side, left, right) in taps.items():
        offset = (rows.index(row) - (len(rows) - 1) / 2) * SLOT_PITCH
        x = snap((left + right) / 2 + offset)
        assert left + VIA_STACK_PAD[0] / 2 <= x <= right - VIA_STACK_PAD[0] / 2, f"tap {tap} falls off its strap"
        slots[tap] = (node, x, string.head_y(row, side))
    xs = sorted(x for _, x, _ in slots.values())
    assert all(b - a >= SLOT_PITCH - 1e-6 for a, b in zip(xs, xs[1:])), "two tap slots are too close"
    return slots


# Tree

class Pair:
    """Offsets in a pair from the lower left corner of its active, read from the PCell."""

    def __init__(self, canvas, switch):
        self.canvas = canvas
        self.switch = switch
        self.active = canvas.boxes("nmosHV", switch, ACTIVE)[0]
        stripes = canvas.boxes("nmosHV", switch, METAL1)
        self.fingers = canvas.boxes("nmosHV", switch, POLY)
        assert len(stripes) == 3 and len(self.fingers) == 2, "a pair has three stripes and two fingers"
        self.stripes = [(box[0] + box[2]) / 2 for box in stripes]
        self.stripe_width = stripes[0][2] - stripes[0][0]
        self.gate_x = [(box[0] + box[2]) / 2 for box in self.fingers]
        reach = GATE_LIFT + CONTACT_SIZE / 2
        self.gate_y = [self.active[3] + reach, self.active[1] - reach]
        self.pitch = self.active[2] - self.active[0] + PAIR_GAP

    def draw(self, x, y):
        # place the pair and contact the TB finger above, the T finger below
        canvas = self.canvas
        canvas.place("nmosHV", self.switch, x, y)
        for finger, gate_x, gate_y, above in zip(self.fingers, self.gate_x, self.gate_y, (True, False)):
            end = gate_y + (1 if above else -1) * (CONTACT_SIZE / 2 + POLY_ENCLOSURE)
            start = finger[3] - 0.01 if above else finger[1] + 0.01
            canvas.rect(POLY, x + finger[0], y + start, x + finger[2], y + end)
            canvas.centred(CONTACT, x + gate_x, y + gate_y, CONTACT_SIZE, CONTACT_SIZE)
            canvas.centred(METAL1, x + gate_x, y + gate_y, *GATE_PAD)

    def stripe(self, x, y_from, y_to):
        # extend a source or drain stripe on Metal1 and land a via on its end
        self.canvas.vertical(METAL1, x, y_from, y_to, self.stripe_width)
        self.canvas.via1(x, y_to)


def tree_positions():
    """Position of every pair in pair pitches: level 1 at whole numbers, the rest in order between them."""
    positions = {}
    for level in range(1, ludref_trim.BITS + 1):
        span = 2 ** (level - 1)
        for index in range(2 ** (ludref_trim.BITS - level)):
            positions[level, index] = index * span + (span - 1) / 2
    return positions


def share_tracks(spans):
    """Track number of each span, lowest left end first, on the first track that it clears."""
    ends, tracks = [], {}
    for key, (left, right) in sorted(spans.items(), key=lambda item: item[1]):
        for number, end in enumerate(ends):
            if left - TRACK_END > end + TRACK_END + TRACK_SPACE:
                break
        else:
            number = len(ends)
            ends.append(None)
        ends[number] = right
        tracks[key] = number
    return tracks


def draw_tree(canvas, switch, slots, x0, y0):
    """Draw the tree above y0 and return its gate tracks, VREF track and box."""
    bits = ludref_trim.BITS
    pairs = 2 ** (bits - 1)
    positions = tree_positions()
    shape = Pair(canvas, switch)
    active = shape.active
    stripes = shape.stripes
    (gate_a_x, gate_b_x), (gate_a_y, gate_b_y) = shape.gate_x, shape.gate_y
    margin = PAIR_GAP / 2 - active[0]

    def pair_x(level, index):
        return x0 + margin + positions[level, index] * shape.pitch

    # tap channel, TOP alone on the lowest track so that it can run on to its pad
    taps = len(slots)
    spans = {tap: sorted((slots[tap][1], pair_x(1, tap // 2) + stripes[2 * (tap % 2)])) for tap in slots}
    tracks = share_tracks({tap: span for tap, span in spans.items() if tap != taps - 1})
    track_y = {tap: y0 + (track + 1) * TAP_TRACK_PITCH for tap, track in tracks.items()}
    track_y[taps - 1] = y0

    # rows, with the gate tracks below and above each
    lower_y = max(track_y.values()) + CHANNEL_GAP - gate_b_y
    upper_y = lower_y + gate_a_y + 2 * CHANNEL_GAP + (bits - 2) * GATE_TRACK_PITCH - gate_b_y
    row_y = {level: lower_y if level == 1 else upper_y for level in range(1, bits + 1)}
    gate_tracks = {"T0": lower_y + gate_b_y, "TB0": lower_y + gate_a_y}
    for bit in range(1, bits):
        gate_tracks[f"T{bit}"] = upper_y + gate_b_y - (bit - 1) * GATE_TRACK_PITCH
        gate_tracks[f"TB{bit}"] = upper_y + gate_a_y + (bit - 1) * GATE_TRACK_PITCH
    joint_y = lower_y + gate_a_y + CHANNEL_GAP
    channel_y = {level: gate_tracks[f"TB{bits - 1}"] + CHANNEL_GAP + (level - 3) * CHANNEL_TRACK_PITCH
                 for level in range(3, bits + 2)}

    # place the pairs and tie their gates to the tracks
    for (level, index), _ in sorted(positions.items()):
        x, y = pair_x(level, index), row_y[level]
        shape.draw(x, y)
        bit = level - 1
        for name, gate_x, gate_y in ((f"TB{bit}", gate_a_x, gate_a_y), (f"T{bit}", gate_b_x, gate_b_y)):
            track = gate_tracks[name]
            if abs(track - (y + gate_y)) > 1e-6:
                canvas.vertical(METAL1, x + gate_x, y + gate_y, track, VIA_LANDING[0])
            canvas.via1(x + gate_x, track)

    # thick oxide over each row
    oxide = canvas.boxes("nmosHV", switch, THICK_OXIDE)[0]
    left = pair_x(1, 0) + oxide[0]
    right = pair_x(1, pairs - 1) + oxide[2]
    reach = CONTACT_SIZE / 2 + POLY_ENCLOSURE + OXIDE_MARGIN
    for y in (lower_y, upper_y):
        canvas.rect(THICK_OXIDE, left, y + gate_b_y - reach, right, y + gate_a_y + reach)

    # taps up to level 1: Metal3 from the slot, Metal2 across, Metal1 down from the stripe
    for tap, (_, slot_x, slot_y) in slots.items():
        index, value = divmod(tap, 2)
        stripe_x = pair_x(1, index) + stripes[2 * value]
        y = track_y[tap]
        canvas.stack(slot_x, slot_y)
        canvas.vertical(METAL3, slot_x, slot_y - 0.15, y + 0.15, SLOT_WIDTH)
        canvas.via2(slot_x, y)
        canvas.horizontal(METAL2, slot_x, stripe_x, y)
        shape.stripe(stripe_x, lower_y + active[1], y)

    # join every level to the one above
    # Level 1 to level 2 crosses the channel between the rows. The upper
    # levels join on the channel above the upper row, one track per level.
    for (level, index), _ in sorted(positions.items()):
        if level == 1:
            continue
        x, y = pair_x(level, index), row_y[level]
        for value in (0, 1):
            child = (level - 1, 2 * index + value)
            child_x = pair_x(*child) + stripes[1]
            input_x = x + stripes[2 * value]
            if level == 2:
                shape.stripe(child_x, row_y[1] + active[3], joint_y)
                shape.stripe(input_x, y + active[1], joint_y)
                canvas.horizontal(METAL2, child_x, input_x, joint_y)
            else:
                shape.stripe(child_x, y + active[3], channel_y[level])
                shape.stripe(input_x, y + active[3], channel_y[level])
                canvas.horizontal(METAL2, child_x, input_x, channel_y[level])

    # bring the last parent up to the VREF track
    vref_x = pair_x(bits, 0) + stripes[1]
    vref_y = channel_y[bits + 1]
    shape.stripe(vref_x, upper_y + active[3], vref_y)

    print(f"  tree: {pairs} level 1 pairs, {pairs - 1} upper pairs, "
          f"{taps} taps on {len(set(track_y.values()))} tracks")
    return {"gates": gate_tracks, "vref": (vref_x, vref_y), "top_tap": (slots[taps - 1][1], track_y[taps - 1]),
            "box": (left - oxide[0] + active[0], y0, right - oxide[2] + active[2], vref_y + TRACK_WIDTH / 2)}


# Ports

def port_pad(canvas, name, side, outer, y, from_x=None):
    """A Metal3 pad on the outline, fed by a Metal2 track at y from from_x."""
    x = outer[0] + PORT_PAD / 2 if side == "left" else outer[2] - PORT_PAD / 2
    if from_x is not None:
        canvas.horizontal(METAL2, from_x, x, y)
        canvas.via2(x, y)
    canvas.centred(METAL3, x, y, PORT_PAD, PORT_PAD)
    canvas.label(METAL3, name, x, y)
    return name, side, x, y


def build(output=OUTPUT):
    print(f"{CELL_NAME}:")
    unit, switch = sizes()
    canvas = Canvas()

    # string from VSS at the lower right, its end dummies tied to the ring below
    string = String(canvas, unit, 0.0, 0.0)
    straps, _ = string.draw()
    slots = tap_slots(string, straps)

    # tree above the string, centred on it
    tree_width = 2 ** (ludref_trim.BITS - 1) * Pair(canvas, switch).pitch
    tree_x = (string.box[0] + string.box[2] - tree_width) / 2
    tree = draw_tree(canvas, switch, slots, tree_x, string.box[3] + CHANNEL_GAP + TAP_TRACK_PITCH)

    left = min(string.box[0], tree["box"][0]) - FIELD_TO_RING
    right = max(string.box[2], tree["box"][2]) + FIELD_TO_RING
    bottom = string.box[1] - FIELD_TO_RING
    top = tree["box"][3] + FIELD_TO_RING
    outer = substrate_ring(canvas, left, bottom, right, top)
    string.dummy_lines(bottom)

    # tie the foot of the string to the ring
    _, _, foot_left, foot_right = straps[0][0]
    canvas.rect(METAL1, foot_left, bottom, foot_right, string.head_y(0, "bottom"))

    # ports, the gate pins on alternate sides by bit so that the pads of one side keep their space
    placed = []
    gate_sides = {"T0": "left", "TB0": "right"}
    for bit in range(1, ludref_trim.BITS):
        gate_sides[f"T{bit}"] = "left" if bit % 2 == 0 else "right"
        gate_sides[f"TB{bit}"] = "left" if bit % 2 == 1 else "right"
    for name, y in tree["gates"].items():
        side = gate_sides[name]
        canvas.horizontal(METAL2, outer[0] + PORT_PAD / 2, outer[2] - PORT_PAD / 2, y)
        placed.append(port_pad(canvas, name, side, outer, y))
        canvas.via2(placed[-1][2], y)
    placed.append(port_pad(canvas, "TOP", "right", outer, tree["top_tap"][1], tree["top_tap"][0]))
    placed.append(port_pad(canvas, "VREF", "left", outer, tree["vref"][1], tree["vref"][0]))
    vss_y = (bottom + string.box[3]) / 2
    vss_x = outer[2] - RING_WIDTH / 2
    canvas.stack(vss_x, vss_y)
    placed.append(port_pad(canvas, "VSS", "right", outer, vss_y))

    # check that the pads on each side keep their space
    for side in ("left", "right"):
        ys = sorted(y for _, pad_side, _, y in placed if pad_side == side)
        assert all(b - a >= PORT_PAD + 0.25 for a, b in zip(ys, ys[1:])), f"pads too close on the {side}"

    # flatten and put the lower left corner at the origin
    canvas.cell.flatten(-1, True)
    box = canvas.cell.dbbox()
    canvas.cell.transform(canvas.db.DTrans(-box.left, -box.bottom))
    output.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(output))
    print("  ports: " + ", ".join(f"{name} {side} ({x - box.left:.2f}, {y - box.bottom:.2f})"
                                  for name, side, x, y in placed))
    shown = output.relative_to(ROOT) if output.is_relative_to(ROOT) else output
    print(f"  wrote {shown}: {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")
    return output


if __name__ == "__main__":
    build()
