# Ludref DVCC layout

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (ACTIVE, CONTACT, LABEL_DATATYPE, METAL1, METAL2, METAL3, METAL5, NWELL, POLY,  # noqa: E402
                 PSD, THICK_OXIDE, TOP_METAL1, VIA1, VIA2, PCellVariants, kit_library)

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "ip" / "ludref_dvcc.spice"
OUTPUT = ROOT / "build" / "gds" / "ludref_dvcc.gds"
CELL_NAME = "ludref_dvcc"


# Dimensions in nm
DEVICE_GAP = 500
DEVICE_MARGIN = 600
RING_WIDTH = 1000
RING_METAL_INSET = 30
RING_CLEARANCE = 1200
NWELL_OVERLAP = 240
GUARD_GAP = 1000
GUARD_MARGIN = GUARD_GAP + RING_WIDTH
GUARD_PAD = 400
OXIDE_MARGIN = 400
BLOCK_GAP = 2500
ROW_GAP = 2500
CHANNEL_MARGIN = 500
TRACK_PITCH = 600
TRACK_WIDTH = 260
TRACK_OVERHANG = 350
TRUNK_WIDTH = 260
TRUNK_PITCH = 600
TRUNK_END = 200
STUB_WIDTH = 200
VIA_SIZE = 190
VIA_PAD_WIDTH = 260
VIA_PAD_HEIGHT = 290
CONTACT_SIZE = 160
CONTACT_PITCH = 340
CORNER_CONTACT_SPACE = 200
GATE_CONTACTS = 4
GATE_CONTACT_LIFT = 300
POLY_ENCLOSURE = 70
METAL1_ENCLOSURE = 50
DUMMY_LENGTH = 1000
SEGMENT_LENGTH = 24000
RESISTOR_PITCH = 1360
CAP_STACK_DROP = 2500
CAP_STRAP_WIDTH = 2000


def nm(value):
    return int(round(value * 1e9))


def um_text(value_nm):
    return f"{value_nm / 1000:g}u"


# Netlist

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_netlist(path=NETLIST, cell=CELL_NAME):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices[words[0].upper()] = Device(words[0].upper(), nodes[:-1], nodes[-1], params)
    if ports is None:
        raise SystemExit(f"{path}: no subcircuit {cell}")
    return ports, devices


