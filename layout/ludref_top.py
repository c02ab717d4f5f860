#!/usr/bin/env python3
# Ludref top cell

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GDS_FOLDER = ROOT / "build" / "gds"
CELL_NAME = "ludref"

sys.path.insert(0, str(ROOT / "layout"))
from kit import LABEL_DATATYPE, METAL1, METAL2, METAL3, METAL4, METAL5, VIA1, VIA2, kit_library, snap  # noqa: E402

VIA3 = (49, 0)
VIA4 = (66, 0)
STACK = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3, METAL4: VIA4}
VIA_SIZE = 0.19
VIA_PAD = 0.5
M2_PAD_HEIGHT = 0.29

LEAVES = ["ludref_core", "ludref_dvcc", "ludref_mirror", "ludref_curv", "ludref_startup", "ludref_trim",
          "ludref_ls"]



class Top:
    """The top cell, its leaf instances and its wires, in microns."""

    def __init__(self):
        self.db, _ = kit_library()
        self.layout = self.db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(CELL_NAME)
        self.leaves = {}
        self.instances = {}

    def load(self, name):
        # copy each leaf's tree into its own cell, so the kit's PCell variants of
        # two leaves never share a name
        source = self.db.Layout()
        source.read(str(GDS_FOLDER / f"{name}.gds"))
        top = source.cell(name)
        if top is None:
            raise SystemExit(f"ludref_top: build/gds/{name}.gds holds no cell {name}; run the leaf's layout first")
        target = self.layout.create_cell(name)
        target.copy_tree(top)
        ports = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            if info.datatype != LABEL_DATATYPE:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    point = shape.text.trans.disp
                    ports[shape.text.string] = ((info.layer, 0), point.x * source.dbu, point.y * source.dbu)
        self.leaves[name] = (target, target.dbbox(), ports)

    def place(self, instance, leaf, x, y):
        # put the leaf's lower left corner at x, y
        cell, box, _ = self.leaves[leaf]
        dx, dy = snap(x - box.left), snap(y - box.bottom)
        self.cell.insert(self.db.DCellInstArray(cell.cell_index(), self.db.DTrans(dx, dy)))
        self.instances[instance] = (leaf, dx, dy)
        return self.db.DBox(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)

    def box(self, instance):
        leaf, dx, dy = self.instances[instance]
        box = self.leaves[leaf][1]
        return self.db.DBox(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)

    def pin(self, instance, port):
        leaf, dx, dy = self.instances[instance]
        ports = self.leaves[leaf][2]
        if port not in ports:
            raise SystemExit(f"ludref_top: {leaf} has no port {port}")
        layer, x, y = ports[port]
        return layer, snap(x + dx), snap(y + dy)

    def rect(self, layer, x1, y1, x2, y2):
        box = self.db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def stack(self, x, y, bottom, top):
        # A Metal2 pad is only as tall as the via needs, so it stays off the
        # neighbouring tracks of the DVCC's 0.6 um channels.
        for layer in STACK[STACK.index(bottom):STACK.index(top) + 1]:
            height = M2_PAD_HEIGHT if layer == METAL2 else VIA_PAD
            self.rect(layer, x - VIA_PAD / 2, y - height / 2, x + VIA_PAD / 2, y + height / 2)
        for layer in STACK[STACK.index(bottom):STACK.index(top)]:
            self.rect(VIAS[layer], x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)

    def drop(self, instance, port, layer, x=None, y=None):
        # lift a leaf's port from its own metal to the layer, at its label or
        # at another point of the same shape
        pin_layer, pin_x, pin_y = self.pin(instance, port)
        point = (pin_x if x is None else x, pin_y if y is None else y)
        if pin_layer != layer:
            self.stack(*point, pin_layer, layer)
        return point

    def path(self, layer, points, width=0.5):
        # Manhattan segments through the points, squared off at the ends
        half = width / 2
        points = [(snap(x), snap(y)) for x, y in points]
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise SystemExit(f"ludref_top: a wire from ({x1}, {y1}) to ({x2}, {y2}) is not Manhattan")
            self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def label(self, layer, text, x, y):
        index = self.layout.layer(layer[0], LABEL_DATATYPE)
        self.cell.shapes(index).insert(self.db.DText(text, self.db.DTrans(x, y)))

    def write(self):
        path = GDS_FOLDER / f"{CELL_NAME}.gds"
        self.layout.write(str(path))
        box = self.cell.dbbox()
        print(f"ludref_top: wrote {path.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um, "
              f"{box.width() * box.height():.0f} um2")


