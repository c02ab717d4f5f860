# Drawing routines for the small leaves

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dvcc_layout  # noqa: E402
from kit import (METAL1, METAL2, METAL3, METAL4, METAL5, PSD, THICK_OXIDE, TOP_METAL1, TOP_METAL2,  # noqa: E402
                 VIA1, VIA2)

# Dimensions in nm
VIA_SIZE = 190
LOWER_PAD = (260, 290)
UPPER_PAD = (290, 260)
TRACK_WIDTH = 260
TRACK_OVERHANG = 350
TRACK_SPACE = 500
STUB_WIDTH = 200
PAD_SIZE = 1000
STACK_PAD = (300, 560)
RISER_WIDTH = 300
TIE_HEIGHT = 1000
TIE_METAL = (80, 920)
TIE_WELL = 240
OXIDE_MARGIN = 400
MIM_PLATE_MARGIN = 600
MIM_STACK_OFFSET = 1200
MIM_STACK_SPACING = 1600
MIM_STACK_PAD = 350
MIM_TOP_PAD = 820
MIM_STRAP = 2000


def um_text(value_nm):
    return f"{value_nm / 1000:g}u"


class Sheet(dvcc_layout.Kit):
    """The DVCC's kit wrapper with its top cell renamed to the leaf."""

    def __init__(self, name):
        super().__init__()
        self.top.name = name
        self.tracks = {}

    def put(self, unit, x, y):
        """Place a unit with its active's lower left corner at x, y and return its pins."""
        unit.x = x
        for cell_index, dx, dy in unit.instances:
            self.place(cell_index, x + dx, y + dy)
        for layer, x1, y1, x2, y2 in unit.shapes:
            self.rect(layer, x + x1, y + y1, x + x2, y + y2)
        pins = []
        for pin in unit.pins:
            pins.append(dict(net=pin.net, x=x + pin.x, y=y + pin.y, side=pin.side, width=pin.width, unit=unit.name))
        return pins

    def via1(self, x, y):
        half = VIA_SIZE // 2
        self.rect(VIA1, x - half, y - half, x + half, y + half)
        self.rect(METAL1, x - LOWER_PAD[0] // 2, y - LOWER_PAD[1] // 2, x + LOWER_PAD[0] // 2, y + LOWER_PAD[1] // 2)
        self.rect(METAL2, x - UPPER_PAD[0] // 2, y - UPPER_PAD[1] // 2, x + UPPER_PAD[0] // 2, y + UPPER_PAD[1] // 2)

    def via2(self, x, y):
        half = VIA_SIZE // 2
        self.rect(VIA2, x - half, y - half, x + half, y + half)
        self.rect(METAL2, x - UPPER_PAD[0] // 2, y - UPPER_PAD[1] // 2, x + UPPER_PAD[0] // 2, y + UPPER_PAD[1] // 2)
        self.rect(METAL3, x - UPPER_PAD[0] // 2, y - UPPER_PAD[1] // 2, x + UPPER_PAD[0] // 2, y + UPPER_PAD[1] // 2)

    def stack(self, x, y, on_rail=False):
        # widen the lower pads, because a lone via pad is under the minimum metal area
        self.via1(x, y)
        self.via2(x, y)
        if not on_rail:
            self.rect(METAL1, x - STACK_PAD[0] // 2, y - STACK_PAD[1] // 2, x + STACK_PAD[0] // 2,
                      y + STACK_PAD[1] // 2)
        self.rect(METAL2, x - STACK_PAD[1] // 2, y - TRACK_WIDTH // 2, x + STACK_PAD[1] // 2, y + TRACK_WIDTH // 2)

    def vertical(self, layer, x, y1, y2, width=STUB_WIDTH):
        self.rect(layer, x - width // 2, min(y1, y2), x + width // 2, max(y1, y2))

    def track(self, net, y, x1, x2):
        """A Metal2 track, refused where it comes too near another net's track on the same line."""
        for other, spans in self.tracks.items():
            for other_y, left, right in spans:
                if other != net and other_y == y and x1 < right + TRACK_SPACE and x2 > left - TRACK_SPACE:
                    raise SystemExit(f"track of {net} at y={y} nm runs into the track of {other}")
        self.tracks.setdefault(net, []).append((y, x1, x2))
        self.rect(METAL2, x1, y - TRACK_WIDTH // 2, x2, y + TRACK_WIDTH // 2)

    def tie(self, pcell, x1, x2, y=0):
        """A horizontal substrate or well tie strip, 1 um high, with Metal1 over its whole length."""
        self.place(self.variant(pcell, {"w": um_text(x2 - x1), "l": um_text(TIE_HEIGHT)}), x1, y)
        self.rect(METAL1, x1 + TIE_METAL[0], y + TIE_METAL[0], x2 - TIE_METAL[0], y + TIE_METAL[1])

    def port(self, net, x, y1, y2, edge):
        """A Metal3 riser from y1 to a 1 x 1 um pad whose far side lies on the edge at y2."""
        self.vertical(METAL3, x, y1, y2, RISER_WIDTH)
        if edge == "top":
            self.rect(METAL3, x - PAD_SIZE // 2, y2 - PAD_SIZE, x + PAD_SIZE // 2, y2)
            centre = y2 - PAD_SIZE // 2
        else:
            self.rect(METAL3, x - PAD_SIZE // 2, y2, x + PAD_SIZE // 2, y2 + PAD_SIZE)
            centre = y2 + PAD_SIZE // 2
        self.label(METAL3, net, x, centre)
        return net, x, centre, edge

    def cover(self, layer, units, y, margin):
        """One rectangle of a layer over a group of placed units."""
        left = min(unit.x + unit.left for unit in units) - margin
        right = max(unit.x + unit.right for unit in units) + margin
        self.rect(layer, left, y + min(unit.bottom for unit in units), right, y + max(unit.top for unit in units))


def fold(name, width, fingers, limit):
    """The fewest fingers of at most limit nm, each a whole number of 10 nm."""
    if limit is None:
        return fingers
    fingers = max(fingers, -(-width // limit))
    while width % (10 * fingers):
        fingers += 1
        if width // fingers < 300:
            raise SystemExit(f"{name}: {width} nm can't be folded into fingers of at most {limit} nm")
    return fingers


def row(units, x, gap=dvcc_layout.DEVICE_GAP):
    """Active left edges for units set side by side from x, and the right edge of the last."""
    places = []
    for unit in units:
        places.append(x)
        x += unit.right - unit.left + gap
    return places, x - gap


def wire(sheet, pins, tracks, rails):
    """Stub every pin up to its net's track or down to its net's rail."""
    for pin in pins:
        net, x, y, width = pin["net"], pin["x"], pin["y"], max(pin["width"], STUB_WIDTH)
        if net in rails:
            if pin["side"] != "bottom":
                raise SystemExit(f"{pin['unit']}: the gate on {net} can't reach its rail")
            sheet.vertical(METAL1, x, rails[net], y + 100, width)
        elif net in tracks:
            sheet.vertical(METAL1, x, y, tracks[net], width)
            sheet.via1(x, tracks[net])
        else:
            raise SystemExit(f"{pin['unit']}: net {net} has no track or rail")


def draw_tracks(sheet, pins, tracks, reach=None):
    """Draw each net's track over its pins' span, widened to the points in reach."""
    spans = {}
    for pin in pins:
        if pin["net"] in tracks:
            spans.setdefault(pin["net"], []).append(pin["x"])
    for net, xs in (reach or {}).items():
        spans.setdefault(net, []).extend(xs)
    for net, xs in sorted(spans.items()):
        sheet.track(net, tracks[net], min(xs) - TRACK_OVERHANG, max(xs) + TRACK_OVERHANG)


def oxide_and_wells(sheet, units, y, well):
    """Thick oxide over a group, and one pSD over all of a PMOS group."""
    sheet.cover(THICK_OXIDE, units, y, OXIDE_MARGIN)
    if well:
        implants = [(unit.x, unit.implant) for unit in units if unit.implant]
        sheet.rect(PSD, min(x + box[0] for x, box in implants), y + min(box[1] for _, box in implants),
                   max(x + box[2] for x, box in implants), y + max(box[3] for _, box in implants))


def finish(sheet, output, ports, obstructions=()):
    """Flatten the cell, move its lower left corner to the origin, check it, write it and report it."""
    name = sheet.top.name
    sheet.top.flatten(-1, True)
    box = sheet.top.bbox()
    shift = (-box.left, -box.bottom)
    sheet.top.transform(sheet.db.Trans(*shift))
    ports = [(net, x + shift[0], y + shift[1], edge) for net, x, y, edge in ports]
    obstructions = [(x1 + shift[0], y1 + shift[1], x2 + shift[0], y2 + shift[1]) for x1, y1, x2, y2 in obstructions]

    # keep Metal4 and above inside the caps' boxes, so that top-level wires can cross the rest
    for layer in (METAL4, METAL5, TOP_METAL1, TOP_METAL2):
        index = sheet.layout.find_layer(*layer)
        if index is None:
            continue
        shapes = sheet.db.Region(sheet.top.begin_shapes_rec(index))
        for obstruction in obstructions:
            shapes -= sheet.db.Region(sheet.db.Box(*obstruction))
        if not shapes.is_empty():
            raise SystemExit(f"{name}: layer {layer[0]}/{layer[1]} is drawn outside the caps' boxes")

    output.parent.mkdir(parents=True, exist_ok=True)
    sheet.layout.write(str(output))
    box = sheet.top.bbox()
    width, height = box.width() / 1000, box.height() / 1000
    print(f"{name}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    for net, x, y, edge in ports:
        print(f"{name}: port {net:<5} Metal3 pad at ({x / 1000:.2f}, {y / 1000:.2f}) um, {edge} side")
    for obstruction in obstructions:
        print(f"{name}: Metal4 and above in ({', '.join(f'{value / 1000:.2f}' for value in obstruction)}) um")


def mim(sheet, top_net, bottom_net, width, length, x, y):
    """A MIM cap with its lower left MIM corner at x, y and both plates stacked down to Metal1 on its right.

    Returns the two stacks' centres by net and the box that holds Metal4 and above."""
    cap = sheet.variant("cmim", {"w": um_text(width), "l": um_text(length)})
    sheet.place(cap, x, y)
    top_stack = sheet.variant("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2,
                                            "vn_rows": 2, "vt1_columns": 1, "vt1_rows": 1})
    bottom_stack = sheet.variant("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2,
                                               "vn_rows": 2})
    plate_right = x + width + MIM_PLATE_MARGIN
    stack_x = plate_right + MIM_STACK_OFFSET
    top_y, bottom_y = y + 3 * length // 4, y + length // 4
    if top_y - bottom_y < MIM_STACK_SPACING:
        raise SystemExit(f"cap {width} x {length} nm is too short for its two stacks")
    sheet.place(top_stack, stack_x, top_y)
    sheet.place(bottom_stack, stack_x, bottom_y)

    # strap each plate to its stack
    half = MIM_STRAP // 2
    sheet.rect(TOP_METAL1, x + width // 2, top_y - half, stack_x + MIM_TOP_PAD, top_y + half)
    sheet.rect(METAL5, plate_right - half, bottom_y - half, stack_x + MIM_STACK_PAD, bottom_y + half)
    box = (x - MIM_PLATE_MARGIN, y - MIM_PLATE_MARGIN, stack_x + MIM_TOP_PAD, y + length + MIM_PLATE_MARGIN)
    return {top_net: (stack_x, top_y), bottom_net: (stack_x, bottom_y)}, box