def mos_size(device, parts=1):
    width = nm(spice_value(device.params["w"]))
    length = nm(spice_value(device.params["l"]))
    fingers = int(device.params.get("ng", "1"))
    if width % parts or (fingers > 1 and fingers % parts):
        raise SystemExit(f"{device.name}: w={width} nm, ng={fingers} cannot be split in {parts}")
    fingers = max(1, fingers // parts)
    part_width = width // parts
    finger_width = part_width // fingers
    # refuse fingers off the 10 nm grid, which the PCells draw without contacts
    if finger_width % 10 or part_width % fingers:
        raise SystemExit(f"{device.name}: finger width {part_width / fingers} nm is off the 10 nm grid")
    return part_width, length, fingers


# Kit

class Kit:
    def __init__(self):
        self.db, self.library = kit_library()
        self.layout = self.db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL_NAME)
        self.variant = PCellVariants(self.library, self.layout)

    def boxes(self, cell_index, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        region = self.db.Region(self.layout.cell(cell_index).begin_shapes_rec(index)).merged()
        return sorted(((b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region.each())))

    def bbox(self, cell_index):
        box = self.layout.cell(cell_index).bbox()
        return box.left, box.bottom, box.right, box.top

    def place(self, cell_index, x, y):
        self.top.insert(self.db.CellInstArray(cell_index, self.db.Trans(x, y)))

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(self.db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        index = self.layout.layer(layer[0], LABEL_DATATYPE)
        self.top.shapes(index).insert(self.db.Text(text, self.db.Trans(x, y)))


# Units, blocks and rows

@dataclass
class Pin:
    net: str
    x: int
    y: int
    side: str
    width: int = STUB_WIDTH


@dataclass
class Unit:
    name: str
    left: int
    right: int
    bottom: int
    top: int
    gap: int = DEVICE_GAP
    x: int = 0
    instances: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    implant: tuple = None


@dataclass
class Block:
    name: str
    units: list
    ring: str = None
    well: bool = False
    oxide: bool = False
    guard: bool = False
    x: int = 0

    def span(self):
        left = self.units[0].left
        right = left
        for unit in self.units:
            right += unit.right - unit.left + unit.gap
        right -= self.units[-1].gap
        return left, right

    def margin(self):
        margin = RING_CLEARANCE + RING_WIDTH if self.ring else 0
        return margin + (GUARD_MARGIN if self.guard else 0)

    def width(self):
        left, right = self.span()
        return right - left + 2 * self.margin()


def mos_unit(kit, name, polarity, width, length, fingers, drain, gate, source, flip=False):
    pcell = "nmosHV" if polarity == "n" else "pmosHV"
    cell_index = kit.variant(pcell, {"w": um_text(width), "l": um_text(length), "ng": str(fingers)})
    active = kit.boxes(cell_index, ACTIVE)[0]
    stripes = kit.boxes(cell_index, METAL1)
    gates = kit.boxes(cell_index, POLY)
    bbox = kit.bbox(cell_index)
    unit = Unit(name, active[0], active[2], bbox[1], bbox[3])
    unit.instances.append((cell_index, 0, 0))
    implants = kit.boxes(cell_index, PSD)
    if implants:
        unit.implant = (min(box[0] for box in implants), min(box[1] for box in implants),
                        max(box[2] for box in implants), max(box[3] for box in implants))

    # assign the source and drain stripes from the left
    for number, (x1, y1, x2, y2) in enumerate(stripes):
        net = drain if (number % 2 == 1) != flip else source
        unit.pins.append(Pin(net, (x1 + x2) // 2, y1, "bottom", max(x2 - x1, STUB_WIDTH)))

    # contact each gate above its finger
    active_top = active[3]
    for x1, _, x2, y2 in gates:
        room = (x2 - x1 - 2 * POLY_ENCLOSURE + CONTACT_PITCH - CONTACT_SIZE) // CONTACT_PITCH
        count = max(1, min(GATE_CONTACTS, room))
        row = count * CONTACT_PITCH - (CONTACT_PITCH - CONTACT_SIZE)
        centre = (x1 + x2) // 2
        first = centre - row // 2
        contact_bottom = active_top + GATE_CONTACT_LIFT
        contact_top = contact_bottom + CONTACT_SIZE
        unit.shapes.append((POLY, x1, y2 - 10, x2, contact_top + POLY_ENCLOSURE))
        for index in range(count):
            left = first + index * CONTACT_PITCH
            unit.shapes.append((CONTACT, left, contact_bottom, left + CONTACT_SIZE, contact_top))
        pad = (first - METAL1_ENCLOSURE, contact_bottom - METAL1_ENCLOSURE,
               first + row + METAL1_ENCLOSURE, contact_top + METAL1_ENCLOSURE)
        unit.shapes.append((METAL1, *pad))
        unit.pins.append(Pin(gate, centre, pad[1], "top"))
        unit.top = max(unit.top, contact_top + POLY_ENCLOSURE + OXIDE_MARGIN)
    return unit


def dummy_unit(kit, polarity, width, rail):
    return mos_unit(kit, "dummy", polarity, width, DUMMY_LENGTH, 1, rail, rail, rail)


def resistor_unit(kit, name, width, length):
    cell_index = kit.variant("rppd", {"w": um_text(width), "l": um_text(length), "b": "0", "ps": "0.18u"})
    heads = kit.boxes(cell_index, METAL1)
    bbox = kit.bbox(cell_index)
    unit = Unit(name, 0, width, bbox[1], bbox[3], gap=RESISTOR_PITCH - width)
    unit.instances.append((cell_index, 0, 0))
    bottom_head = min(heads, key=lambda box: box[1])
    top_head = max(heads, key=lambda box: box[1])
    unit.pins.append(Pin(None, (bottom_head[0] + bottom_head[2]) // 2, bottom_head[1], "bottom", 300))
    unit.pins.append(Pin(None, (top_head[0] + top_head[2]) // 2, top_head[3], "top", 300))
    return unit


def mirrored_pair(kit, devices, first, second, polarity, rail, dummies=True):
    """Two devices as halves in ABBA order, dummies at both ends."""
    sizes = {name: mos_size(devices[name], 2) for name in (first, second)}
    order = [first, second, second, first]
    units = []
    for position, name in enumerate(order):
        drain, gate, source = devices[name].nodes[:3]
        width, length, fingers = sizes[name]
        units.append(mos_unit(kit, name, polarity, width, length, fingers, drain, gate, source,
                              flip=position % 2 == 1))
    if dummies:
        width = sizes[first][0]
        units = [dummy_unit(kit, polarity, width, rail)] + units + [dummy_unit(kit, polarity, width, rail)]
    return units


def single(kit, devices, name, polarity, flip=False):
    device = devices[name]
    drain, gate, source = device.nodes[:3]
    width, length, fingers = mos_size(device)
    return mos_unit(kit, name, polarity, width, length, fingers, drain, gate, source, flip)


# Groups

def pairs(kit, devices):
    pair_a = mirrored_pair(kit, devices, "XMA1", "XMA2", "p", "SA")
    pair_b = mirrored_pair(kit, devices, "XMB1", "XMB2", "p", "VDD")
    return [Block("pair_a", pair_a, ring="SA", well=True, oxide=True, guard=True),
            Block("pair_b", pair_b, ring="VDD", well=True, oxide=True, guard=True)]


def sinks(kit, devices):
    """Sinks in ABBA with the bias diode's halves at both ends."""
    sink_units = mirrored_pair(kit, devices, "XMN1", "XMN2", "n", "VSS", dummies=False)
    drain, gate, source = devices["XMNB"].nodes[:3]
    width, length, fingers = mos_size(devices["XMNB"], 2)
    bias_left = mos_unit(kit, "XMNB", "n", width, length, fingers, drain, gate, source, flip=True)
    bias_right = mos_unit(kit, "XMNB", "n", width, length, fingers, drain, gate, source)
    units = ([dummy_unit(kit, "n", width, "VSS"), bias_left] + sink_units
             + [bias_right, dummy_unit(kit, "n", width, "VSS")])
    return Block("sinks", units, ring="VSS", oxide=True)


def degeneration(kit, devices):
    """Sink resistors interdigitated, mirrored about the middle, with the bias resistor split at both ends."""
    chains = {}
    for name in ("XRN1", "XRN2", "XRNB"):
        device = devices[name]
        width = nm(spice_value(device.params["w"]))
        length = nm(spice_value(device.params["l"]))
        if length % SEGMENT_LENGTH:
            raise SystemExit(f"{name}: l={length} nm is no whole number of {SEGMENT_LENGTH} nm segments")
        chains[name] = (width, length // SEGMENT_LENGTH)

    widths = {width for width, _ in chains.values()}
    if len(widths) != 1:
        raise SystemExit("the degeneration resistors must share one segment width")
    width = widths.pop()
    count_1, count_2, count_bias = (chains[name][1] for name in ("XRN1", "XRN2", "XRNB"))
    if count_1 != count_2 or count_1 % 2 or count_bias % 2:
        raise SystemExit("XRN1 and XRN2 need equal, even segment counts and XRNB an even count")

    half = ["XRN1", "XRN2"] * (count_1 // 2)
    order = (["dummy"] + ["XRNB"] * (count_bias // 2) + half + half[::-1]
             + ["XRNB"] * (count_bias // 2) + ["dummy"])
    units = [resistor_unit(kit, name, width, SEGMENT_LENGTH) for name in order]

    # chain each resistor's segments from left to right
    for name in ("XRN1", "XRN2", "XRNB"):
        first_node, last_node = devices[name].nodes[:2]
        members = [unit for unit in units if unit.name == name]
        entry = "top"
        for number, unit in enumerate(members):
            bottom, top = unit.pins
            enter, leave = (top, bottom) if entry == "top" else (bottom, top)
            enter.net = first_node if number == 0 else f"{name}_{number}"
            leave.net = last_node if number == len(members) - 1 else f"{name}_{number + 1}"
            entry = "bottom" if entry == "top" else "top"
    for unit in units:
        if unit.name == "dummy":
            for pin in unit.pins:
                pin.net = "VSS"
    return Block("degeneration", units, ring="VSS")


def load_mirror_and_cascodes(kit, devices):
    mirror = mirrored_pair(kit, devices, "XMPL1", "XMPL2", "p", "VDD")
    cascodes = [single(kit, devices, "XMC1", "n"), single(kit, devices, "XMC2", "n", flip=True),
                single(kit, devices, "XMNC", "n"), single(kit, devices, "XMEC", "n"),
                single(kit, devices, "XMEB", "n"), single(kit, devices, "XMEFO", "n"),
                single(kit, devices, "XMEFD", "n"), single(kit, devices, "XMESA", "n"),
                single(kit, devices, "XMESB", "n")]
    return (Block("load_mirror", mirror, ring="VDD", well=True, oxide=True, guard=True),
            Block("cascodes", cascodes, ring="VSS", oxide=True))


def x_device_and_tails(kit, devices):
    units = [single(kit, devices, "XMEN", "p"), single(kit, devices, "XMPC", "p"),
             single(kit, devices, "XMTA", "p"), single(kit, devices, "XMX1", "p", flip=True),
             single(kit, devices, "XMX2", "p"), single(kit, devices, "XMTB", "p")]
    return Block("x_device", units, ring="VDD", well=True, oxide=True)


def compensation_cap(kit, devices):
    """MIM cap with the top plate (PG) and bottom plate (VDD) brought down to Metal1 below it."""
    device = devices["XCC"]
    top_net, bottom_net = device.nodes[:2]
    width = nm(spice_value(device.params["w"]))
    length = nm(spice_value(device.params["l"]))
    cap = kit.variant("cmim", {"w": um_text(width), "l": um_text(length)})
    plate = kit.boxes(cap, METAL5)[0]
    top_plate = kit.boxes(cap, TOP_METAL1)[0]
    top_stack = kit.variant("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1",
                                          "vn_columns": 2, "vn_rows": 2, "vt1_columns": 1, "vt1_rows": 1})
    bottom_stack = kit.variant("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                                             "vn_columns": 2, "vn_rows": 2})
    stack_y = plate[1] - CAP_STACK_DROP
    top_x = width // 4
    bottom_x = 3 * width // 4

    unit = Unit("XCC", plate[0], plate[2], stack_y - 1000, kit.bbox(cap)[3], gap=0)
    unit.instances += [(cap, 0, 0), (top_stack, top_x, stack_y), (bottom_stack, bottom_x, stack_y)]

    # strap each plate to its stack
    half = CAP_STRAP_WIDTH // 2
    unit.shapes.append((TOP_METAL1, top_x - half, stack_y, top_x + half, top_plate[1] + CAP_STRAP_WIDTH))
    unit.shapes.append((METAL5, bottom_x - half, stack_y, bottom_x + half, plate[1] + CAP_STRAP_WIDTH))

    for x, stack, net in ((top_x, top_stack, top_net), (bottom_x, bottom_stack, bottom_net)):
        metal1 = kit.boxes(stack, METAL1)[0]
        unit.pins.append(Pin(net, x, stack_y + metal1[1], "bottom", 300))
    return Block("cap", [unit])


# Floorplan

@dataclass
class Row:
    blocks: list
    y: int = 0
    device_y: int = 0
    bottom_tracks: int = 0
    top_tracks: int = 0
    band_bottom: int = 0
    band_top: int = 0
    top: int = 0

    def width(self):
        return sum(block.width() for block in self.blocks) + BLOCK_GAP * (len(self.blocks) - 1)

    def guard(self):
        return GUARD_MARGIN if any(block.guard for block in self.blocks) else 0


def place_rows(rows):
    width = max(row.width() for row in rows)
    for row in rows:
        x = (width - row.width()) // 2
        for block in row.blocks:
            left, _ = block.span()
            block.x = x + block.margin() - left
            position = block.x + left
            for unit in block.units:
                unit.x = position - unit.left
                position += unit.right - unit.left + unit.gap
            x += block.width() + BLOCK_GAP
        row.band_bottom = min(unit.bottom for block in row.blocks for unit in block.units)
        row.band_top = max(unit.top for block in row.blocks for unit in block.units)
    return width


def channel_pins(rows):
    """Pins by channel: (row number, side) -> list of (net, x, unit, pin)."""
    channels = {}
    for number, row in enumerate(rows):
        for block in row.blocks:
            for unit in block.units:
                for pin in unit.pins:
                    channels.setdefault((number, pin.side), []).append((pin.net, unit.x + pin.x, unit, pin))
    return channels


def ring_pins(rows):
    """Tie points of the rings, by channel: (row number, "bottom") -> list of (net, x, kind)."""
    ties = {}
    for number, row in enumerate(rows):
        for block in row.blocks:
            left, _ = block.span()
            if block.ring:
                x = block.x + left - RING_CLEARANCE // 2
                ties.setdefault((number, "bottom"), []).append((block.ring, x, "ring"))
            if block.guard:
                x = block.x + left - RING_CLEARANCE // 2 + TRUNK_PITCH
                ties.setdefault((number, "bottom"), []).append(("VSS", x, "guard"))
    return ties


# Routing

# Trunks and tracks
# Each net that joins two channels runs on a Metal3 trunk at the x given
# here, in the leaf's coordinates. A resize that moves a block must move the
# trunks above it too, and the trunk beside a cap stack or a guard column
# keeps 0.34 um clear of it.
TRUNKS = {
    "SA": 24670, "SNB": 32050, "SN1": 32850, "PG": 39700, "SN2": 50410, "VDD": 51210, "DD": 53270,
    "IB": 55400, "FD": 59590, "FO": 60390, "NC": 71340, "VSS": 71960, "SB": 76950,
}

# Metal2 track of each net in each channel, counted from the devices outward,
# by (row from the top, side); the degeneration's links share tracks where
# their spans leave 0.5 um between them
TRACKS = {
    (0, "bottom"): {"VDD": 0, "DD": 0, "IB": 0, "PG": 1, "FD": 1, "NC": 2, "SA": 3,
                    "XA": 4, "X": 4, "SB": 4, "VSS": 5, "FO": 6},
    (0, "top"): {"EN": 0, "PG": 0, "NC": 0, "ENB": 0, "PC": 1},
    (1, "bottom"): {"VDD": 0, "VSS": 1, "PG": 2, "DD": 3},
    (1, "top"): {"VDD": 0, "DD": 1},
    (2, "bottom"): {"SA": 0, "VDD": 0, "VSS": 1, "FO": 2, "FD": 3, "SB": 4},
    (2, "top"): {"SA": 0, "VDD": 0, "Y1": 1, "XS": 1, "Y2": 2, "VSS": 2},
    (3, "bottom"): {"VSS": 0, "IB": 1, "SNB": 2, "SN1": 3, "FO": 4, "FD": 5, "SN2": 6},
    (3, "top"): {"VSS": 0, "IB": 1},
    (4, "bottom"): {"VSS": 0, "PG": 3, "VDD": 4,
                    **{f"XRNB_{n}": 1 for n in range(1, 24, 2)},
                    **{f"XRN1_{n}": 1 for n in (1, 3, 5, 7)}, **{f"XRN2_{n}": 2 for n in (1, 3, 5, 7)},
                    **{f"XRN2_{n}": 1 for n in (9, 11, 13, 15)}, **{f"XRN1_{n}": 2 for n in (9, 11, 13, 15)}},
    (4, "top"): {"VSS": 0, "SNB": 1, "SN1": 3, "SN2": 4,
                 **{f"XRNB_{n}": 2 for n in range(2, 13, 2)}, **{f"XRNB_{n}": 1 for n in range(14, 23, 2)},
                 "XRN1_2": 5, "XRN2_2": 6, "XRN1_4": 5, "XRN2_4": 6,
                 **{f"XRN1_{n}": 1 for n in (6, 8)}, **{f"XRN2_{n}": 3 for n in (6, 8)},
                 **{f"XRN2_{n}": 1 for n in (10, 12, 14)}, **{f"XRN1_{n}": 3 for n in (10, 12, 14)}},
}


def plan_channels(rows, channels, ties):
    """Span each net's Metal2 track over its pins and its trunk, on its listed track."""
    plans = {}
    for number, row in enumerate(rows):
        for side in ("bottom", "top"):
            spans = {}
            for net, x, *_ in channels.get((number, side), []) + ties.get((number, side), []):
                spans.setdefault(net, []).append(x)
            tracks = TRACKS.get((number, side), {})
            missing = sorted(net for net in spans if net not in tracks)
            if missing:
                raise SystemExit(f"row {number} {side}: no track listed for {', '.join(missing)}")
            intervals = []
            for net, xs in spans.items():
                if net in TRUNKS:
                    xs = xs + [TRUNKS[net]]
                intervals.append((net, min(xs) - TRACK_OVERHANG, max(xs) + TRACK_OVERHANG))
            plans[(number, side)] = (intervals, tracks)
            setattr(row, f"{side}_tracks", max(tracks[net] for net in spans) + 1 if spans else 0)
    return plans


def corner_space(kit, pcell, height):
    """Space between the contacts of a ring's side strip and those of its top and bottom strips."""
    side = kit.variant(pcell, {"w": um_text(RING_WIDTH), "l": um_text(height - 2 * RING_WIDTH)})
    end = kit.variant(pcell, {"w": um_text(2 * RING_WIDTH), "l": um_text(RING_WIDTH)})
    side_first = min(box[1] for box in kit.boxes(side, CONTACT))
    end_last = max(box[3] for box in kit.boxes(end, CONTACT))
    return RING_WIDTH + side_first - end_last


def ring_fits(kit, row, height):
    for block in row.blocks:
        if block.ring:
            pcell = "ntap1" if block.well else "ptap1"
            if corner_space(kit, pcell, height - 2 * row.guard()) < CORNER_CONTACT_SPACE:
                return False
        if block.guard and corner_space(kit, "ptap1", height) < CORNER_CONTACT_SPACE:
            return False
    return True


def stack_rows(kit, rows):
    """Set each row's height from its channels and stack the rows from the bottom."""
    y = 0
    for row in reversed(rows):
        bottom_channel = row.bottom_tracks * TRACK_PITCH + 2 * CHANNEL_MARGIN
        top_channel = row.top_tracks * TRACK_PITCH + 2 * CHANNEL_MARGIN
        row.y = y
        row.device_y = y + row.guard() + RING_WIDTH + bottom_channel + DEVICE_MARGIN - row.band_bottom
        row.top = row.device_y + row.band_top + DEVICE_MARGIN + top_channel + RING_WIDTH + row.guard()

        # Raise the row's top until the rings' corner contacts keep their
        # space, because the PCells centre their contacts along each strip.
        for _ in range(CONTACT_PITCH // 10 + 1):
            if ring_fits(kit, row, row.top - row.y):
                break
            row.top += 10
        else:
            raise SystemExit("no row height keeps the ring contacts apart")
        y = row.top + ROW_GAP
    return rows[0].top


def track_y(row, side, track):
    if side == "bottom":
        near = row.device_y + row.band_bottom - DEVICE_MARGIN - CHANNEL_MARGIN
        return near - TRACK_PITCH // 2 - track * TRACK_PITCH
    near = row.device_y + row.band_top + DEVICE_MARGIN + CHANNEL_MARGIN
    return near + TRACK_PITCH // 2 + track * TRACK_PITCH


def via1(kit, x, y):
    half = VIA_SIZE // 2
    kit.rect(VIA1, x - half, y - half, x + half, y + half)
    kit.rect(METAL1, x - VIA_PAD_WIDTH // 2, y - VIA_PAD_HEIGHT // 2, x + VIA_PAD_WIDTH // 2, y + VIA_PAD_HEIGHT // 2)


def via2(kit, x, y):
    half = VIA_SIZE // 2
    kit.rect(VIA2, x - half, y - half, x + half, y + half)


def routing(kit, rows, channels, ties, trunks, plans):
    spans = {}
    for (number, side), (intervals, tracks) in plans.items():
        row = rows[number]
        for net, left, right in intervals:
            y = track_y(row, side, tracks[net])
            kit.rect(METAL2, left, y - TRACK_WIDTH // 2, right, y + TRACK_WIDTH // 2)
            if net in trunks:
                via2(kit, trunks[net], y)
                low, high = spans.get(net, (y, y))
                spans[net] = (min(low, y), max(high, y))

        # drop a stub from each pin to its track
        for net, x, unit, pin in channels.get((number, side), []):
            y = track_y(row, side, tracks[net])
            pin_y = row.device_y + pin.y
            kit.rect(METAL1, x - pin.width // 2, pin_y, x + pin.width // 2, y)
            via1(kit, x, y)

        # tie each ring to its track, the guard in Metal3 over the inner ring
        for net, x, kind in ties.get((number, side), []):
            y = track_y(row, side, tracks[net])
            if kind == "ring":
                kit.rect(METAL1, x - 150, row.y + row.guard() + RING_WIDTH - RING_METAL_INSET, x + 150, y)
                via1(kit, x, y)
            else:
                strip = row.y + RING_WIDTH // 2
                via1(kit, x, strip)
                kit.rect(METAL2, x - GUARD_PAD // 2, strip - GUARD_PAD // 2, x + GUARD_PAD // 2, strip + GUARD_PAD // 2)
                via2(kit, x, strip)
                kit.rect(METAL3, x - TRUNK_WIDTH // 2, strip - TRUNK_END, x + TRUNK_WIDTH // 2, y + TRUNK_END)
                via2(kit, x, y)

    for net, x in trunks.items():
        low, high = spans[net]
        kit.rect(METAL3, x - TRUNK_WIDTH // 2, low - TRUNK_END, x + TRUNK_WIDTH // 2, high + TRUNK_END)
    return spans


# Drawing

def draw_units(kit, rows):
    for row in rows:
        for block in row.blocks:
            for unit in block.units:
                for cell_index, x, y in unit.instances:
                    kit.place(cell_index, unit.x + x, row.device_y + y)
                for layer, x1, y1, x2, y2 in unit.shapes:
                    kit.rect(layer, unit.x + x1, row.device_y + y1, unit.x + x2, row.device_y + y2)
            if block.oxide:
                left, right = block.span()
                bottom = min(unit.bottom for unit in block.units)
                top = max(unit.top for unit in block.units)
                kit.rect(THICK_OXIDE, block.x + left - OXIDE_MARGIN, row.device_y + bottom,
                         block.x + right + OXIDE_MARGIN, row.device_y + top)

            # Draw one pSD over a PMOS block, because the devices' own implants
            # leave gaps under the 0.31 um that pSD.b allows.
            implants = [(unit.x, unit.implant) for unit in block.units if unit.implant]
            if block.well and implants:
                kit.rect(PSD, min(x + box[0] for x, box in implants), row.device_y + min(box[1] for _, box in implants),
                         max(x + box[2] for x, box in implants), row.device_y + max(box[3] for _, box in implants))


def ring(kit, pcell, x1, y1, x2, y2):
    strips = [(x1, y1, x2 - x1, RING_WIDTH), (x1, y2 - RING_WIDTH, x2 - x1, RING_WIDTH),
              (x1, y1 + RING_WIDTH, RING_WIDTH, y2 - y1 - 2 * RING_WIDTH),
              (x2 - RING_WIDTH, y1 + RING_WIDTH, RING_WIDTH, y2 - y1 - 2 * RING_WIDTH)]
    for x, y, width, height in strips:
        kit.place(kit.variant(pcell, {"w": um_text(width), "l": um_text(height)}), x, y)

    # Cover the strips with one Metal1 ring, because the strips' own metal
    # leaves 0.06 um notches at the corners.
    inset = RING_METAL_INSET
    inner = RING_WIDTH - inset
    for box in ((x1 + inset, y1 + inset, x2 - inset, y1 + inner), (x1 + inset, y2 - inner, x2 - inset, y2 - inset),
                (x1 + inset, y1 + inset, x1 + inner, y2 - inset), (x2 - inner, y1 + inset, x2 - inset, y2 - inset)):
        kit.rect(METAL1, *box)


def ties(kit, rows):
    """A substrate or NWell tie ring around each block that names a ring net, and a substrate guard outside."""
    for row in rows:
        for block in row.blocks:
            if not block.ring:
                continue
            left, right = block.span()
            x1 = block.x + left - RING_CLEARANCE - RING_WIDTH
            x2 = block.x + right + RING_CLEARANCE + RING_WIDTH
            y1, y2 = row.y + row.guard(), row.top - row.guard()
            ring(kit, "ntap1" if block.well else "ptap1", x1, y1, x2, y2)
            if block.well:
                kit.rect(NWELL, x1 - NWELL_OVERLAP, y1 - NWELL_OVERLAP, x2 + NWELL_OVERLAP, y2 + NWELL_OVERLAP)
            if block.guard:
                ring(kit, "ptap1", x1 - GUARD_MARGIN, row.y, x2 + GUARD_MARGIN, row.top)


def ports(kit, ports_list, rows, plans):
    for port in ports_list:
        for (number, side), (intervals, tracks) in sorted(plans.items()):
            found = [item for item in intervals if item[0] == port]
            if found:
                _, left, right = found[0]
                kit.label(METAL2, port, (left + right) // 2, track_y(rows[number], side, tracks[port]))
                break
        else:
            raise SystemExit(f"port {port} has no wire")


def build(netlist=NETLIST, output=OUTPUT):
    print(f"dvcc_layout: reading {netlist.name}")
    ports_list, devices = read_netlist(netlist)
    kit = Kit()

    print("dvcc_layout: placing the groups")
    x_block = x_device_and_tails(kit, devices)
    mirror_block, cascode_block = load_mirror_and_cascodes(kit, devices)
    pair_a, pair_b = pairs(kit, devices)

    # stack the rows from the X device down to the degeneration and the cap
    rows = [Row([x_block, cascode_block]), Row([mirror_block]), Row([pair_a, pair_b]),
            Row([sinks(kit, devices)]), Row([degeneration(kit, devices), compensation_cap(kit, devices)])]
    place_rows(rows)

    print("dvcc_layout: routing")
    channels = channel_pins(rows)
    tie_pins = ring_pins(rows)
    trunks = TRUNKS
    plans = plan_channels(rows, channels, tie_pins)
    stack_rows(kit, rows)

    print("dvcc_layout: drawing")
    draw_units(kit, rows)
    ties(kit, rows)
    routing(kit, rows, channels, tie_pins, trunks, plans)
    ports(kit, ports_list, rows, plans)

    output.parent.mkdir(parents=True, exist_ok=True)
    kit.layout.write(str(output))
    box = kit.top.bbox()
    print(f"dvcc_layout: wrote {output.relative_to(ROOT)} "
          f"({box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, {len(trunks)} trunks)")
    return output


if __name__ == "__main__":
    build()
