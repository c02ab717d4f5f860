#!/usr/bin/env python3
# Ludref layout generator

import math
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUT_FOLDER = ROOT / "build" / "gds"

sys.path.insert(0, str(ROOT / "ip"))
import ludref_core  # noqa: E402

sys.path.insert(0, str(ROOT / "layout"))
import dvcc_layout  # noqa: E402
import ludref_curv_layout  # noqa: E402
import ludref_ls_layout  # noqa: E402
import ludref_mirror_layout  # noqa: E402
import ludref_startup_layout  # noqa: E402
import trim_layout  # noqa: E402
from kit import (LABEL_DATATYPE, METAL1, METAL2, METAL3, METAL4, RING_WIDTH, VIA1, VIA2, PCellVariants,  # noqa: E402
                 kit_library, snap, substrate_ring)

# Via3 is missing from kit.py
VIA3 = (49, 0)

LABEL = {layer: (layer[0], LABEL_DATATYPE) for layer in (METAL1, METAL2, METAL3)}
VIA_SIZE = 0.19
PAD_SIZE = 0.5

# Bipolar array
# The npn13G2 cell is 6.7 x 7.11 um and abuts cleanly, so the units sit at
# the cell's own pitch. Offsets inside a unit are from its emitter centre.
BIPOLAR_PITCH_X = 6.7
BIPOLAR_PITCH_Y = 7.11
BIPOLAR_EXTENT_X = (-3.35, 3.35)
BIPOLAR_EXTENT_Y = (-3.33, 3.78)
EMITTER_BAR = (-0.785, 0.77)
COLLECTOR_BAR = (0.925, 1.01, 1.25)
BASE_BAR = (0.975, -1.26, -1.02)
STRAP = (1.1, 1.4)
Q2_TRACK = 1.9
Y1_TRACK = 2.75
TRACK_WIDTH = 0.4
BUS_WIDTH = 0.5
BUS_SPACE = 0.5

# Resistor rows
# The 1.4 um wide rppd unit needs 0.42 um between SalBlock edges, so units
# are placed at 1.9 um. The R2 hops run on Metal2 over the contacts, the R1
# hops on Metal3 in a band above and below each row, and the RC hops on
# Metal4 in a second band outside R1's. The RC band keeps its Metal3 pads
# 0.25 um clear of the R1 lines, and the row pitch keeps the RC bands of
# neighbouring rows 0.24 um apart.
# The row count is fixed and the row length follows the unit count, so a
# retune by a few units adds a column, never a pair of rows.
RESISTOR_ROWS = 12
RESISTOR_PITCH_X = 1.9
RESISTOR_PITCH_Y = 6.8
SALBLOCK_MARGIN = 0.2
CONTACT_SPAN = (0.02, 0.98)
CONTACT_HEIGHT = 0.3
HEAD_LENGTH = 0.43
RISER_WIDTH = 0.4

# String lanes, with the band offset from the contact and the riser offset from the rows
Lane = namedtuple("Lane", "layer width band_offset riser")
LANES = {
    "R1": Lane(METAL3, 0.4, 0.75, 1.8),
    "R2": Lane(METAL2, 0.36, 0.0, 1.0),
    "RC": Lane(METAL4, 0.4, 1.45, 2.6),
}

# Rings
BIPOLAR_TO_RING = 2.0
ROWS_TO_RING = 3.2
RING_TO_RING = 3.0


def size_parameters(text):
    return dict(item.split("=") for item in text.split())


def microns(text):
    return float(text.rstrip("u"))


