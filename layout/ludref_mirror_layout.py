#!/usr/bin/env python3
# Ludref mirror layout

import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from dvcc_layout import Kit, mos_size, mos_unit, read_netlist  # noqa: E402
from kit import (LABEL_DATATYPE, METAL1, METAL2, METAL3, NWELL, PSD, THICK_OXIDE, VIA1,  # noqa: E402
                 VIA2)

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "ip" / "ludref_mirror.spice"
OUTPUT = ROOT / "build" / "gds" / "ludref_mirror.gds"
CELL_NAME = "ludref_mirror"

# Dimensions in nm
# The kit's MOS PCell runs its active 0.34 um past the gate at each end, and
# its contact stripes are 0.16 um wide.
ACTIVE_BEYOND_GATE = 680
STRIPE_HALF = 80
# the tap PCells inset their Metal1 0.08 um across a strip and 0.11 um along it
TAP_METAL = (80, 110)
# right edge of a MOS's left stripe, from the left of its active
SOURCE_EDGE = 230
TAP_X = 0
TAP_WIDTH = 1000
TAP_CLEARANCE = 1200
COLUMN_GAP = 500
SLOT_GAP = 1000
WELL_MARGIN = 620
WELL_TAP_OVERLAP = 240
IMPLANT_MARGIN = 180
IMPLANT_BOTTOM = 400
OXIDE_MARGIN = 400
NMOS_GAP = 1700
PTAP_GAP = 700
WIRE = 260
STRAP = (500, 760)
TRACK_PITCH = 600
TRACK_END = 200
VIA = 190
VIA1_PAD = (260, 290)
STACK_PAD = 400
# a one-contact gate pad with its via pad stays under 0.09 um2 (M1.d)
SMALL_GATE_PAD = (300, 330)
LINE = 300
PAD = 1000
PAD_PITCH = 2000
EDGE_MARGIN = 300

# Row order from the bottom, one whole unit a place
# I1's places (1, 3, 8), IOUT's (2, 6) and I2's (4) all have their centroid
# at place 4, so a linear gradient along the row moves the three copies alike.
# Every copy is a whole 6/12 device, as the DVCC's X device is, because two
# 3/12 halves carry 1 to 2 % more than one 6/12 at the same VGS. Place 5 holds
# the DVCC's bias and place 7 the rest of the PMOS, each in a whole unit's
# pitch.
ROW = ["dummy", "XM1A_1", "XMOA_1", "XM1A_2", "XM2A", "XMBA", "XMOA_2", "rest", "XM1A_3", "dummy"]


@dataclass
class Placed:
    """A kit MOS placed at x, y, with its terminals in leaf coordinates."""
    source: int
    drain: int
    bottom: int
    top: int
    left: int
    right: int
    gate: tuple


