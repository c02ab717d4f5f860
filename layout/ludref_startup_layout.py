# Ludref start-up layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import leaf_draw  # noqa: E402
from dvcc_layout import mos_size, mos_unit, nm, read_netlist, spice_value  # noqa: E402
from kit import METAL1, METAL3, NWELL, THICK_OXIDE  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "ip" / "ludref_startup.spice"
OUTPUT = ROOT / "build" / "gds" / "ludref_startup.gds"
CELL_NAME = "ludref_startup"

# Dimensions in nm
DEVICE_Y = 1900
ROW_X = 700
GROUP_GAP = 1000
WELL_MARGIN = 620
TRACK_PITCH = 600
FIRST_TRACK = -80
VDD_JOINT = 230
RAIL_STACK = 750
JOG = 900

# The reference resistor, as equal series segments of one width
SEGMENTS = 52
SEGMENT_PITCH = 1360
RESISTOR_X = 200
ROW_TO_RESISTOR = 300
HEAD = (-430, -130)

# XMS2 is folded into fingers of at most 2 um, so that it stands no taller than XMI1
FINGER_LIMIT = {"XMS2": 2000}

# Devices left to right, with the stripe order flipped where a drain should come first
NMOS = [("XMI2", False), ("XMI1", False), ("XMI3", False), ("XMD", False), ("XMS2", False), ("XMS1", True),
        ("XMN4", False), ("XMN3", False), ("XMN5", False)]
PMOS = [("XMPWE", False), ("XMPW", True), ("XMV", True), ("XMKE", False), ("XMK", True)]

# Track lines from the row up, each shared by nets whose spans lie apart
LINES = [["INJ", "ISU", "SW", "KB"], ["EN", "SUGB"], ["PC", "ENB"], ["SUG"], ["PG"], ["VSS", "VL", "KA"]]


def unit(sheet, devices, name, flip):
    device = devices[name]
    drain, gate, source = device.nodes[:3]
    width, length, fingers = mos_size(device)
    fingers = leaf_draw.fold(name, width, fingers, FINGER_LIMIT.get(name))
    polarity = "p" if "pmos" in device.model else "n"
    return mos_unit(sheet, name, polarity, width, length, fingers, drain, gate, source, flip)


def resistor(sheet, device, x, y):
    """The segments side by side from x, chained into one meander; returns its two ends."""
    width = nm(spice_value(device.params["w"]))
    length = nm(spice_value(device.params["l"]))
    if length % (SEGMENTS * 10):
        raise SystemExit(f"{device.name}: l={length} nm is no whole number of {SEGMENTS} segments on the grid")
    segment = length // SEGMENTS
    cell = sheet.variant("rppd", {"w": leaf_draw.um_text(width), "l": leaf_draw.um_text(segment),
                                  "b": "0", "ps": "0.18u"})
    heads = sorted(sheet.boxes(cell, METAL1), key=lambda box: box[1])
    for number in range(SEGMENTS):
        sheet.place(cell, x + number * SEGMENT_PITCH, y)

    # join neighbours at the top, then at the bottom, in turn
    for number in range(SEGMENTS - 1):
        head = heads[1] if number % 2 == 0 else heads[0]
        left = x + number * SEGMENT_PITCH
        sheet.rect(METAL1, left + head[0], y + head[1], left + SEGMENT_PITCH + head[2], y + head[3])
    if SEGMENTS % 2:
        raise SystemExit("an odd segment count would leave the resistor's ends on opposite sides")
    bottom = heads[0]
    centre = (bottom[0] + bottom[2]) // 2
    last = x + (SEGMENTS - 1) * SEGMENT_PITCH
    return (x + centre, y + bottom[3]), (last + centre, y + bottom[3]), segment