# Floorplan
# Lower left corners of the leaves, in um. The core lies along the bottom,
# the DVCC above its bipolar array, the mirror, correction, trim string and
# start-up beside the DVCC, and the six shifters in two columns on top.
GAP = 4.0
CORE = (0.0, 0.0)
DVCC = (0.0, 95.38)
MIRROR = (105.65, 95.38)
CURV = (105.65, 175.03)
TRIM = (133.45, 95.38)
STARTUP = (105.65, 193.0)
SHIFTER_ROWS = [237.71, 248.35, 258.99]
SHIFTER_COLUMNS = [0.0, 107.92]
SHIFTERS = [("ls_en", 0, 2), ("ls_t4", 0, 1), ("ls_t3", 0, 0), ("ls_t2", 1, 2), ("ls_t1", 1, 1), ("ls_t0", 1, 0)]


def floorplan(top):
    for leaf in LEAVES:
        top.load(leaf)
    top.place("core", "ludref_core", *CORE)
    top.place("dvcc", "ludref_dvcc", *DVCC)
    top.place("mirror", "ludref_mirror", *MIRROR)
    top.place("curv", "ludref_curv", *CURV)
    top.place("trim", "ludref_trim", *TRIM)
    top.place("startup", "ludref_startup", *STARTUP)
    for name, column, row in SHIFTERS:
        top.place(name, "ludref_ls", SHIFTER_COLUMNS[column], SHIFTER_ROWS[row])

    # refuse a floorplan in which a resized leaf reaches its neighbour
    names = list(top.instances)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if top.box(first).overlaps(top.box(second)):
                raise SystemExit(f"ludref_top: {first} ({top.box(first)}) overlaps {second} ({top.box(second)}); "
                                 f"move the leaves in the floorplan")


# Wiring
# Vertical runs are on Metal4 and horizontal runs on Metal5 outside the core.
# The core uses Metal4 itself, so wires cross it on Metal5 only.
POWER_WIDTH = 1.0
TOP_EDGE = 269.63
RIGHT_EDGE = 221.16


def wire(top, layer, points, width=0.5):
    top.path(layer, points, width)


def bend(top, x, y):
    top.stack(x, y, METAL4, METAL5)


def core_nets(top):
    # Y1: the core's Y1 bus, the DVCC's pair A, the mirror's I1 and the correction
    wire(top, METAL5, [top.drop("core", "Y1", METAL5), (2.28, 89.0), (12.0, 89.0)])
    bend(top, 12.0, 89.0)
    wire(top, METAL4, [(12.0, 89.0), top.drop("dvcc", "Y1", METAL4, x=12.0)])
    for instance, port in (("mirror", "I1"), ("curv", "Y1")):
        x, y = top.drop(instance, port, METAL5)
        wire(top, METAL5, [(x, y), (12.0, y)])
        bend(top, 12.0, y)

    # Y2: the core's R1 and R2 joint, pair A and the mirror's I2
    x, y = top.drop("core", "Y2", METAL5)
    wire(top, METAL5, [(x, y), (x, 88.0), (28.0, 88.0)])
    bend(top, 28.0, 88.0)
    wire(top, METAL4, [(28.0, 88.0), top.drop("dvcc", "Y2", METAL4, x=28.0)])
    x, y = top.drop("mirror", "I2", METAL5)
    wire(top, METAL5, [(x, y), (28.0, y)])
    bend(top, 28.0, y)

    # X and XS meet only on R3's head, so XS senses the voltage of the resistor
    # itself and not the drop along the X wire
    for port, head_x, level, column in (("X", 210.0, 92.13, 35.74), ("XS", 213.5, 94.63, 66.0)):
        top.stack(head_x, 12.52, METAL1, METAL4)
        wire(top, METAL4, [(head_x, 12.52), (head_x, level)])
        bend(top, head_x, level)
        wire(top, METAL5, [(head_x, level), (column, level)])
        bend(top, column, level)
        wire(top, METAL4, [(column, level), top.drop("dvcc", port, METAL4, x=column)])