class Sheet:
    """Shapes of one flat leaf, in nm."""

    def __init__(self, name):
        self.kit = Kit()
        self.kit.top.name = name
        self.db = self.kit.db

    def rect(self, layer, x1, y1, x2, y2):
        self.kit.rect(layer, x1, y1, x2, y2)

    def box(self, layer, x, y, width, height):
        self.rect(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def horizontal(self, layer, x1, x2, y, width=WIRE):
        self.rect(layer, min(x1, x2), y - width // 2, max(x1, x2), y + width - width // 2)

    def vertical(self, layer, x, y1, y2, width=WIRE):
        self.rect(layer, x - width // 2, min(y1, y2), x + width - width // 2, max(y1, y2))

    def via1(self, x, y):
        self.box(VIA1, x, y, VIA, VIA)
        self.box(METAL1, x, y, *VIA1_PAD)
        self.box(METAL2, x, y, VIA1_PAD[0], VIA1_PAD[1])

    def via2(self, x, y):
        self.box(VIA2, x, y, VIA, VIA)
        self.box(METAL2, x, y, *VIA1_PAD)
        self.box(METAL3, x, y, STACK_PAD, STACK_PAD)

    def stack(self, x, y):
        # a lone Metal2 pad needs 0.144 um2 (M2.d)
        self.via1(x, y)
        self.via2(x, y)
        self.box(METAL2, x, y, STACK_PAD, STACK_PAD)

    def mos(self, device, parts, polarity, x, y, flip=False):
        """Place one part of a netlist MOS with its active's lower left corner at x, y."""
        width, length, fingers = mos_size(device, parts)
        drain, gate, source = device.nodes[:3]
        unit = mos_unit(self.kit, device.name, polarity, width, length, fingers, drain, gate, source, flip)
        for cell_index, dx, dy in unit.instances:
            self.kit.place(cell_index, x + dx, y + dy)
        for layer, x1, y1, x2, y2 in unit.shapes:
            self.rect(layer, x + x1, y + y1, x + x2, y + y2)
        pad = unit.shapes[-1]
        left_stripe, right_stripe = sorted(x + pin.x for pin in unit.pins if pin.side == "bottom")
        source_x, drain_x = (right_stripe, left_stripe) if flip else (left_stripe, right_stripe)
        return Placed(source_x, drain_x, y, y + width, x + unit.left, x + unit.right,
                      (x + pad[1], y + pad[2], x + pad[3], y + pad[4]))

    def stripe_to(self, x, y_top, height):
        """Raise a source or drain stripe to height, for a tie drawn above the active."""
        self.rect(METAL1, x - STRIPE_HALF, y_top - 10, x + STRIPE_HALF, height)

    def port(self, name, x, y, right):
        # a Metal3 line from the net's via to a pad on the right edge
        self.rect(METAL3, x - TRACK_END, y - LINE // 2, right, y + LINE // 2)
        self.rect(METAL3, right - PAD, y - PAD // 2, right, y + PAD // 2)
        index = self.kit.layout.layer(METAL3[0], LABEL_DATATYPE)
        self.kit.top.shapes(index).insert(self.db.Text(name, self.db.Trans(right - PAD // 2, y)))
        return right - PAD // 2, y

    def finish(self, output):
        """Flatten, move the lower left corner to the origin and write the GDS."""
        top = self.kit.top
        top.flatten(-1, True)
        box = top.bbox()
        shift = (-box.left, -box.bottom)
        top.transform(self.db.Trans(*shift))
        output.parent.mkdir(parents=True, exist_ok=True)
        self.kit.layout.write(str(output))
        return box.width(), box.height(), shift


def tie_dummy(sheet, placed, rail_x=None):
    """Join a dummy's gate, drain and source over its gate pad, and to the rail on the left."""
    left = rail_x if rail_x is not None else placed.source
    _, bottom, _, top = placed.gate
    sheet.rect(METAL1, min(left, placed.source) - STRIPE_HALF, bottom,
               max(placed.drain, placed.source) + STRIPE_HALF, top)
    for x in (placed.source, placed.drain):
        sheet.stripe_to(x, placed.top, top)


def draw_rest(sheet, devices, x_a, y, pg_x, pc_x, isu_x):
    """Start-up sense, cascode bias and power-down switch, stacked in one place of the row."""
    sense = sheet.mos(devices["XMSA"], 1, "p", x_a, y)
    sense_y = y + sum(STRAP) // 2
    sheet.horizontal(METAL1, sense.drain - STRIPE_HALF, isu_x + VIA1_PAD[0] // 2, sense_y)
    sheet.via1(isu_x, sense_y)
    pg_y = (sense.gate[1] + sense.gate[3]) // 2
    sheet.via1(pg_x, pg_y)
    y = sense.top + SLOT_GAP

    # the long PMOS diode stack, its middle node PD joined by a strap
    diode_upper = sheet.mos(devices["XMPD1"], 1, "p", x_a, y)
    diode_lower = sheet.mos(devices["XMPD2"], 1, "p", diode_upper.right + COLUMN_GAP, y)
    sheet.horizontal(METAL1, diode_upper.drain - STRIPE_HALF, diode_lower.source + STRIPE_HALF,
                     y + (diode_upper.top - y) // 2, diode_upper.top - y)
    pad = diode_lower.gate
    sheet.rect(METAL1, diode_upper.gate[0], pad[1], diode_lower.drain + STRIPE_HALF, pad[3])
    sheet.stripe_to(diode_lower.drain, diode_lower.top, pad[3])
    pc_ys = [(pad[1] + pad[3]) // 2]
    sheet.via1(pc_x, pc_ys[-1])
    y = max(diode_upper.top, diode_lower.top) + SLOT_GAP

    switch = sheet.mos(devices["XMEP"], 1, "p", x_a, y)
    pc_ys.append(y + (switch.top - y) // 2)
    sheet.horizontal(METAL1, switch.drain - STRIPE_HALF, pc_x + VIA1_PAD[0] // 2, pc_ys[-1])
    sheet.via1(pc_x, pc_ys[-1])
    en = ((switch.gate[0] + switch.gate[2]) // 2, (switch.gate[1] + switch.gate[3]) // 2)
    sheet.stack(*en)
    sheet.box(METAL1, *en, *SMALL_GATE_PAD)
    return {"top": switch.gate[3], "right": diode_lower.right, "pg": pg_y, "pc": pc_ys, "en": en,
            "isu": (isu_x, sense_y)}


def columns(a_length, c_length):
    """x of the copies' column, the cascodes' column and its right edge, and of the PG and PC lines."""
    x_a = TAP_X + TAP_WIDTH + TAP_CLEARANCE
    x_c = x_a + a_length + COLUMN_GAP
    return x_a, x_c, x_c + c_length, x_a + a_length // 2, x_c + c_length // 2


def cascode_of(devices, name):
    """The MOS whose source is the drain of the named one."""
    drain = devices[name].nodes[0]
    found = [device for device in devices.values()
             if len(device.nodes) == 4 and device.nodes[2] == drain and device.name != name]
    if len(found) != 1:
        raise SystemExit(f"{name}: no single cascode on its drain {drain}")
    return found[0]


def draw(sheet, devices):
    """Draw the leaf and return its port pads and the centroids of the copies."""
    unit_a = devices[ROW[1]]
    unit_c = cascode_of(devices, unit_a.name)
    a_height, a_gate, _ = mos_size(unit_a)
    a_length = a_gate + ACTIVE_BEYOND_GATE
    c_length = mos_size(unit_c)[1] + ACTIVE_BEYOND_GATE
    pitch = a_height + SLOT_GAP

    x_a, x_c, c_right, pg_x, pc_x = columns(a_length, c_length)
    output_track = {}
    for name in ROW:
        if name in devices:
            net = cascode_of(devices, name).nodes[0]
            output_track.setdefault(net, c_right + TRACK_PITCH * (len(output_track) + 1))
    isu_x = c_right + TRACK_PITCH * (len(output_track) + 1)

    gates_pg, gates_pc = [], []
    places = []
    for number, name in enumerate(ROW):
        y = number * pitch
        if name == "dummy":
            a = sheet.mos(unit_a, 1, "p", x_a, y)
            c = sheet.mos(unit_c, 1, "p", x_c, y)
            tie_dummy(sheet, a, rail_x=x_a)
            tie_dummy(sheet, c)
            sheet.horizontal(METAL1, a.drain - STRIPE_HALF, c.source + STRIPE_HALF, y + sum(STRAP) // 2)
            continue
        if name == "rest":
            rest = draw_rest(sheet, devices, x_a, y, pg_x, pc_x, isu_x)
            if rest["top"] + SLOT_GAP > y + pitch:
                raise SystemExit("ludref_mirror: the rest of the PMOS does not fit one place of the row")
            gates_pg.append(rest["pg"])
            gates_pc.extend(rest["pc"])
            continue

        # the copy and its cascode, joined by a strap
        cascode = cascode_of(devices, name)
        a = sheet.mos(devices[name], 1, "p", x_a, y)
        c = sheet.mos(cascode, 1, "p", x_c, y)
        strap_y = y + sum(STRAP) // 2
        sheet.horizontal(METAL1, a.drain - STRIPE_HALF, c.source + STRIPE_HALF, strap_y)
        places.append((cascode.nodes[0], number))

        # drain of the cascode to its output track
        out = output_track[cascode.nodes[0]]
        sheet.horizontal(METAL1, c.drain - STRIPE_HALF, out + VIA1_PAD[0] // 2, strap_y)
        sheet.via1(out, strap_y)

        # gates onto the PG and PC trunks
        for placed, trunk, found in ((a, pg_x, gates_pg), (c, pc_x, gates_pc)):
            pad_y = (placed.gate[1] + placed.gate[3]) // 2
            sheet.via1(trunk, pad_y)
            found.append(pad_y)
    row_top = (len(ROW) - 1) * pitch + a_height
    pmos_right = max(c_right, rest["right"])

    # wells, implant and oxide of the PMOS
    well_top = row_top + WELL_MARGIN
    sheet.rect(NWELL, TAP_X - WELL_TAP_OVERLAP, -WELL_MARGIN, pmos_right + WELL_MARGIN, well_top)
    sheet.rect(PSD, x_a - IMPLANT_MARGIN, -IMPLANT_BOTTOM, pmos_right + IMPLANT_MARGIN, row_top + IMPLANT_BOTTOM)

    # NWell tie along the left, under the VDD rail
    tap = sheet.kit.variant("ntap1", {"w": f"{TAP_WIDTH / 1000:g}u", "l": f"{row_top / 1000:g}u"})
    sheet.kit.place(tap, TAP_X, 0)
    sheet.rect(METAL1, TAP_X + TAP_METAL[0], TAP_METAL[1], x_a + SOURCE_EDGE, row_top - TAP_METAL[1])

    # NMOS above the well: the cascode-bias copy, its drain under the PC trunk, and the sense reset
    y_n = well_top + NMOS_GAP
    copy_size = mos_size(devices["XMPN"])
    copy = sheet.mos(devices["XMPN"], 1, "n", pc_x - (copy_size[1] + ACTIVE_BEYOND_GATE - 150), y_n)
    reset = sheet.mos(devices["XMES"], 1, "n", x_a + 2000, y_n)
    n_top = max(copy.gate[3], reset.gate[3])
    sheet.rect(THICK_OXIDE, x_a - WELL_MARGIN, -WELL_MARGIN, pmos_right + WELL_MARGIN, n_top + 70 + OXIDE_MARGIN)

    # substrate tie above the NMOS
    tie_y = n_top + 70 + OXIDE_MARGIN + PTAP_GAP
    ptap = sheet.kit.variant("ptap1", {"w": f"{(pmos_right - x_a) / 1000:g}u", "l": f"{TAP_WIDTH / 1000:g}u"})
    sheet.kit.place(ptap, x_a, tie_y)
    sheet.rect(METAL1, x_a + TAP_METAL[0], tie_y + TAP_METAL[1], pmos_right - TAP_METAL[0],
               tie_y + TAP_WIDTH - TAP_METAL[1])
    for placed in (copy, reset):
        sheet.stripe_to(placed.source, placed.top, tie_y + 200)

    # PC onto the copy's drain, ISU from its gate, the reset's drain and the sense
    sheet.via1(pc_x, y_n + 300)
    gates_pc.append(y_n + 300)
    isu_y = (copy.gate[1] + copy.gate[3]) // 2
    sheet.stack((copy.gate[0] + copy.gate[2]) // 2, isu_y)
    sheet.via1(reset.drain, y_n + 300)
    sheet.vertical(METAL2, reset.drain, y_n + 300 - VIA1_PAD[1] // 2, isu_y + STACK_PAD // 2)
    sheet.via2(reset.drain, isu_y)
    sheet.vertical(METAL2, isu_x, rest["isu"][1] - VIA1_PAD[1] // 2, isu_y + STACK_PAD // 2)
    sheet.via2(isu_x, isu_y)

    # ENB from the reset's gate, down beside the device to its port line
    enb_x = (reset.gate[0] + reset.gate[2]) // 2
    enb_y = well_top + 400
    gate_y = (reset.gate[1] + reset.gate[3]) // 2
    sheet.via1(enb_x, gate_y)
    sheet.box(METAL1, enb_x, gate_y, *SMALL_GATE_PAD)
    sheet.vertical(METAL2, enb_x, enb_y, gate_y)
    sheet.via2(enb_x, enb_y)

    # trunks, and the output tracks over the whole row
    sheet.vertical(METAL2, pg_x, min(gates_pg) - 200, max(gates_pg) + 200)
    sheet.vertical(METAL2, pc_x, min(gates_pc) - 200, max(gates_pc) + 200)
    for track in output_track.values():
        sheet.vertical(METAL2, track, STRAP[0] - 200, row_top)

    # ports, on the right edge
    right = isu_x + TRACK_END + PAD + EDGE_MARGIN
    mid = row_top // 2
    lines = {
        "I1": (output_track["I1"], mid - 3 * PAD_PITCH),
        "I2": (output_track["I2"], mid - 2 * PAD_PITCH),
        "IOUT": (output_track["IOUT"], mid - PAD_PITCH),
        "PG": (pg_x, mid),
        "IB": (output_track["IB"], mid + PAD_PITCH),
        "PC": (pc_x, mid + 2 * PAD_PITCH),
        "VDD": (TAP_X + TAP_WIDTH // 2, mid + 3 * PAD_PITCH),
        "EN": rest["en"],
        "ENB": (enb_x, enb_y),
        "ISU": (reset.drain, isu_y),
        "VSS": (x_a + TAP_WIDTH // 2, tie_y + TAP_WIDTH // 2),
    }
    for name in ("VDD", "VSS"):
        sheet.stack(*lines[name])
    for name in ("I1", "I2", "IOUT", "IB", "PG", "PC"):
        sheet.via2(*lines[name])
    pads = {name: sheet.port(name, x, y, right) for name, (x, y) in lines.items()}

    # centroids of the copies, in places from the bottom of the row
    centroids = {}
    for net, number in places:
        centroids.setdefault(net, []).append(number)
    return pads, {net: sum(numbers) / len(numbers) for net, numbers in centroids.items()}


def build(netlist=NETLIST, output=OUTPUT):
    print(f"ludref_mirror: reading {netlist.name}")
    _, devices = read_netlist(netlist, CELL_NAME)
    sheet = Sheet(CELL_NAME)
    pads, centroids = draw(sheet, devices)
    width, height, shift = sheet.finish(output)
    print("ludref_mirror: centroids of the copies, in places of the row: "
          + ", ".join(f"{net} {value:g}" for net, value in sorted(centroids.items())))
    for name, (x, y) in pads.items():
        print(f"ludref_mirror: port {name} on Metal3 at "
              f"({(x + shift[0]) / 1000:.2f}, {(y + shift[1]) / 1000:.2f}) um, right edge")
    print(f"ludref_mirror: wrote {output.relative_to(ROOT)} ({width / 1000:.2f} x {height / 1000:.2f} um, "
          f"{width * height / 1e6:.0f} um2)")
    return output


if __name__ == "__main__":
    build()
