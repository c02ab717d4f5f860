# Layout rule measurement tests

import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

RULES = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
CELL = "probe"

# Kit layers, written out here so that a wrong entry in layout/kit.py shows
ACTIVE = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOP_METAL2 = (134, 0)


def draw(folder, shapes, cell=CELL, name="probe.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, boxes in shapes:
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    path = folder / name
    layout.write(str(path))
    return path


def measure(path, cell=CELL, *extra):
    return subprocess.run([sys.executable, str(RULES), str(path), cell, *extra], capture_output=True, text=True)


def figures(path):
    done = measure(path)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}, done.stdout


def place(stdout, prefix):
    match = re.search(rf"(?m)^{re.escape(prefix)}.* at \((-?[\d.]+), (-?[\d.]+)\) um$", stdout)
    assert match, stdout
    return float(match[1]), float(match[2])


# LU.b

def tie(x1, y1, x2, y2):
    return [(ACTIVE, [(x1, y1, x2, y2)]), (PSD, [(x1, y1, x2, y2)])]


def n_plus(*boxes):
    return [(ACTIVE, list(boxes))]


@pytest.mark.parametrize("distance", [19.0, 21.0])
def test_tie_distance_is_the_farthest_part(tmp_path, distance):
    # the near edge of the N+ area is 1 um closer than its far edge
    shapes = tie(-1, -10, 0, 10) + n_plus((distance - 1, -0.5, distance, 0.5))
    values, stdout = figures(draw(tmp_path, shapes))
    assert values["lub_max_um"] == pytest.approx(distance, abs=0.003)
    assert f"{int(distance > 20)} N+ areas reach beyond 20 um" in stdout


def test_tie_distance_is_euclidean(tmp_path):
    shapes = tie(0, 0, 1, 1) + n_plus((13, 13, 14, 14))
    values, _ = figures(draw(tmp_path, shapes))
    assert values["lub_max_um"] == pytest.approx(13 * math.sqrt(2), abs=0.003)


def test_worst_point_can_lie_inside_an_area(tmp_path):
    shapes = tie(-1, -10, 0, 10) + tie(38, -10, 39, 10) + n_plus((1, -0.5, 37, 0.5))
    values, stdout = figures(draw(tmp_path, shapes))
    assert values["lub_max_um"] == pytest.approx(19.0, abs=0.003)
    x, y = place(stdout, "LU.b: largest distance")
    assert x == pytest.approx(19.0, abs=0.01)
    assert y == pytest.approx(0.0, abs=0.01)


def test_nwell_areas_neither_need_nor_give_a_tie(tmp_path):
    # an N+ tap far off in NWell is not measured, and a P+ area in NWell next
    # to the N+ area is no substrate tie
    shapes = tie(-1, -10, 0, 10) + n_plus((18, -0.5, 19, 0.5), (60, -0.5, 61, 0.5))
    shapes += [(ACTIVE, [(20, -0.5, 21, 0.5)]), (PSD, [(20, -0.5, 21, 0.5)])]
    shapes += [(NWELL, [(19.6, -2, 21.6, 2), (59, -2, 62, 2)])]
    values, stdout = figures(draw(tmp_path, shapes))
    assert values["lub_max_um"] == pytest.approx(19.0, abs=0.003)
    assert "1 N+ areas outside NWell, 1 substrate ties" in stdout


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_larger_of_two_breaks_in_either_order(tmp_path, order):
    near, far = (20, 10.5, 21, 11.5), (22, -11.5, 23, -10.5)
    areas = (near, far) if order == "near first" else (far, near)
    shapes = tie(-1, -20, 0, 20) + n_plus(*areas)
    values, stdout = figures(draw(tmp_path, shapes))
    assert values["lub_max_um"] == pytest.approx(23.0, abs=0.003)
    assert place(stdout, "LU.b: largest distance") == pytest.approx((23.0, -11.0), abs=0.01)
    assert "2 N+ areas reach beyond 20 um" in stdout


def test_no_tie_gives_no_distance(tmp_path):
    values, stdout = figures(draw(tmp_path, n_plus((0, 0, 1, 1))))
    assert math.isnan(values["lub_max_um"])
    assert "no substrate tie" in stdout