def loop_nets(top):
    # PG, PC and IB: a Metal4 spine over the DVCC for each, with Metal5 branches
    # to the mirror, the correction and the start-up
    spines = {"PG": 45.0, "PC": 55.0, "IB": 80.0}
    wire(top, METAL4, [top.drop("dvcc", "PG", METAL4, x=45.0), (45.0, 130.5)])
    x, y = top.drop("dvcc", "PC", METAL5)
    wire(top, METAL5, [(x, y), (55.0, y)])
    bend(top, 55.0, y)
    wire(top, METAL4, [(55.0, y), (55.0, 134.5)])
    wire(top, METAL4, [top.drop("dvcc", "IB", METAL4, x=80.0), (80.0, 132.5)])
    for net, branches in (("PG", [("mirror", "PG"), ("curv", "PG")]),
                          ("PC", [("mirror", "PC"), ("curv", "PC")]),
                          ("IB", [("mirror", "IB")])):
        for instance, port in branches:
            x, y = top.drop(instance, port, METAL5)
            wire(top, METAL5, [(x, y), (spines[net], y)])
            bend(top, spines[net], y)

    # the start-up's PG and PC leave its lower edge
    for port, level in (("PG", 191.0), ("PC", 192.0)):
        x, y = top.drop("startup", port, METAL4)
        wire(top, METAL4, [(x, y), (x, level)])
        bend(top, x, level)
        wire(top, METAL5, [(x, level), (spines[port], level)])
        bend(top, spines[port], level)

    # ISU: the mirror's sense copy into the start-up's diode
    x, y = top.drop("mirror", "ISU", METAL5)
    column, end = top.pin("startup", "ISU")[1:]
    wire(top, METAL5, [(x, y), (column, y)])
    bend(top, column, y)
    wire(top, METAL4, [(column, y), top.drop("startup", "ISU", METAL4)])

    # IOUT into the top of the string, round the right side of the trim leaf
    x, y = top.drop("mirror", "IOUT", METAL5)
    wire(top, METAL5, [(x, y), (193.0, y)])
    bend(top, 193.0, y)
    end_x, end_y = top.pin("trim", "TOP")[1:]
    wire(top, METAL4, [(193.0, y), (193.0, end_y)])
    bend(top, 193.0, end_y)
    wire(top, METAL5, [(193.0, end_y), top.drop("trim", "TOP", METAL5)])


def enable_nets(top):
    # ENH and ENL leave the EN shifter upwards, turn in the top channel and
    # drop past the shifters to the DVCC, then on to the mirror and start-up
    for port, level, column, branch_level, ends in (
            ("OUT", 266.6, 4.58, 150.18, [("dvcc", "EN"), ("mirror", "EN"), ("startup", "EN")]),
            ("OUTB", 267.6, 92.6, 166.02, [("dvcc", "ENB"), ("mirror", "ENB"), ("startup", "ENB")])):
        x, y = top.drop("ls_en", port, METAL4)
        wire(top, METAL4, [(x, y), (x, level)])
        bend(top, x, level)
        wire(top, METAL5, [(x, level), (column, level)])
        bend(top, column, level)
        wire(top, METAL4, [(column, level), (column, branch_level)])
        top.drop(*ends[0], METAL4, x=column)
        bend(top, column, branch_level)
        mirror_x, _ = top.drop(*ends[1], METAL5)
        startup_x, startup_y = top.drop(*ends[2], METAL4)
        wire(top, METAL5, [(column, branch_level), (max(mirror_x, startup_x), branch_level)])
        bend(top, startup_x, branch_level)
        wire(top, METAL4, [(startup_x, startup_y), (startup_x, branch_level)])


def shifter_inputs(top):
    # the top row's inputs rise straight to the edge, the lower rows' step
    # aside in their channel to pass the rows above
    for instance, pin, offset, level in (("ls_en", "EN", 0.0, None), ("ls_t4", "T4", -3.3, 256.6),
                                         ("ls_t3", "T3", -6.3, 246.0), ("ls_t2", "T2", 0.0, None),
                                         ("ls_t1", "T1", -3.3, 256.6), ("ls_t0", "T0", -6.3, 246.0)):
        x, y = top.drop(instance, "IN", METAL4)
        if level is not None:
            wire(top, METAL4, [(x, y), (x, level)])
            bend(top, x, level)
            wire(top, METAL5, [(x, level), (x + offset, level)])
            bend(top, x + offset, level)
            x, y = x + offset, level
        wire(top, METAL4, [(x, y), (x, TOP_EDGE - 0.5)])
        edge_pin(top, pin, x)