def build(netlist=NETLIST, output=OUTPUT):
    print(f"ludref_startup: reading {netlist.name}", flush=True)
    ports, devices = read_netlist(netlist, CELL_NAME)
    sheet = leaf_draw.Sheet(CELL_NAME)

    # Devices, NMOS at the left and the PMOS on VDD at the right
    nmos = [unit(sheet, devices, name, flip) for name, flip in NMOS]
    pmos = [unit(sheet, devices, name, flip) for name, flip in PMOS]
    nmos_places, nmos_right = leaf_draw.row(nmos, ROW_X)
    pmos_places, pmos_right = leaf_draw.row(pmos, nmos_right + GROUP_GAP + WELL_MARGIN)
    pins = []
    for group, xs in ((nmos, nmos_places), (pmos, pmos_places)):
        for device, device_x in zip(group, xs):
            pins += sheet.put(device, device_x, DEVICE_Y)
    leaf_draw.oxide_and_wells(sheet, nmos, DEVICE_Y, False)
    leaf_draw.oxide_and_wells(sheet, pmos, DEVICE_Y, True)
    sheet.rect(THICK_OXIDE, nmos_places[0] - WELL_MARGIN, DEVICE_Y - WELL_MARGIN, pmos_right + WELL_MARGIN,
               DEVICE_Y + max(device.top for device in nmos + pmos))

    # Ties and the NWell
    well = (pmos_places[0] - WELL_MARGIN, pmos_right + WELL_MARGIN)
    sheet.rect(NWELL, well[0], -leaf_draw.TIE_WELL, well[1], DEVICE_Y + max(device.top for device in pmos))
    sheet.tie("ptap1", nmos_places[0], nmos_right + GROUP_GAP // 2)
    sheet.tie("ntap1", well[0] + leaf_draw.TIE_WELL, well[1] - leaf_draw.TIE_WELL)

    # Track lines
    first = DEVICE_Y + max(device.top for device in nmos + pmos) + FIRST_TRACK
    tracks = {net: first + number * TRACK_PITCH for number, nets in enumerate(LINES) for net in nets}
    top_line = first + (len(LINES) - 1) * TRACK_PITCH
    rails = {"VSS": leaf_draw.TIE_METAL[1], "VDD": leaf_draw.TIE_METAL[1]}
    gate_rails = {pin["unit"] for pin in pins if pin["net"] in rails and pin["side"] == "top"}
    if gate_rails != {"XMPW"}:
        raise SystemExit(f"ludref_startup: gates on a rail: {', '.join(sorted(gate_rails))}")
    track_pins = [pin for pin in pins if not (pin["net"] in rails and pin["side"] == "bottom")]
    rail_pins = [pin for pin in pins if pin["net"] in rails and pin["side"] == "bottom"]
    leaf_draw.wire(sheet, rail_pins, {}, rails)
    leaf_draw.wire(sheet, track_pins, tracks, {})

    # The reference resistor above the tracks, VDD at its left end and KA at its right
    resistor_y = top_line + leaf_draw.TRACK_WIDTH // 2 + ROW_TO_RESISTOR - HEAD[0]
    vdd_end, ka_end, segment = resistor(sheet, devices["XRK"], RESISTOR_X, resistor_y)
    sheet.vertical(METAL1, ka_end[0], ka_end[1], tracks["KA"], 300)
    sheet.via1(ka_end[0], tracks["KA"])
    sheet.stack(vdd_end[0], vdd_end[1] - 150)

    # Caps over the resistor, each stack lifted off its neighbour by a Metal3 jog
    reach = {"KA": [ka_end[0]]}
    risers = []
    cap_x = {"XCN": nmos_places[5] - 3000, "XCV": pmos_places[1] + 1000}
    obstructions = []
    for name in ("XCN", "XCV"):
        cap = devices[name]
        width, length = nm(spice_value(cap.params["w"])), nm(spice_value(cap.params["l"]))
        cap_y = resistor_y + (segment - length) // 2
        stacks, box = leaf_draw.mim(sheet, cap.nodes[0], cap.nodes[1], width, length, cap_x[name], cap_y)
        obstructions.append(box)
        top_net, bottom_net = cap.nodes[:2]
        top_x, top_y = stacks[top_net]
        bottom_x, bottom_y = stacks[bottom_net]
        sheet.rect(METAL3, top_x, top_y - 150, top_x + JOG + 150, top_y + 150)
        sheet.vertical(METAL3, top_x + JOG, tracks[top_net], top_y, leaf_draw.RISER_WIDTH)
        sheet.via2(top_x + JOG, tracks[top_net])
        reach.setdefault(top_net, []).append(top_x + JOG)
        inner_x = bottom_x - JOG - width // 2
        sheet.rect(METAL3, inner_x - 150, bottom_y - 150, bottom_x, bottom_y + 150)
        risers.append((bottom_net, inner_x, bottom_y))

    # The XCN plate reaches the substrate ties straight down, the XCV plate the VSS line
    _, xcn_x, xcn_y = risers[0]
    sheet.vertical(METAL3, xcn_x, RAIL_STACK, xcn_y, leaf_draw.RISER_WIDTH)
    sheet.stack(xcn_x, RAIL_STACK, on_rail=True)
    _, xcv_x, xcv_y = risers[1]
    sheet.vertical(METAL3, xcv_x, tracks["VSS"], xcv_y, leaf_draw.RISER_WIDTH)
    sheet.via2(xcv_x, tracks["VSS"])
    reach["VSS"] = [xcv_x]

    # Join the resistor's VDD end to the NWell tie by a Metal2 line under the substrate tie
    sheet.via1(well[0] + 600, VDD_JOINT)
    sheet.vertical(METAL3, vdd_end[0], VDD_JOINT, vdd_end[1] - 150, leaf_draw.RISER_WIDTH)
    sheet.via2(vdd_end[0], VDD_JOINT)
    sheet.track("VDD", VDD_JOINT, vdd_end[0] - 300, well[0] + 900)

    # Ports, all on the bottom side
    port_x = {"VDD": vdd_end[0], "EN": nmos_places[0] + 1700, "PC": nmos_places[3] - 250,
              "PG": nmos_places[4] + 2500, "ISU": nmos_places[6] - 250, "VSS": nmos_places[8] - 250,
              "ENB": nmos_right + 700}
    for net in ("EN", "PC", "PG", "ISU", "VSS", "ENB"):
        reach.setdefault(net, []).append(port_x[net])
    leaf_draw.draw_tracks(sheet, pins, tracks, reach)
    bottom = -leaf_draw.TIE_WELL
    pads = [sheet.port("VDD", port_x["VDD"], VDD_JOINT, bottom, "bottom")]
    for net in ("EN", "PC", "PG", "ISU", "VSS", "ENB"):
        sheet.via2(port_x[net], tracks[net])
        if net == "VSS":
            sheet.stack(port_x[net], RAIL_STACK, on_rail=True)
        pads.append(sheet.port(net, port_x[net], tracks[net], bottom, "bottom"))
    missing = set(ports) - {pad[0] for pad in pads}
    if missing:
        raise SystemExit(f"ludref_startup: no pad for {', '.join(sorted(missing))}")
    print(f"ludref_startup: XRK as {SEGMENTS} segments of {segment / 1000:g} um")

    leaf_draw.finish(sheet, output, pads, obstructions)
    return output


if __name__ == "__main__":
    build()
