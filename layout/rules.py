#!/usr/bin/env python3
# Latch-up and wide-metal rules

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (  # noqa: E402
    ACTIVE, INDUCTOR, METAL1, METAL2, METAL3, METAL4, METAL5, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK, TOP_METAL2,
)

# SG13G2 Layout Rules, 7.2 (LU.b)
TIE_DISTANCE = 20.0

# Arcs of 128 steps a half turn lie within 1.5 nm of the circle at 20 um
ARC_STEPS = 128
HALF_TURN = [(math.cos(math.pi * step / ARC_STEPS), math.sin(math.pi * step / ARC_STEPS)) for step in range(ARC_STEPS + 1)]

# Pairs are collected this far beyond each rule, so a space that passes is measured too
SEARCH_BEYOND = 2.0
PLACES_LISTED = 20


@dataclass
class SpaceRule:
    name: str
    wider_than: float
    run_over: float
    space: float


# SG13G2 Layout Rules, 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and 5.25 (TM2.bR)
def metal_rules(number):
    return [SpaceRule(f"M{number}.e", 0.39, 1.0, 0.24), SpaceRule(f"M{number}.f", 10.0, 10.0, 0.6)]


METALS = [
    ("Metal1", METAL1, [SpaceRule("M1.e", 0.3, 1.0, 0.22), SpaceRule("M1.f", 10.0, 10.0, 0.6)]),
    ("Metal2", METAL2, metal_rules(2)),
    ("Metal3", METAL3, metal_rules(3)),
    ("Metal4", METAL4, metal_rules(4)),
    ("Metal5", METAL5, metal_rules(5)),
    ("TopMetal2", TOP_METAL2, [SpaceRule("TM2.bR", 5.0, 50.0, 5.0)]),
]


@dataclass
class Space:
    layer: str
    rule: SpaceRule
    space: float
    x: float
    y: float

    @property
    def margin(self):
        return self.space - self.rule.space

    def key(self, order):
        return (round(self.margin, 6), order.index(self.layer), round(self.y, 6), round(self.x, 6))


class Flat:
    """The named cell and everything under it, as merged regions in database units."""

    def __init__(self, path, cell_name):
        path = Path(path)
        if not path.is_file():
            fail(f"there is no GDS at {path}")
        if path.stat().st_size == 0:
            fail(f"{path} is empty")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            fail(f"{path} can't be read as a layout: {error}")
        self.cell = self.layout.cell(cell_name)
        if self.cell is None:
            tops = ", ".join(sorted(cell.name for cell in self.layout.top_cells())) or "none"
            fail(f"{path} has no cell named {cell_name} (top cells: {tops})")
        if self.cell.bbox().empty():
            fail(f"cell {cell_name} in {path} has no shapes")
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def units(self, microns):
        return round(microns / self.dbu)

    def microns(self, units):
        return units * self.dbu

    def where(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) um"


def fail(message):
    sys.exit(f"rules: {message}")


def lowest_first(polygons):
    return sorted(polygons, key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left, polygon.bbox().top))


# LU.b

def capsule(edge, radius):
    """Every point within radius of the edge, as a polygon whose arcs lie on the circle."""
    angle = math.atan2(edge.p2.y - edge.p1.y, edge.p2.x - edge.p1.x)
    points = []
    for centre, start in ((edge.p2, angle - math.pi / 2), (edge.p1, angle + math.pi / 2)):
        cosine, sine = math.cos(start), math.sin(start)
        for step_cosine, step_sine in HALF_TURN:
            x = radius * (cosine * step_cosine - sine * step_sine)
            y = radius * (sine * step_cosine + cosine * step_sine)
            points.append(db.Point(round(centre.x + x), round(centre.y + y)))
    return db.Polygon(points)


def reach(ties, area, radius):
    """The ties near the area, grown by radius, and what of the area they leave uncovered."""
    # Clip the ties to the area's box first: growing the whole ring of a
    # guard tie for every trial is far slower, and a tie out of that box
    # can't reach the area within radius anyway.
    near = ties & db.Region(area.bbox().enlarged(radius + 1, radius + 1))
    grown = near.dup()
    for edge in near.edges().each():
        grown.insert(capsule(edge, radius))
    return db.Region(area) - grown


def covered(ties, area, radius):
    return reach(ties, area, radius).is_empty()


def farthest(ties, area, floor):
    """The largest distance from the area to a tie in database units, if it is above floor."""
    low, high = floor, max(floor, 1000)
    while not covered(ties, area, high):
        low, high = high, high * 2
    while high - low > 1:
        middle = (low + high) // 2
        if covered(ties, area, middle):
            high = middle
        else:
            low = middle
    return high, lowest_first(reach(ties, area, low).each())[0].bbox().center()


def latchup(flat):
    no_pwell = flat.region(NWELL) + flat.region(PWELL_BLOCK)
    active = flat.region(ACTIVE)
    psd = flat.region(PSD)
    n_plus = ((active - psd - flat.region(NSD_BLOCK)) - no_pwell).merged()
    ties = ((active & psd) - no_pwell).merged()
    areas = lowest_first(n_plus.each())
    print(f"LU.b: {len(areas)} N+ areas outside NWell, {ties.count()} substrate ties")

    if not areas:
        print("LU.b: no N+ active outside NWell, so no distance was measured")
        return math.nan
    if ties.is_empty():
        print(f"LU.b: {len(areas)} N+ areas and no substrate tie at all, so no distance can be given")
        return math.nan

    # The kit's deck passes an N+ area once any part of it is within 20 um
    # of a tie. Every part is measured here, so a long area tied at one end
    # is caught.
    worst, place = 0, None
    for area in areas:
        if worst and covered(ties, area, worst):
            continue
        worst, place = farthest(ties, area, worst)
    limit = flat.units(TIE_DISTANCE)
    beyond = [area for area in areas if not covered(ties, area, limit)] if worst > limit else []

    print(f"LU.b: largest distance {flat.microns(worst):.3f} um from a tie, at {flat.where(place)}")
    print(f"LU.b: {len(beyond)} N+ areas reach beyond {TIE_DISTANCE:g} um")
    for area in beyond[:PLACES_LISTED]:
        print(f"LU.b: break, N+ area {area.bbox().to_dtype(flat.dbu)} um")
    return flat.microns(worst)


