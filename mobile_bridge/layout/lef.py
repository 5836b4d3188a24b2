from pathlib import Path

import klayout.db

from ..kit import load_kit
from .devices import METALS

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND", "CLOCK", "ANALOG")

# Label bucket in database units, 20 um
BUCKET = 20000


def write_lef(layout, cell_name, pins, path, kit=None):
    kit = kit or load_kit()
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"cell_name: no cell {cell_name} in the layout")
    for name, (direction, use) in pins.items():
        if direction not in DIRECTIONS:
            raise ValueError(f"pins: {name} has direction {direction}, not one of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise ValueError(f"pins: {name} has use {use}, not one of {', '.join(USES)}")

    boundary = _region(layout, cell, kit.layer("prBoundary")).bbox()
    if boundary.empty():
        raise ValueError(f"{cell_name}: no prBoundary to take the size from")

    # PIN SHAPES
    # Labels are bucketed on a coarse grid so that each pin polygon looks only at the labels near it
    shapes = {}
    labelled = set()
    for metal in METALS:
        index = layout.find_layer(*kit.layer(metal, "pin"))
        if index is None:
            continue
        buckets = {}
        labels = cell.begin_shapes_rec(index)
        while not labels.at_end():
            shape = labels.shape()
            if shape.is_text():
                name = shape.text.string
                labelled.add(name)
                if name in pins:
                    where = (labels.trans() * shape.text.trans).disp
                    point = klayout.db.Point(where.x, where.y)
                    buckets.setdefault((point.x // BUCKET, point.y // BUCKET), []).append((name, point))
            labels.next()
        if not buckets:
            continue
        for polygon in _region(layout, cell, kit.layer(metal, "pin")).each():
            box = polygon.bbox()
            for column in range(box.left // BUCKET, box.right // BUCKET + 1):
                for row in range(box.bottom // BUCKET, box.top // BUCKET + 1):
                    for name, point in buckets.get((column, row), ()):
                        if polygon.inside(point):
                            shapes.setdefault(name, {}).setdefault(metal, klayout.db.Region())
                            shapes[name][metal].insert(polygon)
    missing = sorted(set(pins) - set(shapes))
    if missing:
        raise ValueError(f"{cell_name}: no labelled pin shape for {', '.join(missing)}")

    # A labelled port left out of pins would pass into the obstructions unseen
    unlisted = sorted(labelled - set(pins))
    if unlisted:
        raise ValueError(f"pins: no direction and use for the labelled {', '.join(unlisted)}")

    # ABSTRACT
    dbu = layout.dbu

    def number(value):
        return f"{value * dbu:.3f}"

    def rectangles(region, indent, where):
        lines = []
        for box in _boxes(region, where, dbu):
            lines.append(f"{indent}RECT {number(box.left)} {number(box.bottom)} "
                         f"{number(box.right)} {number(box.top)} ;")
        return lines

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {number(-boundary.left)} {number(-boundary.bottom)} ;",
        f"  FOREIGN {cell_name} {number(boundary.left)} {number(boundary.bottom)} ;",
        f"  SIZE {number(boundary.width())} BY {number(boundary.height())} ;",
    ]
    for name, (direction, use) in pins.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, region in shapes[name].items():
            lines.append(f"      LAYER {metal} ;")
            lines += rectangles(region, "        ", f"pin {name} on {metal}")
        lines += ["    END", f"  END {name}"]

    # Everything that is no pin becomes an obstruction on its own layer
    lines.append("  OBS")
    for metal in METALS:
        pinned = klayout.db.Region()
        for name in shapes:
            if metal in shapes[name]:
                pinned += shapes[name][metal]
        metal_region = _region(layout, cell, kit.layer(metal)) - pinned
        if metal_region.is_empty():
            continue
        lines.append(f"    LAYER {metal} ;")
        lines += rectangles(metal_region, "      ", f"obstruction on {metal}")
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]
    Path(path).write_text("\n".join(lines))


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return klayout.db.Region()
    return klayout.db.Region(cell.begin_shapes_rec(index)).merged()


def _boxes(region, where, dbu):
    pieces = region.merged().decompose_trapezoids_to_region()
    boxes = []
    for polygon in pieces.each():
        box = polygon.bbox()
        if polygon.is_box():
            boxes.append(box)
        else:
            raise ValueError(
                f"{where}: the shape at {box.to_dtype(dbu)} um is not rectilinear and cannot be written as "
                "LEF rectangles")
    return sorted(boxes, key=lambda box: (box.bottom, box.left))