def edge_pin(top, name, x, width=1.0):
    # a Metal4 pad on the top edge with its label
    top.rect(METAL4, x - width / 2, TOP_EDGE - 1.0, x + width / 2, TOP_EDGE)
    top.label(METAL4, name, x, TOP_EDGE - 0.5)


def power_nets(top):
    vss_x, vdd_x = 103.0, 104.5

    # VSS: from the core's ring up between the columns to the top edge, and
    # down the right side from the trim leaf to the ring
    top.stack(vss_x, 89.3, METAL1, METAL4)
    wire(top, METAL4, [(vss_x, 89.3), (vss_x, TOP_EDGE - 0.5)], POWER_WIDTH)
    edge_pin(top, "VSS", vss_x, POWER_WIDTH)
    top.stack(218.0, 89.3, METAL1, METAL4)
    x, y = top.drop("trim", "VSS", METAL5)
    wire(top, METAL5, [(x, y), (218.0, y)])
    bend(top, 218.0, y)
    wire(top, METAL4, [(218.0, 89.3), (218.0, y)], POWER_WIDTH)
    for instance in ("dvcc", "mirror", "curv"):
        x, y = top.drop(instance, "VSS", METAL5)
        wire(top, METAL5, [(x, y), (vss_x, y)])
        bend(top, vss_x, y)
    x, y = top.drop("startup", "VSS", METAL4)
    wire(top, METAL4, [(x, y), (x, 186.5)])
    bend(top, x, 186.5)
    wire(top, METAL5, [(x, 186.5), (vss_x, 186.5)])
    bend(top, vss_x, 186.5)

    # VDD: up beside VSS to the top edge, with branches to every leaf on it
    wire(top, METAL4, [(vdd_x, 136.5), (vdd_x, TOP_EDGE - 0.5)], POWER_WIDTH)
    edge_pin(top, "VDD", vdd_x, POWER_WIDTH)
    for instance in ("dvcc", "mirror", "curv", "startup"):
        x, y = top.drop(instance, "VDD", METAL5, x=6.0 if instance == "dvcc" else None)
        wire(top, METAL5, [(x, y), (vdd_x, y)])
        bend(top, vdd_x, y)

    # shifter rails: one Metal4 strap a column for VSS, VDDD and VDD, joined
    # across the band below the shifters and along the top channel
    rails = {"VSS": (235.9, vss_x), "VDD": (236.7, vdd_x)}
    for net, (level, spine) in rails.items():
        columns = []
        for instances in (("ls_t3", "ls_t4", "ls_en"), ("ls_t0", "ls_t1", "ls_t2")):
            points = [top.drop(instance, net, METAL4) for instance in instances]
            x = points[0][0]
            wire(top, METAL4, [(x, level), points[-1]])
            bend(top, x, level)
            columns.append(x)
        wire(top, METAL5, [(columns[0], level), (columns[1], level)])
        bend(top, spine, level)
    columns = []
    for instances in (("ls_t3", "ls_t4", "ls_en"), ("ls_t0", "ls_t1", "ls_t2")):
        points = [top.drop(instance, "VDDD", METAL4) for instance in instances]
        x = points[0][0]
        wire(top, METAL4, [points[0], (x, 268.6)])
        bend(top, x, 268.6)
        columns.append(x)
    wire(top, METAL5, [(columns[0], 268.6), (columns[1], 268.6)])
    wire(top, METAL4, [(columns[0], 268.6), (columns[0], TOP_EDGE - 0.5)])
    edge_pin(top, "VDDD", columns[0])

    # the EN shifter's pull-up gate on VSS, the trim shifters' on VDD
    x, y = top.drop("ls_en", "PUB", METAL5)
    wire(top, METAL5, [(x, y), (vss_x, y)])
    bend(top, vss_x, y)
    for instance in ("ls_t4", "ls_t3"):
        x, y = top.drop(instance, "PUB", METAL5)
        wire(top, METAL5, [(x, y), (vdd_x, y)])
        bend(top, vdd_x, y)
    points = [top.drop(instance, "PUB", METAL4) for instance in ("ls_t0", "ls_t1", "ls_t2")]
    x = points[0][0]
    wire(top, METAL4, [points[0], (x, 268.6)])
    bend(top, x, 268.6)
    right_vdd = top.pin("ls_t2", "VDD")[1]
    wire(top, METAL4, [top.pin("ls_t2", "VDD")[1:], (right_vdd, 268.6)])
    bend(top, right_vdd, 268.6)
    wire(top, METAL5, [(right_vdd, 268.6), (x, 268.6)])