# Wide-metal spacing

def facing(flat, metal, wide, rule):
    """Edge pairs of a space beside a wide line, each space once."""
    search, run = flat.units(rule.space + SEARCH_BEYOND), flat.units(rule.run_over) + 1
    shielded = metal.separation_check(wide, search, False, db.Metrics.Projection, None, run, None, True)
    # KLayout's shielding also hides a notch whose foot lies on the cut edge
    # of the wide part, so pairs are taken without it too, where nothing
    # stands in the space between the two edges.
    open_pairs = metal.separation_check(wide, search, False, db.Metrics.Projection, None, run, None, False)
    gaps = db.Region()
    gaps.merged_semantics = False
    for pair in open_pairs.each():
        gaps.insert(pair.polygon(0))
    blocked = {gap.bbox() for gap in gaps.overlapping(metal).each()}

    pairs = {}
    for pair in shielded.each():
        pairs[pair.bbox(), pair.distance()] = pair
    for pair in open_pairs.each():
        if pair.polygon(0).bbox() not in blocked:
            pairs.setdefault((pair.bbox(), pair.distance()), pair)
    return [pairs[key] for key in sorted(pairs, key=lambda key: (key[1], key[0].bottom, key[0].left))]


def spacing(flat):
    order = [name for name, _, _ in METALS]
    worst_of_all, breaks_of_all = [], 0
    inductor = flat.region(INDUCTOR)
    print("Wide-metal spacing: smallest space beside a wide line, where the run is above the rule's")

    for name, layer, rules in METALS:
        metal = flat.region(layer)
        found, broken = [], db.Region()
        wide_lines = 0
        for rule in rules:
            half = flat.units(rule.wider_than / 2)
            # the kit's deck leaves inductor turns out of the wide TopMetal2 lines
            candidates = metal - inductor if layer == TOP_METAL2 else metal
            # shrinking by half the width and growing back drops every line of
            # exactly that width, so only wider ones stay, as in the kit's deck
            wide = candidates.sized(-half).sized(half)
            if rule is rules[0]:
                wide_lines = wide.count()
            if wide.is_empty():
                continue
            for pair in facing(flat, metal, wide, rule):
                centre = pair.bbox().center()
                found.append(Space(name, rule, flat.microns(pair.distance()), flat.microns(centre.x), flat.microns(centre.y)))
                if pair.distance() < flat.units(rule.space):
                    broken.insert(pair.polygon(0))

        broken.merge()
        breaks_of_all += broken.count()
        if not wide_lines:
            print(f"  {name:<10} no line wider than {rules[0].wider_than:g} um")
            continue
        if not found:
            print(f"  {name:<10} {wide_lines} wide lines, none with a neighbour within "
                  f"{rules[0].space + SEARCH_BEYOND:g} um over a run above {rules[0].run_over:g} um")
            continue
        worst = min(found, key=lambda space: space.key(order))
        worst_of_all.append(worst)
        print(f"  {name:<10} {wide_lines} wide lines, {worst.rule.name} smallest space {worst.space:.3f} um "
              f"against {worst.rule.space:g} um, margin {worst.margin:.3f} um, {broken.count()} breaks, "
              f"at ({worst.x:.3f}, {worst.y:.3f}) um")
        for place in lowest_first(broken.each())[:PLACES_LISTED]:
            print(f"  {name:<10} break at {place.bbox().to_dtype(flat.dbu)} um")

    if not worst_of_all:
        print("Wide-metal spacing: no space beside a wide line was measured on any metal, so the margin is not a number")
        return math.nan, math.nan, math.nan, breaks_of_all
    worst = min(worst_of_all, key=lambda space: space.key(order))
    print(f"Wide-metal spacing: smallest margin {worst.margin:.3f} um on {worst.layer} ({worst.rule.name}), "
          f"{breaks_of_all} breaks in all")
    return worst.margin, worst.space, worst.rule.space, breaks_of_all


# Netlist

def check_netlist(path, cell_name):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        fail(f"can't read the netlist {path}: {error}")
    if not re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell_name)}\s", text):
        fail(f"the netlist {path} has no subcircuit {cell_name}, so it is not the cell of this layout")


def number(value):
    return "nan" if math.isnan(value) else f"{value:.3f}"


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a drawn cell.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="the cell's netlist, which must define the same cell")
    options = parser.parse_args()

    if options.netlist:
        check_netlist(options.netlist, options.cell)
    flat = Flat(options.gds, options.cell)
    box = flat.cell.dbbox()
    print(f"rules: cell {options.cell} of {options.gds}, {box.width():.2f} x {box.height():.2f} um")

    largest = latchup(flat)
    margin, space, rule, breaks = spacing(flat)

    # Print the figures last, each once
    print(f"lub_max_um = {number(largest)}")
    print(f"space_margin_um = {number(margin)}")
    print(f"space_um = {number(space)}")
    print(f"space_rule_um = {number(rule)}")
    print(f"space_breaks = {breaks}")


if __name__ == "__main__":
    main()
