#!/usr/bin/env python3
# Layout picture for the documents

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# doc/ludref_core_layout.png is a generated file. `make layout-png` draws it
# again from build/gds/ludref_core.gds with $PYTHON_EXE.
ROOT = Path(__file__).resolve().parents[1]
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (28, 0), (33, 0), (19, 0), (29, 0), (49, 0), (66, 0)}
WIDTH = 1800
MAXIMUM_BYTES = 250_000


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "ludref_core"
    width = int(sys.argv[2]) if len(sys.argv) > 2 else WIDTH
    source = ROOT / "build" / "gds" / f"{name}.gds"
    target = ROOT / "doc" / f"{name}_layout.png"
    if "PDK_ROOT" not in os.environ:
        sys.exit("ludref_png: PDK_ROOT is not set, so the kit's layer colours can't be found")
    if not source.exists():
        sys.exit(f"ludref_png: {source.relative_to(ROOT)} is missing; run make layout first")
    colours = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

    # load the cell with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # keep the device and routing layers only
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        iterator.next()

    # write the picture at the cell's aspect ratio
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(target), width, height, 0, 0, 0, db.DBox(), False)
    size = target.stat().st_size
    print(f"wrote {target.relative_to(ROOT)}: {width} x {height} pixels, {size / 1000:.0f} kB")
    if size > MAXIMUM_BYTES:
        sys.exit(f"ludref_png: the picture is over {MAXIMUM_BYTES / 1000:.0f} kB")


if __name__ == "__main__":
    main()
