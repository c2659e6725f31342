import sys
from pathlib import Path

import klayout.db as db

from layout.core import LAYERS, METALS, OUTPUT, PITCH, ROOT

PIN, LABEL = 2, 25
LEF_FOLDER = ROOT / "build/lef"

# DIRECTION and USE of each port of the column
PORTS = {
    "VDDA": ("INOUT", "POWER"), "VDDL": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
    "VREF": ("INPUT", "ANALOG"), "DET": ("INPUT", "ANALOG"), "IBIAS": ("INPUT", "ANALOG"),
    "RST": ("INPUT", "SIGNAL"), "SMP": ("INPUT", "SIGNAL"), "OUT": ("OUTPUT", "ANALOG"),
    **{f"TRIM{bit}": ("INPUT", "SIGNAL") for bit in range(6)},
}


def region(cell: db.Cell, layer: str, datatype: int = 0) -> db.Region:
    number, _ = LAYERS[layer]
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(number, datatype))).merged()


def labels(cell: db.Cell) -> list:
    """(text, metal, point) of every port label in the top cell."""
    found = []
    for metal in METALS:
        number, _ = LAYERS[metal]
        for shape in cell.shapes(cell.layout().layer(number, LABEL)).each():
            if shape.is_text():
                found.append((shape.text.string, metal, shape.text.trans.disp))
    return found


def rectangles(shapes: db.Region) -> list:
    """Boxes and hole-free polygons of a region, in nm, for RECT and POLYGON statements."""
    found = []
    for polygon in shapes.each_merged():
        pieces = [polygon] if polygon.holes() == 0 else polygon.decompose_trapezoids()
        for piece in pieces:
            if piece.is_box():
                found.append(("RECT", [piece.bbox().left, piece.bbox().bottom, piece.bbox().right, piece.bbox().top]))
            else:
                found.append(("POLYGON", [value for point in piece.each_point_hull() for value in (point.x, point.y)]))
    return found


def statement(kind: str, numbers: list) -> str:
    return f"      {kind} " + " ".join(f"{value / 1000:.3f}" for value in numbers) + " ;"


def abstract(cell: db.Cell, width: float) -> str:
    height = cell.dbbox().top
    pins, covered = {}, {metal: db.Region() for metal in METALS}
    for text, metal, point in labels(cell):
        if text not in PORTS:
            raise SystemExit(f"lef: label {text} on {metal} is no port of the column")
        boxes = region(cell, metal, PIN).interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        shapes = boxes & region(cell, metal)
        if shapes.is_empty():
            raise SystemExit(f"lef: the pin of {text} on {metal} has no metal under it")
        pins.setdefault(text, {}).setdefault(metal, db.Region())
        pins[text][metal] += shapes
        covered[metal] += shapes
    if missing := [name for name in PORTS if name not in pins]:
        raise SystemExit(f"lef: no pin for {', '.join(missing)}")

    lines = [f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
    for name, (direction, use) in PORTS.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, shapes in pins[name].items():
            lines.append(f"      LAYER {metal} ;")
            lines += [statement(kind, numbers) for kind, numbers in rectangles(shapes.merged())]
        lines += ["    END", f"  END {name}"]

    # OBSTRUCTION
    # Every piece of metal that is not a pin blocks the router, as drawn.
    lines.append("  OBS")
    for metal in METALS:
        rest = region(cell, metal) - covered[metal]
        if rest.is_empty():
            continue
        lines.append(f"      LAYER {metal} ;")
        lines += [statement(kind, numbers) for kind, numbers in rectangles(rest)]
    lines += ["  END", f"END {cell.name}", ""]
    return "\n".join(lines)


def main(name: str = "melca_channel") -> int:
    layout = db.Layout()
    layout.read(str(OUTPUT / f"{name}.gds"))
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"lef: build/gds/{name}.gds holds no cell {name}")
    LEF_FOLDER.mkdir(parents=True, exist_ok=True)
    header = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    target = LEF_FOLDER / f"{name}.lef"
    target.write_text("\n".join(header) + abstract(cell, PITCH) + "END LIBRARY\n")
    print(f"lef: {target.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
