#!/usr/bin/env python3
# Kit PCell library

import os
import sys
from pathlib import Path

# Drawing layers of the kit (GDS layer, datatype)
ACTIVE = (1, 0)
POLY = (5, 0)
CONTACT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOP_METAL1 = (126, 0)
TOP_METAL2 = (134, 0)
NWELL = (31, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
PWELL_BLOCK = (46, 21)
INDUCTOR = (27, 0)
THICK_OXIDE = (44, 0)
# a port label is a text on its metal's layer with this datatype
LABEL_DATATYPE = 25


def kit_library():
    """Register the kit's PCells and return klayout.db and the SG13_dev library."""
    if "PDK_ROOT" not in os.environ:
        sys.exit("layout: PDK_ROOT is not set, so the kit's PCells can't be found")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return db, db.Library.library_by_name("SG13_dev")


class PCellVariants:
    """One cell of a kit PCell for each set of parameters, made once per layout."""

    def __init__(self, library, layout):
        self.library = library
        self.layout = layout
        self.cells = {}

    def __call__(self, pcell, params):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.cells:
            pcell_id = self.library.layout().pcell_id(pcell)
            self.cells[key] = self.layout.add_pcell_variant(self.library, pcell_id, params)
        return self.cells[key]


# Substrate ring
RING_WIDTH = 1.0
RING_CORNER_GAP = 0.4
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def substrate_ring(canvas, left, bottom, right, top):
    """ptap1 strips around the box, kept apart at the corners, under one Metal1 ring."""
    outer = (left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, top + RING_WIDTH)
    across = f"{snap(outer[2] - outer[0]):.3f}u"
    along = f"{snap(top - bottom - 2 * RING_CORNER_GAP):.3f}u"
    ring = f"{RING_WIDTH:.3f}u"
    canvas.place("ptap1", {"w": across, "l": ring}, outer[0], outer[1])
    canvas.place("ptap1", {"w": across, "l": ring}, outer[0], top)
    canvas.place("ptap1", {"w": ring, "l": along}, outer[0], bottom + RING_CORNER_GAP)
    canvas.place("ptap1", {"w": ring, "l": along}, right, bottom + RING_CORNER_GAP)
    canvas.rect(METAL1, outer[0], outer[1], outer[2], bottom)
    canvas.rect(METAL1, outer[0], top, outer[2], outer[3])
    canvas.rect(METAL1, outer[0], outer[1], left, outer[3])
    canvas.rect(METAL1, right, outer[1], outer[2], outer[3])
    return outer