class Canvas:
    """Shapes and kit devices in one cell, in microns."""

    def __init__(self, db, library, layout, cell):
        self.db = db
        self.layout = layout
        self.cell = cell
        self.variant = PCellVariants(library, layout)

    def extent(self, device, parameters):
        return self.layout.cell(self.variant(device, parameters)).dbbox()

    def place(self, device, parameters, x, y):
        self.cell.insert(self.db.DCellInstArray(self.variant(device, parameters), self.db.DTrans(x, y)))

    def rect(self, layer, x1, y1, x2, y2):
        box = self.db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, bottom, top):
        layers = [METAL1, METAL2, METAL3, METAL4]
        vias = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3}
        for layer in layers[layers.index(bottom):layers.index(top) + 1]:
            self.square(layer, x, y, PAD_SIZE)
        for layer in layers[layers.index(bottom):layers.index(top)]:
            self.square(vias[layer], x, y, VIA_SIZE)

    def horizontal(self, layer, x1, x2, y, width):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vertical(self, layer, x, y1, y2, width):
        self.rect(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(self.db.DText(text, self.db.DTrans(x, y)))


# Bipolar array

# Q1 places as offsets from the centre of the inner grid, in places
# Each set is point-symmetric, so Q1's centroid is the array's own.
Q1_PLACES = {
    4: [(-0.5, -0.5), (-0.5, 0.5), (0.5, -0.5), (0.5, 0.5)],
    8: [(-0.5, -0.5), (-0.5, 0.5), (0.5, -0.5), (0.5, 0.5),
        (-1.5, 0.5), (1.5, -0.5), (-0.5, -1.5), (0.5, 1.5)],
}


def bipolar_roles():
    # Q1 takes its places about the centre of the square inner grid, Q2 the
    # rest, and the outer ring of the grid is dummies
    inner = math.isqrt(ludref_core.Q1_UNITS + ludref_core.Q2_UNITS)
    assert inner * inner == ludref_core.Q1_UNITS + ludref_core.Q2_UNITS, \
        "Q1 and Q2 must fill a square inner grid"
    assert ludref_core.Q1_UNITS in Q1_PLACES, f"no common-centroid pattern for {ludref_core.Q1_UNITS} Q1 units"
    grid = inner + 2
    centre = (grid - 1) / 2
    q1 = {(round(centre + row), round(centre + column)) for row, column in Q1_PLACES[ludref_core.Q1_UNITS]}
    roles = {}
    for row in range(grid):
        for column in range(grid):
            if row in (0, grid - 1) or column in (0, grid - 1):
                roles[row, column] = "dummy"
            elif (row, column) in q1:
                roles[row, column] = "Q1"
            else:
                roles[row, column] = "Q2"
    return grid, roles


def bipolar_array(canvas, x0, y0):
    grid, roles = bipolar_roles()
    counts = {"Q1": 0, "Q2": 0, "dummy": 0}
    last = grid - 1
    box = (x0 + BIPOLAR_EXTENT_X[0], y0 + BIPOLAR_EXTENT_Y[0],
           x0 + last * BIPOLAR_PITCH_X + BIPOLAR_EXTENT_X[1], y0 + last * BIPOLAR_PITCH_Y + BIPOLAR_EXTENT_Y[1])
    buses = {"Q1": box[0] - BUS_SPACE - BUS_WIDTH / 2, "Q2": box[2] + BUS_SPACE + BUS_WIDTH / 2}
    tracks = {"Q1": Y1_TRACK, "Q2": Q2_TRACK}
    taps = {"Q1": {}, "Q2": {}}

    for (row, column), role in sorted(roles.items()):
        x = x0 + column * BIPOLAR_PITCH_X
        y = y0 + row * BIPOLAR_PITCH_Y
        canvas.place("npn13G2", {"Nx": 1}, x, y)
        counts[role] += 1

        # tie collector to base beside the emitter
        strap_x = x + sum(STRAP) / 2
        canvas.rect(METAL1, x + COLLECTOR_BAR[0], y + COLLECTOR_BAR[1], x + STRAP[1], y + COLLECTOR_BAR[2])
        canvas.rect(METAL1, x + BASE_BAR[0], y + BASE_BAR[1], x + STRAP[1], y + BASE_BAR[2])

        # drop a dummy's strap onto the emitter bar, lift the others to their track
        if role == "dummy":
            canvas.rect(METAL1, x + STRAP[0], y + BASE_BAR[1], x + STRAP[1], y + COLLECTOR_BAR[2])
            canvas.square(VIA1, strap_x, y, VIA_SIZE)
            continue
        canvas.rect(METAL1, x + STRAP[0], y + BASE_BAR[1], x + STRAP[1], y + tracks[role])
        canvas.stack(strap_x, y + tracks[role], METAL1, METAL3)
        taps[role].setdefault(row, []).append(strap_x)

    # run one emitter bar along each row, out to the ring on both sides
    reach = BIPOLAR_TO_RING + RING_WIDTH
    for row in range(grid):
        y = y0 + row * BIPOLAR_PITCH_Y
        canvas.rect(METAL2, box[0] - reach, y + EMITTER_BAR[0], box[2] + reach, y + EMITTER_BAR[1])

    # collect Q1 to the Y1 bus on the left and Q2 to the Q2 bus on the right
    ends, feet = {}, {}
    for role in ("Q1", "Q2"):
        bus = buses[role]
        levels = []
        for row, xs in sorted(taps[role].items()):
            y = y0 + row * BIPOLAR_PITCH_Y + tracks[role]
            far = max(xs) if role == "Q1" else min(xs)
            canvas.horizontal(METAL3, far, bus, y, TRACK_WIDTH)
            levels.append(y)
        canvas.vertical(METAL3, bus, levels[0], levels[-1], BUS_WIDTH)
        ends[role] = (bus, levels[-1])
        feet[role] = (bus, levels[0])

    print(f"  bipolar array: {counts['Q1']} Q1, {counts['Q2']} Q2 and {counts['dummy']} dummy units, "
          f"Q1 on the centre places")
    return {"box": box, "y1_bus": ends["Q1"], "y1_foot": feet["Q1"], "q2_bus": ends["Q2"],
            "emitter_rows": [y0 + row * BIPOLAR_PITCH_Y for row in range(grid)]}


# Resistor rows

def spread(count, slots, phase):
    # pick count of the slots, evenly spaced and shifted by phase (0 to 1)
    return [slots[min(int((index + phase) * len(slots) / count), len(slots) - 1)] for index in range(count)]


def resistor_pattern(counts, rows):
    """Return rows of R1, R2, RC and fill places, point-symmetric about the centre."""
    assert rows % 2 == 0, "point symmetry about the centre needs an even row count"
    total = sum(counts.values())
    columns = math.ceil(total / rows)
    fill = rows * columns - total
    grid = [["R2"] * columns for _ in range(rows)]

    # put fill units beside the end dummies, half at each end of the field
    for index in range(fill):
        if index % 2 == 0:
            grid[rows - 1][columns - 1 - index // 2] = "fill"
        else:
            grid[0][index // 2] = "fill"

    # spread R1, then RC, over the lower half and mirror them through the centre
    # RC starts half a step later in each row, so it falls between the R1 units.
    half_rows = rows // 2
    for role, shift in (("R1", 0.0), ("RC", 0.5)):
        half_count = counts[role] // 2
        for row in range(half_rows):
            count = (row + 1) * half_count // half_rows - row * half_count // half_rows
            mirror = rows - 1 - row
            slots = [column for column in range(columns)
                     if grid[row][column] == "R2" and grid[mirror][columns - 1 - column] == "R2"]
            for column in spread(count, slots, (row * 0.618 + shift) % 1):
                grid[row][column] = role
                grid[mirror][columns - 1 - column] = role

        # An odd count leaves one unit without a mirror image, so it goes
        # next to the centre, where it moves the centroid least.
        if counts[role] % 2:
            free = [(row, column) for row in (half_rows - 1, half_rows) for column in range(columns)
                    if grid[row][column] == "R2"]
            row, column = min(free, key=lambda place: (abs(place[0] - (rows - 1) / 2)
                                                       + abs(place[1] - (columns - 1) / 2), place))
            grid[row][column] = role
    return grid


def centroid(grid, role):
    places = [(row, column) for row, line in enumerate(grid) for column, kind in enumerate(line) if kind == role]
    return (sum(column for _, column in places) / len(places), sum(row for row, _ in places) / len(places))


class ResistorField:
    """Geometry of the unit rows, with the lower left SalBlock corner at x0, y0."""

    def __init__(self, canvas, x0, y0, rows, columns, unit):
        self.canvas = canvas
        self.rows = rows
        self.columns = columns
        self.unit = unit
        body = microns(unit["l"])
        width = microns(unit["w"])
        assert width == 1.0, "the contacts and hops are drawn for a 1 um wide unit"
        bottom = -HEAD_LENGTH + CONTACT_HEIGHT / 2
        top = body + HEAD_LENGTH - CONTACT_HEIGHT / 2
        self.contact = {"bottom": bottom, "top": top}
        outermost = max(lane.band_offset for lane in LANES.values())
        self.origin = (x0 + SALBLOCK_MARGIN, y0 - bottom + outermost + PAD_SIZE / 2)
        self.left = x0
        self.right = self.unit_x(columns) + width + SALBLOCK_MARGIN
        self.top = self.row_y(rows - 1) + top + outermost + PAD_SIZE / 2
        self.bottom = y0

    def unit_x(self, column):
        # column -1 and columns are the end dummies
        return self.origin[0] + (column + 1) * RESISTOR_PITCH_X

    def centre_x(self, column):
        return self.unit_x(column) + sum(CONTACT_SPAN) / 2

    def row_y(self, row):
        return self.origin[1] + row * RESISTOR_PITCH_Y

    def band_y(self, role, row, side):
        offset = LANES[role].band_offset
        return self.row_y(row) + self.contact[side] + (offset if side == "top" else -offset)

    def plate(self, column, row):
        x, y = self.unit_x(column), self.row_y(row)
        self.canvas.rect(METAL1, x + CONTACT_SPAN[0], y + self.contact["bottom"] - CONTACT_HEIGHT / 2,
                         x + CONTACT_SPAN[1], y + self.contact["top"] + CONTACT_HEIGHT / 2)

    def terminal(self, role, column, row, side):
        # bring one contact up to its string's layer and return the point
        x = self.centre_x(column)
        y = self.row_y(row) + self.contact[side]
        lane = LANES[role]
        if role == "R2":
            self.canvas.square(VIA1, x, y, VIA_SIZE)
            self.canvas.horizontal(METAL2, x - PAD_SIZE / 2, x + PAD_SIZE / 2, y, lane.width)
            return x, y
        band = self.band_y(role, row, side)
        self.canvas.vertical(METAL1, x, y, band, CONTACT_HEIGHT)
        self.canvas.stack(x, band, METAL1, lane.layer)
        return x, band

    def hop(self, role, row, first, second, side):
        # join neighbours with Metal1 over the contacts, others on the string's layer
        if abs(first - second) == 1:
            low, high = sorted((first, second))
            y = self.row_y(row) + self.contact[side]
            self.canvas.horizontal(METAL1, self.unit_x(low) + CONTACT_SPAN[0], self.unit_x(high) + CONTACT_SPAN[1],
                                   y, CONTACT_HEIGHT)
            return
        start = self.terminal(role, first, row, side)
        end = self.terminal(role, second, row, side)
        self.canvas.horizontal(LANES[role].layer, start[0], end[0], start[1], LANES[role].width)


def resistor_rows(canvas, x0, y0):
    unit = size_parameters(ludref_core.UNIT)
    counts = {"R1": ludref_core.R1_UNITS, "R2": ludref_core.R2_UNITS, "RC": ludref_core.RC_UNITS}
    grid = resistor_pattern(counts, RESISTOR_ROWS)
    field = ResistorField(canvas, x0, y0, len(grid), len(grid[0]), unit)

    # place every unit, the end dummies included
    for row in range(field.rows):
        for column in range(-1, field.columns + 1):
            canvas.place("rppd", unit, field.unit_x(column), field.row_y(row))

    # short fill units and join them to the end dummy beside them
    for row, line in enumerate(grid):
        for column, kind in enumerate(line):
            if kind != "fill":
                continue
            field.plate(column, row)
            outward = -RESISTOR_PITCH_X if column < field.columns / 2 else RESISTOR_PITCH_X
            x = field.centre_x(column)
            canvas.rect(METAL1, x, field.row_y(row) + 1.0, x + outward, field.row_y(row) + 2.0)

    # thread each string through the rows, left to right on even rows
    # The chain enters a row at the bottom of its first unit, and the sides
    # of the hops alternate from there. Risers outside the rows join the
    # exit of one row to the entry of the next.
    ends = {}
    for role, lane in LANES.items():
        previous = None
        for row in range(field.rows):
            places = [column for column, kind in enumerate(grid[row]) if kind == role]
            assert places, f"row {row} holds no {role} unit"
            if row % 2:
                places.reverse()
            links = [(column, ("bottom", "top")[(index + step) % 2])
                     for index, column in enumerate(places) for step in (0, 1)]
            for (first, side), (second, _) in zip(links[1:-1:2], links[2:-1:2]):
                field.hop(role, row, first, second, side)

            # take the entry and the exit out to the risers
            (first, first_side), (last, last_side) = links[0], links[-1]
            entry = field.terminal(role, first, row, first_side)
            exit_point = field.terminal(role, last, row, last_side)
            left, right = field.left - lane.riser, field.right + lane.riser
            start_x, end_x = (left, right) if row % 2 == 0 else (right, left)
            canvas.horizontal(lane.layer, start_x, entry[0], entry[1], lane.width)
            canvas.horizontal(lane.layer, exit_point[0], end_x, exit_point[1], lane.width)
            if previous is None:
                ends[role, "start"] = (start_x, entry[1])
            else:
                canvas.vertical(lane.layer, start_x, previous[1], entry[1], RISER_WIDTH)
            previous = (end_x, exit_point[1])
        ends[role, "end"] = previous

    centres = {role: centroid(grid, role) for role in LANES}
    print(f"  resistor rows: {field.rows} rows of {field.columns} units with "
          + ", ".join(f"{counts[role]} {role}" for role in LANES)
          + f" and {sum(line.count('fill') for line in grid)} fill units")
    print("  centroids (column, row): "
          + ", ".join(f"{role} ({centre[0]:.2f}, {centre[1]:.2f})" for role, centre in centres.items()))
    return {"box": (field.left, field.bottom, field.right, field.top), "ends": ends,
            "dummy_columns": [field.centre_x(column) for column in (-1, field.columns)]}


# R3

def draw_r3(canvas, x0, y0):
    size = size_parameters(ludref_core.R3)
    width, body = microns(size["w"]), microns(size["l"])
    extent = canvas.extent("rppd", size)
    x, y = x0 - extent.left, y0 - extent.bottom
    canvas.place("rppd", size, x, y)
    head = HEAD_LENGTH - CONTACT_HEIGHT / 2
    print(f"  R3: {size['w']} x {size['l']}, alone beside the rows")
    return {"box": (x0, y0, x0 + extent.width(), y0 + extent.height()), "width": width,
            "foot": (x + width / 2, y - head), "head": (x + width / 2, y + body + head)}


# Ports

def ports(canvas, points):
    for name, (layer, x, y) in points.items():
        canvas.label(layer, name, x, y)
    print("  ports: " + ", ".join(f"{name} on {LABEL[layer][0]}/{LABEL[layer][1]}"
                                  for name, (layer, _, _) in points.items()))


# ludref_core

def draw_core(canvas):
    bipolar = bipolar_array(canvas, 0.0, 0.0)
    left, bottom, right, top = bipolar["box"]
    bipolar_ring = substrate_ring(canvas, left - BIPOLAR_TO_RING, bottom - BIPOLAR_TO_RING,
                                  right + BIPOLAR_TO_RING, top + BIPOLAR_TO_RING)

    # tie the emitter bars to the ring
    for y in bipolar["emitter_rows"]:
        for x in (bipolar_ring[0] + RING_WIDTH / 2, bipolar_ring[2] - RING_WIDTH / 2):
            canvas.square(VIA1, x, y - 0.25, VIA_SIZE)
            canvas.square(VIA1, x, y + 0.25, VIA_SIZE)

    # place the resistor rows to the right and R3 beside them
    inset = RING_WIDTH + ROWS_TO_RING
    rows = resistor_rows(canvas, bipolar_ring[2] + RING_TO_RING + inset, bipolar_ring[1] + inset)
    r3 = draw_r3(canvas, rows["box"][2] + ROWS_TO_RING, rows["box"][1])
    rows_ring = substrate_ring(canvas, rows["box"][0] - ROWS_TO_RING, rows["box"][1] - ROWS_TO_RING,
                               r3["box"][2] + ROWS_TO_RING, rows["box"][3] + ROWS_TO_RING)
    canvas.rect(METAL1, bipolar_ring[2], bipolar_ring[1], rows_ring[0], bipolar_ring[1] + RING_WIDTH)

    # short the end dummies of every row to the ring
    contact_width = CONTACT_SPAN[1] - CONTACT_SPAN[0]
    for x in rows["dummy_columns"]:
        canvas.vertical(METAL1, x, rows_ring[1] + contact_width / 2, rows_ring[3] - contact_width / 2, contact_width)

    # join the starts of R1 and R2 as Y2
    ends = rows["ends"]
    r1_start, r2_start = ends["R1", "start"], ends["R2", "start"]
    joint_x = r1_start[0]
    canvas.horizontal(METAL2, joint_x, r2_start[0], r2_start[1], LANES["R2"].width)
    canvas.stack(joint_x, r2_start[1], METAL2, METAL3)
    canvas.vertical(METAL3, joint_x, r1_start[1], r2_start[1], RISER_WIDTH)

    # end R2 on the ring
    r2_end = ends["R2", "end"]
    ring_x = rows_ring[0] + RING_WIDTH / 2
    canvas.horizontal(METAL2, ring_x, r2_end[0], r2_end[1], LANES["R2"].width)
    canvas.stack(ring_x, r2_end[1], METAL1, METAL2)

    # end R1 on the Q2 bus
    r1_end = ends["R1", "end"]
    q2_x, q2_y = bipolar["q2_bus"]
    canvas.vertical(METAL3, q2_x, q2_y, r1_end[1], BUS_WIDTH)
    canvas.horizontal(METAL3, q2_x, r1_end[0], r1_end[1], LANES["R1"].width)

    # start RC on the foot of the Y1 bus
    # Metal4 is free over the bipolar array, so the line crosses it straight.
    rc_start = ends["RC", "start"]
    y1_x, y1_y = bipolar["y1_foot"]
    canvas.horizontal(METAL4, y1_x, rc_start[0], rc_start[1], LANES["RC"].width)
    canvas.vertical(METAL4, y1_x, rc_start[1], y1_y, LANES["RC"].width)
    canvas.stack(y1_x, y1_y, METAL3, METAL4)

    # end RC on the ring
    rc_end = ends["RC", "end"]
    canvas.horizontal(METAL4, ring_x, rc_end[0], rc_end[1], LANES["RC"].width)
    canvas.stack(ring_x, rc_end[1], METAL1, METAL4)

    # tie the foot of R3 to the ring
    foot = r3["foot"]
    half = r3["width"] / 2 - CONTACT_SPAN[0]
    canvas.rect(METAL1, foot[0] - half, rows_ring[1], foot[0] + half, foot[1] + CONTACT_HEIGHT / 2)

    ports(canvas, {
        "Y1": (METAL3, *bipolar["y1_bus"]),
        "Y2": (METAL3, joint_x, (r1_start[1] + r2_start[1]) / 2),
        "X": (METAL1, *r3["head"]),
        "VSS": (METAL1, bipolar_ring[0] + RING_WIDTH / 2, bipolar_ring[1] + RING_WIDTH / 2),
    })


def build_core():
    name = "ludref_core"
    db, library = kit_library()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    print(f"{name}:")
    draw_core(Canvas(db, library, layout, cell))

    # flatten so that every tool reads one cell
    cell.flatten(-1, True)
    OUTPUT_FOLDER.mkdir(parents=True, exist_ok=True)
    path = OUTPUT_FOLDER / f"{name}.gds"
    layout.write(str(path))
    box = cell.dbbox()
    print(f"  wrote {path.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")


# Cells
# The other leaves' modules read their device sizes from their netlists in
# ip/ and write their own GDS.
CELLS = {
    "ludref_core": build_core,
    "ludref_dvcc": dvcc_layout.build,
    "ludref_trim": trim_layout.build,
    "ludref_mirror": ludref_mirror_layout.build,
    "ludref_curv": ludref_curv_layout.build,
    "ludref_startup": ludref_startup_layout.build,
    "ludref_ls": ludref_ls_layout.build,
}


def main():
    names = sys.argv[1:] or list(CELLS)
    for name in names:
        if name not in CELLS:
            sys.exit(f"ludref_gds: no cell {name}; this script draws {', '.join(CELLS)}")
        CELLS[name]()


if __name__ == "__main__":
    main()
