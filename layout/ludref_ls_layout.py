# Ludref level shifter layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import leaf_draw  # noqa: E402
from dvcc_layout import mos_size, mos_unit, nm, read_netlist, spice_value  # noqa: E402
from kit import ACTIVE, CONTACT, METAL1, METAL3, NWELL, POLY, THICK_OXIDE  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "ip" / "ludref_ls.spice"
OUTPUT = ROOT / "build" / "gds" / "ludref_ls.gds"
CELL_NAME = "ludref_ls"

# Dimensions in nm
DEVICE_Y = 1900
GROUP_GAP = 1600
WELL_MARGIN = 620
WELL_SPACE = 1800
TRACK_PITCH = 600
FIRST_TRACK = -80
WEAK_X = 620
WEAK_CONTACT = 640
TAP_GAP = 1000
CAP_INSET = 1200
VDD_JOINT = 230
RAIL_STACK = 750

# Largest finger widths, so that no device stands taller than 1.5 um and the VDDD well stays low
FINGER_LIMIT = {"XMN_SET": 1500, "XMN_RESET": 1500, "XMP_OUT": 1250, "XMP_OUTB": 1250, "XMP_INV": 300}


def unit(sheet, devices, name, flip=False):
    device = devices[name]
    drain, gate, source = device.nodes[:3]
    width, length, fingers = mos_size(device)
    fingers = leaf_draw.fold(name, width, fingers, FINGER_LIMIT.get(name))
    polarity = "p" if "pmos" in device.model else "n"
    return mos_unit(sheet, name, polarity, width, length, fingers, drain, gate, source, flip)


