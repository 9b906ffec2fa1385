import argparse
import pathlib
import re

import klayout.db as db

from interlockcells import template
from interlockcells.tech.layers import layer

SITE = "interlockdbl"
SUPPLIES = {"VGND": "GROUND", "VPWR": "POWER"}
WELLS = {"VPB": ("nwell", "nwell.drawing", "POWER"), "VNB": ("pwell", "pwell.pin", "GROUND")}


def lef_size(text: str, macro: str) -> tuple[float, float]:
    block = re.search(rf"MACRO {re.escape(macro)}\b(.*?)END {re.escape(macro)}\b", text, re.S)
    if block is None:
        raise ValueError(f"no MACRO {macro}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", block.group(1))
    if size is None:
        raise ValueError(f"MACRO {macro} has no SIZE")
    return float(size.group(1)), float(size.group(2))


def _region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    index = layout.find_layer(*layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _labels(layout: db.Layout, cell: db.Cell, name: str) -> dict[str, list[db.Point]]:
    index = layout.find_layer(*layer(name))
    found: dict[str, list[db.Point]] = {}
    if index is None:
        return found
    for shape in cell.begin_shapes_rec(index).each():
        if shape.shape().is_text():
            text = shape.shape().text.transformed(shape.trans())
            found.setdefault(text.string, []).append(db.Point(text.x, text.y))
    return found


def _rects(region: db.Region, dbu: float) -> list[str]:
    lines = []
    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_simple).each():
        box = polygon.bbox()
        lines.append(f"        RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;")
    return lines


def lef_text(gds: pathlib.Path, cell_name: str, directions: dict[str, str]) -> str:
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{gds} has no cell {cell_name}")
    dbu = layout.dbu
    outline = _region(layout, cell, "boundary").bbox()
    if outline.empty():
        raise ValueError(f"{cell_name} has no boundary shape")
    width = outline.width() * dbu
    height = outline.height() * dbu
    if abs(height - template.CELL_HEIGHT) > 1e-6:
        raise ValueError(f"{cell_name} is {height:.3f} um high, not {template.CELL_HEIGHT}")

    li1 = _region(layout, cell, "li1.drawing")
    met1 = _region(layout, cell, "met1.drawing")
    li1_labels = _labels(layout, cell, "li1.label")
    met1_labels = _labels(layout, cell, "met1.label")

    pins: dict[str, list[str]] = {}
    lines = [
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        f"  FOREIGN {cell_name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]

    def labelled(region: db.Region, labels: dict, name: str, where: str) -> db.Region:
        points = labels.get(name)
        if not points:
            raise ValueError(f"{cell_name} has no {where} label for {name}")
        return region.interacting(db.Region([db.Box(point, point).enlarged(1, 1) for point in points]))

    def pin(name: str, direction: str, use: str, lef_layer: str, shapes: db.Region, abutment: bool = False) -> list[str]:
        return [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;",
                *(["    SHAPE ABUTMENT ;"] if abutment else []),
                "    PORT", f"      LAYER {lef_layer} ;", *_rects(shapes, dbu), "    END", f"  END {name}"]

    # SIGNAL PINS
    pinned = db.Region()
    for name in sorted(directions):
        shapes = labelled(li1, li1_labels, name, "li1")
        pinned += shapes
        pins[name] = pin(name, directions[name], "SIGNAL", "li1", shapes)

    # SUPPLY PINS
    rails = db.Region()
    for name, use in SUPPLIES.items():
        shapes = labelled(met1, met1_labels, name, "met1")
        rails += shapes
        pins[name] = pin(name, "INOUT", use, "met1", shapes, abutment=True)

    # WELL PINS
    for name, (lef_layer, drawn, use) in WELLS.items():
        shapes = _region(layout, cell, drawn)
        if shapes.is_empty():
            raise ValueError(f"{cell_name} has no {drawn} shape for {name}")
        pins[name] = pin(name, "INOUT", use, lef_layer, shapes)

    # Pins in the kit's order, which is alphabetical and matches the schematic
    for name in sorted(pins):
        lines += pins[name]

    # OBSTRUCTIONS
    lines += ["  OBS", "      LAYER li1 ;", *_rects(li1 - pinned, dbu),
              "      LAYER met1 ;", *_rects(met1 - rails, dbu), "  END", f"END {cell_name}"]
    return "\n".join(lines) + "\n"


def main() -> None:
    parser = argparse.ArgumentParser(description="Write a cell's LEF from its GDS.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("cell")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--pin", action="append", default=[], help="NAME:INPUT or NAME:OUTPUT")
    arguments = parser.parse_args()
    directions = dict(item.split(":", 1) for item in arguments.pin)
    header = f"# Generated by interlockcells/views/lef.py from the layout of {arguments.cell}.\n" + 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(header + lef_text(arguments.gds, arguments.cell, directions) + "\nEND LIBRARY\n")


if __name__ == "__main__":
    main()
