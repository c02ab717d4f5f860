#!/usr/bin/env python3
# Ludref curvature correction layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from dvcc_layout import mos_size, read_netlist  # noqa: E402
from kit import METAL1, METAL2, NWELL, PSD, THICK_OXIDE  # noqa: E402
from ludref_mirror_layout import (ACTIVE_BEYOND_GATE, EDGE_MARGIN, IMPLANT_BOTTOM,  # noqa: E402
                                  IMPLANT_MARGIN, PAD, PAD_PITCH, SLOT_GAP, SOURCE_EDGE, STRAP, STRIPE_HALF,
                                  TAP_METAL, TAP_WIDTH, TAP_X, TRACK_END, TRACK_PITCH, VIA1_PAD,
                                  WELL_MARGIN, WELL_TAP_OVERLAP, Sheet, columns, tie_dummy)

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "ip" / "ludref_curv.spice"
OUTPUT = ROOT / "build" / "gds" / "ludref_curv.gds"
CELL_NAME = "ludref_curv"

# the substrate tie stands this far above the NWell
PTAP_GAP = 700


def draw(sheet, devices):
    copy, cascode = devices["XMCA"], devices["XMCC"]
    a_length = mos_size(copy)[1] + ACTIVE_BEYOND_GATE
    c_length = mos_size(cascode)[1] + ACTIVE_BEYOND_GATE

    # columns, as in the mirror's row
    x_a, x_c, c_right, pg_x, pc_x = columns(a_length, c_length)
    y1_x = c_right + TRACK_PITCH

    # the copy between two dummies of its own size
    y = 0
    for name in ("dummy", "copy", "dummy"):
        a = sheet.mos(copy, 1, "p", x_a, y)
        c = sheet.mos(cascode, 1, "p", x_c, y)
        strap_y = y + sum(STRAP) // 2
        if name == "dummy":
            tie_dummy(sheet, a, rail_x=x_a)
            tie_dummy(sheet, c)
            sheet.horizontal(METAL1, a.drain - STRIPE_HALF, c.source + STRIPE_HALF, strap_y)
        else:
            sheet.horizontal(METAL1, a.drain - STRIPE_HALF, c.source + STRIPE_HALF, strap_y)
            sheet.horizontal(METAL1, c.drain - STRIPE_HALF, y1_x + VIA1_PAD[0] // 2, strap_y)
            sheet.via1(y1_x, strap_y)
            sheet.via1(pg_x, (a.gate[1] + a.gate[3]) // 2)
            sheet.via1(pc_x, (c.gate[1] + c.gate[3]) // 2)
        y = a.top + SLOT_GAP
    top = a.top

    # wells, implant and oxide
    well_top = top + WELL_MARGIN
    sheet.rect(NWELL, TAP_X - WELL_TAP_OVERLAP, -WELL_MARGIN, c_right + WELL_MARGIN, well_top)
    sheet.rect(PSD, x_a - IMPLANT_MARGIN, -IMPLANT_BOTTOM, c_right + IMPLANT_MARGIN, top + IMPLANT_BOTTOM)
    sheet.rect(THICK_OXIDE, x_a - WELL_MARGIN, -WELL_MARGIN, c_right + WELL_MARGIN, well_top)

    # NWell tie along the left, under the VDD rail
    tap = sheet.kit.variant("ntap1", {"w": f"{TAP_WIDTH / 1000:g}u", "l": f"{top / 1000:g}u"})
    sheet.kit.place(tap, TAP_X, 0)
    sheet.rect(METAL1, TAP_X + TAP_METAL[0], TAP_METAL[1], x_a + SOURCE_EDGE, top - TAP_METAL[1])

    # substrate tie above the well, for VSS
    tie_y = well_top + PTAP_GAP
    ptap = sheet.kit.variant("ptap1", {"w": f"{(c_right - x_a) / 1000:g}u", "l": f"{TAP_WIDTH / 1000:g}u"})
    sheet.kit.place(ptap, x_a, tie_y)
    sheet.rect(METAL1, x_a + TAP_METAL[0], tie_y + TAP_METAL[1], c_right - TAP_METAL[0],
               tie_y + TAP_WIDTH - TAP_METAL[1])

    # trunks over the whole column, so each port line can leave at its own height
    for x in (pg_x, pc_x, y1_x):
        sheet.vertical(METAL2, x, 0, top)

    # ports, on the right edge
    right = y1_x + TRACK_END + PAD + EDGE_MARGIN
    lines = {
        "VDD": (TAP_X + TAP_WIDTH // 2, STRAP[1] + PAD // 2),
        "Y1": (y1_x, STRAP[1] + PAD // 2 + PAD_PITCH),
        "PG": (pg_x, STRAP[1] + PAD // 2 + 2 * PAD_PITCH),
        "PC": (pc_x, STRAP[1] + PAD // 2 + 3 * PAD_PITCH),
        "VSS": (x_a + TAP_WIDTH // 2, tie_y + TAP_WIDTH // 2),
    }
    for name in ("VDD", "VSS"):
        sheet.stack(*lines[name])
    for name in ("Y1", "PG", "PC"):
        sheet.via2(*lines[name])
    return {name: sheet.port(name, x, y, right) for name, (x, y) in lines.items()}


def build(netlist=NETLIST, output=OUTPUT):
    print(f"ludref_curv: reading {netlist.name}")
    _, devices = read_netlist(netlist, CELL_NAME)
    sheet = Sheet(CELL_NAME)
    pads = draw(sheet, devices)
    width, height, shift = sheet.finish(output)
    for name, (x, y) in pads.items():
        print(f"ludref_curv: port {name} on Metal3 at "
              f"({(x + shift[0]) / 1000:.2f}, {(y + shift[1]) / 1000:.2f}) um, right edge")
    print(f"ludref_curv: wrote {output.relative_to(ROOT)} ({width / 1000:.2f} x {height / 1000:.2f} um, "
          f"{width * height / 1e6:.0f} um2)")
    return output


if __name__ == "__main__":
    build()