def weak_device(sheet, device, x, y):
    """The long pull-up along the top, with its gate contact at the right end."""
    drain, gate, source = device.nodes[:3]
    width, length, _ = mos_size(device)
    cell = sheet.variant("pmosHV", {"w": leaf_draw.um_text(width), "l": leaf_draw.um_text(length), "ng": "1"})
    sheet.place(cell, x, y)
    active = sheet.boxes(cell, ACTIVE)[0]
    gate_box = sheet.boxes(cell, POLY)[0]
    stripes = sheet.boxes(cell, METAL1)

    # contact the gate above the active, next to the source end
    top = y + active[3]
    contact_x = x + gate_box[2] - WEAK_CONTACT // 2
    sheet.rect(POLY, x + gate_box[2] - WEAK_CONTACT, top - 10, x + gate_box[2], top + 530)
    sheet.rect(CONTACT, contact_x - 80, top + 300, contact_x + 80, top + 460)
    sheet.rect(METAL1, contact_x - 130, top + 250, contact_x + 130, top + 510)
    return {drain: (x + (stripes[0][0] + stripes[0][2]) // 2, y + active[1]),
            source: (x + (stripes[-1][0] + stripes[-1][2]) // 2, y + active[1]),
            gate: (contact_x, top + 380),
            "right": x + active[2], "top": top}


def build(netlist=NETLIST, output=OUTPUT):
    print(f"ludref_ls: reading {netlist.name}", flush=True)
    ports, devices = read_netlist(netlist, CELL_NAME)
    sheet = leaf_draw.Sheet(CELL_NAME)

    # Devices
    # The PMOS on VDD stand at the left with XMP_LOADB beside XMP_LOAD, the
    # NMOS follow with XMN_SET beside XMN_RESET, and the input inverter's
    # PMOS sits in its own NWell on VDDD at their right.
    pmos = [unit(sheet, devices, "XMP_LOAD"), unit(sheet, devices, "XMP_LOADB", flip=True),
            unit(sheet, devices, "XMP_OUTB"), unit(sheet, devices, "XMP_OUT")]
    nmos = [unit(sheet, devices, "XMN_OUT"), unit(sheet, devices, "XMN_OUTB", flip=True),
            unit(sheet, devices, "XMN_HOLD"), unit(sheet, devices, "XMN_RESET"),
            unit(sheet, devices, "XMN_SET"), unit(sheet, devices, "XMN_INV", flip=True)]
    input_p = [unit(sheet, devices, "XMP_INV")]
    tallest = max(unit.top for unit in input_p + nmos + pmos)

    # Place the three groups along the row
    pmos_places, pmos_right = leaf_draw.row(pmos, WEAK_X)
    nmos_places, nmos_right = leaf_draw.row(nmos, pmos_right + WELL_MARGIN + GROUP_GAP)
    input_places, input_right = leaf_draw.row(input_p, nmos_right + GROUP_GAP + WELL_MARGIN)
    input_well = (input_places[0] - WELL_MARGIN, input_right + WELL_MARGIN)
    pins = []
    for group, xs in ((pmos, pmos_places), (nmos, nmos_places), (input_p, input_places)):
        for device, device_x in zip(group, xs):
            pins += sheet.put(device, device_x, DEVICE_Y)
    for group, well in ((pmos, True), (nmos, False), (input_p, True)):
        leaf_draw.oxide_and_wells(sheet, group, DEVICE_Y, well)

    # Tracks, low to high
    first = DEVICE_Y + tallest + FIRST_TRACK
    line = {name: first + number * TRACK_PITCH for number, name in enumerate("ABCD")}
    tracks = {"OUTB": line["A"], "LATCH": line["B"], "IN": line["B"], "OUT": line["C"], "INB": line["C"],
              "LATCHB": line["D"]}
    rails = {"VSS": leaf_draw.TIE_METAL[1], "VDD": leaf_draw.TIE_METAL[1], "VDDD": leaf_draw.TIE_METAL[1]}

    # The pull-up along the top over the tracks, its NWell clear of the VDDD well
    input_top = DEVICE_Y + sheet.boxes(input_p[0].instances[0][0], NWELL)[0][3]
    weak_height = WELL_MARGIN + mos_size(devices["XMP_WEAK"])[0] + WELL_MARGIN
    weak_y = max(input_top + WELL_SPACE, line["D"] + leaf_draw.TRACK_WIDTH // 2 - weak_height) + WELL_MARGIN
    weak = weak_device(sheet, devices["XMP_WEAK"], WEAK_X, weak_y)
    top = weak["top"] + WELL_MARGIN
    right = weak["right"] + WELL_MARGIN + TAP_GAP

    # Cover the rows and the pull-up with one thick oxide, because the gap
    # between them is under the 0.86 um that TGO.e allows
    sheet.rect(THICK_OXIDE, 0, DEVICE_Y - WELL_MARGIN, right, top)

    # Ties and wells
    # One VDD NWell runs along the top and down both ends to the VDD ties at
    # the bottom, so every part of the pull-up lies within 20 um of a tie
    # inside its own well (LU.a). A Metal2 line under the rails joins the two
    # VDD ties.
    right_well = input_well[1] + WELL_SPACE
    sheet.rect(NWELL, 0, -leaf_draw.TIE_WELL, pmos_right + WELL_MARGIN, top)
    sheet.rect(NWELL, 0, weak_y - WELL_MARGIN, right, top)
    sheet.rect(NWELL, right_well, -leaf_draw.TIE_WELL, right, top)
    sheet.rect(NWELL, input_well[0], -leaf_draw.TIE_WELL, input_well[1], input_top)
    sheet.tie("ntap1", leaf_draw.TIE_WELL, pmos_right + WELL_MARGIN - leaf_draw.TIE_WELL)
    sheet.tie("ptap1", nmos_places[0], nmos_right)
    sheet.tie("ntap1", input_well[0] + leaf_draw.TIE_WELL, input_well[1] - leaf_draw.TIE_WELL)
    sheet.tie("ntap1", right_well + leaf_draw.TIE_WELL, right - leaf_draw.TIE_WELL)
    for x in (pmos_right, right_well + 600):
        sheet.via1(x, VDD_JOINT)
    sheet.track("VDD", VDD_JOINT, pmos_right - 300, right_well + 900)

    # Strap the pull-up's source down to the right VDD tie
    source_x, _ = weak["VDD"]
    riser_x = weak["right"] + TAP_GAP // 2
    sheet.rect(METAL1, source_x - 80, weak_y, riser_x + 250, weak_y + 300)
    sheet.vertical(METAL1, riser_x, leaf_draw.TIE_METAL[0], weak_y + 300, 500)

    # The preset cap right of the input inverter, its stacks reaching LATCHB's track and the VDD tie
    cap = devices["XC_UP"]
    cap_width, cap_length = nm(spice_value(cap.params["w"])), nm(spice_value(cap.params["l"]))
    cap_x = right_well + CAP_INSET
    cap_y = top - cap_length - leaf_draw.MIM_PLATE_MARGIN
    stacks, cap_box = leaf_draw.mim(sheet, cap.nodes[0], cap.nodes[1], cap_width, cap_length, cap_x, cap_y)
    latchb_x, latchb_y = stacks["LATCHB"]
    sheet.vertical(METAL3, latchb_x, latchb_y, tracks["LATCHB"], leaf_draw.RISER_WIDTH)
    sheet.via2(latchb_x, tracks["LATCHB"])
    vdd_x, vdd_y = stacks["VDD"]
    sheet.vertical(METAL1, vdd_x, leaf_draw.TIE_METAL[0], vdd_y, 500)

    # Pins to tracks and rails, then the tracks
    drain_x, drain_y = weak["LATCHB"]
    sheet.vertical(METAL1, drain_x, drain_y, tracks["LATCHB"], leaf_draw.STUB_WIDTH)
    sheet.via1(drain_x, tracks["LATCHB"])
    leaf_draw.wire(sheet, pins, tracks, rails)

    # Ports, all on the top side
    outb_x = nmos_places[1] + nmos[1].right - nmos[1].left - 150
    port_x = {"OUT": nmos_places[0] - 600, "OUTB": outb_x + 700, "VSS": nmos_places[3] + 300,
              "IN": input_places[0] - 1200, "VDDD": input_well[1] - 500, "VDD": cap_box[2] + 900}
    reach = {"LATCHB": [drain_x, latchb_x]}
    for net in ("IN", "OUT", "OUTB"):
        reach[net] = [port_x[net]]
    leaf_draw.draw_tracks(sheet, pins, tracks, reach)
    pads = []
    for net in ("OUT", "OUTB", "VSS", "IN", "VDDD", "VDD"):
        if net in tracks:
            low = tracks[net]
            sheet.via2(port_x[net], low)
        else:
            low = RAIL_STACK
            sheet.stack(port_x[net], low, on_rail=True)
        pads.append(sheet.port(net, port_x[net], low, top, "top"))
    gate_x, gate_y = weak["PUB"]
    sheet.stack(gate_x, gate_y)
    pads.append(sheet.port("PUB", gate_x, gate_y, top, "top"))
    missing = set(ports) - {pad[0] for pad in pads}
    if missing:
        raise SystemExit(f"ludref_ls: no pad for {', '.join(sorted(missing))}")

    leaf_draw.finish(sheet, output, pads, [cap_box])
    return output


if __name__ == "__main__":
    build()