# Trim spines
# Each trim line has a Metal4 spine on the right of the trim leaf. The
# lines whose pad is on the leaf's right side take the inner spines, the
# upper pads nearest, so no pad's stub crosses another spine. The lines whose
# pad is on the left cross the leaf on Metal5 to the outer spines.
TRIM_SPINES = {"TB4": 192.0, "TB2": 193.2, "T1": 194.4, "T3": 195.6, "TB0": 196.8,
               "T0": 198.0, "T4": 199.2, "T2": 200.4, "TB1": 201.6, "TB3": 202.8}

# Channel levels of each shifter's outputs, and for the left column the
# level at which they cross above the DVCC
SHIFTER_OUTPUTS = {
    "ls_t0": (0, (245.2, 247.0), None), "ls_t1": (1, (255.8, 257.4), None), "ls_t2": (2, (266.6, 267.6), None),
    "ls_t4": (4, (255.8, 257.4), ((60.0, 234.1), (63.0, 234.9))), "ls_t3": (3, None, ((None, 232.5), (None, 233.3))),
}


def trim_nets(top):
    # pads to spines
    for port, column in TRIM_SPINES.items():
        layer, x, y = top.pin("trim", port)
        if x > top.box("trim").center().x:
            top.drop("trim", port, METAL4)
            wire(top, METAL4, [(x, y), (column, y)])
        else:
            top.drop("trim", port, METAL5)
            wire(top, METAL5, [(x, y), (column, y)])
            bend(top, column, y)

    # shifters to spines
    for instance, (bit, channel, crossing) in SHIFTER_OUTPUTS.items():
        for index, (port, line) in enumerate((("OUT", f"T{bit}"), ("OUTB", f"TB{bit}"))):
            column = TRIM_SPINES[line]
            x, y = top.drop(instance, port, METAL4)
            if channel is not None:
                wire(top, METAL4, [(x, y), (x, channel[index])])
                bend(top, x, channel[index])
                x, y = x, channel[index]
            if crossing is not None:
                step_x, level = crossing[index]
                if step_x is not None:
                    wire(top, METAL5, [(x, y), (step_x, y)])
                    bend(top, step_x, y)
                    x = step_x
                wire(top, METAL4, [(x, y), (x, level)])
                bend(top, x, level)
                y = level
            wire(top, METAL5, [(x, y), (column, y)])
            bend(top, column, y)
            bottom = top.pin("trim", line)[2]
            wire(top, METAL4, [(column, bottom), (column, y)])

    # VREF to the right edge
    x, y = top.drop("trim", "VREF", METAL5)
    wire(top, METAL5, [(x, y), (RIGHT_EDGE - 0.5, y)])
    top.rect(METAL5, RIGHT_EDGE - 1.0, y - 0.5, RIGHT_EDGE, y + 0.5)
    top.label(METAL5, "VREF", RIGHT_EDGE - 0.5, y)


def main():
    top = Top()
    print("ludref_top: placing the leaves")
    floorplan(top)
    for instance, (leaf, _, _) in top.instances.items():
        box = top.box(instance)
        print(f"  {instance}: {leaf} at ({box.left:.2f}, {box.bottom:.2f}), {box.width():.2f} x {box.height():.2f} um")

    print("ludref_top: wiring")
    core_nets(top)
    loop_nets(top)
    enable_nets(top)
    shifter_inputs(top)
    power_nets(top)
    trim_nets(top)
    top.write()


if __name__ == "__main__":
    main()
