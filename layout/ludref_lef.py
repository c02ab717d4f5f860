#!/usr/bin/env python3
# Ludref LEF abstract

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import LABEL_DATATYPE, METAL1, METAL2, METAL3, METAL4, METAL5, TOP_METAL1, TOP_METAL2  # noqa: E402

LEF_LAYERS = {
    METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4", METAL5: "Metal5",
    TOP_METAL1: "TopMetal1", TOP_METAL2: "TopMetal2",
}

# Keep-out around each pin in the obstruction, at least the widest
# minimum metal space of the stack
PIN_CLEARANCE = 0.5

# LEF direction and use of each pin
PIN_KINDS = {
    "VDD": ("INOUT", "POWER"), "VDDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
    "VREF": ("OUTPUT", "ANALOG"),
}
SIGNAL_PIN = ("INPUT", "SIGNAL")


def microns(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def rect_line(box):
    return f"        RECT {microns(box.left)} {microns(box.bottom)} {microns(box.right)} {microns(box.top)} ;"


def find_pins(layout, cell):
    """Each label of the top cell with the top cell's shape under it."""
    pins = {}
    for layer in LEF_LAYERS:
        label_index = layout.find_layer(layer[0], LABEL_DATATYPE)
        shape_index = layout.find_layer(*layer)
        if label_index is None:
            continue
        for shape in cell.shapes(label_index).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            shapes = [] if shape_index is None else [
                other.bbox() for other in cell.shapes(shape_index).each()
                if other.bbox().contains(db.Point(point.x, point.y))]
            if not shapes:
                raise SystemExit(f"ludref_lef: the label {shape.text.string} has no {LEF_LAYERS[layer]} "
                                 f"shape of the top cell under it")

            # the pin is the pad on the cell's edge, not the wire that leads to it
            outline = cell.bbox()
            on_edge = [box for box in shapes if box.left == outline.left or box.right == outline.right
                       or box.bottom == outline.bottom or box.top == outline.top]
            if not on_edge:
                raise SystemExit(f"ludref_lef: the pin {shape.text.string} does not reach the cell's edge")
            pins.setdefault(shape.text.string, []).append((layer, min(on_edge, key=lambda box: box.area())))
    return pins


def obstructions(layout, cell, pins):
    """Every metal layer in use, blocked over the whole cell except around the pins."""
    outline = db.Region(cell.bbox())
    blocked = {}
    for layer in LEF_LAYERS:
        index = layout.find_layer(*layer)
        if index is None or db.Region(cell.begin_shapes_rec(index)).is_empty():
            continue
        keep_out = db.Region()
        for shapes in pins.values():
            for pin_layer, box in shapes:
                if pin_layer == layer:
                    keep_out.insert(box.enlarged(int(PIN_CLEARANCE * 1000)))
        region = (outline - keep_out).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
        blocked[layer] = sorted(polygon.bbox() for polygon in region.each())
    return blocked


def write_lef(gds, cell_name, output):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"ludref_lef: {gds} holds no cell {cell_name}")
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise SystemExit(f"ludref_lef: {cell_name} must have its lower left corner at the origin")

    pins = find_pins(layout, cell)
    blocked = obstructions(layout, cell, pins)

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell_name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell_name} 0 0 ;",
             f"  SIZE {microns(box.width())} BY {microns(box.height())} ;", "  SYMMETRY X Y ;"]
    for name in sorted(pins):
        direction, use = PIN_KINDS.get(name, SIGNAL_PIN)
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, pin_box in pins[name]:
            lines += [f"      LAYER {LEF_LAYERS[layer]} ;", rect_line(pin_box)]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for layer, boxes in blocked.items():
        lines.append(f"      LAYER {LEF_LAYERS[layer]} ;")
        lines += [rect_line(item) for item in boxes]
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))
    print(f"ludref_lef: wrote {output} ({microns(box.width())} x {microns(box.height())} um, "
          f"{len(pins)} pins, obstructions on {', '.join(LEF_LAYERS[layer] for layer in blocked)})")


def main():
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a drawn cell from its GDS")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    write_lef(arguments.gds, arguments.cell, arguments.output)


if __name__ == "__main__":
    main()