# Wide-metal spacing

def pair(layer, width, length, space, run, neighbour=0.2):
    """A wide line along x from 0 and a narrow one above it, centred on the same run."""
    start = (length - run) / 2
    return [(layer, [(0, 0, length, width), (start, width + space, start + run, width + space + neighbour)])]


SPACES = [
    ("Metal1", METAL1, 0.22),
    ("Metal2", METAL2, 0.24),
    ("Metal3", METAL3, 0.24),
    ("Metal4", METAL4, 0.24),
    ("Metal5", METAL5, 0.24),
]


@pytest.mark.parametrize("name, layer, rule", SPACES, ids=[space[0] for space in SPACES])
@pytest.mark.parametrize("offset", [0.005, -0.005])
def test_space_beside_a_wide_line(tmp_path, name, layer, rule, offset):
    values, stdout = figures(draw(tmp_path, pair(layer, 1.0, 20, rule + offset, 5)))
    assert values["space_um"] == pytest.approx(rule + offset, abs=0.0005)
    assert values["space_rule_um"] == pytest.approx(rule, abs=0.0005)
    assert values["space_margin_um"] == pytest.approx(offset, abs=0.0005)
    assert values["space_breaks"] == (offset < 0)
    assert f"  {name} " in stdout


@pytest.mark.parametrize("layer", [METAL1, METAL3], ids=["Metal1", "Metal3"])
@pytest.mark.parametrize("offset", [0.005, -0.005])
def test_wide_space_of_a_very_wide_line(tmp_path, layer, offset):
    values, _ = figures(draw(tmp_path, pair(layer, 12.0, 30, 0.6 + offset, 15)))
    assert values["space_rule_um"] == pytest.approx(0.6, abs=0.0005)
    assert values["space_margin_um"] == pytest.approx(offset, abs=0.0005)
    assert values["space_breaks"] == (offset < 0)


@pytest.mark.parametrize("width, rule", [(10.0, 0.22), (10.005, 0.6)])
def test_very_wide_means_wider_than_10_um(tmp_path, width, rule):
    values, _ = figures(draw(tmp_path, pair(METAL1, width, 30, 0.3, 15)))
    assert values["space_rule_um"] == pytest.approx(rule, abs=0.0005)
    assert values["space_margin_um"] == pytest.approx(0.3 - rule, abs=0.0005)
    assert values["space_breaks"] == (rule > 0.3)


@pytest.mark.parametrize("run, rule", [(10.0, 0.22), (10.005, 0.6)])
def test_very_wide_space_needs_a_run_above_10_um(tmp_path, run, rule):
    values, _ = figures(draw(tmp_path, pair(METAL1, 12.0, 30, 0.3, run)))
    assert values["space_rule_um"] == pytest.approx(rule, abs=0.0005)
    assert values["space_breaks"] == (rule > 0.3)


@pytest.mark.parametrize("run, breaks", [(1.0, 0), (1.005, 1)])
def test_wide_space_needs_a_run_above_1_um(tmp_path, run, breaks):
    # the kit's deck asks for a projection of at least 1.001 um, so a run of
    # exactly 1 um is not yet subject to the rule
    values, stdout = figures(draw(tmp_path, pair(METAL1, 1.0, 20, 0.2, run)))
    assert values["space_breaks"] == breaks
    if breaks:
        assert values["space_margin_um"] == pytest.approx(-0.02, abs=0.0005)
    else:
        assert math.isnan(values["space_margin_um"])
        assert "none with a neighbour" in stdout


@pytest.mark.parametrize("width, breaks", [(0.3, 0), (0.305, 1)])
def test_wide_means_wider_than_the_rule(tmp_path, width, breaks):
    values, stdout = figures(draw(tmp_path, pair(METAL1, width, 20, 0.2, 5)))
    assert values["space_breaks"] == breaks
    if not breaks:
        assert math.isnan(values["space_margin_um"])
        assert "Metal1     no line wider than 0.3 um" in stdout


@pytest.mark.parametrize("offset", [0.005, -0.005])
def test_top_metal2_space(tmp_path, offset):
    values, stdout = figures(draw(tmp_path, pair(TOP_METAL2, 6.0, 100, 5.0 + offset, 60, neighbour=2.0)))
    assert values["space_um"] == pytest.approx(5.0 + offset, abs=0.0005)
    assert values["space_margin_um"] == pytest.approx(offset, abs=0.0005)
    assert values["space_breaks"] == (offset < 0)
    assert "TM2.bR" in stdout


def test_top_metal2_run_of_exactly_50_um_is_free(tmp_path):
    values, _ = figures(draw(tmp_path, pair(TOP_METAL2, 6.0, 100, 4.0, 50, neighbour=2.0)))
    assert values["space_breaks"] == 0
    assert math.isnan(values["space_margin_um"])


def test_notch_beside_the_wide_part_of_a_comb(tmp_path):
    # one polygon: a wide spine with a 0.3 um finger 0.2 um from it
    comb = [(METAL1, [(0, 0, 6, 1), (0, 0, 1, 5), (1.2, 0, 1.5, 5)])]
    values, stdout = figures(draw(tmp_path, comb))
    assert values["space_um"] == pytest.approx(0.2, abs=0.0005)
    assert values["space_breaks"] == 1
    assert place(stdout, "  Metal1") == pytest.approx((1.1, 3.0), abs=0.01)


@pytest.mark.parametrize("order", ["closer first", "closer last"])
def test_smaller_of_two_breaks_in_either_order(tmp_path, order):
    closer = (2, 1.2, 7, 1.4)
    other = (10, -0.41, 15, -0.21)
    lines = [(0, 0, 20, 1), closer, other] if order == "closer first" else [other, (0, 0, 20, 1), closer]
    values, stdout = figures(draw(tmp_path, [(METAL2, lines)]))
    assert values["space_um"] == pytest.approx(0.2, abs=0.0005)
    assert values["space_margin_um"] == pytest.approx(-0.04, abs=0.0005)
    assert values["space_breaks"] == 2
    assert place(stdout, "  Metal2") == pytest.approx((4.5, 1.1), abs=0.01)


def test_nothing_wide_gives_no_margin(tmp_path):
    values, stdout = figures(draw(tmp_path, [(METAL1, [(0, 0, 20, 0.2), (0, 0.4, 20, 0.6)])]))
    assert math.isnan(values["space_margin_um"])
    assert values["space_breaks"] == 0
    assert "no space beside a wide line was measured" in stdout


def test_only_figures_read_as_name_equals_value(tmp_path):
    shapes = tie(-1, -10, 0, 10) + n_plus((18, -0.5, 19, 0.5)) + pair(METAL1, 1.0, 20, 0.2, 5)
    done = measure(draw(tmp_path, shapes))
    named = re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=", done.stdout)
    assert sorted(named) == sorted(["lub_max_um", "space_margin_um", "space_um", "space_rule_um", "space_breaks"])


# Inputs that can't be measured

def test_missing_file_fails(tmp_path):
    done = measure(tmp_path / "absent.gds")
    assert done.returncode != 0
    assert "there is no GDS" in done.stderr


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    done = measure(path)
    assert done.returncode != 0
    assert "is empty" in done.stderr


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file\n" * 8)
    done = measure(path)
    assert done.returncode != 0
    assert "can't be read" in done.stderr


def test_cell_missing_from_the_gds_fails(tmp_path):
    done = measure(draw(tmp_path, pair(METAL1, 1.0, 20, 0.3, 5), cell="other"))
    assert done.returncode != 0
    assert "no cell named probe" in done.stderr


def test_cell_without_shapes_fails(tmp_path):
    done = measure(draw(tmp_path, []))
    assert done.returncode != 0
    assert "has no shapes" in done.stderr


@pytest.mark.parametrize("subcircuit, code", [("probe", 0), ("other_cell", 1)])
def test_netlist_must_define_the_cell(tmp_path, subcircuit, code):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* extracted\n.subckt {subcircuit} A VSS\nR1 A VSS 1k\n.ends\n")
    done = measure(draw(tmp_path, pair(METAL1, 1.0, 20, 0.3, 5)), CELL, "--netlist", str(netlist))
    assert done.returncode == code, done.stderr
